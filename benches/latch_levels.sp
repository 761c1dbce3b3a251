remtap latch trip points of the fifteen units, each at its own output common mode

* The bench that includes this deck gives each unit's preamp output common
* mode at its tap as the parameters common1 to common15, in V.

* The deck keeps the reltol of 1e-4. At 1e-3 it took two thirds of the CPU
* time and its trip points moved by one step at most, but at ff_cold its step
* control stopped at a clock edge, once without and once with a 1 Tohm shunt.
.option klu

* A 1 Tohm shunt on every node, as in the offset bench.
.option rshunt=1e12

* Trial differences at the latch input, one after a decision of 1 and one
* after a decision of 0 for each unit, and the difference that sets the
* decision before each trial.
.param prime=0.2
.param after_one1=0 after_one2=0 after_one3=0 after_one4=0 after_one5=0
.param after_one6=0 after_one7=0 after_one8=0 after_one9=0 after_one10=0
.param after_one11=0 after_one12=0 after_one13=0 after_one14=0 after_one15=0
.param after_zero1=0 after_zero2=0 after_zero3=0 after_zero4=0 after_zero5=0
.param after_zero6=0 after_zero7=0 after_zero8=0 after_zero9=0 after_zero10=0
.param after_zero11=0 after_zero12=0 after_zero13=0 after_zero14=0 after_zero15=0

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vcore}

* clock at avdd level through 50 ohm and the real buffer, which drives the
* fifteen latches as in the flash, rising edges at 2, 22, 42 and 62 ns
vclk clksource 0 pulse(0 {vdd} 2n 0.1n 0.1n 9.9n 20n)
rclk clksource clk 50
xclock avdd 0 dvdd 0 clk clka clkd remtap_clkbuf

* Each preamp output is its unit's common mode plus or minus half the
* difference behind the preamp's 20 kohm rppd load. The loads' common node
* is taken as ideal: 9 kohm under it, about the diode's 1/gm at ss_hot,
* moved no nominal trip point by more than one step. The difference steps 8
* ns before each rising edge, more than ten time constants of the output
* node. The output cascode is an hv PMOS held off, which gives the node its
* drain junction and overlap. The wiring is the extracted unit's on outp and
* outn, 12.4 fF to avss with the couplings to inner nodes of the preamp and
* latch lumped there, 2.2 fF to clka and 0.53 fF between the two.
.subckt latch_drive avdd avss dvdd dvss clka q common=1.6 after_one=0 after_zero=0
vplus plus avss pwl(0 {common + prime / 2} 14n {common + prime / 2}
+ 14.1n {common + after_one / 2} 34n {common + after_one / 2}
+ 34.1n {common - prime / 2} 54n {common - prime / 2}
+ 54.1n {common + after_zero / 2})
vminus minus avss pwl(0 {common - prime / 2} 14n {common - prime / 2}
+ 14.1n {common - after_one / 2} 34n {common - after_one / 2}
+ 34.1n {common + prime / 2} 54n {common + prime / 2}
+ 54.1n {common - after_zero / 2})
xloadp outp plus avss rppd w=0.5e-6 l=39e-6 b=0
xloadn outn minus avss rppd w=0.5e-6 l=39e-6 b=0
xcascodep outp avdd avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcascoden outn avdd avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
cwirep outp avss 12.4f
cwiren outn avss 12.4f
cclockp outp clka 2.2f
cclockn outn clka 2.2f
cacross outp outn 0.53f
xlatch avdd avss dvdd dvss clka outp outn q remtap_latch
.ends

