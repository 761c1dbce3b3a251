remtap datasheet
================

remtap is a 4-bit, 50 MS/s flash analog-to-digital converter for the IHP
SG13G2 kit. It converts a single-ended input anywhere between 0.2 V and 2.8 V,
which lets a microcontroller watch its 3.3 V pins and trip a PWM current loop
within two clock periods. Fifteen comparators sit on an rppd ladder whose taps
span 0.3625 V to 2.6375 V, one LSB (162.5 mV) apart. Each comparator is a
constant-gm rail-to-rail preamp followed by a StrongARM latch, so its gain,
decision time and sampling instant hardly depend on the tap that it sits on.
The thermometer code is captured, bubble-corrected, encoded and registered
in the 1.2 V core domain. A bias detector and a count of clock cycles hold a
ready output low, and the code at 0, until the bias lines have settled after
the reference current arrives. There is no trim.

Every figure below names the run that made it and whether it comes from the
model, the schematic or the extracted layout. "CI run" means the run of
``bash .ci/run`` on a clean clone that the README's results table records.
Figures marked ``make datasheet-runs`` come from that target's ``signoff
sim`` commands, run outside CI on commit 3a6b633. That commit's circuits
differ from the CI run's in vbnc, which is now 42 mV higher, and in the bias
detector, which it did not have. Those runs were not repeated.
The comparator unit (preamp and latch) is drawn in Magic, and every run
simulates its extraction (capacitance only). The ladder, bias generator and
clock buffer are schematics with junction areas and estimated wire loads.

Cells
-----

The README shows the converter's block diagram. The preamp and the latch are
xschem schematics, and the comparator unit that joins them is drawn by
``layout/remtap_comparator.tcl``.

.. figure:: pictures/remtap_preamp.png
   :width: 100%

   remtap_preamp, the constant-gm rail-to-rail preamp (schematic).

.. figure:: pictures/remtap_latch.png
   :width: 80%

   remtap_latch, the StrongARM latch with its SR latch and down-shift
   inverter (schematic).

.. figure:: pictures/remtap_bias_detector.png
   :width: 100%

   remtap_bias_detector, which raises bias_ok once the reference current is
   present (schematic).

.. figure:: pictures/remtap_comparator_layout.png
   :width: 80%

   remtap_comparator, the drawn unit, turned a quarter turn clockwise
   with the pair column at the top, the fold column below it, and the
   latch with its down-shift inverter at the right (layout).

Ports and supplies
------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - avdd, avss
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - dvdd, dvss
     - supply
     - 1.08 to 1.32 V
     - core supply and ground
   * - vin
     - input
     - 0.2 to 2.8 V
     - signal, from a source of 200 ohm
   * - vrefp, vrefn
     - input
     - 2.8 V, 0.2 V
     - ladder ends, held by the system
   * - ibias
     - input
     - 10 uA into the pin
     - reference current, sunk by a diode-connected hv NMOS
   * - clk
     - input
     - avdd
     - conversion clock, 50 MHz, 50 % duty, comparators evaluate while it is
       high
   * - rst_n
     - input
     - dvdd
     - asynchronous reset of the capture and output registers and of ready,
       active low, held low until avdd and dvdd are within their ranges
   * - code[3:0]
     - output
     - dvdd
     - binary code, 0 while ready is low
   * - ready
     - output
     - dvdd
     - high while the codes are valid, with avdd and dvdd within their
       ranges

Operation
---------

The preamps track the input while clk is low and the latches are in
precharge. On the rising edge of clk every latch decides between its
preamp's outputs, and its SR latch holds the decision until the next rising
edge. The clock buffer drives the latches at avdd level, so the sampling edge
passes through no level shifter, and drives the encoder with the inverted
clock (clkd) at dvdd level through one hv down-shift inverter.

The encoder captures the fifteen decisions on the falling edge of clk. It
votes each captured bit with its two neighbours (a 1 below the lowest and a 0
above the highest), finds the top of the thermometer code, encodes it and
registers the code on the next falling edge. The code of a decision therefore
appears two falling edges after the rising edge that started it, 1.5 clock
periods later. A comparator that resolves late disturbs one captured bit,
never the four code bits at once. A single bubble or sparkle in the
thermometer code is removed by the vote.

