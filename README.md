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

Every figure below comes from the schematic (xschem leaf cells with junction
areas and estimated wire loads, SPICE levels above them). No layout is drawn
yet. Limits are the specification's, except the common-mode spread and the
window overlap, which are design targets.

They come from one whole run of `make test` (`signoff run
signoff/remtap.toml`) on a fresh clone, made after the ramp's time step and
solver were changed as described in `doc/design_failures.rst`.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| gm deviation over common mode 0.2 to 2.8 V | at most 20 % | 6.8 % | 9.2 % | 7.5 % | 10.2 % |
| output common-mode spread | at most 100 mV | 52 mV | 59 mV | 71 mV | 32 mV |
| input window overlap | at least 0.15 V | 1.00 V | 0.60 V | 0.58 V | 1.43 V |
| offset sigma at taps 1, 8 and 15 (30 samples) | at most 15 mV | 5.4, 5.6, 5.3 mV | | | |
| delay at 2 mV overdrive, worst tap and step | at most 4 ns | 0.93 ns | 1.00 ns | 1.20 ns | 0.76 ns |
| latch delay spread over taps | | 25 ps | 30 ps | 29 ps | 33 ps |
| missing codes, ramp at 50 MS/s | 0 | 0 | 0 | 0 | 0 |
| largest DNL | at most 0.5 LSB | 0.067 LSB | 0.067 LSB | 0.058 LSB | 0.067 LSB |
| power at 50 MS/s, ladder included | at most 12 mW | 6.45 mW | 5.72 mW | 5.77 mW | 7.18 mW |
| largest gate-source voltage | 3.3 V rating at 27 C | 3.35 V | 3.04 V | 3.04 V | 3.64 V |
| missing codes, ramp at 80 MS/s (stretch) | 0 | 0 | | | |

The offset rows are sampled at the typical corner only. The ramp's largest
gate-source voltage at ff_cold is the clock swing at avdd of 3.6 V, which
exceeds the kit's 3.3 V rating for half of every period.

The first typical ramp ran as one piece and took 2882 s of one core for
106940 time points, about 27 ms a time point. That is more than 30 minutes of
one core, so the ramp now runs as four overlapping pieces in parallel. With the
time step held to 1/200 of a clock period, the typical ramp takes 3108 s of CPU
for 154035 time points, and the slowest corner, ss_cold, 3275 s for 161358. The
ramp at 80 MS/s took 2757 s. The whole of `make test` took 54 minutes of wall
time and 346 minutes of CPU on eight cores.

The model, the logic benches and the layout are not done yet.
`signoff/pending` lists each open row and part.

## Building and running

`signoff` is a tool that the project needs. It runs every bench at the locked
corners and holds each figure to the specification. Only a run whose last line
is `SIGNOFF PASS` is signed off. Open items are listed in `signoff/pending`, and
while any remains the run ends `SIGNOFF OPEN`.

The project also needs ngspice 45 with the kit's OSDI models, xschem, Magic,
netgen, KLayout with its Python module, Icarus Verilog 13, Tcl 8.6 with tcltest
and tcllib, and the IHP SG13G2 kit under `$PDK_ROOT`.

Build every netlist, the layout and the encoder's co-simulation, then run the
whole converter's ramp at the typical corner:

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
clocked-skew` (the clocked check of the sampling delays) and `make pictures`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells and the SPICE levels above them |
| layout | the Magic script that draws the comparator unit |
| rtl | the encoder in SystemVerilog |
| sim | the co-simulation wrapper of the encoder |
| benches | ngspice decks and the Tcl commands of the ramp, metastability and clocked benches |
| measure | measurement scripts (DNL, gm flatness, layout rules) |
| tests | tcltest cases, their inputs and the planted faults |
| signoff | the two sign-off configurations, the locked limits and the open items |
| offline | the configuration of the runs outside CI |
| scripts | picture and table generators |
| doc | design review, design failures, crossings and pictures |
