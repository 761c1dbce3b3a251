# remtap

remtap is a 4-bit, 50 MS/s rail-to-rail flash converter IP for the IHP SG13G2
kit. It gives a microcontroller a fast analog watchdog and a PWM current-trip
path on its 3.3 V pins. Fifteen comparators sit on an rppd ladder whose taps span
0.3625 V to 2.6375 V. Each comparator is a constant-gm rail-to-rail preamp
followed by a StrongARM latch, so its decision time hardly depends on the tap
it sits on. The ladder's low resistance and a delay-matching resistor in each
NMOS pair's drain make every tap sample the input at nearly the same instant.
The thermometer code is bubble-corrected, encoded and registered in the 1.2 V
core domain. The comparator unit is drawn in Magic, and every run simulates
its extracted netlist.

```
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
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| avdd, avss | supply | 3.0 to 3.6 V | analog supply and ground |
| dvdd, dvss | supply | 1.08 to 1.32 V | core supply and ground |
| vin | input | 0.2 to 2.8 V | signal, from a 200 ohm source |
| vrefp, vrefn | input | 2.8 V, 0.2 V | ladder ends |
| ibias | input | 10 uA into the pin | reference current |
| clk | input | avdd | conversion clock, comparators evaluate while it is high |
| rst_n | input | dvdd | asynchronous reset, active low |
| code[3:0] | output | dvdd | binary code |

The encoder captures the thermometer code on the falling edge of clk (the rising
edge of clkd), votes and encodes it, and registers the code on the next falling
edge. The code therefore appears two falling edges after the rising edge that
started its decision.

## Results

Every figure below comes from a whole run of `bash .ci/run` on a fresh clone
of the commit that gives the noise bench one unit a tap, with an empty HOME
(`make test`, that is `signoff run` on both configurations). The comparator
unit and its preamp are simulated from their extracted layout, with
capacitance only. The ladder, bias generator and clock buffer are still
schematics with junction areas and estimated wire loads. The model rows come
from the real-number model, whose parameters that run's block simulations
wrote, and the logic and flow rows from the encoder's RTL and its routed
layout. Limits are the specification's, except the common-mode spread, the
window overlap, the sampling skew, the metastability row and the model's
missing codes, which are design targets or rows of the project's own.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gm deviation over common mode 0.2 to 2.8 V | at most 20 % | 10.3 % | 13.1 % | 8.9 % | 8.1 % |
| output common-mode spread | at most 100 mV | 82 mV | 97 mV | 108 mV | 31 mV |
| input window overlap | at least 0.15 V | 0.72 V | 0.36 V | 0.22 V | 1.20 V |
| offset sigma at taps 1, 8 and 15 (30 samples) | at most 15 mV | 9.9, 10.2, 9.1 mV | | | |
| delay at 2 mV overdrive, worst tap and step | at most 4 ns | 1.03 ns | 1.14 ns | 1.49 ns | 0.77 ns |
| latch delay spread over taps | | 14 ps | 17 ps | 51 ps | 11 ps |
| sampling-skew spread under the full-scale sine | at most 225 ps | 199 ps | 238 ps | 331 ps | 189 ps |
| largest tap motion under that sine | | 13.8 mV | 13.1 mV | 14.1 mV | 13.0 mV |
| codes other than 7 or 8, input within 1.2 uV of tap 8's trip | 0 | 0 | | 0 | |
| missing codes, ramp at 50 MS/s | 0 | 0 | 0 | 0 | 0 |
| largest DNL | at most 0.5 LSB | 0 LSB | 0 LSB | 0 LSB | 0 LSB |
| power at 50 MS/s, ladder included | at most 12 mW | 10.46 mW | 9.32 mW | 9.35 mW | 11.66 mW |
| largest gate-source voltage | 3.3 V rating at 27 C | 3.33 V | 3.03 V | 3.03 V | 3.63 V |
| missing codes, ramp at 80 MS/s (stretch) | 0 | 0 | | | |
| model against transistor transition levels | at most 0.15 LSB | 0.063 LSB | 0.063 LSB | 0.063 LSB | 0.063 LSB |
| SNDR on the model, least of 4 samples | at least 23 dB (24.5 stretch) | | 25.35 dB | 25.28 dB | |
| SNDR on the model, nominal | | 25.78 dB | | | |
| codes missing from the model's sine record | 0 | 0 | | | |
| encoder bench failures, Verilator and Icarus (4214 checks) | 0 | 0 | | | |
| encoder output bits unknown after reset, Icarus | 0 | 0 | | | |
| encoder flow, routing and antenna violations | 0 | 0 | | | |
| encoder flow, worst setup and hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 5.51, 0.24 ns | | | |

The offset rows are sampled at the typical corner only. Their draws changed
with this commit's netlist, which leaves out the unit's shorted dummies, so
the 30 samples are not those of the earlier runs (9.8, 8.8 and 7.5 mV). A DNL
of 0 LSB means that every code is exactly 16 ramp steps of 1/16 LSB wide, and
a model error of 0.063 LSB is one ramp step at one transition. The sampling
skew misses at ss_cold and ss_hot and stands in `signoff/pending` with its
attempts, which `doc/design_failures.rst` records. The ramp's largest
gate-source voltage at ff_cold is the clock swing at avdd of 3.6 V, which
exceeds the kit's 3.3 V rating for half of every period.

The drawn unit, judged by `signoff/remtap_comparator.toml` in the same run:

| Figure | Value |
|---|---|
| DRC (kit deck) and LVS (netgen) of remtap_preamp and remtap_comparator | clean, matched |
| area of the unit and of its preamp | 15751 um2, 11335 um2 |
| extracted wiring capacitance of the unit and of its preamp | 777 fF, 669 fF |
| unit delay at 2 mV on tap 8, worst of tt, ss_hot and ff_cold | 1.46 ns |
| largest distance from N+ to a substrate tie (own script, LU.b) | 18.6 um |
| spaces beside wide metal below the rule (own script), kit DRC markers | 0, 0 |

The planted faults are each caught in that run: the dropped clock via fails
LVS, the steering pair on a fixed bias (60 to 63 %) and the starved fold
sinks (19 to 26 %) fail gm_flatness, the lowest comparator wired to tap 2
leaves one code missing from the model's record, and the vote off by one bit
gives 6268 failures in the encoder bench. The crossings of the
specification's ranges are recorded in `doc/crossings.rst` (schematic,
before the unit was drawn). `doc/datasheet.rst` has the error budget, power
by block, noise, wake-up time and the transistor sine against the model.

The clocked check (`make clocked-skew`, schematic, tt, before the unit was
drawn) found the decisions of taps 1, 8 and 15 flipping at sampling delays of
752 and 779 ps, 822 and 834 ps, and 912 and 764 ps (rising and falling), a
spread of 160 ps. The skew bench on that design's schematic (a trial netlist
that differed only in a few wire-load estimates) gave 1095 and 1217 ps,
1179 and 1197 ps, and 1278 and 1068 ps, a spread of 211 ps over all taps. The
clocked figures sit about 350 ps earlier because they are taken from the clock
source's edge, so they include the clock buffer and the latch's aperture,
which every tap shares.

That run of `.ci/run` took 31 minutes of wall time and 191 CPU-minutes on
8 cores (user and system time of the whole run). The shares below were read
from the benches' own counts where they print one, and otherwise from the
processes' CPU time sampled every 2 s during the run, which misses processes
shorter than that (about 3.5 CPU-minutes in all). The last two offline
datasheet runs, at the lowest priority, shared the machine for part of that
run.

| Part | CPU-minutes |
|---|---|
| five ramps (four corners and 80 MS/s), each with the model's parameter deck | 80.1 |
| delay bench, four corners | 38.7 |
| offset bench, 30 samples | 29.6 |
| model bench, eight samples at ss_cold and ss_hot and one run at tt | 13.2 |
| metastability bench, tt and ss_hot | 11.6 |
| sampling-skew bench, four corners | 5.9 |
| unit configuration (DRC, LVS, extraction, unit delay, via fault) | 4.0 |
| circuit and logic faults (gm twice, model once, logic once) | 1.3 |
| flow bench | 1.3 |
| logic bench | 0.2 |
| gm bench, layout, netlists, builds, Tcl tests, rule script | about 5 |

The model's parameter decks in the ramps (about 7.5, judged from the model
bench's runs of the same deck), the model bench, the logic and flow benches
and their faults take about 24 of the 191. The rest, about 167, is within
the aim of 190 that held before they were added. The ramps took 125 in the run before this one. They now leave the
unit's shorted dummies out of the netlist and run at a tenfold charge
tolerance, with the same code records at every corner (`doc/design_failures.rst`).

## Building and running

`signoff` is a tool that the project needs. It runs every bench at the locked
corners and holds each figure to the specification. Only a run whose last line
is `SIGNOFF PASS` is signed off. Open items are listed in `signoff/pending`, and
while any remains the run ends `SIGNOFF OPEN`.

The project also needs ngspice 45 with the kit's OSDI models, xschem, Magic,
netgen, KLayout with its Python module, Icarus Verilog 13, Verilator 5,
OpenROAD-flow-scripts with its ihp-sg13g2 platform under `$FLOW_HOME` (with
OpenROAD and Yosys), Tcl 8.6 with tcltest and tcllib, and the IHP SG13G2 kit
under `$PDK_ROOT`.

Build every netlist, the layout, the encoder's co-simulation and the model,
then run the whole converter's ramp at the typical corner:

    make converter

Run the tests, which is what `.ci/run` calls:

    make test

`make test` runs the Tcl tests and the layout-rule measurement, prints
`signoff/pending`, and runs `signoff run` on `signoff/remtap_comparator.toml`
(the drawn unit) and on `signoff/remtap.toml` (every row). It fails on
`SIGNOFF FAIL`.

Longer runs are make targets outside CI, with their results recorded here or
in `doc/`: `make crossings` (the shortest bench of each block at the crossings
of the specification's ranges, written to `doc/crossings.rst`), `make
clocked-skew` (the clocked check of the sampling delays), `make
datasheet-runs` (noise, ladder mismatch, power by block, wake-up, and the
transistor sine against the model, recorded in `doc/datasheet.rst`), `make
pictures` and `make curves` (the datasheet's curves from a signoff run's
folders).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells and the SPICE levels above them |
| layout | the Magic script that draws the comparator unit |
| rtl | the encoder in SystemVerilog |
| model | the real-number model of the converter and its driver |
| sim | the encoder's co-simulation wrapper, self-checking bench and reset test |
| flow | the encoder's settings for the stock OpenROAD flow |
| benches | ngspice decks and the Tcl commands of the ramp, model, logic, flow and other benches |
| measure | measurement scripts (DNL, gm flatness, spectrum, layout rules) |
| tests | tcltest cases, their inputs and the planted faults |
| signoff | the two sign-off configurations, the locked limits and the open items |
| offline | the configuration of the runs outside CI |
| scripts | picture and table generators |
| doc | datasheet, design review, design failures, crossings and pictures |