rst_n clears both registers at once and may be asserted at any time. The
code reads 0 until the first decision after its release has passed both
registers.

Ready
~~~~~

While the preamps are unbiased the latches decide all ones, so without a
guard the code would read 15 until the bias lines have settled. The bias
detector (remtap_bias_detector) raises bias_ok at dvdd once the reference
current is present. It copies the current from vbn against a weak PMOS that
is always on, which sets its trip point, and copies the ibias pin's diode
stack against a copy from vbp, which drops bias_ok within about 25 ns when
the current stops. bias_ok is high only while both copies win.

A low level of rst_n or of bias_ok clears two synchroniser flops, the ready
count, ready and the code register at once, without a clock edge, so ready
falls even when clk and the bias generator stop together. The release passes
the two synchroniser flops on clkd, and ready rises 80 clkd cycles later,
on the same edge that registers the first valid code. Until then the code
reads 0. The count covers the slowest bias line's settling after the
detector's rise at clock rates up to 80 MHz.

ready is valid only while avdd and dvdd are within their ranges. Nothing in
the ready path senses avdd, the count is a fixed number of clkd edges, and
with avdd well below its range the bias detector can report the current
present. On a slow avdd ramp ready can therefore rise with wrong codes while
avdd is still below its range, so the system holds rst_n low until both
supplies are within their ranges.

Timing
~~~~~~

.. list-table::
   :header-rows: 1

   * - Step
     - Figure
     - Run
   * - clock to latch output at 2 mV overdrive, worst tap and step
     - 1.25 ns (ff_cold) to 2.27 ns (ss_hot)
     - delay bench, CI run, extracted unit
   * - spread of the taps' mean preamp delays under the full-scale sine,
       clk held low
     - 115 ps (ff_cold) to 217 ps (ss_hot)
     - skew bench, CI run, extracted unit
   * - latency from the sampling edge to the registered code
     - 1.5 clock periods
     - by design, the ramp and the model read the code there
   * - wake-up from the arrival of ibias to the first right code
     - 620 ns at tt, 540 ns at ss_cold
     - wake-up bench, ``make datasheet-runs``, extracted unit
   * - arrival of ibias to the rise of bias_ok
     - 545 ns at tt, 452 ns at ss_cold
     - ready bench, CI run, extracted unit
   * - rise of bias_ok to the slowest bias line (vbnf) within 10 mV of its
       value
     - 685 ns at tt, 729 ns at ss_cold
     - ready bench, CI run, extracted unit
   * - ready count after the two synchroniser edges
     - 80 clkd cycles, 1.6 us at 50 MS/s, 1 us at 80 MS/s
     - by design
   * - arrival of ibias to the rise of ready at 50 MS/s
     - 2171 ns at tt, 2092 ns at ss_cold
     - ready bench, CI run, extracted unit
   * - loss of ibias to the fall of bias_ok and of ready
     - 26 ns at tt, 22 ns at ss_cold
     - ready bench, CI run, extracted unit
   * - conversions registered between the loss of ibias and the fall of
       ready
     - 1 at tt and at ss_cold
     - ready bench, CI run, extracted unit
   * - encoder setup and hold slack at the slow and fast corners, 20 ns
       clock, 5 % derate
     - 5.53 ns setup, 0.12 ns hold
     - flow bench, CI run, routed encoder

The wake-up bench holds the input at the middle of code 8 with the supplies
and clock running, steps ibias from 1 nA to 10 uA in 1 ns, and reads the time
at which the registered code becomes 8 and stays there. Each of the four bias
lines carries about 1.9 pF of MIM decoupling, which the mirrors charge from
the reference current. The wake-up bench builds the encoder with a count of
one cycle, so it times the bias lines and not ready.

The ready bench runs the whole converter with the encoder's own count at
50 MS/s with the input in the middle of code 5. Reset is released at 25 ns,
ibias arrives from 1 nA at 150 ns, and once ready has risen ibias stops for
400 ns and returns. The run ends 400 ns after the return, with the detector
risen again and ready held low by the count. The count is sized so that at
80 MS/s it outlasts the slowest bias line's settling by 37 %, and it holds
at any lower clock rate. Every other converter bench builds the encoder with
a count of one cycle, so that ready rises three clkd edges after reset.

Electrical characteristics
--------------------------

