remtap whole converter ramp
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/remtap_flash.spice
.include @ROOT@/benches/encoder_cosim.inc

* KLU is used because at ss_cold the default sparse solver spent more than five
* minutes in gmin stepping on the operating point.
.option klu

* A code record needs far less than the reltol of 1e-4 that the other benches
* use. At 1e-3 and a largest step of 1/50 period the records of a tt and an
* ss_hot piece matched those at 1e-4 sample for sample, for half the CPU time.
.option reltol=1e-3

* The charge tolerance is raised tenfold, which loosens the step control only
* on the smallest wiring nodes. The code records of the ramps at tt, ss_cold,
* ss_hot, ff_cold and 80 MS/s were equal to those at the default, for a
* quarter less CPU time. At 1e-12 both ss ramps stopped with a time step too
* small.
.option chgtol=1e-13

* supplies, references and reference current
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vcore}
vrefp vrefp 0 2.8
vrefn vrefn 0 0.2
vbias bias_supply 0 {vdd}
iref bias_supply ibias @BIAS@

* clock at avdd level through 50 ohm with 100 ps edges
vclk clksource 0 pulse(0 {vdd} @CLOCK_DELAY@ 0.1n 0.1n @CLOCK_HIGH@ @PERIOD@)
rclk clksource clk 50

* staircase input through 200 ohm
vin vinsource 0 pwl(@STAIRCASE@)
rin vinsource vin 200

* reset released during the warm-up decisions
vreset rst_n 0 pwl(0 0 @RELEASE@ 0 @RELEASE_END@ {vcore})

xflash avdd 0 dvdd 0 vin vrefp vrefn ibias clk clkd bias_ok
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 remtap_flash
xencoder dvdd 0 clkd rst_n bias_ok therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 ready code3 code2 code1 code0
+ remtap_encoder_cosim

.control
set num_threads=1
save v(code3) v(code2) v(code1) v(code0) v(ready) v(bias_ok) v(avdd) v(dvdd) v(vrefp) v(vrefn) v(bias_supply)
+ i(vavdd) i(vdvdd) i(vrefp) i(vrefn) i(vbias) v(xflash.clka)
* Without a step limit one sample 0.5 mV from its tap decided otherwise.
tran @STEP@ @STOP@ 0 @MAXSTEP@
rusage tranpoints

* power over whole clock periods, every supply, both references and ibias
let supplied = -(v(avdd)*i(vavdd) + v(dvdd)*i(vdvdd) + v(vrefp)*i(vrefp) + v(vrefn)*i(vrefn) + v(bias_supply)*i(vbias))
meas tran power_average avg supplied from=@POWER_FROM@ to=@POWER_TO@
let power_mw = 1e3 * power_average

* the largest gate-source voltage is the clock swing on the buffer and latches
meas tran clock_high max v(xflash.clka)
meas tran clock_low min v(xflash.clka)
meas tran supply find v(avdd) at=1n
let vgs_max_v = clock_high * (clock_high ge (supply - clock_low)) + (supply - clock_low) * (clock_high lt (supply - clock_low))
print power_mw vgs_max_v

linearize v(code3) v(code2) v(code1) v(code0) v(ready) v(bias_ok)
set wr_singlescale
set wr_vecnames
wrdata @CODES@ v(code3) v(code2) v(code1) v(code0)
wrdata @READY@ v(ready) v(bias_ok)
.endc
.end
