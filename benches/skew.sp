remtap preamp delay of every tap under the full-scale sine, clock held low
.include cells/remtap_flash.spice

* At ss_cold the default sparse solver stalled in the DC sweep, so KLU is used.
.option klu

* -0.5 dBFS at 23.39 MHz, the sine starts at mid-scale and rising
.param midscale=1.5
.param amplitude={1.3 * 10**(-0.5/20)}
.param frequency=23.39e6
.csparam midscale={midscale}
.csparam amplitude={amplitude}
.csparam frequency={frequency}
.csparam period={1/frequency}

* supplies, references and reference current
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vcore}
vrefp vrefp 0 2.8
vrefn vrefn 0 0.2
iref avdd ibias 10u

* The clock is held low, so every latch stays in precharge and only the
* preamps and the ladder move.
vclk clk 0 0

* input through 200 ohm
vin vinsource 0 dc {midscale} sin({midscale} {amplitude} {frequency} 0 0 0)
rin vinsource vin 200

xflash avdd 0 dvdd 0 vin vrefp vrefn ibias clk clkd bias_ok
+ therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 remtap_flash

.control
set num_threads=1
let units = 15

* static levels, where each preamp output crosses zero
save v(vinsource)
+ v(xflash.xunit1.outp) v(xflash.xunit1.outn) v(xflash.xunit2.outp) v(xflash.xunit2.outn)
+ v(xflash.xunit3.outp) v(xflash.xunit3.outn) v(xflash.xunit4.outp) v(xflash.xunit4.outn)
+ v(xflash.xunit5.outp) v(xflash.xunit5.outn) v(xflash.xunit6.outp) v(xflash.xunit6.outn)
+ v(xflash.xunit7.outp) v(xflash.xunit7.outn) v(xflash.xunit8.outp) v(xflash.xunit8.outn)
+ v(xflash.xunit9.outp) v(xflash.xunit9.outn) v(xflash.xunit10.outp) v(xflash.xunit10.outn)
+ v(xflash.xunit11.outp) v(xflash.xunit11.outn) v(xflash.xunit12.outp) v(xflash.xunit12.outn)
+ v(xflash.xunit13.outp) v(xflash.xunit13.outn) v(xflash.xunit14.outp) v(xflash.xunit14.outn)
+ v(xflash.xunit15.outp) v(xflash.xunit15.outn)
+ v(xflash.tap1) v(xflash.tap2) v(xflash.tap3) v(xflash.tap4) v(xflash.tap5) v(xflash.tap6)
+ v(xflash.tap7) v(xflash.tap8) v(xflash.tap9) v(xflash.tap10) v(xflash.tap11) v(xflash.tap12)
+ v(xflash.tap13) v(xflash.tap14) v(xflash.tap15)
dc vin 0.2 2.8 5m
let static = vector(15)
let rest = vector(15)
let common = vector(15)
let gain = vector(15)
let k = 0
while k < units
  let unit = k + 1
  set u = "$&unit"
  meas dc level$&unit when v(xflash.xunit{$u}.outp)=v(xflash.xunit{$u}.outn) cross=1
  meas dc tap$&unit find v(xflash.tap$&unit) at=1.5
  let static[k] = level$&unit

  * output common mode at the crossing, and the DC differential gain over 5 mV either side
  let outsum$&unit = v(xflash.xunit{$u}.outp) + v(xflash.xunit{$u}.outn)
  let outdifference$&unit = v(xflash.xunit{$u}.outp) - v(xflash.xunit{$u}.outn)
  let crossing = static[k]
  let below = crossing - 5e-3
  let above = crossing + 5e-3
  meas dc sum_at$&unit find outsum$&unit at=$&crossing
  meas dc low_at$&unit find outdifference$&unit at=$&below
  meas dc high_at$&unit find outdifference$&unit at=$&above
  let common[k] = sum_at$&unit / 2
  let gain[k] = (high_at$&unit - low_at$&unit) / 10e-3
  let rest[k] = tap$&unit
  let k = k + 1
end

* one transient, crossings taken in the second period
let stop = 1.75 * period + 3e-9
tran 10p $&stop 0 50p
let rising = vector(15)
let falling = vector(15)
let motion = vector(15)
let lowest = 0.75 * period
let highest = 1.25 * period
let k = 0
while k < units
  let unit = k + 1
  set u = "$&unit"
  let threshold = dc1.static[k]
  meas tran in_rise$&unit when v(vinsource)=$&threshold rise=1 td=$&lowest
  let search = in_rise$&unit - 1.5e-9
  meas tran out_rise$&unit when v(xflash.xunit{$u}.outp)=v(xflash.xunit{$u}.outn) rise=1 td=$&search
  meas tran in_fall$&unit when v(vinsource)=$&threshold fall=1 td=$&highest
  let search = in_fall$&unit - 1.5e-9
  meas tran out_fall$&unit when v(xflash.xunit{$u}.outp)=v(xflash.xunit{$u}.outn) fall=1 td=$&search
  let rising[k] = out_rise$&unit - in_rise$&unit
  let falling[k] = out_fall$&unit - in_fall$&unit

  * tap motion against its resting level, over the second period
  let from = 0.75 * period
  let to = 1.75 * period
  meas tran tap_high$&unit max v(xflash.tap$&unit) from=$&from to=$&to
  meas tran tap_low$&unit min v(xflash.tap$&unit) from=$&from to=$&to
  let up = tap_high$&unit - dc1.rest[k]
  let down = dc1.rest[k] - tap_low$&unit
  let motion[k] = up * (up ge down) + down * (down gt up)
  let k = k + 1
end

* delays for the post, measure/skew.tcl
echo "# sine midscale_v amplitude_v frequency_hz" > skew_delays.txt
echo "sine $&midscale $&amplitude $&frequency" >> skew_delays.txt
echo "taps $&units" >> skew_delays.txt
echo "# tap level_v rise_ps fall_ps" >> skew_delays.txt
let k = 0
while k < units
  let unit = k + 1
  set u = "$&unit"
  let late_rise = 1e12 * rising[k]
  let late_fall = 1e12 * falling[k]
  let moved = 1000 * motion[k]
  let level = dc1.static[k]
  let level_mv = 1000 * level
  echo "tap$&unit level_mv = $&level_mv rise_ps = $&late_rise fall_ps = $&late_fall motion_mv = $&moved"
  echo "tap $&unit $&level $&late_rise $&late_fall" >> skew_delays.txt
  let common_mv = 1000 * dc1.common[k]
  let preamp_gain = dc1.gain[k]
  echo "tap$&unit common_mv = $&common_mv gain = $&preamp_gain"
  let k = k + 1
end

let latest = vecmax(rising)
let candidate = vecmax(falling)
let latest = latest * (latest ge candidate) + candidate * (candidate gt latest)
let sampling_delay_max_ps = 1e12 * latest
let tap_motion_mv = 1000 * vecmax(motion)
print sampling_delay_max_ps tap_motion_mv
.endc
.end