The corners are tt (3.3 V, 27 C, core 1.2 V), ss_cold (3.0 V, -40 C, core
1.08 V), ss_hot (3.0 V, 105 C, core 1.08 V) and ff_cold (3.6 V, -40 C, core
1.32 V), with slow passives at the ss corners and fast ones at ff_cold.
Limits are the specification's unless a row says otherwise. Every row comes
from the CI run unless its source names ``make datasheet-runs``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Source
   * - resolution
     -
     - 4 bits, 1 LSB = 162.5 mV
     -
     -
     -
     - design
   * - input range
     -
     - 0.2 V to 2.8 V
     -
     -
     -
     - design
   * - preamp gm at avdd/2
     -
     - 73.3 uS
     - 80.9 uS
     - 61.6 uS
     - 85.5 uS
     - gm bench, extracted preamp
   * - gm deviation, common mode 0.2 V to 2.8 V
     - at most 20 %
     - 9.9 %
     - 10.2 %
     - 10.3 %
     - 10.6 %
     - gm bench, extracted preamp
   * - preamp output common-mode spread
     - at most 100 mV (own row)
     - 45.8 mV
     - 42.7 mV
     - 57.7 mV
     - 35.5 mV
     - gm bench, extracted preamp
   * - least Vds minus Vdsat of the fold sinks and cascodes, mirrors and
       output cascodes, common mode 0.2 V to 2.8 V
     - at least 0.1 V (own row)
     - 0.29 V
     - 0.23 V
     - 0.32 V
     - 0.29 V
     - gm bench, extracted preamp
   * - least Vds minus Vdsat of the main and third pairs' tail sources where
       their own cascode is saturated
     - at least 0.1 V (own row)
     - 0.113 V
     - 0.102 V
     - 0.106 V
     - 0.113 V
     - gm bench, extracted preamp
   * - overlap of the NMOS and PMOS input windows
     - at least 0.15 V (design target)
     - 0.65 V
     - 0.30 V
     - 0.15 V
     - 1.15 V
     - gm bench, extracted preamp
   * - offset sigma at taps 1, 8 and 15, 30 samples
     - at most 15 mV (ss_hot own row, 8 mV target)
     - 6.7, 7.5, 8.8 mV
     -
     - 6.8, 8.4, 10.6 mV
     -
     - offset bench, extracted unit
   * - clock to latch output at 2 mV overdrive, worst tap and step, rail
       steps included
     - at most 4 ns
     - 1.60 ns
     - 1.53 ns
     - 2.25 ns
     - 1.25 ns
     - delay bench, extracted unit
   * - spread of the latch delays over the taps
     -
     - 56 ps
     - 37 ps
     - 193 ps
     - 33 ps
     - delay bench, extracted unit
   * - spread of the taps' mean preamp delays under the full-scale sine,
       clk held low
     - at most 225 ps (own row)
     - 155 ps
     - 125 ps
     - 215 ps
     - 117 ps
     - skew bench, extracted unit
   * - sampling error from those delays at each tap's slope
     - at most 40.6 mV (own row)
     - 23.1 mV
     - 22.7 mV
     - 24.1 mV
     - 26.5 mV
     - skew bench, extracted unit
   * - largest preamp delay under that sine, clk held low
     -
     - 1.90 ns
     - 1.85 ns
     - 2.18 ns
     - 1.69 ns
     - skew bench, extracted unit
   * - largest tap motion under that sine
     -
     - 13.1 mV
     - 13.0 mV
     - 13.9 mV
     - 12.3 mV
     - skew bench, extracted unit
   * - missing codes on the ramp at 50 MS/s
     - 0
     - 0
     - 0
     - 0
     - 0
     - ramp, extracted unit
   * - largest DNL on the ramp
     - at most 0.5 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - ramp, extracted unit
   * - missing codes on the ramp at 80 MS/s
     - 0 (stretch)
     - 0
     -
     -
     -
     - ramp, extracted unit
   * - codes other than 7 or 8 with the input within 1.2 uV of tap 8's trip
     - 0 (design target)
     - 0
     -
     - 0
     -
     - metastability bench, extracted unit
   * - power at 50 MS/s, ladder and reference current included
     - at most 12 mW at tt
     - 9.61 mW
     - 8.58 mW
     - 8.66 mW
     - 10.66 mW
     - ramp, extracted unit
   * - input-referred noise, tap 8 (estimate)
     -
     - 615 uV
     - 484 uV
     - 730 uV
     - 519 uV
     - noise bench, ``make datasheet-runs``, extracted preamp
   * - wake-up from the bias current to the first right code
     -
     - 620 ns
     - 540 ns
     -
     -
     - wake-up bench, ``make datasheet-runs``, extracted unit
   * - model against the transistors' transition levels
     - at most 0.15 LSB
     - 0.063 LSB
     - 0.063 LSB
     - 0.063 LSB
     - 0.063 LSB
     - ramp and model
   * - SNDR on the model, least of 4 mismatch samples
     - at least 23 dB (24.5 dB stretch)
     -
     - 25.25 dB
     - 25.05 dB
     -
     - model bench
   * - ibias at the bias detector's trip over 10 uA, rising and falling
     - 0.15 to 0.7 (own rows)
     - 0.349, 0.350
     - 0.267, 0.268
     - 0.224, 0.224
     - 0.474, 0.474
     - bias detector bench, schematic
   * - bias detector's standing current from avdd
     -
     - 1.27 uA
     - 1.26 uA
     - 1.00 uA
     - 1.69 uA
     - bias detector bench, schematic
   * - codes other than 0 while ready is low, and wrong codes while it is
       high
     - 0 and 0 (own rows)
     - 0, 0
     - 0, 0
     -
     -
     - ready bench, extracted unit

