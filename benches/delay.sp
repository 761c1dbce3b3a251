remtap comparator delay at 2 mV overdrive on every tap
.include cells/remtap_comparator.spice

* KLU is used because at ss_cold the run with the default sparse solver had
* taken 12 CPU-minutes when it was stopped, while with KLU whole runs took
* 7.6 CPU-minutes a corner on average over ss_cold, ss_hot and ff_cold.
.option klu

.param stepping=0
.param d1=0 d2=0 d3=0 d4=0 d5=0 d6=0 d7=0 d8=0 d9=0 d10=0 d11=0 d12=0 d13=0 d14=0 d15=0

* one comparator with its own input source through 200 ohm and its own tap
* source through the ladder's resistance at that tap. With stepping=0
* the input rests at the trial level; with stepping=1 it runs the sequence
* around the trip point, each step 5 ns before a rising clock edge:
* -50 mV to +2 mV, +50 mV to -2 mV, 0.2 V to +2 mV and 2.8 V to -2 mV.
.subckt stepunit avdd dvdd clka vbn vbnc vbp vbpc vbnf vbnfc vbpf q nominal=0 source=1k shift=0
.param trip={nominal + shift}
.param s=stepping
vin source 0 pwl(0 {trip - s*0.05} 37n {trip - s*0.05} 37.1n {trip + s*0.002}
+ 52n {trip + s*0.002} 52.1n {trip + s*0.05} 77n {trip + s*0.05} 77.1n {trip - s*0.002}
+ 92n {trip - s*0.002} 92.1n {(1-s)*trip + s*0.2} 137n {(1-s)*trip + s*0.2} 137.1n {trip + s*0.002}
+ 152n {trip + s*0.002} 152.1n {(1-s)*trip + s*2.8} 197n {(1-s)*trip + s*2.8} 197.1n {trip - s*0.002})
rin source in 200
vtap tapsource 0 {nominal}
rtap tapsource tap {source}
xunit avdd 0 dvdd 0 in tap clka vbn vbnc vbp vbpc vbnf vbnfc vbpf q remtap_comparator
.ends stepunit

* supplies and reference current
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vcore}
iref avdd ibias 10u
xbias avdd 0 ibias vbn vbnc vbp vbpc vbnf vbnfc vbpf remtap_bias

* clock through the real buffer
vclk clksource 0 pulse(0 {vdd} 2n 0.1n 0.1n 9.9n 20n)
rclk clksource clk 50
xclock avdd 0 dvdd 0 clk clka clkd remtap_clkbuf

* all fifteen units
xstep1 avdd dvdd clka vbn vbnc vbp vbpc vbnf vbnfc vbpf q1 stepunit nominal=0.3625 source=467 shift={d1}
xstep2 avdd dvdd clka vbn vbnc vbp vbpc vbnf vbnfc vbpf q2 stepunit nominal=0.525 source=872 shift={d2}
xstep3 avdd dvdd clka vbn vbnc vbp vbpc vbnf vbnfc vbpf q3 stepunit nominal=0.6875 source=1215 shift={d3}
xstep4 avdd dvdd clka vbn vbnc vbp vbpc vbnf vbnfc vbpf q4 stepunit nominal=0.85 source=1495 shift={d4}
xstep5 avdd dvdd clka vbn vbnc vbp vbpc vbnf vbnfc vbpf q5 stepunit nominal=1.0125 source=1713 shift={d5}
xstep6 avdd dvdd clka vbn vbnc vbp vbpc vbnf vbnfc vbpf q6 stepunit nominal=1.175 source=1869 shift={d6}
xstep7 avdd dvdd clka vbn vbnc vbp vbpc vbnf vbnfc vbpf q7 stepunit nominal=1.3375 source=1962 shift={d7}
xstep8 avdd dvdd clka vbn vbnc vbp vbpc vbnf vbnfc vbpf q8 stepunit nominal=1.5 source=1994 shift={d8}
xstep9 avdd dvdd clka vbn vbnc vbp vbpc vbnf vbnfc vbpf q9 stepunit nominal=1.6625 source=1962 shift={d9}
xstep10 avdd dvdd clka vbn vbnc vbp vbpc vbnf vbnfc vbpf q10 stepunit nominal=1.825 source=1869 shift={d10}
xstep11 avdd dvdd clka vbn vbnc vbp vbpc vbnf vbnfc vbpf q11 stepunit nominal=1.9875 source=1713 shift={d11}
xstep12 avdd dvdd clka vbn vbnc vbp vbpc vbnf vbnfc vbpf q12 stepunit nominal=2.15 source=1495 shift={d12}
xstep13 avdd dvdd clka vbn vbnc vbp vbpc vbnf vbnfc vbpf q13 stepunit nominal=2.3125 source=1215 shift={d13}
xstep14 avdd dvdd clka vbn vbnc vbp vbpc vbnf vbnfc vbpf q14 stepunit nominal=2.475 source=872 shift={d14}
xstep15 avdd dvdd clka vbn vbnc vbp vbpc vbnf vbnfc vbpf q15 stepunit nominal=2.6375 source=467 shift={d15}

