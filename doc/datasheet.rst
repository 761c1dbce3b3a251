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
in the 1.2 V core domain. There is no trim.

Every figure below names the run that made it and whether it comes from the
model, the schematic or the extracted layout. "CI run" means the run of
``bash .ci/run`` on a clean clone that the README's results table records.
The comparator unit (preamp and latch) is drawn in Magic, and every run
simulates its extraction (capacitance only). The ladder, bias generator and
clock buffer are schematics with junction areas and estimated wire loads.

Block diagram
-------------

::

   vrefp ──┬── remtap_ladder (16 x rppd, 2 kohm) ── vrefn
           │ tap1 .. tap15
   vin ────┼────────────┐
           ▼            ▼
     ┌── remtap_comparator x15 ─────────────────────────────┐
     │ remtap_preamp ── outp/outn ── remtap_latch           │
     │ (3 NMOS + 3 PMOS pairs,       (StrongARM, NAND SR,   │
     │  one pair of folding nodes,    hv down-shift, dvdd)  │
     │  delay-matched NMOS path)                            │
     └──────────────┬──────────────────────┬────────────────┘
   ibias ─ remtap_bias (vbn vbnc vbp vbpc)  │ therm1 .. therm15
   clk ─── remtap_clkbuf ─ clka (avdd) ─────┘
                         └ clkd (dvdd) ─ remtap_encoder ─ code[3:0]
   rst_n ───────────────────────────────────────┘

.. figure:: pictures/remtap_preamp.png
   :width: 100%

   remtap_preamp, the constant-gm rail-to-rail preamp (schematic).

.. figure:: pictures/remtap_latch.png
   :width: 80%

   remtap_latch, the StrongARM latch with its SR latch and down-shift
   inverter (schematic).

.. figure:: pictures/remtap_comparator_layout.png
   :width: 80%

   remtap_comparator, the drawn unit, preamp on the left and latch on the
   right (layout).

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
     - asynchronous reset of the capture and output registers, active low
   * - code[3:0]
     - output
     - dvdd
     - binary code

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

Timing
~~~~~~

.. list-table::
   :header-rows: 1

   * - Step
     - Figure
     - Run
   * - clock to latch output at 2 mV overdrive, worst tap and step
     - @@DELAY@@
     - delay bench, CI run, extracted unit
   * - spread of the sampling delays under the full-scale sine
     - @@SKEW@@
     - skew bench, CI run, extracted unit
   * - latency from the sampling edge to the registered code
     - 1.5 clock periods
     - by design, the ramp and the model read the code there
   * - wake-up from the arrival of ibias to the first right code
     - @@WAKEUP@@
     - wake-up bench, ``make datasheet-runs``, extracted unit
   * - encoder setup and hold slack at the slow and fast corners, 20 ns
       clock, 5 % derate
     - @@FLOW_SLACK@@
     - flow bench, CI run, routed encoder

The wake-up bench holds the input at the middle of code 8 with the supplies
and clock running, steps ibias from 0 to 10 uA in 1 ns, and reads the time at
which the registered code becomes 8 and stays there. Most of it is the bias
lines' MIM decoupling charging from the reference current.

Electrical characteristics
--------------------------

The corners are tt (3.3 V, 27 C, core 1.2 V), ss_cold (3.0 V, -40 C, core
1.08 V), ss_hot (3.0 V, 105 C, core 1.08 V) and ff_cold (3.6 V, -40 C, core
1.32 V), with slow passives at the ss corners and fast ones at ff_cold.
Limits are the specification's unless a row says otherwise.

@@CHARACTERISTICS@@

Error budget
------------

Half an LSB (81 mV) of DNL at three sigma is split by root sum of squares
among comparator offset, ladder mismatch and tap-to-tap delay skew.

@@BUDGET@@

Power by block
--------------

@@POWER@@

Noise
-----

@@NOISE@@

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

The parameters come from the sampling-skew bench's deck, which the model
bench and the ramp run at their own corner and mismatch sample on the whole
remtap_flash with one input and the real ladder. Each unit's level is where
its preamp output crosses zero in a DC sweep with the latches in precharge.
Its delays are the times by which that crossing lags the input's crossing of
the level, rising and falling, under the full-scale 23.39 MHz sine with the
clock held low. The latch's own offset is not in the levels. @@LATCH_SHARE@@

@@MODEL_RESULTS@@

.. figure:: pictures/remtap_spectrum.png
   :width: 80%

   @@SPECTRUM_CAPTION@@

Logic
-----

@@LOGIC@@

Gate voltage at 3.6 V
---------------------

The hv devices are rated for 3.3 V between gate and source at 27 C. At avdd
of 3.6 V, which the specification's supply range allows, the clock buffer,
the StrongARM latches and their SR latches see the full supply between gate
and source for half of every clock period. The ramp at ff_cold measured
@@VGS@@. No margin on the rating is claimed, and a system that runs avdd
above 3.3 V does so outside the kit's rating.

Curves
------

.. figure:: pictures/remtap_gm.png
   :width: 80%

   @@GM_CAPTION@@

.. figure:: pictures/remtap_dnl.png
   :width: 80%

   @@DNL_CAPTION@@

Not signed off
--------------

@@OPEN@@
