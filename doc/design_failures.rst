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
array on the ladder is left to the ramp and to the sampling-skew bench.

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
clock period let that piece run to its end, at about twice the CPU time.

The collapse was reproduced on that piece alone with the ramp's settings of
that run (reltol 1e-4, largest step left at its default of 0.5 ns): it stopped
at the same edge after 2435 time points. With a largest step of 0.4 ns (1/50
of a period) the same piece ran to its end at reltol 1e-4 and at 1e-3.

Two settings were tried against the cause on the failing piece, each alone.
A minimum breakpoint interval of 0.1 fs (minbreak), which would merge a clock
corner with an event of the encoder's bridges at nearly the same instant, and
40 iterations for each transient step in place of 10 (itl4). Both runs stopped
at the same instant after the same 2435 time points, so the collapse is
neither two breakpoints nor the iteration limit, and its cause is still not
known. The ramp keeps the largest step of 1/50 period, which its code records
need in any case (see below).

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

Ramp CPU time
-------------

The whole CI took 346 CPU-minutes, of which the five ramps took about 265. One
ramp piece (64 samples at tt) was measured alone before anything was changed.
With reltol 1e-4 and a largest step of 1/200 period it took 625 s for 39330
time points. About 130 of the 470 time points of each clock period fall in the
nanosecond after each clock edge, and the step limit sets the floor of 10 a
nanosecond everywhere else.

The trials on that piece, compared sample for sample with the code record of
the first:

.. list-table::
   :header-rows: 1

   * - reltol
     - largest step
     - CPU
     - time points
     - code record
   * - 1e-4
     - 1/200 period
     - 625 s
     - 39330
     - reference
   * - 1e-3
     - 1/200 period
     - 409 s
     - 25118
     - equal
   * - 1e-3
     - 1/50 period
     - 308 s
     - 16089
     - equal
   * - 1e-3
     - none
     - 286 s
     - 14015
     - one sample differs

Without a step limit the sample at 1.012 V, 0.5 mV below tap 5, decided
otherwise. The ramp now runs at reltol 1e-3 with a largest step of 1/50
period. The pieces' warm-up and lead were left as they are, because they
add only 12 percent and keep the history of every recorded decision equal to
that of the whole ramp.

Offset and delay searches
-------------------------

Each trial of the offset and delay searches simulated two decisions and read
the second 41.5 ns after the start, in the next precharge. The decision is now
read at 31.5 ns, at the end of its own evaluation, and the window is 40 mV
each way with 10 halvings, which keeps the step of 0.08 mV. On three mismatch
samples at tt the trip points were equal to those of the old search at every
tap, for 85 s of CPU against 125 s.

Reading the first decision instead, 21.5 ns after the start, moved the trip
points by up to 2 mV on the same samples. The first decision meets the SR
latch as the operating point left it, half way between its states, so the
second one is kept.

The ladder's kick
-----------------

Under the full-scale sine of the SNDR row (-0.5 dBFS, 23.39 MHz) with the
clock held low, the skew bench on the first preamp at tt moved tap 8 by
202 mV. The sampling delays, taken from the source's crossing of each tap's
static level to the preamp output's zero crossing, spread from 1392 ps
(tap 15, falling) to 2544 ps (tap 7, falling), 1152 ps against the allowance
of 225 ps. Fifteen input pairs, whose tails follow the input, couple its slope
into the 8 kohm ladder, and each PMOS pair's n-well, tied to its tail,
follows the input as well.

Each trial below ran the skew bench at tt, one change at a time on top of the
row before, unless it says otherwise.