xunit1 avdd 0 dvdd 0 clka q1 latch_drive common={common1} after_one={after_one1} after_zero={after_zero1}
xunit2 avdd 0 dvdd 0 clka q2 latch_drive common={common2} after_one={after_one2} after_zero={after_zero2}
xunit3 avdd 0 dvdd 0 clka q3 latch_drive common={common3} after_one={after_one3} after_zero={after_zero3}
xunit4 avdd 0 dvdd 0 clka q4 latch_drive common={common4} after_one={after_one4} after_zero={after_zero4}
xunit5 avdd 0 dvdd 0 clka q5 latch_drive common={common5} after_one={after_one5} after_zero={after_zero5}
xunit6 avdd 0 dvdd 0 clka q6 latch_drive common={common6} after_one={after_one6} after_zero={after_zero6}
xunit7 avdd 0 dvdd 0 clka q7 latch_drive common={common7} after_one={after_one7} after_zero={after_zero7}
xunit8 avdd 0 dvdd 0 clka q8 latch_drive common={common8} after_one={after_one8} after_zero={after_zero8}
xunit9 avdd 0 dvdd 0 clka q9 latch_drive common={common9} after_one={after_one9} after_zero={after_zero9}
xunit10 avdd 0 dvdd 0 clka q10 latch_drive common={common10} after_one={after_one10} after_zero={after_zero10}
xunit11 avdd 0 dvdd 0 clka q11 latch_drive common={common11} after_one={after_one11} after_zero={after_zero11}
xunit12 avdd 0 dvdd 0 clka q12 latch_drive common={common12} after_one={after_one12} after_zero={after_zero12}
xunit13 avdd 0 dvdd 0 clka q13 latch_drive common={common13} after_one={after_one13} after_zero={after_zero13}
xunit14 avdd 0 dvdd 0 clka q14 latch_drive common={common14} after_one={after_one14} after_zero={after_zero14}
xunit15 avdd 0 dvdd 0 clka q15 latch_drive common={common15} after_one={after_one15} after_zero={after_zero15}

.control
set num_threads=1
let units = 15
save v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12)
+ v(q13) v(q14) v(q15) v(dvdd)

* A latch trips about 9.5 mV higher after a decision of 1 than after a
* decision of 0 at ss_hot, so a search that reads a decision after another
* at the same trial depends on its path. Each unit is therefore searched
* twice: its second decision follows a decision of 1 and its fourth a
* decision of 0, and each is read at the end of its evaluation.

* At ss_hot the trip point's sigma is about 11 mV at the latch input, and
* over 30 samples the trip points after either decision stayed within 36 mV,
* so the window of +/-64 mV holds more than five sigma. 9 halvings give a
* step of 0.25 mV.
let one_low = vector(15) * 0 - 0.064
let one_high = vector(15) * 0 + 0.064
let zero_low = vector(15) * 0 - 0.064
let zero_high = vector(15) * 0 + 0.064
let one_middle = vector(15) * 0
let zero_middle = vector(15) * 0
repeat 9
  let one_middle = (one_low + one_high) / 2
  let zero_middle = (zero_low + zero_high) / 2
  let k = 0
  while k < units
    let unit = k + 1
    let trial = one_middle[k]
    alterparam after_one$&unit = $&trial
    let trial = zero_middle[k]
    alterparam after_zero$&unit = $&trial
    let k = k + 1
  end
  reset
  tran 0.1n 71.5n
  meas tran core find v(dvdd) at=31.5n
  let after_one = vector(15)
  let after_zero = vector(15)
  let k = 0
  while k < units
    let unit = k + 1
    meas tran second$&unit find v(q$&unit) at=31.5n
    meas tran fourth$&unit find v(q$&unit) at=71.5n
    let after_one[k] = second$&unit
    let after_zero[k] = fourth$&unit
    let k = k + 1
  end
  let above = after_one gt (core / 2)
  let one_high = above * one_middle + (1 - above) * one_high
  let one_low = above * one_low + (1 - above) * one_middle
  let above = after_zero gt (core / 2)
  let zero_high = above * zero_middle + (1 - above) * zero_high
  let zero_low = above * zero_low + (1 - above) * zero_middle
  destroy all
end

let trip_one = 1000 * (one_low + one_high) / 2
let trip_zero = 1000 * (zero_low + zero_high) / 2

* A search that ends at its window has not found the trip point, so the run is
* stopped by naming a vector that does not exist.
let at_window = (abs(trip_one) ge 63.8) + (abs(trip_zero) ge 63.8)
if vecmax(at_window) gt 0
  echo "latch search ended at its window of +/-64 mV"
  let stopped = search_window_reached
end

* trip point as the middle of the two, and half their distance
let k = 0
while k < units
  let unit = k + 1
  let trip_mv = (trip_one[k] + trip_zero[k]) / 2
  let memory_mv = (trip_one[k] - trip_zero[k]) / 2
  echo "unit$&unit latch_trip_mv = $&trip_mv memory_mv = $&memory_mv"
  let k = k + 1
end
.endc
.end
