remtap ladder mismatch
vrefp vrefp 0 2.8
vrefn vrefn 0 0.2
xladder vrefp vrefn 0 tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5
+ tap4 tap3 tap2 tap1 remtap_ladder

.control
set num_threads=1
op
let tap = vector(17)
let tap[0] = 0.2
let tap[16] = 2.8
let k = 1
while k < 16
  let tap[k] = v(tap$&k)
  let k = k + 1
end
let ideal = 0.2 + 0.1625 * vector(17)
let widths = tap[1,16] - tap[0,15]
let ladder_level_error_mv = 1000 * vecmax(abs(tap - ideal))
let ladder_width_error_mv = 1000 * vecmax(abs(widths - 0.1625))
print ladder_level_error_mv ladder_width_error_mv
.endc
.end
