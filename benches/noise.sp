remtap comparator input-referred noise estimate
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so this integrates the preamp's output noise in .noise with the
* latch in precharge and refers it to the input through the preamp's gain. The
* latch's own noise during regeneration is not in it.

* supplies and bias
vdd avdd 0 {vdd}
vcore dvdd 0 {vcore}
iref avdd ibias 10u
xbias avdd 0 ibias vbn vbnc vbp vbpc remtap_bias

* vin through 200 ohm, the tap through the ladder's resistance at that tap
vcm cm 0 1.5
vpos vin_src cm dc 0 ac 1
rvin vin_src inp 200
vtap tap_src 0 1.5
rtap tap_src inn 500

* preamp loaded by its latch in precharge
xpre avdd 0 inp inn outp outn vbn vbnc vbp vbpc remtap_preamp
vclk clka 0 0
xlatch avdd 0 dvdd 0 clka outp outn q remtap_latch

.control
set num_threads=1
let level = vector(3)
let source = vector(3)
let names = 3

* taps 1, 8 and 15 of the 2 kohm ladder
let level[0] = 0.3625
let level[1] = 1.5
let level[2] = 2.6375
let source[0] = 117.2
let source[1] = 500
let source[2] = 117.2
let referred = vector(3)
let k = 0
while k < 3
  let volts = level[k]
  let ohms = source[k]
  alter vcm dc = $&volts
  alter vtap dc = $&volts
  alter rtap = $&ohms
  ac dec 10 1k 100g
  let response = mag(v(outp) - v(outn))
  let gain = response[0]
  set gain = "$&gain"
  noise v(outp,outn) vpos dec 10 1k 100g
  setplot noise2
  let total = onoise_total
  set total = "$&total"
  setplot const
  let referred[k] = 1e6 * $total / $gain
  let k = k + 1
end
let noise_low_uv = referred[0]
let noise_mid_uv = referred[1]
let noise_high_uv = referred[2]
print noise_low_uv noise_mid_uv noise_high_uv
.endc
.end
