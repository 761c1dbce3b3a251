remtap power by block
.include cells/remtap_flash.spice
.option klu

* The flash is wired here at the top level, as in remtap_flash, so that each
* block has supplies of its own.
.param clock_swing={vdd}
.csparam analog={vdd}
.csparam core={vcore}
vrefp vrefp 0 2.8
vrefn vrefn 0 0.2
vunits avdd_units 0 {vdd}
vunitsd dvdd_units 0 {vcore}
vbiasa avdd_bias 0 {vdd}
vdetectora avdd_detector 0 {vdd}
vdetectord dvdd_detector 0 {vcore}
vreference reference_supply 0 {vdd}
iref reference_supply ibias 10u
vclocka avdd_clock 0 {vdd}
vclockd dvdd_clock 0 {vcore}

* clock at 50 MHz, input at the middle of code 8 through 200 ohm
vclk clk 0 pulse(0 {clock_swing} 10n 0.1n 0.1n 9.9n 20n)
vin vinsource 0 1.58125
rin vinsource vin 200

xladder vrefp vrefn 0 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5
+ tap4 tap3 tap2 tap1 remtap_ladder
xbias avdd_bias 0 ibias vbn vbnc vbp vbpc vbnf vbnfc vbpf remtap_bias
xdetector avdd_detector 0 dvdd_detector 0 ibias vbn vbp bias_ok remtap_bias_detector
xclock avdd_clock 0 dvdd_clock 0 clk clka clkd remtap_clkbuf
cwirevin vin 0 120f
xunit1 avdd_units 0 dvdd_units 0 vin tap1 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm1 remtap_comparator
xunit2 avdd_units 0 dvdd_units 0 vin tap2 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm2 remtap_comparator
xunit3 avdd_units 0 dvdd_units 0 vin tap3 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm3 remtap_comparator
xunit4 avdd_units 0 dvdd_units 0 vin tap4 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm4 remtap_comparator
xunit5 avdd_units 0 dvdd_units 0 vin tap5 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm5 remtap_comparator
xunit6 avdd_units 0 dvdd_units 0 vin tap6 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm6 remtap_comparator
xunit7 avdd_units 0 dvdd_units 0 vin tap7 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm7 remtap_comparator
xunit8 avdd_units 0 dvdd_units 0 vin tap8 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm8 remtap_comparator
xunit9 avdd_units 0 dvdd_units 0 vin tap9 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm9 remtap_comparator
xunit10 avdd_units 0 dvdd_units 0 vin tap10 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm10 remtap_comparator
xunit11 avdd_units 0 dvdd_units 0 vin tap11 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm11 remtap_comparator
xunit12 avdd_units 0 dvdd_units 0 vin tap12 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm12 remtap_comparator
xunit13 avdd_units 0 dvdd_units 0 vin tap13 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm13 remtap_comparator
xunit14 avdd_units 0 dvdd_units 0 vin tap14 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm14 remtap_comparator
xunit15 avdd_units 0 dvdd_units 0 vin tap15 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf therm15 remtap_comparator

.control
set num_threads=1
save i(vrefp) i(vrefn) i(vunits) i(vunitsd) i(vbiasa) i(vreference) i(vclocka) i(vclockd)
+ i(vdetectora) i(vdetectord)

* four whole periods after two of warm-up, clocked and then with the clock low
tran 0.1n 130n 0 0.4n
meas tran ladder_a avg i(vrefp) from=50n to=130n
meas tran ladder_b avg i(vrefn) from=50n to=130n
meas tran units_a avg i(vunits) from=50n to=130n
meas tran units_d avg i(vunitsd) from=50n to=130n
meas tran bias_a avg i(vbiasa) from=50n to=130n
meas tran bias_r avg i(vreference) from=50n to=130n
meas tran clock_a avg i(vclocka) from=50n to=130n
meas tran clock_d avg i(vclockd) from=50n to=130n
meas tran detector_a avg i(vdetectora) from=50n to=130n
meas tran detector_d avg i(vdetectord) from=50n to=130n
let ladder_mw = -1e3 * (2.8 * ladder_a + 0.2 * ladder_b)
let units_mw = -1e3 * (analog * units_a + core * units_d)
let bias_mw = -1e3 * analog * (bias_a + bias_r)
let clock_mw = -1e3 * (analog * clock_a + core * clock_d)
let detector_mw = -1e3 * (analog * detector_a + core * detector_d)
set ladder_mw = "$&ladder_mw"
set units_mw = "$&units_mw"
set bias_mw = "$&bias_mw"
set clock_mw = "$&clock_mw"
set detector_mw = "$&detector_mw"

alterparam clock_swing = 0
reset
tran 0.1n 130n 0 0.4n
meas tran still_a avg i(vunits) from=50n to=130n
meas tran still_d avg i(vunitsd) from=50n to=130n
let preamps_mw = -1e3 * (analog * still_a + core * still_d)
let latches_mw = $units_mw - preamps_mw
let ladder_mw = $ladder_mw
let bias_mw = $bias_mw
let clock_mw = $clock_mw
let detector_mw = $detector_mw
let analog_mw = ladder_mw + preamps_mw + latches_mw + bias_mw + clock_mw + detector_mw
print ladder_mw preamps_mw latches_mw bias_mw clock_mw detector_mw analog_mw
.endc
.end
