set root [pwd]
source [file join $root measure dnl.tcl]
source [file join $root measure spectrum.tcl]
source [file join $root benches common.tcl]
namespace import bench::*

set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set folder [environment SIGNOFF_DIR]
set rate [environment SIGNOFF_FS_MHZ 50]

# ramp of 240 steps of about 1/16 LSB from 0.28 V to 2.72 V
set first 0.28
set last 2.72
set steps 240
set warmup 3
set period [expr {1e-6 / $rate}]
set step_volts [expr {($last - $first) / $steps}]

# Run the ramp as two overlapping pieces, because more pieces beside the other
# benches contend for the cores and cost more CPU. Each piece after the first
# starts four steps early, so that its first recorded decision follows a small
# step as on the whole ramp.
set pieces 2
set lead 4

# Decision n of a piece happens at the rising edge period/2 + n*period. Each
# level is applied a quarter period before its edge, the thermometer is
# captured on the next falling edge and the code registered one period later,
# so the code of sample j is read 1.75 periods after its decision.
proc edge {n} {
    return [expr {$::period / 2.0 + $n * $::period}]
}
proc level {j} {
    return [expr {$::first + $j * $::step_volts}]
}

file copy -force [file join $root build cosim remtap_encoder] [file join $folder remtap_encoder]
cd $folder

set runs {}
for {set piece 0} {$piece < $pieces} {incr piece} {
    set low [expr {$piece * $steps / $pieces}]
    set high [expr {($piece + 1) * $steps / $pieces}]
    set begin [expr {$piece == 0 ? 0 : $low - $lead}]
    set count [expr {$high - $begin}]
    set points [list 0 [format %.6f [level $begin]]]
    for {set i 1} {$i <= $count} {incr i} {
        set change [expr {[edge [expr {$warmup + $i}]] - $period / 4.0}]
        lappend points [format %.6e $change] [format %.6f [level [expr {$begin + $i - 1}]]]
        lappend points [format %.6e [expr {$change + 1e-10}]] [format %.6f [level [expr {$begin + $i}]]]
    }
    set stop [expr {[edge [expr {$warmup + $count}]] + 2.0 * $period}]
    set deck [converter_deck $root $header $netlist $period [join $points " "] 10u $stop \
        [edge $warmup] [edge [expr {$warmup + $count}]] codes$piece.txt]
    write_file ramp$piece.sp $deck
    lappend runs [dict create piece $piece low $low high $high begin $begin]
}

# model parameters beside the pieces
write_file parameters.sp [parameter_deck $root $header $netlist]

# simulate
set names {}
foreach run $runs {
    lappend names ramp[dict get $run piece]
}
set cpu [simulate [linsert $names end parameters]]

set levels {}
set codes {}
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
    set count [expr {$high - $begin}]
    set energy [expr {$energy + $value(power_mw) * $count}]
    incr periods $count
    if {$value(vgs_max_v) > $vgs_max_v} {
        set vgs_max_v $value(vgs_max_v)
    }

    # code record of this piece
    set piece_record [read_codes codes$piece.txt $env(SIGNOFF_VCORE)]
    set from [expr {$piece == 0 ? $low : $low + 1}]
    for {set j $from} {$j <= $high} {incr j} {
        set i [expr {$j - $begin}]
        set when [expr {[edge [expr {$warmup + $i}]] + 1.75 * $period}]
        lassign [code_at $piece_record $when] time code unknown
        incr unknown_samples $unknown
        lappend levels [level $j]
        lappend codes $code
        puts $record [format "%.6f %d" [level $j] $code]
    }
}
close $record

set result [dnl::analyse $levels $codes 4]

# the model on the same staircase, each level a quarter period before its edge
write_parameters [read_file parameters.log] parameters.txt
set points [list "0 [level 0]"]
for {set j 1} {$j <= $steps} {incr j} {
    set change [expr {1e9 * ([edge [expr {$j + 3}]] - $period / 4.0)}]
    lappend points [format "%.4f %.6f" $change [level [expr {$j - 1}]]]
    lappend points [format "%.4f %.6f" [expr {$change + 0.1}] [level $j]]
}
write_file staircase.txt [join $points \n]
run_model $root [list +parameters=parameters.txt +codes=model_codes.txt \
    +period_ns=[expr {1e9 * $period}] +pwl=staircase.txt +samples=[expr {$steps + 1}]]
set model_codes [spectrum::read_record model_codes.txt [expr {$steps + 1}]]
set model [dnl::analyse $levels $model_codes 4]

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
puts "missing_codes = [dict get $result missing_codes]"
puts "dnl_max_lsb = [format %.4f [dict get $result dnl_max]]"
puts "power_mw = [format %.4f [expr {$energy / $periods}]]"
puts "vgs_max_v = $vgs_max_v"
puts "model_error_lsb = [format %.4f $model_error]"
puts "unknown_samples = $unknown_samples"
puts "cpu_seconds = [format %.1f $cpu]"
puts "time_points = $time_points"
set channel [open transitions.txt w]
foreach level [dict get $result transitions] {
    puts $channel [expr {$level eq "" ? "none" : [format %.5f $level]}]
}
close $channel