.. list-table::
   :header-rows: 1

   * - Trial
     - Spread
     - Tap 8 motion
   * - ladder of a quarter of the resistance alone
     - 491 ps
     - 59 mV
   * - PMOS pairs' bodies on avdd alone
     - 783 ps
     - 112 mV
   * - both
     - 543 ps
     - 32 mV
   * - fold sinks at 3I (2.2I before), mirror at half width
     - 487 ps
     - 31 mV
   * - PMOS pairs at half width, load resistance halved
     - 364 ps
     - 23 mV
   * - NMOS pairs at half width, PMOS pairs at a quarter
     - 325 ps
     - 8 mV
   * - lighter fold cascodes, smaller mirror, more fold current (each alone)
     - 317 to 369 ps
     - 8 mV
   * - load resistance restored (26.5 kohm)
     - 359 ps
     - 8 mV
   * - 10, 20 and 30 kohm in each NMOS pair drain
     - 310, 251 and 184 ps
     - 8 mV
   * - PMOS pairs at 12 um, 30 kohm
     - 214 ps
     - 10 mV
   * - PMOS pairs at 12 um, 40 kohm
     - 211 ps
     - 10 mV

The fold-current and mirror trials barely moved the spread, because what was
left is structural. An AC run of the preamp alone, with the PMOS pairs at a
quarter of their width, gave 609 ps of delay at a common mode of 0.36 V, where
only the PMOS pairs conduct, and 359 ps at 2.64 V, where only the NMOS pairs
do. The PMOS pairs' signal passes the fold cascode's source node and the hv
PMOS mirror before it reaches the fold node, which the NMOS pairs drive
directly. Taps 1 to 3 were therefore up to 125 ps later than mid-scale and
taps 13 to 15 up to 113 ps earlier. A resistor between the NMOS pairs' drains
and the fold nodes adds one pole to the NMOS path only. With 40 kohm the AC
delay is 742 to 810 ps over the whole common-mode range.

Halving the load resistance bought only 60 ps and cut the gain from 2.8 to
1.4, which would multiply the latch's share of the offset, so it was undone.
The smaller input devices sit in moderate inversion, where gm no longer
follows the current alone. With the PMOS pairs at a quarter of their width the
NMOS pairs gave 1.3 times their gm, and gm deviated by 18 percent at ss_cold.
PMOS pairs of 12 um restore the balance (10.6 percent at ss_cold).

The 30 kohm design missed at ss_hot (274 ps), where the hv PMOS mirror is
slowest. With 40 kohm the skew bench gave 211 ps at tt, 180 ps at ss_cold,
180 ps at ss_hot and 184 ps at ff_cold, which is the design kept. The
remaining spread is the curvature of the sine near its peaks. A preamp whose
delay acts like a time constant τ shifts a crossing near a peak by about
τ²ω² times the tap's distance from mid-scale over the local slope, later when
rising and earlier when falling at tap 15, and the other way at tap 1.

The smaller input pairs cost offset margin. With the design kept, the offset
bench gave 10.0, 13.1 and 8.9 mV at taps 1, 8 and 15 over 30 samples at tt,
against 5.4, 5.6 and 5.3 mV before, because the input gm fell from 85 to
55 uS and the gain from 4.5 to 2.9. Mirror devices of the old width (12 and
12.8 um) gave 9.5, 13.6 and 9.7 mV on the same samples, so the mirror is not
what sets it, and they moved the ss_hot spread to 248 ps. They were not kept.

Sampling skew at the crossings
------------------------------

The first run of ``make crossings`` (schematic) met gm and delay at all five
crossing corners, but the sampling-skew spread reached 301 ps with fast MOS
and slow passives, 277 ps at ss and -40 C with avdd at 3.6 V, and 226 ps at
ss and 105 C with the core at 1.32 V. The 40 kohm rppd that delays the NMOS
path is a passive, while the path it balances runs through an hv PMOS mirror,
so the balance holds only while resistors and transistors move together. The
case is listed as open.

Extracted unit twice as slow to simulate
----------------------------------------

Magic extracts every finger as a device of its own, so the drawn unit came out
with 194 MOS devices against 57 in its schematic, and 586 wiring capacitors.
On that netlist a ramp piece had used 9 CPU-minutes where the whole piece
took 4.6 on the schematic, which would have put the five ramps near
200 CPU-minutes. The simulated netlist now has its fingers merged by
``scripts/merge_fingers.tcl`` (66 devices, every capacitor kept), which
signoff takes as the project's own extraction after matching it against the
schematic. The gm bench gave the same figures on both netlists to the last
digit, and the skew bench took 174 s at tt, as on the schematic.