The ramp steps the input by 1/16 LSB within 0.4 LSB of each nominal
transition and jumps between those windows, so a DNL of 0 LSB means that
every code is exactly 16 steps wide, and a model error of 0.063 LSB is one
step at one transition. A transition found outside its window would count
as a whole LSB of DNL. The 80 MS/s ramp steps by 1/8 LSB in the same windows
and judges missing codes only.

Error budget
------------

Half an LSB (81 mV) of DNL at three sigma is split by root sum of squares
among comparator offset, ladder mismatch and tap-to-tap delay skew.

.. list-table::
   :header-rows: 1

   * - Source
     - Allowance at three sigma
     - Measured
     - Run
   * - comparator offset, two comparators a code width
     - 0.39 LSB
     - 0.23 LSB at tt (sigma 8.7 mV, the worst tap), 0.28 LSB at ss_hot
       (10.6 mV)
     - offset bench, CI run, extracted unit
   * - ladder mismatch
     - 0.05 LSB
     - 0.004 LSB (sigma 0.22 mV of the largest width error)
     - ladder bench, 30 samples, ``make datasheet-runs``, schematic
   * - tap-to-tap spread of the preamp delays at 0.18 V/ns, clk held low
     - 0.25 LSB (225 ps)
     - 0.17 LSB at tt (156 ps), 0.24 LSB at ss_hot (217 ps)
     - skew bench, CI run, extracted unit
   * - root sum of squares
     - 0.5 LSB
     - 0.29 LSB at tt, 0.37 LSB at ss_hot
     -

The skew is taken at the sine's steepest slope, at tap 8, although the
taps with the largest delays are the outer ones, where the slope is 0.068
V/ns. The share is therefore an upper bound for the preamp delays with the
clock held low. It is not a bound on the running converter's sampling
instants, whose spread over the taps no CI bench measures.

Power by block
--------------

Power was measured by the power bench (``make datasheet-runs``, extracted
unit) at tt and 50 MS/s with the input held at the middle of code 8. The
bench wires the flash's blocks at the top level so that each has supplies of
its own, and runs four clock periods with the clock running and four with it
held low. The latches' share is the difference between the two. The encoder
is not a transistor circuit in any bench, so its figure is OpenSTA's estimate
in the flow bench's final report, at the default switching activity.

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt
   * - ladder (2.6 V across 2 kohm)
     - 3.27 mW
   * - 15 preamps
     - 4.98 mW
   * - 15 latches, SR latches and down-shift inverters
     - 0.67 mW
   * - bias generator, reference current included
     - 0.26 mW
   * - clock buffer
     - 0.46 mW
   * - analog total
     - 9.64 mW
   * - encoder (OpenSTA estimate, the flow's two corners, CI run)
     - 92 uW, 139 uW

The ramp's figure at tt (9.61 mW) includes every supply, both references and
the reference current over whole clock periods of the ramp. The ladder takes a
third of the power because its resistance was cut to a quarter of the plan's
to hold down the ladder's kick (Design failures, The ladder's kick).

