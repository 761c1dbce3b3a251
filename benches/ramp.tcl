set root [pwd]
source [file join $root measure dnl.tcl]

proc environment {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        error "environment variable $name is not set"
    }
    return $default
}

# children's CPU seconds of this process, from /proc
proc child_cpu_seconds {} {
    set channel [open /proc/[pid]/stat r]
    set fields [split [string trim [read $channel]] " "]
    close $channel
    set offset [lsearch -glob $fields "*)"]
    set cutime [lindex $fields [expr {$offset + 14}]]
    set cstime [lindex $fields [expr {$offset + 15}]]
    return [expr {($cutime + $cstime) / 100.0}]
}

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

# The ramp runs as four overlapping pieces in parallel, because one whole ramp
# takes longer than 30 minutes of one core. Each piece after the first starts
# four steps early, so that its first recorded decision follows a small step
# as on the whole ramp.
set pieces 4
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

set deck_channel [open [file join $root benches ramp.sp] r]
set template [read $deck_channel]
close $deck_channel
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
    set deck [string map [list \
        @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
        @PERIOD@ [format %.6e $period] \
        @CLOCK_DELAY@ [format %.6e [expr {$period / 2.0}]] \
        @CLOCK_HIGH@ [format %.6e [expr {$period / 2.0 - 1e-10}]] \
        @STAIRCASE@ [join $points " "] \
        @RELEASE@ [format %.6e [expr {1.25 * $period}]] \
        @RELEASE_END@ [format %.6e [expr {1.25 * $period + 1e-10}]] \
        @STEP@ [format %.6e [expr {$period / 40.0}]] \
        @MAXSTEP@ [format %.6e [expr {$period / 200.0}]] \
        @STOP@ [format %.6e $stop] \
        @POWER_FROM@ [format %.6e [edge $warmup]] \
        @POWER_TO@ [format %.6e [edge [expr {$warmup + $count}]]] \
        @CODES@ codes$piece.txt \
        ] $template]
    set channel [open ramp$piece.sp w]
    puts $channel $deck
    close $channel
    lappend runs [dict create piece $piece low $low high $high begin $begin]
}

# simulate
set before [child_cpu_seconds]
set pipes {}
foreach run $runs {
    set piece [dict get $run piece]
    lappend pipes [open [list | ngspice -b ramp$piece.sp >& ramp$piece.log] w]
}
set failed 0
foreach pipe $pipes {
    if {[catch {close $pipe} message]} {
        puts stderr "ngspice failed: $message"
        set failed 1
    }
}
set cpu [expr {[child_cpu_seconds] - $before}]
if {$failed} {
    exit 1
}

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
    set channel [open ramp$piece.log r]
    set log [read $channel]
    close $channel
    foreach pattern {{(?i)\merror\M} {simulation interrupted} {timestep too small} {mismatched}} {
        if {[regexp $pattern $log]} {
            puts stderr "ngspice reported a failure ($pattern), see [file join $folder ramp$piece.log]"
            exit 1
        }
    }
    foreach name {power_mw vgs_max_v} {
        if {![regexp "(?m)^$name\\s*=\\s*(\\S+)" $log -> value($name)]
                || ![string is double -strict $value($name)]} {
            puts stderr "piece $piece: ngspice printed no $name"
            exit 1
        }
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
    set channel [open codes$piece.txt r]
    set rows [split [string trim [read $channel]] \n]
    close $channel
    set times {}
    set words {}
    set flags {}
    foreach row [lrange $rows 1 end] {
        if {[llength $row] != 5} {
            puts stderr "codes$piece.txt: unexpected row '$row'"
            exit 1
        }
        lassign $row time bit3 bit2 bit1 bit0
        # the bridges give half of vcore for an unknown bit, which reads as 0
        # here and is counted
        set code 0
        set unknown 0
        foreach bit [list $bit3 $bit2 $bit1 $bit0] {
            set share [expr {$bit / $env(SIGNOFF_VCORE)}]
            if {$share > 0.25 && $share < 0.75} {
                set unknown 1
            }
            set code [expr {2 * $code + ($share >= 0.75)}]
        }
        lappend flags $unknown
        lappend times $time
        lappend words $code
    }
    set index 0
    set from [expr {$piece == 0 ? $low : $low + 1}]
    for {set j $from} {$j <= $high} {incr j} {
        set i [expr {$j - $begin}]
        set when [expr {[edge [expr {$warmup + $i}]] + 1.75 * $period}]
        while {$index < [llength $times] - 1 && [lindex $times [expr {$index + 1}]] <= $when} {
            incr index
        }
        set code [lindex $words $index]
        incr unknown_samples [lindex $flags $index]
        lappend levels [level $j]
        lappend codes $code
        puts $record [format "%.6f %d" [level $j] $code]
    }
}
close $record

set result [dnl::analyse $levels $codes 4]
puts "missing_codes = [dict get $result missing_codes]"
puts "dnl_max_lsb = [format %.4f [dict get $result dnl_max]]"
puts "power_mw = [format %.4f [expr {$energy / $periods}]]"
puts "vgs_max_v = $vgs_max_v"
puts "unknown_samples = $unknown_samples"
puts "cpu_seconds = [format %.1f $cpu]"
puts "time_points = $time_points"
set channel [open transitions.txt w]
foreach level [dict get $result transitions] {
    puts $channel [expr {$level eq "" ? "none" : [format %.5f $level]}]
}
close $channel
