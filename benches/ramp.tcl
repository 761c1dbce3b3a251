set root [pwd]
source [file join $root measure dnl.tcl]
source [file join $root measure spectrum.tcl]
source [file join $root benches common.tcl]
namespace import bench::*

set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set folder [environment SIGNOFF_DIR]
set rate [environment SIGNOFF_FS_MHZ 50]

# ramp grid of 240 steps of about 1/16 LSB from 0.28 V to 2.72 V
set first 0.28
set last 2.72
set steps 240
set warmup 3
set period [expr {1e-6 / $rate}]
set step_volts [expr {($last - $first) / $steps}]

# Above 50 MS/s only missing codes are judged, which 1/8 LSB settles, so
# every second step of the grid is taken and the model is not run.
set stride [expr {$rate > 50 ? 2 : 1}]
set with_model [expr {$stride == 1}]

# The ramp is stepped only within 0.4 LSB of each nominal transition and
# jumps between those windows. A transition found outside its window makes
# the DNL a whole LSB, so the check is never weaker than the whole ramp's.
set lsb 0.1625
set nominal {}
for {set k 1} {$k <= 15} {incr k} {
    lappend nominal [expr {0.2 + $k * $lsb}]
}
set windows {}
foreach indices [dnl::window_samples $first [expr {$stride * $step_volts}] [expr {$steps / $stride}] \
        $nominal [expr {0.4 * $lsb}]] {
    set grid {}
    foreach j $indices {
        lappend grid [expr {$stride * $j}]
    }
    lappend windows $grid
}

# Run the ramp as two pieces, because more pieces beside the other benches
# contend for the cores and cost more CPU. Each piece starts with its own
# warm-up at its first level.
set pieces [list [lrange $windows 0 7] [lrange $windows 8 end]]

# Decision i of a piece happens at the rising edge period/2 + (warmup + i) *
# period. Each level is applied a quarter period before its edge, the
# thermometer is captured on the next falling edge and the code registered
# one period later, so the code of a sample is read 1.75 periods after its
# decision.
proc edge {n} {
    return [expr {$::period / 2.0 + $n * $::period}]
}
proc level {j} {
    return [expr {$::first + $j * $::step_volts}]
}

# piecewise-linear staircase through the grid indices, with times in the
# given unit
proc staircase {sequence unit} {
    set points [list 0 [format %.6f [level [lindex $sequence 0]]]]
    for {set i 1} {$i < [llength $sequence]} {incr i} {
        set change [expr {([edge [expr {$::warmup + $i}]] - $::period / 4.0) / $unit}]
        lappend points [format %.6e $change] [format %.6f [level [lindex $sequence [expr {$i - 1}]]]]
        lappend points [format %.6e [expr {$change + 1e-10 / $unit}]] [format %.6f [level [lindex $sequence $i]]]
    }
    return $points
}

file copy -force [file join $root build cosim remtap_encoder_steady] [file join $folder remtap_encoder]
cd $folder

set runs {}
set piece 0
foreach piece_windows $pieces {
    set sequence [concat {*}$piece_windows]
    set count [llength $sequence]
    set stop [expr {[edge [expr {$warmup + $count}]] + $period}]
    set deck [converter_deck $root $header $netlist $period [join [staircase $sequence 1.0] " "] 10u $stop \
        [edge $warmup] [edge [expr {$warmup + $count}]] codes$piece.txt]
    write_file ramp$piece.sp $deck
    lappend runs [dict create piece $piece sequence $sequence]
    incr piece
}

# the pieces, with the model's parameter decks beside them
set names {}
foreach run $runs {
    lappend names ramp[dict get $run piece]
}
if {$with_model} {
    set cpu [simulate_with_parameters $root $header $netlist $names]
} else {
    set cpu [simulate $names]
}

set unknown_samples 0
set time_points 0
set energy 0.0
set periods 0
set vgs_max_v 0.0
set record [open record.txt w]
foreach run $runs {
    dict with run {}
    set log [read_file ramp$piece.log]
    foreach name {power_mw vgs_max_v} {
        set value($name) [figure $log $name]
    }
    if {![regexp {Transient timepoints = (\d+)} $log -> points]} {
        puts stderr "piece $piece: ngspice printed no time-point count"
        exit 1
    }
    incr time_points $points
    set count [llength $sequence]
    set energy [expr {$energy + $value(power_mw) * $count}]
    incr periods $count
    if {$value(vgs_max_v) > $vgs_max_v} {
        set vgs_max_v $value(vgs_max_v)
    }

    # code record of this piece
    set piece_record [read_codes codes$piece.txt $env(SIGNOFF_VCORE)]
    for {set i 0} {$i < $count} {incr i} {
        set when [expr {[edge [expr {$warmup + $i}]] + 1.75 * $period}]
        lassign [code_at $piece_record $when] time code unknown
        incr unknown_samples $unknown
        set j [lindex $sequence $i]
        set code_of($j) $code
        puts $record [format "%.6f %d" [level $j] $code]
    }
}
close $record

# the samples regrouped by window
proc by_window {windows codes_name} {
    upvar $codes_name code_of
    set result {}
    foreach window $windows {
        set window_levels {}
        set window_codes {}
        foreach j $window {
            lappend window_levels [level $j]
            lappend window_codes $code_of($j)
        }
        lappend result [list $window_levels $window_codes]
    }
    return $result
}
set result [dnl::analyse_windows [by_window $windows code_of] 4]

if {$with_model} {
    # the model on the same windows, each level a quarter period before its edge
    write_parameters [read_file parameters.log] [read_file latch_levels.log] parameters.txt
    set sequence [concat {*}$windows]
    set points {}
    foreach {time volts} [staircase $sequence 1e-9] {
        lappend points [format "%.4f %s" $time $volts]
    }
    write_file staircase.txt [join $points \n]
    run_model $root [list +parameters=parameters.txt +codes=model_codes.txt \
        +period_ns=[expr {1e9 * $period}] +pwl=staircase.txt +samples=[llength $sequence]]
    set model_codes [spectrum::read_record model_codes.txt [llength $sequence]]
    foreach j $sequence code $model_codes {
        set model_code_of($j) $code
    }
    set model [dnl::analyse_windows [by_window $windows model_code_of] 4]

    # A transition that one record has and the other lacks counts as a whole LSB.
    set model_error 0.0
    foreach mine [dict get $model transitions] theirs [dict get $result transitions] {
        if {$mine eq "" && $theirs eq ""} {
            continue
        }
        set gap [expr {$mine eq "" || $theirs eq "" ? 1.0 : abs($mine - $theirs) / 0.1625}]
        if {$gap > $model_error} {
            set model_error $gap
        }
    }
}
puts "missing_codes = [dict get $result missing_codes]"
puts "dnl_max_lsb = [format %.4f [dict get $result dnl_max]]"
puts "transitions_outside_windows = [llength [dict get $result outside]]"
puts "samples = [llength [concat {*}$windows]]"
puts "power_mw = [format %.4f [expr {$energy / $periods}]]"
puts "vgs_max_v = $vgs_max_v"
if {$with_model} {
    puts "model_error_lsb = [format %.4f $model_error]"
}
puts "unknown_samples = $unknown_samples"
puts "cpu_seconds = [format %.1f $cpu]"
puts "time_points = $time_points"
set channel [open transitions.txt w]
foreach level [dict get $result transitions] {
    puts $channel [expr {$level eq "" ? "none" : [format %.5f $level]}]
}
close $channel