Noise
-----

The comparator's input-referred noise is an estimate. ngspice has no
periodic noise analysis and its devices are silent in a transient, so the
noise bench (``make datasheet-runs``, extracted preamp, schematic latch in
precharge) integrates the preamp's differential output noise from 1 kHz to
100 GHz in ``.noise`` and divides it by the preamp's gain at 1 kHz. The input
comes through 200 ohm and the tap through the ladder's resistance at that
tap. The latch's own noise during regeneration is not in the figure.

.. list-table::
   :header-rows: 1

   * - Tap
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - 1 (0.3625 V)
     - 568 uV
     - 456 uV
     - 655 uV
     - 492 uV
   * - 8 (1.5 V)
     - 615 uV
     - 484 uV
     - 730 uV
     - 519 uV
   * - 15 (2.6375 V)
     - 596 uV
     - 518 uV
     - 811 uV
     - 522 uV

At under 1 mV rms the noise is a tenth of the offset sigma and under 0.6 % of
an LSB.

Model
-----

The real-number model (``model/remtap_model.sv``) has fifteen comparators,
each with its own trip level and its own sampling delay for a rising and for
a falling input. At each rising clock edge at time t, unit k decides
vin(t - d) > level(k), where d is its rising delay if the input crosses the
level rising and its falling delay if it crosses falling. The project's own
encoder RTL follows on the inverted clock, so the model's code carries the
same latency as the transistors'. The same sources run in Verilator and in
Icarus Verilog and give identical code records.

The parameters come from two decks that the model bench and the ramp run at
their own corner and mismatch sample. The sampling-skew bench's deck runs on
the whole remtap_flash with one input and the real ladder. Each unit's
preamp level is where its preamp outputs cross in a DC sweep with the
latches in precharge, and the same sweep gives the unit's output common mode
there and its DC gain over 5 mV either side. The unit's delays are the times
by which that crossing lags the input's crossing of the level, rising and
falling, under the full-scale 23.39 MHz sine with the clock held low. The
latch deck (``benches/latch_levels.sp``) then searches the fifteen latches
of the same sample alone and at once by halving their input differences.
Each latch sits at its unit's output common mode behind the preamp's load
resistor, with the extracted unit's capacitance on its inputs, and the real
clock buffer drives all fifteen. The latches in that deck are the latch's
schematic with its estimated wire loads. The model's level of each unit is
its preamp level plus its latch's trip point divided by the unit's gain.

A latch remembers its last decision. At ss_hot it trips about 9.5 mV higher
at its inputs after a decision of 1 than after a decision of 0, which is
3.2 to 3.8 mV at the converter's input, and a static input within that band
makes the unit's decisions alternate. The latch deck searches each latch
once after each kind of decision and takes the middle of the two trip
points. The model has one level for each unit and leaves the memory out.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - Run
   * - SNDR, four mismatch samples each
     - at least 23 dB (24.5 dB stretch)
     - 25.25 to 25.68 dB at ss_cold, 25.05 to 25.60 dB at ss_hot
     - model bench, CI run
   * - ENOB
     -
     - 3.87 to 3.98 bits
     - model bench, CI run
   * - SFDR
     -
     - 35.7 to 37.9 dB
     - model bench, CI run
   * - SNDR, nominal tt
     -
     - 25.70 dB
     - model bench, CI run
   * - codes missing from the sine record at tt
     - 0 (design target)
     - 0
     - model bench, CI run
   * - largest gap to the transistor ramp's transition levels
     - at most 0.15 LSB
     - 0.063 LSB at every corner
     - ramp, CI run

The model bench converts 1024 samples of a -0.5 dBFS sine at 479/1024 of 50
MS/s (23.39 MHz) and takes SNDR, ENOB and SFDR from a rectangular-window FFT
of the codes, with DC left out. An ideal 4-bit quantizer of the same record
gives 25.9 dB. The textbook figure for 4 bits at -0.5 dBFS, 25.3 dB, assumes a
uniform quantization error, which so few levels do not give. One missing
bottom code costs about 2.3 dB (23.6 dB for an ideal quantizer), above the 23
dB row, so the fault that wires the lowest comparator to tap 2 is caught by
the model's own missing codes at tt instead.

