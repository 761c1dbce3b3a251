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

# Decision n happens at the rising edge period/2 + n*period. Each level is
# applied a quarter period before its edge, the thermometer is captured on
# the next falling edge and the code registered one period later, so the
# code of sample j is read 1.75 periods after its decision.
proc edge {n} {
    return [expr {$::period / 2.0 + $n * $::period}]
}
set points [list 0 $first]
for {set j 1} {$j <= $steps} {incr j} {
    set change [expr {[edge [expr {$warmup + $j}]] - $period / 4.0}]
    lappend points [format %.6e $change] [format %.6f [expr {$first + ($j - 1) * $step_volts}]]
    lappend points [format %.6e [expr {$change + 1e-10}]] [format %.6f [expr {$first + $j * $step_volts}]]
}
set stop [expr {[edge [expr {$warmup + $steps}]] + 2.0 * $period}]

set deck_channel [open [file join $root benches ramp.sp] r]
set deck [read $deck_channel]
close $deck_channel
set deck [string map [list \
    @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
    @PERIOD@ [format %.6e $period] \
    @CLOCK_DELAY@ [format %.6e [expr {$period / 2.0}]] \
    @CLOCK_HIGH@ [format %.6e [expr {$period / 2.0 - 1e-10}]] \
    @STAIRCASE@ [join $points " "] \
    @RELEASE@ [format %.6e [expr {1.25 * $period}]] \
    @RELEASE_END@ [format %.6e [expr {1.25 * $period + 1e-10}]] \
    @STEP@ [format %.6e [expr {$period / 40.0}]] \
    @STOP@ [format %.6e $stop] \
    @POWER_FROM@ [format %.6e [edge $warmup]] \
    @POWER_TO@ [format %.6e [edge [expr {$warmup + $steps}]]] \
    ] $deck]
set run_deck [file join $folder ramp_run.sp]
set channel [open $run_deck w]
puts $channel $deck
close $channel

# simulate
file copy -force [file join $root build cosim remtap_encoder] [file join $folder remtap_encoder]
cd $folder
set before [child_cpu_seconds]
if {[catch {exec ngspice -b ramp_run.sp > ramp_run.log 2>@1} message]} {
    puts stderr "ngspice failed: $message"
    exit 1
}
set cpu [expr {[child_cpu_seconds] - $before}]
set channel [open ramp_run.log r]
set log [read $channel]
close $channel
foreach pattern {{(?i)\merror\M} {simulation interrupted} {timestep too small} {mismatched}} {
    if {[regexp $pattern $log]} {
        puts stderr "ngspice reported a failure ($pattern), see [file join $folder ramp_run.log]"
        exit 1
    }
}
foreach name {power_mw vgs_max_v} {
    if {![regexp "(?m)^$name\\s*=\\s*(\\S+)" $log -> value($name)]} {
        puts stderr "ngspice printed no $name"
        exit 1
    }
}
if {![regexp {Transient timepoints = (\d+)} $log -> time_points]} {
    puts stderr "ngspice printed no time-point count"
    exit 1
}

# code record: sample the registered code 1.75 periods after each decision
set channel [open codes.txt r]
set rows [split [string trim [read $channel]] \n]
close $channel
set times {}
set words {}
set flags {}
foreach row [lrange $rows 1 end] {
    if {[llength $row] != 5} {
        puts stderr "codes.txt: unexpected row '$row'"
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
set record [open record.txt w]
set levels {}
set codes {}
set index 0
set unknown_samples 0
for {set j 0} {$j <= $steps} {incr j} {
    set when [expr {[edge [expr {$warmup + $j}]] + 1.75 * $period}]
    while {$index < [llength $times] - 1 && [lindex $times [expr {$index + 1}]] <= $when} {
        incr index
    }
    set level [expr {$first + $j * $step_volts}]
    set code [lindex $words $index]
    incr unknown_samples [lindex $flags $index]
    lappend levels $level
    lappend codes $code
    puts $record [format "%.6f %d" $level $code]
}
close $record

set result [dnl::analyse $levels $codes 4]
puts "missing_codes = [dict get $result missing_codes]"
puts "dnl_max_lsb = [format %.4f [dict get $result dnl_max]]"
puts "power_mw = $value(power_mw)"
puts "vgs_max_v = $value(vgs_max_v)"
puts "unknown_samples = $unknown_samples"
puts "cpu_seconds = [format %.1f $cpu]"
puts "time_points = $time_points"
set channel [open transitions.txt w]
foreach level [dict get $result transitions] {
    puts $channel [expr {$level eq "" ? "none" : [format %.5f $level]}]
}
close $channel
