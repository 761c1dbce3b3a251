remtap bias detector trip point
.csparam core={vcore}

* The sweeps are DC, so the bias lines and bias_ok carry no load. They start
* at 1 nA in place of nothing, because the bias mirrors have no operating point
* without current in some mismatch samples.
vanalog avdd 0 {vdd}
vdetector avdd_detector 0 {vdd}
vcore dvdd 0 {vcore}
iref avdd ibias 1n
xbias avdd 0 ibias vbn vbnc vbp vbpc vbnf vbnfc vbpf remtap_bias
xdetector avdd_detector 0 dvdd 0 ibias vbn vbp bias_ok remtap_bias_detector

.control
set num_threads=1

* ibias up to 12 uA
dc iref 1n 12u 10n
let level = v(bias_ok) / core
meas dc rise_at when level=0.5 rise=1
meas dc standing find i(vdetector) at=10u
let trip_rise_fraction = rise_at / 10u
let standing_ua = -1e6 * standing
print trip_rise_fraction standing_ua

* and down again
dc iref 12u 1n -10n
let level = v(bias_ok) / core
meas dc fall_at when level=0.5 fall=1
let trip_fall_fraction = fall_at / 10u
print trip_fall_fraction
.endc
.end
