Design failures
===============

Each failure met while building the converter is kept here with its cause and
its fix.

Shared ladder in the delay bench
--------------------------------

The first delay bench placed all 15 units on one ladder and stepped all 15
inputs at once. At tt the mid taps (5 to 11) decided wrongly after the step
from -50 mV to +2 mV, and every unit decided wrongly after the step from
0.2 V. When an input steps, the tail node of each pair follows the higher (NMOS)
or lower (PMOS) gate, and the gate-source capacitance of the tap-side device
carries that step onto the tap. With 15 units kicking the same ladder, tap 8
moved by about 25 mV and settled with a time constant near 2 ns, so 5 ns after
the step the tap still stood about 2.7 mV off and the 2 mV overdrive was lost.

A real input moves one node, and only the one or two units whose taps lie
within the preamp's linear range see a small-signal step, so the bench was
harsher than the converter in a way that says nothing about the latch. Each
unit now has its own tap source through the ladder's Thevenin resistance at
its tap (467 ohm at taps 1 and 15, 1994 ohm at tap 8). The kick of the whole
array on the ladder is left to the ramp and to the sampling-skew bench, which
is not built yet.

PMOS tail recovery from a rail
------------------------------

After vin rests at 0.2 V, the tail node of the main PMOS pair sits near 0.85 V.
When vin steps to a mid tap, both devices of the pair are off until the tail
climbs to the tap plus the pair's gate-source voltage, and only the 10 uA tail
source charges it, at about 0.14 V/ns at tt. At tap 8 the tail reaches its
working level about 10 ns after the step. A step placed 5 ns before the clock
edge therefore meets the latch with only the NMOS pairs' gm, and the rising
tail pushes the tap through the tap-side device's overlap capacitance (about
1.6 mV through 2 kohm). At tt the decision was still right at every tap, with
0.93 ns of delay, so the circuit is unchanged for now. The rail steps stay in
the delay bench at every corner, where a wrong decision reads as 99 ns.
In the run of every corner no decision was wrong, and the worst delay was
1.2 ns at ss_hot.

Ramp bench given one cell
-------------------------

The ramp's command bench first named only remtap_ladder in its cell key. The
netlist that signoff handed to the deck then held only the ladder, and ngspice
stopped at the first unknown subcircuit (remtap_bias). The bench now lists all
five leaf cells.

Offset search started off centre
--------------------------------

The offset bench built its lower search limits from vector(3) less 80 mV, which
gives -80 mV, 920 mV and 1920 mV. Taps 8 and 15 then searched the wrong
window and returned 920 mV and 1920 mV for every sample. The limits now start
from zero at every tap.

Time step collapse in the ss_hot ramp
-------------------------------------

In the first run of every corner, the lowest piece of the ss_hot ramp stopped
at 130 ns with "timestep too small" (6e-22 s) at a rising clock edge, naming
the clock source's branch. A 50 fF load on clk moved the complaint to the core
supply's branch and did not help. Holding the largest time step to 1/200 of a
clock period let that piece run to its end (35006 time points against 28500
for the other pieces), so the ramp now sets that step at every corner. The
piece with 0.2 ns clock edges instead of 0.1 ns also ran, but the edges were
kept as they are.

Slow operating point in the ss_cold ramp
----------------------------------------

In the same first run the ss_cold ramp reached its 90-minute time-out. Its
pieces spent more than five minutes in gmin stepping on the operating point
with the default sparse solver. The ramp now uses KLU, and in the next whole
run the ss_cold ramp finished in 36 minutes of wall time on a loaded machine.

Verdict check in make test
--------------------------

The last step of `make test` accepted only a bare `SIGNOFF PASS` or
`SIGNOFF OPEN` line, but signoff follows the verdict with a summary on the same
line. A whole run that ended SIGNOFF OPEN therefore failed `make test`. The
check now accepts the verdict followed by a space or the end of the line.
