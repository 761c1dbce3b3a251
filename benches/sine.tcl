set root [pwd]
source [file join $root measure spectrum.tcl]
source [file join $root benches common.tcl]
namespace import bench::*

set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set folder [environment SIGNOFF_DIR]

# the SNDR row's sine, 64 of its samples after four warm-up decisions
set rate 50.0
set samples 64
set warmup 4
set period [expr {1e-6 / $rate}]
set frequency [expr {$rate * 1e6 * 479 / 1024.0}]
set amplitude [expr {1.3 * 10 ** (-0.5 / 20.0)}]

proc edge {n} {
    return [expr {$::period / 2.0 + $n * $::period}]
}

# The transistors and the model get the same piecewise-linear sine, in steps
# of 0.25 ns, whose chords lie within 0.2 mV of the sine.
set stop [expr {[edge [expr {$warmup + $samples}]] + 2.0 * $period}]
set pi [expr {acos(-1.0)}]
proc sine_at {time} {
    return [expr {1.5 + $::amplitude * sin(2.0 * $::pi * $::frequency * $time)}]
}
set spice_points {}
for {set i 0} {$i * 0.25e-9 <= $stop} {incr i} {
    set time [expr {$i * 0.25e-9}]
    lappend spice_points [format %.4e $time] [format %.6f [sine_at $time]]
}

file copy -force [file join $root build cosim remtap_encoder_steady] [file join $folder remtap_encoder]
cd $folder
write_file sine.sp [converter_deck $root $header $netlist $period [join $spice_points " "] \
    10u $stop [edge $warmup] [edge [expr {$warmup + $samples}]] codes.txt]
set cpu [simulate_with_parameters $root $header $netlist sine]

# The model decides at the clock source's edge, while the latches decide a
# clock buffer and a latch aperture later, a delay that every tap shares.
# The model is therefore also run on the input advanced by a common delay,
# from 0 to 1 ns, and the delay that leaves the fewest differing codes is
# printed with its count.
write_parameters [read_file parameters.log] [read_file latch_levels.log] parameters.txt
set record [read_codes codes.txt $env(SIGNOFF_VCORE)]
set transistor {}
set unknown_samples 0
for {set n $warmup} {$n < $warmup + $samples} {incr n} {
    lassign [code_at $record [expr {[edge $n] + 1.75 * $period}]] time code unknown
    incr unknown_samples $unknown
    lappend transistor $code
}
set count [expr {$warmup + $samples - 3}]

proc compare {shift} {
    set points {}
    for {set i 0} {$i * 0.25e-9 <= $::stop} {incr i} {
        set time [expr {$i * 0.25e-9}]
        lappend points [format "%.4f %.6f" [expr {1e9 * $time}] [sine_at [expr {$time + $shift}]]]
    }
    write_file input.txt [join $points \n]
    run_model $::root [list +parameters=parameters.txt +codes=model_codes.txt \
        +period_ns=[expr {1e9 * $::period}] +pwl=input.txt +samples=$::count]
    set model [lrange [spectrum::read_record model_codes.txt $::count] [expr {$::warmup - 3}] end]
    set differ 0
    set largest 0
    foreach code $::transistor other $model {
        set gap [expr {abs($code - $other)}]
        if {$gap > 0} {
            incr differ
        }
        if {$gap > $largest} {
            set largest $gap
        }
    }
    return [list $differ $largest $model]
}

# code by code after the warm-up
lassign [compare 0.0] differ largest model
set table [open comparison.txt w]
puts $table "# sample input_v transistor_code model_code"
for {set n 0} {$n < $samples} {incr n} {
    puts $table [format "%d %.4f %d %d" $n [sine_at [edge [expr {$n + $warmup}]]] \
        [lindex $transistor $n] [lindex $model $n]]
}
close $table

set best_shift 0
lassign [list $differ $largest] best_differ best_largest
for {set step 1} {$step <= 40} {incr step} {
    set shift [expr {$step * 25e-12}]
    lassign [compare $shift] shifted shifted_largest
    if {$shifted < $best_differ} {
        lassign [list $step $shifted $shifted_largest] best_shift best_differ best_largest
    }
}

puts "differing_codes = $differ"
puts "largest_difference_codes = $largest"
puts "common_delay_ps = [expr {25 * $best_shift}]"
puts "differing_codes_aligned = $best_differ"
puts "largest_difference_aligned_codes = $best_largest"
puts "unknown_samples = $unknown_samples"
puts "cpu_seconds = [format %.1f $cpu]"
