remtap comparator unit delay at 2 mV overdrive on tap 8

.param stepping=0 shift=0

* A 1 Tohm shunt on every node lets the operating point converge at ss_cold,
* where gmin stepping found the extracted resistor chains' inner nodes
* singular.
.option rshunt=1e12

* With stepping=0 the input rests at the trial level. With stepping=1 it
* steps 5 ns before a rising clock edge from -50 mV to +2 mV around the trip
* point, and later from +50 mV to -2 mV.
.param trip={1.5 + shift}
vin source 0 pwl(0 {trip - stepping*0.05} 37n {trip - stepping*0.05} 37.1n {trip + stepping*0.002}
+ 52n {trip + stepping*0.002} 52.1n {trip + stepping*0.05} 77n {trip + stepping*0.05}
+ 77.1n {trip - stepping*0.002})
rin source in 200
vtap tapsource 0 1.5
rtap tapsource tap 2k
xunit avdd 0 dvdd 0 in tap clka vbn vbnc vbp vbpc vbnf vbnfc vbpf q remtap_comparator

* supplies and reference current
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vcore}
iref avdd ibias 10u
xbias avdd 0 ibias vbn vbnc vbp vbpc vbnf vbnfc vbpf remtap_bias

* clock through the real buffer, loaded by 14 more latch clock inputs
vclk clksource 0 pulse(0 {vdd} 2n 0.1n 0.1n 9.9n 20n)
rclk clksource clk 50
xclock avdd 0 dvdd 0 clk clka clkd remtap_clkbuf
cclockload clka 0 70f

.control
set num_threads=1
save v(clka) v(q) v(avdd) v(dvdd)

* trip point: binary search over +/-80 mV, 11 halvings give 0.08 mV
let lowlimit = -0.08
let highlimit = 0.08
repeat 11
  let middle = (lowlimit + highlimit) / 2
  alterparam shift = $&middle
  reset
  tran 0.1n 42n
  * the second decision, read just before the next one
  meas tran decided find v(q) at=41.5n
  meas tran core find v(dvdd) at=41.5n
  if decided gt (core / 2)
    let highlimit = middle
  else
    let lowlimit = middle
  end
  destroy all
end
let trip = (lowlimit + highlimit) / 2
let trip_mv = 1000 * trip
print trip_mv

* steps around the trip point
alterparam shift = $&trip
alterparam stepping = 1
reset
tran 0.02n 92n
meas tran supply find v(avdd) at=1n
meas tran core find v(dvdd) at=1n
let clockhalf = supply / 2
let corehalf = core / 2
meas tran before1 find v(q) at=41.5n
meas tran after1 find v(q) at=51.5n
meas tran before2 find v(q) at=81.5n
meas tran after2 find v(q) at=91.5n

* 99 ns stands for a wrong decision
let rising = 99e-9
let falling = 99e-9
if before1 lt corehalf & after1 gt corehalf
  meas tran delay1 trig v(clka) val=$&clockhalf rise=1 td=40n targ v(q) val=$&corehalf rise=1 td=40n
  let rising = delay1
end
if before2 gt corehalf & after2 lt corehalf
  meas tran delay2 trig v(clka) val=$&clockhalf rise=1 td=80n targ v(q) val=$&corehalf fall=1 td=80n
  let falling = delay2
end
let rising_ns = 1e9 * rising
let falling_ns = 1e9 * falling
let delay_ns = rising_ns * (rising_ns ge falling_ns) + falling_ns * (falling_ns gt rising_ns)
print rising_ns falling_ns delay_ns
.endc
.end