Sampling skew on the extracted unit
-----------------------------------

The drawn unit carries more capacitance on the NMOS side than the schematic's
estimates did (33 to 61 fF on the tails, the drain resistors' own capacitance),
so the 40 kohm drain resistors overcompensated. The skew bench gave 517 ps at
tt, with tap 15 the latest. Three values were tried on the extracted unit.

.. list-table::
   :header-rows: 1

   * - Drain resistor
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - 40 kohm (6 segments)
     - 517 ps
     -
     -
     -
   * - 26.7 kohm (4 segments)
     - 262 ps
     -
     -
     -
   * - 20 kohm (3 segments)
     - 198 ps
     - 238 ps
     - 331 ps
     - 189 ps

The 20 kohm design is kept. At ss_hot tap 15 alone crosses 276 ps later when
rising than when falling, which is the curvature term of the longer delay of
the drawn preamp, so no resistor value closes the slow corners. A faster
preamp (lighter tails and low nodes, or more current) is what is left, and the
row stays open with its best figure.

CI time with the drawn unit
---------------------------

The first clean run of ``.ci/run`` with the drawn unit took 232 CPU-minutes,
of which the five ramps took 137, although a tt ramp had taken 1112 s alone.
signoff counts each run as one core, but each ramp started four ngspice
pieces, so about 20 runs shared the 8 cores, and the contention made every
process slower. With two pieces a ramp the next clean run took 216
CPU-minutes (ramps 125) with the same code records, which is still over the
aim of 190.

Ramp step control with the drawn unit
-------------------------------------

A ramp piece of 24 steps at tt was measured alone before anything was
changed. About 60 of its 183 accepted time points a clock period fall in the
nanosecond after the rising edge and 56 after the falling edge, 9 around each
input step, and the rest are set by the largest step of 1/50 period. Each
trial below changed one thing on that piece and compared its code record
sample for sample with the first.

.. list-table::
   :header-rows: 1

   * - Trial
     - CPU
     - time points
     - code record
   * - as landed
     - 229 s
     - 6669
     - reference
   * - dummies with all four terminals on one net left out of the netlist
     - 215 s
     - 6669
     - equal
   * - trtol 14 in place of 7
     - 249 s
     - 6669
     - equal
   * - trapezoidal integration
     - 197 s
     - 5175
     - equal
   * - chgtol 1e-13 in place of 1e-14
     - 159 s
     - 3965
     - equal
   * - chgtol 1e-13, trapezoidal
     - 126 s
     - 3391
     - equal
   * - chgtol 1e-12, dummies left out
     - 108 s
     - 2637
     - equal
   * - chgtol 1e-12, trapezoidal
     - stopped
     -
     - time step too small
   * - chgtol 1e-11
     - stopped
     -
     - time step too small

The whole ramps with chgtol 1e-12 and the dummies left out matched the last
clean run's record at tt in 694 s against 1528 s, but both ss ramps stopped
with a time step too small at 1.51 us. With chgtol 1e-13 and the dummies left
out all five ramps ran, and their records were equal to those of the last
clean run at every corner and at 80 MS/s, in 1040 to 1245 s each against 1372
to 1584 s. That setting is kept, with gear integration, since the
trapezoidal trials sit next to a setting that failed. The finger merge now
leaves out the shorted dummies (ten in the unit, six in the preamp).

The sampling-skew deck, which the model bench and the ramp also run, was
measured on one tt mismatch sample. Its DC sweep alone took 56 s in steps of
2 mV and 37 s in steps of 5 mV, and no level moved by more than 2 uV. With the
5 mV sweep, a largest transient step of 50 ps in place of 20 ps took the
whole deck from 158 s to 95 s and moved no delay by more than 0.5 ps. A step
of 100 ps gave no further gain.

Noise bench at ss_cold
----------------------

The first noise bench moved one preamp between taps 1, 8 and 15 with alter
statements. At ss_cold the operating point of the second tap failed, and
KLU, which mends such cases in the other benches, breaks ``.noise``. The
bench now gives each tap a unit of its own in one circuit, so that every
analysis starts from the same operating point, and the tt figures stayed
within 3 uV of the first bench's.

Wake-up bench without bias current
----------------------------------

The first wake-up bench started the reference current at zero. The bias
mirrors then have no operating point, and the operating point failed at tt.
The current now starts at 1 nA and steps to 10 uA within 1 ns.

Transistor sine against the model
---------------------------------

The first comparison of 64 samples of the full-scale sine on the whole
transistor converter with the model gave 25 of 64 codes differing at tt and
30 at ss_hot, each by one code. The model decides at the clock source's edge,
while each latch decides a clock buffer and a latch aperture later, a delay
that every tap shares and that the skew bench, with the clock held low,
leaves out. Run on the input advanced by a common delay, the model differed
in 1 code at tt (450 ps) and in none at ss_hot (625 ps). A common delay only
shifts the whole record in time and leaves SNDR as it is, so the model keeps
its sampling instant at the clock edge, and the sine bench now prints both
comparisons.

Fold mirror in triode at the slow corners
-----------------------------------------

The fold cascodes MPOP and MPON shared vbpc with the PMOS tail cascodes, which
left about 0.17 V across the fold mirror outputs against a Vdsat of 0.20 to
0.24 V. At ss and 3.0 V the mirror copied 0.87 to 0.89 of its current, the
PMOS pairs' path lost about a fifth of its gain, and the output common mode
spread by 96 mV at ss_cold and 108 mV at ss_hot. The fold sinks kept only 22 to
51 mV at ss_hot, because they too hung from the tails' cascode line.

The fold cascodes now have bias lines of their own. vbpf puts the fold nodes
about 0.65 V below avdd, and vbnfc holds the fold sinks' drains near 0.65 V.
The fold sinks are degenerated by 16 um of rppd on a line of their own (vbnf,
from a 4 to 9 copy in the bias cell) and carry 2.3I instead of 3I. The
return mirrors are 0.8 um long, and MNCM is wider so that MPOP keeps its
headroom with the lower fold current. In the gm bench on the schematic
(`signoff sim signoff/remtap.toml gm --schematic`, every locked corner) the
least margin of the fold, mirror and output-cascode groups is 0.195 V (MPON at
ss_hot), gm deviation is 10.2 to 11.0 %, the output common-mode spread is 41 to
65 mV, and gm at mid-rail at ss_hot rose from 44.5 to 61.7 uS.

Offset shares by device group
-----------------------------

Each group's share of the preamp's own offset was measured with the kit's
per-device mismatch switch (mm_ok) on one group at a time, 16 samples of a DC
sweep of three preamps at taps 1, 8 and 15, ss_hot, schematic. This run sits
outside the project's benches and its figures are the preamp alone, without
the latch.

.. list-table::
   :header-rows: 1

   * - Group
     - Landed design (mV)
     - Repaired design (mV)
   * - all devices
     - 8.9, 7.8, 5.0
     - 4.2, 3.6, 5.3
   * - input pairs
     - 3.3, 2.6, 3.5
     - 3.9, 3.2, 3.9
   * - fold sinks and their resistors
     - 1.8, 2.3, 1.5
     - 1.5, 1.4, 1.6
   * - return mirrors
     - 6.1, 6.1, 8.8
     - 1.8, 2.7, 3.8
   * - loads and MNCM
     - 0.8, 1.1, 0.9
     - 0.5, 0.4, 0.6
   * - every other group
     - 1.2 or less
     - 0.2 or less

In the landed design the return mirror, working in triode, was the largest
share. Saturated and 0.8 um long it gives less than half of that, and the
degenerated fold sinks give a little less than before at 0.75 of the current.
The input pairs now carry most of what is left. They were not grown, because
they set the ladder's kick. The mirror is still the largest share at the high
tap, where it carries the whole fold current, and a longer mirror would trade
its pole against the sampling figures. The groups do not add exactly,
because each row is its own set of 16 draws.

Sampling skew on the redrawn unit
---------------------------------

The redrawn unit's extraction put 42 fF of wiring on each of low_p and low_n,
the links from the pair column to the fold column, against 3 fF estimated, and
12 fF of it lay between the two, which a differential signal sees twice. The
PMOS pairs' path then lagged the NMOS pairs' path. The skew bench on the
extracted unit at ss_hot gave 527 ps, with taps 1 and 2 (PMOS pairs alone)
about 2.7 ns after the input and tap 15 (NMOS pairs alone) 2.26 ns. With
every capacitor of the two low nodes taken out of the extracted netlist the
same bench gave 192 ps, which located the lag. The schematic now carries the
extraction's wire loads. The trials ran one bench at one corner at a time, on
the extracted unit unless the table says otherwise.

.. list-table::
   :header-rows: 1

   * - Trial
     - Sampling skew
     - Kept
   * - return mirrors 0.6 um long (1.9 and 2 um wide) instead of 0.8 um
     - 454 ps at ss_hot, 268 ps at tt, 227 ps at ss_cold, 183 ps at ff_cold
     - yes
   * - drain resistors of 40 kohm (schematic)
     - gm deviation 47 % at ss_hot, because the larger drop leaves the NMOS
       pairs no headroom at the top of the range
     - no
   * - NMOS gate capacitors of 2.5 by 1 um on drain_n and drain_p
     - 44 ps at tt and 102 ps at ss_hot on the schematic with its earlier
       wire estimates, but the extracted unit lost the falling decision at
       ss_hot and the rising one at ss_cold in the unit delay bench, with
       1 um capacitors too, because 4.8 ns after the 52 mV step the preamp's
       output still stood 15 mV on the old side
     - no
   * - fold cascodes MNCP and MNCN half as wide (6 um)
     - 451 ps at ss_hot
     - no
   * - the two low links 3 um apart instead of 0.6 um
     - 422 ps at ss_hot
     - yes
   * - the low links 6 um apart, an avss shield between the low tracks and
       between the return tracks of the fold column, and each low track
       between unlike neighbours in the pair column
     - 353 ps at ss_hot (low mutual capacitance 3.1 fF)
     - yes
   * - drain resistors of 24 kohm
     - 255 ps at ss_hot, 159 ps at tt, 172 ps at ss_cold
     - yes
   * - drain resistors of 27 kohm
     - 194 ps at ss_hot and 229 ps at ss_cold, and the unit delay bench
       lost the falling decision at ss_hot
     - no

With 24 kohm the row stayed open at ss_hot, and the same design then lost
rail-step decisions in the delay bench. Both were closed together by a
faster return mirror, as Rail steps on the extracted unit describes.

Tail sources below the headroom rule
------------------------------------

The gm bench holds each tail source and cascode to 0.1 V of Vds minus Vdsat
wherever its pair carries 90 % of its largest current. The main pairs' tails
miss it at every corner, worst at MP1C with -0.274 V at ss_hot (common mode
2.06 V). A pair's current falls only once its tail source has left
saturation, and the cascode leaves first, so at the common mode where the
pair still carries 90 % the cascode is already about 0.2 V into triode. Three
trials were run on the schematic at every locked corner, with the same bench's
pair-current rule on a DC sweep:

.. list-table::
   :header-rows: 1

   * - Trial
     - Worst tail margin
   * - repaired design
     - -0.274 V, MP1C at ss_hot
   * - cascode lines 50 to 60 mV further from the tails (MNBC 1.2 um, MPBC 3 um wide)
     - -0.353 V, MP1C at ss_hot
   * - tail sources twice as wide, with their bias copies
     - -0.311 V, MP1C at ss_hot
   * - tail cascodes twice as wide, with their bias copies
     - -0.281 V, MP1C at ss_hot

None of them moved the figure toward the limit, and the repaired design is
kept. The third pairs' tails keep 0.08 to 0.2 V where their pairs conduct.

The rule itself was wrong. A pair turns off near its rail because its tail
leaves saturation, the cascode first, so no design can hold a tail to a
margin wherever its pair still carries 90 %. The rule is now on the tail
sources alone (MN1S, MN3S, MP1S and MP3S), over the common mode where their
own cascode is saturated, because there the source's Vds is set by the
cascode line. Read that way the NMOS sources kept only 61 mV at ss_hot and
77 mV at tt and ss_cold. MNBC was narrowed from 1.8 to 1.4 um first, which
raised vbnc by 59 mV and gave 0.102 V or more at every corner, but it
narrowed the common-mode window where both main tails are saturated from
0.21 to 0.13 V at ss_hot, below its target of 0.15 V, because the NMOS
window's lower end rises with the tail node. MNBC at 1.55 um kept the window
(0.16 V) and missed the margin (0.097 V at ss_hot). MNBC at 1.5 um raises
vbnc by 42 mV to 1.118 V and the main NMOS tail node by 34 mV at tt, and
gives 0.113, 0.102, 0.106 and 0.113 V of tail-source margin at tt, ss_cold,
ss_hot and ff_cold with a window of 0.15 V at ss_hot, both at their limits.
At 1.5 um the gm bench's operating point failed at ff_cold with an inner
node of an extracted load resistor singular, and the bench now carries the
offset bench's 1 Tohm shunt on every node, which left every figure at tt, ss_cold
and ss_hot as it was without it. gm flatness moved by less than 0.1 %.

Rail steps on the extracted unit
--------------------------------

With the 24 kohm drain resistors the delay bench on the extracted unit
decided wrongly on rail steps. At ss_hot every step from 0.2 V to 2 mV above
a tap was lost, and the schematic with the extraction's wire loads decided
all of them within 1.13 ns. A deck outside the project's benches located the
cause. It holds one comparator with an ideal clock, steps the input from the
rail to 2 mV past the tap 4.9 ns before the clock edge, and reads the
preamp's differential output at the edge against its settled value. At
ss_hot the extracted unit stood 40 to 55 mV on the old side at taps 1, 8
and 15, while the schematic stood 4 to 13 mV on the right side. With every
capacitor between two signal nets removed from the extracted netlist, and
those to the supplies kept, the margin came back to 3 to 11 mV on the right
side.

Two things made the drawn preamp slow. The drain links ran 0.6 um apart on
Metal5 over 40 um, with 6.6 fF between drain_n and drain_p, which a
differential signal sees twice. The 1.9 and 2 um by 0.6 um return mirror
and the 24 kohm drain resistor sized to match it each had a pole near
120 MHz, so the extracted preamp's bandwidth at ss_hot was 112 MHz against
224 MHz for the landed unit. The trials below ran the deck at ss_hot on the
extracted netlist, with sizes changed in the netlist itself unless the
table says the layout was redrawn. Each figure is the worst margin over the
six rail steps at taps 1, 8 and 15, where a positive margin is a right
decision.

.. list-table::
   :header-rows: 1

   * - Trial
     - Worst margin
     - Kept
   * - extracted unit with 24 kohm drain resistors
     - -55 mV
     - no
   * - drain_n link 4.8 um lower, 1.6 fF between the drain nets (redrawn)
     - -35 mV
     - yes
   * - loads of 20 kohm instead of 26.5 kohm
     - -16 mV
     - yes
   * - return mirror 6 and 6.4 um by 0.4 um, drain resistors kept
     - -28 mV
     - yes
   * - fold current raised by 30 percent, with the wider mirror
     - -50 mV
     - no
   * - wider mirror, 12 kohm drain resistors, 20 kohm loads
     - -4.5 mV
     - no
   * - avss and avdd shields between the drain, tail and low tracks of the
       pair column, with the wider mirror, 10 kohm drain resistors and
       20 kohm loads (redrawn)
     - -4.4 mV
     - no
   * - wider mirror, 10 kohm drain resistors, 20 kohm loads (redrawn)
     - -4.9 mV
     - no

The deck's margin is pessimistic against the delay bench, which finds each
unit's own trip point and clocks it through the real buffer. The drawn
design with 10 kohm decided every step at every corner of the delay bench,
but the skew bench then gave 286 ps at tt and 396 ps at ss_hot, because the
NMOS pairs' path had become the faster one. The delay bench at ss_hot and
the skew bench at tt were run with 14 and 18 kohm. 14 kohm gave 2.22 ns and
217 ps, and 18 kohm gave 2.33 ns and 155 ps. The design keeps 18 kohm, 20
kohm loads and the 6 and 6.4 um by 0.4 um mirror, with the drain links apart.
On that drawing ``signoff sim signoff/remtap.toml delay`` gave 1.61, 1.54,
2.29 and 1.27 ns at tt, ss_cold, ss_hot and ff_cold with no wrong decision,
and the skew bench gave 156, 122, 217 and 115 ps.

The remaining steps that the deck shows closest to the old side are those
across the whole range (tap 1 from 2.8 V and tap 15 from 0.2 V). There the
third pair's tail swings about 1.5 V at the tail current alone, and the pair
carries no current until it arrives, about 6 ns after the step at ss_hot.
The lower load costs gain, from 3.5 to 2.7 at ss_hot, which raises the
latch's share of the offset. The offset bench with 10 kohm drain resistors
gave 7.7, 6.9 and 9.4 mV at tt and 8.3, 7.1 and 10.9 mV at ss_hot (30
samples, taps 1, 8 and 15).

CI time and the offset bench on the 18 kohm design
--------------------------------------------------

The first clean run of ``.ci/run`` with the wider mirror took 286
CPU-minutes and failed, because two of the 30 offset samples at tt lost the
operating point of the preamp-only sweep. Gmin stepping found an inner node of
an extracted load resistor singular, the same fault that the unit delay bench
had met at ss_cold. The offset bench also took 118 s a sample with the default
sparse solver, twice as long as on the earlier design, and its 60 samples at
tt and ss_hot took about 118 of the 286 CPU-minutes. The offset bench now has
a 1 Tohm shunt on every node, as the unit delay bench has, and uses KLU, as the
delay bench does. Both failing samples then converged, and a sample took 42 s.
The delay bench now searches its trip points over +/-10 mV in 8 halvings
instead of +/-40 mV in 10, the same resolution of 0.08 mV, and steps its
inputs with a largest step of 50 ps instead of 20 ps. At ss_hot the two
changes left every decision as it was, moved the worst delay by 18 ps and cut
the bench's CPU time from 530 s to 411 s. On the first tt sample the solver
alone moved one trip point by 2.6 mV and left the other two as they were, so
the offset figures of the runs before and after the change are not sample for
sample the same.

First code beside a rising ready
--------------------------------

The first ready bench at tt and ss_cold, with a count of 32 cycles, counted
two wrong codes at each corner while ready was high. The code register
loaded only once ready was high, so for one period after each rise of ready
the code still read 0. The code register now loads from the edge on which
ready rises, and the same runs with a count of 64 cycles counted no wrong
code.

Ready bench step control at 1 nA
--------------------------------

The first run of the ready bench at tt stopped with a time step too small at
699 ns, while ibias was still at 1 nA and the preamps' inner nodes floated. The
bench now gives every node a 1 Tohm shunt, as the offset and gm benches do,
and then ran at tt and ss_cold.

Sizing the ready count
----------------------

The bias detector rises before the bias lines have settled. In the ready
bench the fold sink line vbnf was 250 mV below its final value when the
detector rose at tt, and it is the last line to come within 10 mV of its
final value, 685 ns after the detector's rise at tt and 729 ns at ss_cold.
The first runs used counts of 32 and 64 cycles. A count of 64 leaves 800 ns
at 80 MS/s, a tenth more than vbnf needs. The count is now 80 cycles, 1 us
at 80 MS/s, 37 % more than the slowest line's settling.

Latch memory
------------

A latch that decided 1 trips about 9.5 mV higher at its inputs on its next
decision than one that decided 0, at ss_hot, which is 3.2 to 3.8 mV at the
converter's input and about 3.3 mV at tt. With a static input inside that
band a unit's decisions alternate. The offset bench reads the second of two
decisions at each trial level, so its trip points depend on the search path
within the band, and a search that read the first decision after an
operating point with the SR latch set to 0 gave trip points 1.3 to 3 mV away
on two tt samples. The latch deck of the model therefore searches each latch
once after a primed 1 and once after a primed 0 and takes the middle. Giving
the SR latch's other output the same load as the down-shift inverter's did
not change the memory in one run at ss_hot. Its cause is not found, and the
model carries one level a unit.

Cutting the CI time
-------------------

Each lever was tried on one bench at one corner before it was kept.

.. list-table::
   :header-rows: 1

   * - Trial
     - Result
     - Kept
   * - delay bench at reltol 1e-3 in place of 1e-4, ss_hot
     - 21 % less CPU time, but trip points moved by about 2 mV, the size of
       the overdrive
     - no
   * - offset bench reading the first decision after an operating point
       with the SR latch set, two tt samples
     - a third of the transient time, but trip points moved by 1.3 to 3 mV
       (Latch memory)
     - no
   * - offset bench with a largest step of 0.5 ns in place of 0.1 ns, two tt
       samples
     - about a seventh less CPU time, one of six trip points moved by one
       step of the search
     - no
   * - ramp stepped only within 0.4 LSB of each transition, tt
     - 195 samples in place of 240, the same transitions, DNL, power and
       model agreement
     - yes
   * - 80 MS/s ramp at 1/8 LSB within the same windows, tt
     - 105 samples in place of 240, no missing code
     - yes
   * - ramp with a largest step of 1/25 period in place of 1/50, tt and
       ss_hot
     - 6 % less CPU time and the same records at 50 MS/s, but one sample
       0.8 mV below tap 3 decided otherwise at 80 MS/s
     - no
   * - 80 MS/s ramp without the model's parameter decks, whose agreement
       row is judged at 50 MS/s only
     - 370 s in place of 530 s at tt
     - yes
   * - converter benches' encoder built with a count of one cycle
     - the ramps, the metastability bench and the datasheet runs keep their
       warm-up of three periods in place of 83
     - yes

A profile of one offset sample showed where its time goes. Each of its ten
trial transients takes about 2.7 s, of which the operating point after each
``reset`` takes about 0.7 s, so the search itself is the cost.

Latch deck step control at ff_cold
----------------------------------

The first whole set of ramps with the latch deck stopped at ff_cold, where
the latch deck's transient found a time step too small at 63 ns on the clock
node, at a reltol of 1e-3. A 1 Tohm shunt on every node let that run pass
and left the nominal trip points and memories at tt as they were, but the
next CI run stopped at ff_cold again, at 23 ns. At the configuration's
reltol of 1e-4, with the shunt, the latch decks of the four ramps and of
four model runs from that CI run all passed, with trip points within one
step of those at 1e-3, at 60 to 68 CPU-seconds each in place of about 45.

Metastability search step control at tt
----------------------------------------

With MNBC at 1.5 um and before the bias detector was placed in the flash,
one of the fourteen trial transients of the metastability bench's trip
search at tt stopped with a time step too small at 12 ns on node ibias, and
the bench failed. The same bench on the old bias cell passed. Once the
detector sat in the flash the bench passed at tt and ss_hot in every later
run, in this session's shares and both CI runs. Nothing was changed for it,
so the search's step control at that corner stays a hazard to watch.
