remtap comparator offset at the lowest, middle and highest taps
.include cells/remtap_comparator.spice

* KLU is used as in the delay bench, because a sample took 118 s with the
* default sparse solver and 42 s with KLU. A 1 Tohm shunt on every node lets
* the operating point of the preamp-only sweep converge, where gmin stepping
* found an inner node of an extracted load resistor singular in two of the 30
* samples at tt.
.option klu rshunt=1e12

.param low=0 mid=0 high=0

* supplies and reference current
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vcore}
iref avdd ibias 10u
xbias avdd 0 ibias vbn vbnc vbp vbpc vbnf vbnfc vbpf remtap_bias

* clock through the real buffer, loaded by 12 more latch clock inputs
vclk clksource 0 pulse(0 {vdd} 2n 0.1n 0.1n 9.9n 20n)
rclk clksource clk 50
xclock avdd 0 dvdd 0 clk clka clkd remtap_clkbuf
cclockload clka 0 60f

* taps through the ladder's source resistance, inputs through 200 ohm
vtap1 tap1source 0 0.3625
rtap1 tap1source tap1 469
vin1 in1source 0 {0.3625 + low}
rin1 in1source in1 200
xunit1 avdd 0 dvdd 0 in1 tap1 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf q1 remtap_comparator

vtap8 tap8source 0 1.5
rtap8 tap8source tap8 2000
vin8 in8source 0 {1.5 + mid}
rin8 in8source in8 200
xunit8 avdd 0 dvdd 0 in8 tap8 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf q8 remtap_comparator

vtap15 tap15source 0 2.6375
rtap15 tap15source tap15 469
vin15 in15source 0 {2.6375 + high}
rin15 in15source in15 200
xunit15 avdd 0 dvdd 0 in15 tap15 clka vbn vbnc vbp vbpc vbnf vbnfc vbpf q15 remtap_comparator

.control
set num_threads=1
save v(q1) v(q8) v(q15) v(dvdd)

* binary search over +/-40 mV, more than seven sigma, 10 halvings give 0.08 mV
let lowlimit = vector(3) * 0 - 0.04
let highlimit = vector(3) * 0 + 0.04
let middle = vector(3) * 0
repeat 10
  let middle = (lowlimit + highlimit) / 2
  let trylow = middle[0]
  let trymid = middle[1]
  let tryhigh = middle[2]
  alterparam low = $&trylow
  alterparam mid = $&trymid
  alterparam high = $&tryhigh
  reset
  tran 0.1n 31.5n
  * The second decision is read at the end of its evaluation. The first one
  * meets the SR latch as the operating point left it, half way between its
  * states, and gave trip points up to 2 mV away.
  meas tran decision1 find v(q1) at=31.5n
  meas tran decision8 find v(q8) at=31.5n
  meas tran decision15 find v(q15) at=31.5n
  meas tran core find v(dvdd) at=31.5n
  let decision = vector(3)
  let decision[0] = decision1
  let decision[1] = decision8
  let decision[2] = decision15
  let above = decision gt (core / 2)
  let highlimit = above * middle + (1 - above) * highlimit
  let lowlimit = above * lowlimit + (1 - above) * middle
  destroy all
end

let trip = 1000 * (lowlimit + highlimit) / 2

* A search that ends at its window has not found the trip point, so the run is
* stopped by naming a vector that does not exist.
let at_window = (abs(trip) ge 39.9)
if vecmax(at_window) gt 0
  echo "offset search ended at its window of +/-40 mV"
  let stopped = search_window_reached
end
let offset_low_mv = trip[0]
let offset_mid_mv = trip[1]
let offset_high_mv = trip[2]
print offset_low_mv offset_mid_mv offset_high_mv

* The same units' preamp-only levels, where each unit's preamp outputs cross,
* and the rest of each trip point, which is the latch's own offset referred to
* the input. The clock source is low at the operating point, so every latch
* stays in precharge.
save v(xunit1.outp) v(xunit1.outn) v(xunit8.outp) v(xunit8.outn)
+ v(xunit15.outp) v(xunit15.outn)
dc vin1 0.3225 0.4025 1m
meas dc crossing_low when v(xunit1.outp)=v(xunit1.outn) cross=1
let preamp_low_mv = 1000 * (crossing_low - 0.3625)
let latch_low_mv = offset_low_mv - preamp_low_mv
print preamp_low_mv latch_low_mv
dc vin8 1.46 1.54 1m
meas dc crossing_mid when v(xunit8.outp)=v(xunit8.outn) cross=1
let preamp_mid_mv = 1000 * (crossing_mid - 1.5)
let latch_mid_mv = offset_mid_mv - preamp_mid_mv
print preamp_mid_mv latch_mid_mv
dc vin15 2.5975 2.6775 1m
meas dc crossing_high when v(xunit15.outp)=v(xunit15.outn) cross=1
let preamp_high_mv = 1000 * (crossing_high - 2.6375)
let latch_high_mv = offset_high_mv - preamp_high_mv
print preamp_high_mv latch_high_mv
.endc
.end
