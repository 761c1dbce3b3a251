# remtap

remtap is a 4-bit, 50 MS/s rail-to-rail flash converter IP for the IHP SG13G2
kit. It gives a microcontroller a fast analog watchdog and a PWM current-trip
path on its 3.3 V pins. Fifteen comparators sit on an rppd ladder whose taps
span 0.3625 V to 2.6375 V. Each comparator is a constant-gm rail-to-rail
preamp followed by a StrongARM latch, so its decision time hardly depends on
the tap it sits on. The ladder's low resistance and a delay-matching resistor
in each NMOS pair's drain make every tap sample the input at nearly the same
instant. The thermometer code is bubble-corrected, encoded and registered in
the 1.2 V core domain. The comparator unit is drawn in Magic, and every run
simulates its extracted netlist. The ports, timing and figures at every
corner are in `doc/datasheet.rst`.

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
                       └ clkd (dvdd) ─ remtap_encoder ─ code[3:0]
 rst_n ───────────────────────────────────────┘
```

## Results

@RESULTS@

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

`make test` runs the Tcl tests, prints `signoff/pending`, and runs `signoff
run` on `signoff/remtap_comparator.toml` (the drawn unit) and on
`signoff/remtap.toml` (every row, the layout-rule measurement among them). It
fails on `SIGNOFF FAIL`.

Longer runs are make targets outside CI, with their results recorded in
`doc/`: `make crossings` (the shortest bench of each block at the crossings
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
| doc | datasheet, design review, design failures, crossings, CI time and pictures |
