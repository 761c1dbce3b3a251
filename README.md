# remtap

remtap is a 4-bit, 50 MS/s rail-to-rail flash converter IP for the IHP SG13G2
kit. It gives a microcontroller a fast analog watchdog and a PWM current-trip
path on its 3.3 V pins. Fifteen comparators sit on an rppd ladder whose taps
span 0.3625 V to 2.6375 V. Each comparator is a constant-gm rail-to-rail
preamp followed by a StrongARM latch, so its decision time hardly depends on
the tap it sits on. The ladder's low resistance and a delay-matching resistor
in each NMOS pair's drain make every tap sample the input at nearly the same
instant. The thermometer code is bubble-corrected, encoded and registered in
the 1.2 V core domain. A bias detector and a count of 80 clock cycles hold
the ready output low, and the code at 0, until the bias lines have settled
after the reference current arrives or returns. The comparator unit is drawn
in Magic, and every run simulates its extracted netlist. The ports, timing
and figures at every corner are in `doc/datasheet.rst`.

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
 ibias ─ remtap_bias                     │ therm1 .. therm15
   (vbn vbnc vbp vbpc vbnf vbnfc vbpf)   │
 clk ─── remtap_clkbuf ─ clka (avdd) ────┘
                       └ clkd (dvdd) ─ remtap_encoder ─ code[3:0], ready
 rst_n ───────────────────────────────────────┤
 remtap_bias_detector ─ bias_ok ──────────────┘