Each model run, with the flash's and the latch's decks of its own sample,
took 125 to 145 CPU-seconds in the CI run.

The sine bench (``make datasheet-runs``, extracted unit) runs 64 samples of
the same sine on the whole transistor converter at tt and at ss_hot, and the
model on the same piecewise-linear input with parameters from the same
corner's deck. The model decides at the clock source's edge, while each latch
decides a clock buffer and a latch aperture later, a delay that the skew
bench leaves out because it holds the clock low. The bench therefore also
runs the model on the input advanced by a common delay of 0 to 1 ns in steps
of 25 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes that differ, no common delay
     - Common delay with the fewest differing codes
     - Codes that differ at that delay
   * - tt
     - 25 of 64, each by one code
     - 600 ps
     - 1 of 64, by one code
   * - ss_hot
     - 35 of 64, each by one code
     - 750 ps
     - 1 of 64, by one code

So the model's own delays need one common delay of the clock path added to
follow the transistors' codes. A common delay shifts the whole record in time
and leaves SNDR as it is, so the model keeps its sampling instant at the
clock edge.

Latch term check
~~~~~~~~~~~~~~~~

``make latch-check`` runs both parameter decks at ss_hot on the 30 mismatch
samples of the offset bench's ss_hot rows and prints the model's level at
units 1, 8 and 15 against their taps. signoff seeds sample n with n in both
benches. The latch deck's latches draw their mismatch apart from those of the
offset bench, and the flash's preamps apart from the offset bench's, so the
table compares sigmas over the samples, not samples. The check was run on
commit d720382 and the offset bench on d243501, whose circuits and offset
deck are the same, and both come before vbnc was raised by 42 mV and the bias
detector was added, with the comparator unit and its preamp simulated
from their extraction. The ladder, bias generator and clock buffer, and the
latch deck's latches, are schematics. The offset bench's parts are its
preamp-only crossing and the rest of its trip point.

.. list-table::
   :header-rows: 1

   * - Sigma over 30 samples at ss_hot
     - Tap 1
     - Tap 8
     - Tap 15
   * - model's level, preamp level plus latch term
     - 6.31 mV
     - 6.76 mV
     - 10.11 mV
   * - offset bench, whole comparator
     - 6.41 mV
     - 8.74 mV
     - 10.56 mV
   * - preamp level, flash deck
     - 4.93 mV
     - 6.73 mV
     - 8.81 mV
   * - preamp-only crossing, offset bench
     - 5.68 mV
     - 6.98 mV
     - 9.48 mV
   * - latch term, latch deck
     - 3.73 mV
     - 3.99 mV
     - 4.90 mV
   * - rest of the trip point, offset bench
     - 3.83 mV
     - 4.51 mV
     - 4.05 mV

At taps 1 and 15 the model's sigma lies within 0.5 mV of the offset bench's.
At tap 8 it is 2.0 mV lower, which misses the target of 1 mV, while each of
its parts lies within 0.6 mV of the offset bench's. The model's two terms
come from separate decks and are independent, yet at tap 8 their sum spreads
less than the root sum of squares of the parts, 7.8 mV, because over these
30 samples they happen to be anti-correlated. A sigma of 30 samples has a
standard error of about 13 %, so two such sigmas near 8 mV differ by about
1.5 mV rms by chance. The offset bench reads the second of two decisions at
the same trial, the first of which starts from the operating point, so its
trip points also depend on its search path within each latch's memory band.

The check took 56 CPU-minutes for 30 samples, 58 to 79 CPU-seconds a sample
for the flash's deck and 41 to 56 for the latch deck, two samples at a time.

.. figure:: pictures/remtap_spectrum.png
   :width: 80%

   Output spectrum of the model at ss_hot, first mismatch sample of the CI
   run, 1024 samples (25.06 dB SNDR).

Logic
-----

