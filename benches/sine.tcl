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
set spice_points {}
set model_points {}
set pi [expr {acos(-1.0)}]
for {set i 0} {$i * 0.25e-9 <= $stop} {incr i} {
    set time [expr {$i * 0.25e-9}]
    set value [expr {1.5 + $amplitude * sin(2.0 * $pi * $frequency * $time)}]
    lappend spice_points [format %.4e $time] [format %.6f $value]
    lappend model_points [format "%.4f %.6f" [expr {1e9 * $time}] $value]
}

set template [read_file [file join $root benches ramp.sp]]
file copy -force [file join $root build cosim remtap_encoder] [file join $folder remtap_encoder]
cd $folder
write_file sine.sp [string map [list \
    @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
    @PERIOD@ [format %.6e $period] \
    @CLOCK_DELAY@ [format %.6e [expr {$period / 2.0}]] \
    @CLOCK_HIGH@ [format %.6e [expr {$period / 2.0 - 1e-10}]] \
    @STAIRCASE@ [join $spice_points " "] \
    @BIAS@ 10u \
    @RELEASE@ [format %.6e [expr {1.25 * $period}]] \
    @RELEASE_END@ [format %.6e [expr {1.25 * $period + 1e-10}]] \
    @STEP@ [format %.6e [expr {$period / 40.0}]] \
    @MAXSTEP@ [format %.6e [expr {$period / 50.0}]] \
    @STOP@ [format %.6e $stop] \
    @POWER_FROM@ [format %.6e [edge $warmup]] \
    @POWER_TO@ [format %.6e [edge [expr {$warmup + $samples}]]] \
    @CODES@ codes.txt \
    ] $template]
write_file parameters.sp [parameter_deck $root $header $netlist]
set cpu [simulate {sine parameters}]

# model on the same input
write_parameters [read_file parameters.log] parameters.txt
write_file input.txt [join $model_points \n]
set count [expr {$warmup + $samples - 3}]
run_model $root [list +parameters=parameters.txt +codes=model_codes.txt \
    +period_ns=[expr {1e9 * $period}] +pwl=input.txt +samples=$count]
set model [spectrum::read_record model_codes.txt $count]

# code by code after the warm-up
set record [read_codes codes.txt $env(SIGNOFF_VCORE)]
set differ 0
set largest 0
set unknown_samples 0
set table [open comparison.txt w]
puts $table "# sample input_v transistor_code model_code"
for {set n $warmup} {$n < $warmup + $samples} {incr n} {
    lassign [code_at $record [expr {[edge $n] + 1.75 * $period}]] time code unknown
    incr unknown_samples $unknown
    set other [lindex $model [expr {$n - 3}]]
    set gap [expr {abs($code - $other)}]
    if {$gap > 0} {
        incr differ
    }
    if {$gap > $largest} {
        set largest $gap
    }
    set input [expr {1.5 + $amplitude * sin(2.0 * $pi * $frequency * [edge $n])}]
    puts $table [format "%d %.4f %d %d" [expr {$n - $warmup}] $input $code $other]
}
close $table
puts "differing_codes = $differ"
puts "largest_difference_codes = $largest"
puts "unknown_samples = $unknown_samples"
puts "cpu_seconds = [format %.1f $cpu]"