```

## Results

Every figure below comes from one run of `bash .ci/run` on a fresh clone of
commit fa179c3 with an empty HOME, that is `make test`, which runs `signoff
run` on both configurations. The comparator unit and its preamp are simulated
from their extracted layout, with capacitance only. The ladder, bias generator,
bias detector and clock buffer are schematics with junction areas and
estimated wire loads, and so are the latches of the model's latch deck. The
model rows come from the real-number model, whose parameters that run's
block simulations wrote, and the logic and flow rows from the encoder's RTL and
its routed layout. Limits are the specification's, except the rows marked
"own", which are rows of the project's own or design targets. Both
configurations ended `SIGNOFF PASS`.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gm deviation over common mode 0.2 to 2.8 V | at most 20 % | 9.9 % | 10.2 % | 10.3 % | 10.6 % |
| least Vds minus Vdsat, folds, mirrors and output cascodes (own) | at least 0.1 V | 0.286 V | 0.226 V | 0.317 V | 0.288 V |
| least Vds minus Vdsat, tail sources where their own cascode is saturated (own) | at least 0.1 V | 0.113 V | 0.102 V | 0.106 V | 0.113 V |
| output common-mode spread (own) | at most 100 mV | 45.8 mV | 42.7 mV | 57.7 mV | 35.5 mV |
| least folding-branch and return current at full drive (own) | at least 1 uA | 2.50, 2.32 uA | 2.34, 2.23 uA | 2.83, 2.61 uA | 2.24, 2.09 uA |
| offset sigma at taps 1, 8 and 15, 30 samples (ss_hot own) | at most 15 mV | 6.7, 7.5, 8.8 mV | | 6.8, 8.4, 10.6 mV | |
| delay at 2 mV overdrive, worst tap and step, rail steps included | at most 4 ns | 1.60 ns | 1.53 ns | 2.25 ns | 1.25 ns |
| sampling skew, spread of the taps' mean preamp delays under the full-scale sine, clk held low (own) | at most 225 ps | 155 ps | 125 ps | 215 ps | 117 ps |
| sampling error from those delays (own) | at most 40.6 mV | 23.1 mV | 22.7 mV | 24.1 mV | 26.5 mV |
| codes other than 7 or 8, input within 1.2 uV of tap 8's trip (own) | 0 | 0 | | 0 | |
| ibias at the bias detector's trip, rising and falling, over 10 uA (own) | 0.15 to 0.7 | 0.349, 0.350 | 0.267, 0.268 | 0.224, 0.224 | 0.474, 0.474 |
| codes other than 0 while ready is low (own) | 0 | 0 | 0 | | |
| wrong codes while ready is high (own) | 0 | 0 | 0 | | |
| missing codes, ramp at 50 MS/s | 0 | 0 | 0 | 0 | 0 |
| largest DNL | at most 0.5 LSB | 0 LSB | 0 LSB | 0 LSB | 0 LSB |
| power at 50 MS/s, ladder included | at most 12 mW at tt | 9.61 mW | 8.58 mW | 8.66 mW | 10.66 mW |
| missing codes, ramp at 80 MS/s (stretch) | 0 | 0 | | | |
| model against transistor transition levels | at most 0.15 LSB | 0.063 LSB | 0.063 LSB | 0.063 LSB | 0.063 LSB |
| SNDR on the model, least of 4 samples | at least 23 dB (24.5 stretch) | | 25.25 dB | 25.05 dB | |
| SNDR on the model, nominal | | 25.70 dB | | | |
| codes missing from the model's sine record (own) | 0 | 0 | | | |
| encoder bench failures, Verilator and Icarus | 0 | 0 | | | |
| encoder output bits unknown after reset, Icarus | 0 | 0 | | | |
| encoder flow, routing and antenna violations | 0 | 0 | | | |
| encoder flow, worst setup and hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 5.53, 0.12 ns | | | |

The offset rows draw 30 mismatch samples at tt and 30 at ss_hot. The design
target of 8 mV at the middle tap at ss_hot, a stretch row, is missed with
8.4 mV. The ramp steps by 1/16 LSB within 0.4 LSB of each transition, so a
DNL of 0 LSB means that every code is exactly 16 steps wide, and a model error
of 0.063 LSB is one step at one transition. In the ready bench ibias arrives
from 1 nA at 150 ns with reset already released. The detector rose 545 ns
later at tt and 452 ns at ss_cold, and ready 80 clock cycles after that. When
ibias stopped, ready fell within 27 ns, after one more registered conversion.
The planted faults clock_via (unit), starved_fold, steering_fixed_bias,
ladder_tap2, vote_off_by_one and ready_count_not_cleared were each caught.
The run took 31 minutes of wall time and 184 CPU-minutes, within the cap of
200 but over the 4-bit target of 120, which `signoff/pending` lists
(`doc/ci_time.rst`).

The drawn unit, judged by `signoff/remtap_comparator.toml` in the same run:

| Figure | Value |
|---|---|
| DRC (kit deck) and LVS (netgen) of remtap_preamp and remtap_comparator | clean, matched |
| area of the unit and of its preamp | 11452 um2, 7371 um2 |
| extracted wiring capacitance of the preamp | 563 fF |
| capacitance mismatch of outp and outn, the folding nodes, the latch inputs and the latch outputs | 0.05 %, 0.18 %, 1.38 %, 0.67 % |
| unit delay at 2 mV on tap 8, worst of the four corners | 1.90 ns at ss_hot |
| largest distance from N+ to a substrate tie (own script, LU.b) | 13.8 um |
| spaces beside wide metal below the rule (own script), kit DRC markers | 0, 0 |

## Building and running

`signoff` is a tool that the project needs. It runs every bench at the locked
corners and holds each figure to the specification. Only a run whose last line
is `SIGNOFF PASS` is signed off. Open items are listed in `signoff/pending`, and
a run in which only listed items fail ends `SIGNOFF OPEN`.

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

`make test` runs the Tcl tests, prints `signoff/pending`, and runs `signoff
run` on `signoff/remtap_comparator.toml` (the drawn unit) and on
`signoff/remtap.toml` (every row, the layout-rule measurement among them). It
fails on `SIGNOFF FAIL`.

Longer runs are make targets outside CI, with their results recorded in
`doc/`: `make crossings` (the shortest bench of each block at the crossings
of the specification's ranges, written to `doc/crossings.rst`), `make
clocked-skew` (the sampling instants of the running latches at taps 1, 8 and
15, not yet recorded for the drawn unit), `make latch-check` (the model's
levels against the offset bench over its 30 samples), `make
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
| doc | datasheet, design review, design failures, crossings, CI time and pictures |
