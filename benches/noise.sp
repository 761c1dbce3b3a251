remtap comparator input-referred noise estimate
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so this integrates the preamp's output noise in .noise with the
* latch in precharge and refers it to the input through the preamp's gain. The
* latch's own noise during regeneration is not in it.

* supplies and bias
vdd avdd 0 {vdd}
vcore dvdd 0 {vcore}
iref avdd ibias 10u
xbias avdd 0 ibias vbn vbnc vbp vbpc vbnf vbnfc vbpf remtap_bias
vclk clka 0 0

* Taps 1, 8 and 15 each get a unit of their own in one circuit, because at
* ss_cold the operating point failed when one unit was moved between them.
* vin comes through 200 ohm and the tap through the ladder's resistance there.
vlow low 0 0.3625
vposlow low_source low dc 0 ac 1
rinlow low_source inp_low 200
rtaplow low inn_low 117.2
xprelow avdd 0 inp_low inn_low outp_low outn_low vbn vbnc vbp vbpc vbnf vbnfc vbpf remtap_preamp
xlatchlow avdd 0 dvdd 0 clka outp_low outn_low q_low remtap_latch

vmid mid 0 1.5
vposmid mid_source mid dc 0 ac 1
rinmid mid_source inp_mid 200
rtapmid mid inn_mid 500
xpremid avdd 0 inp_mid inn_mid outp_mid outn_mid vbn vbnc vbp vbpc vbnf vbnfc vbpf remtap_preamp
xlatchmid avdd 0 dvdd 0 clka outp_mid outn_mid q_mid remtap_latch

vhigh high 0 2.6375
vposhigh high_source high dc 0 ac 1
rinhigh high_source inp_high 200
rtaphigh high inn_high 117.2
xprehigh avdd 0 inp_high inn_high outp_high outn_high vbn vbnc vbp vbpc vbnf vbnfc vbpf remtap_preamp
xlatchhigh avdd 0 dvdd 0 clka outp_high outn_high q_high remtap_latch

.control
set num_threads=1
ac dec 10 1k 100g
let response = mag(v(outp_low) - v(outn_low))
let gain = response[0]
set gain_low = "$&gain"
let response = mag(v(outp_mid) - v(outn_mid))
let gain = response[0]
set gain_mid = "$&gain"
let response = mag(v(outp_high) - v(outn_high))
let gain = response[0]
set gain_high = "$&gain"

noise v(outp_low,outn_low) vposlow dec 10 1k 100g
setplot noise2
let total = onoise_total
set total_low = "$&total"
noise v(outp_mid,outn_mid) vposmid dec 10 1k 100g
setplot noise4
let total = onoise_total
set total_mid = "$&total"
noise v(outp_high,outn_high) vposhigh dec 10 1k 100g
setplot noise6
let total = onoise_total
set total_high = "$&total"

let noise_low_uv = 1e6 * $total_low / $gain_low
let noise_mid_uv = 1e6 * $total_mid / $gain_mid
let noise_high_uv = 1e6 * $total_high / $gain_high
print noise_low_uv noise_mid_uv noise_high_uv
.endc
.end