.control
set num_threads=1
save v(clka) v(avdd) v(dvdd) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10)
+ v(q11) v(q12) v(q13) v(q14) v(q15)
let units = 15

* Trip points are found by a binary search over +/-10 mV, where 8 halvings give
* 0.08 mV. Without mismatch every unit trips within 2 mV of its tap.
let lowlimit = vector(15) * 0 - 0.01
let highlimit = vector(15) * 0 + 0.01
let middle = vector(15) * 0
let level = vector(15) * 0
let trial = 0
repeat 8
  let middle = (lowlimit + highlimit) / 2
  let k = 0
  while k < units
    let trial = middle[k]
    let unit = k + 1
    alterparam d$&unit = $&trial
    let k = k + 1
  end
  reset
  tran 0.1n 31.5n
  meas tran core find v(dvdd) at=31.5n
  let k = 0
  while k < units
    let unit = k + 1
    meas tran decided find v(q$&unit) at=31.5n
    let level[k] = decided
    let k = k + 1
  end
  let above = level gt (core / 2)
  let highlimit = above * middle + (1 - above) * highlimit
  let lowlimit = above * lowlimit + (1 - above) * middle
  destroy all
end
let trip = (lowlimit + highlimit) / 2
print 1000 * trip

* A search that ends at its window has not found the trip point, so the run is
* stopped by naming a vector that does not exist.
let at_window = (abs(trip) ge 0.0099)
if vecmax(at_window) gt 0
  echo "trip search ended at its window of +/-10 mV"
  let stopped = search_window_reached
end

* step sequence around the trip points
let k = 0
while k < units
  let trial = trip[k]
  let unit = k + 1
  alterparam d$&unit = $&trial
  let k = k + 1
end
alterparam stepping = 1
reset
* A largest step of 50 ps instead of 20 ps moved the worst delay at ss_hot by
* 18 ps, left every decision as it was and took a fifth less CPU time.
tran 0.05n 212n
meas tran supply find v(avdd) at=1n
meas tran core find v(dvdd) at=1n
let clockhalf = supply / 2
let corehalf = core / 2

* delay from clka to q for each case, 99 ns where the decision is wrong
let rising = vector(15) * 0
let falling = vector(15) * 0
let rising_rail = vector(15) * 0
let falling_rail = vector(15) * 0
let wrong = 0
let k = 0
while k < units
  let unit = k + 1
  meas tran before1 find v(q$&unit) at=41.5n
  meas tran after1 find v(q$&unit) at=51.5n
  meas tran before2 find v(q$&unit) at=81.5n
  meas tran after2 find v(q$&unit) at=91.5n
  meas tran before3 find v(q$&unit) at=141.5n
  meas tran after3 find v(q$&unit) at=151.5n
  meas tran before4 find v(q$&unit) at=201.5n
  meas tran after4 find v(q$&unit) at=211.5n
  let rising[k] = 99e-9
  let falling[k] = 99e-9
  let rising_rail[k] = 99e-9
  let falling_rail[k] = 99e-9
  if before1 lt corehalf & after1 gt corehalf
    meas tran delay1 trig v(clka) val=$&clockhalf rise=1 td=40n targ v(q$&unit) val=$&corehalf rise=1 td=40n
    let rising[k] = delay1
  else
    let wrong = wrong + 1
  end
  if before2 gt corehalf & after2 lt corehalf
    meas tran delay2 trig v(clka) val=$&clockhalf rise=1 td=80n targ v(q$&unit) val=$&corehalf fall=1 td=80n
    let falling[k] = delay2
  else
    let wrong = wrong + 1
  end
  if before3 lt corehalf & after3 gt corehalf
    meas tran delay3 trig v(clka) val=$&clockhalf rise=1 td=140n targ v(q$&unit) val=$&corehalf rise=1 td=140n
    let rising_rail[k] = delay3
  else
    let wrong = wrong + 1
  end
  if before4 gt corehalf & after4 lt corehalf
    meas tran delay4 trig v(clka) val=$&clockhalf rise=1 td=200n targ v(q$&unit) val=$&corehalf fall=1 td=200n
    let falling_rail[k] = delay4
  else
    let wrong = wrong + 1
  end
  let k = k + 1
end

print 1e9 * rising 1e9 * falling 1e9 * rising_rail 1e9 * falling_rail
let worst = vecmax(rising)
let candidate = vecmax(falling)
let worst = worst * (worst ge candidate) + candidate * (candidate gt worst)
let candidate = vecmax(rising_rail)
let worst = worst * (worst ge candidate) + candidate * (candidate gt worst)
let candidate = vecmax(falling_rail)
let worst = worst * (worst ge candidate) + candidate * (candidate gt worst)
let delay_max_ns = 1e9 * worst
let spread_rising = vecmax(rising) - vecmin(rising)
let spread_falling = vecmax(falling) - vecmin(falling)
let delay_skew_ps = 1e12 * (spread_rising * (spread_rising ge spread_falling) + spread_falling * (spread_falling gt spread_rising))
let wrong_decisions = wrong
print delay_max_ns delay_skew_ps wrong_decisions
.endc
.end