The encoder (``rtl/remtap_encoder.sv``) is synthesisable SystemVerilog. Its
self-checking bench runs in Verilator and in Icarus Verilog and drives the
encoder through the real-number model. It gives the model each unit's level
and delays and a real-number input that holds one value in each 0.25 ns cell
before a clock edge, so the bench knows which value each unit sees and so
the code expected. With levels and delays chosen to make the units read a
given word it sends the clean thermometer codes, every single bubble and
sparkle that the vote must remove, and 4000 random words from a fixed seed,
and then a sampled sine, and checks each registered code against a reference
written in the bench. Before those it runs the ready sequences on a held
input: reset, rst_n released with no bias, the detector's first rise, ready
held through and past the count's end, a drop of bias_ok across one clock
edge, a drop with the clock stopped, and a reset with the bias present. It
checks ready and the code after every edge, and that both fall at once when
bias_ok falls. The CI run made 5692 checks, 4330 of them on words that are
not thermometer codes. The reset test in Icarus holds rst_n low from time 0
with the clock and inputs unknown, starts them, releases reset and checks
every output bit, ready included, through the count's end and eight more
cycles.

The flow bench takes the encoder through the kit's stock OpenROAD flow on
sg13g2_stdcell, synthesised by Yosys with its built-in read_slang, with a
20 ns clock, the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners and a 5 % derate. The decisions arrive at most 14.5 ns after the
capture edge and hold 9 ns after it, from the clock buffer's and the latch's
budgets.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - encoder bench failures, Verilator and Icarus, 5692 checks each
     - 0
     - 0
   * - output bits unknown after reset, Icarus
     - 0
     - 0
   * - routing and antenna violations
     - 0
     - 0
   * - worst setup slack, slow and fast corners
     - at least 0 ns
     - 5.53 ns
   * - worst hold slack, slow and fast corners
     - at least 0 ns
     - 0.12 ns

All five come from the CI run. The worst setup path starts at a thermometer
input at the fast corner and is set by its 14.5 ns input budget. The worst
hold check lies between the two synchroniser flops at the fast corner.
bias_ok is asynchronous to the clock and only clears those two flops, so the
flow takes no timing path from it. The routed encoder's cells cover
2665 um2, 49 % of its core.

Gate voltage at 3.6 V
---------------------

The hv devices are rated for 3.3 V between gate and source at 27 C. At avdd of
3.6 V, which the specification's supply range allows, the clock buffer, the
StrongARM latches and their SR latches see the full supply between gate and
source for half of every clock period. The ramp at ff_cold measured 3.63 V
between gate and source, the clock swing at avdd. No margin on the rating is
claimed, and a system that runs avdd above 3.3 V does so outside the kit's
rating.

Curves
------

.. figure:: pictures/remtap_gm.png
   :width: 80%

   Preamp gm against input common mode at each corner, relative to its value
   at avdd/2 (gm bench, CI run, extracted preamp).

.. figure:: pictures/remtap_dnl.png
   :width: 80%

   DNL of the whole converter on the ramp at each corner (ramp, CI run,
   extracted unit). Every code is 16 ramp steps wide.

Not signed off
--------------

Both configurations of the last CI run ended ``SIGNOFF PASS``, because none
of their checks failed. The items below lie outside those checks, and
``signoff/pending`` lists the open ones.

* The 4-bit run takes 184 to 215 CPU-minutes of CI against a target of 120,
  which would leave room for the 5-bit product under the cap of 200. The
  latest run is over that cap (``doc/ci_time.rst``).
* At two crossings of the specification's ranges, both with fast passives,
  the spread of the taps' mean preamp delays with the clock held low is 246
  and 257 ps against 225 ps, while the sampling error holds at every crossing
  (``doc/crossings.rst``). The drain resistor is a passive, and the path that
  it balances runs through an hv PMOS mirror.
* The offset sigma at the middle tap at ss_hot is 8.4 mV against the
  design target of 8 mV, a stretch row. The lower load that settles a rail
  step raises the latch's share.
* The ladder, the bias generator, the bias detector and the clock buffer
  are not drawn. They are simulated as schematics with junction areas and
  estimated wire loads.
* The ready bench runs on transistors at tt and ss_cold only, and its count
  is sized from the bias lines' settling at those two corners.
* The model's levels leave out the latch's memory of its last decision, 3.2
  to 3.8 mV at the input at ss_hot. At tap 8 the model's level spreads by
  2.0 mV less than the offset bench's trip point over the same 30 samples,
  against a target of 1 mV (Latch term check). The model decides at the
  clock source's edge with the preamp delays taken with the clock held low,
  and the sine bench lines it up with the latches by one common delay.
* The input-referred noise is an estimate from ``.noise`` and leaves out the
  latch's regeneration.
