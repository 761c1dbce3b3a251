set root [pwd]
source [file join $root benches common.tcl]
namespace import bench::*

set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set folder [environment SIGNOFF_DIR]
set amplitude [expr {1.3 * pow(10, -0.5 / 20)}]
set units {1 8 15}
cd $folder

proc fill {template pairs} {
    return [string map [concat [list @HEADER@ $::header @NETLIST@ $::netlist @ROOT@ $::root] $pairs] $template]
}

# static levels, where each preamp output crosses zero with the clock held low
write_file levels.sp [fill [read_file [file join $root benches clocked_levels.sp]] {}]
set cpu [simulate levels]
set log [read_file levels.log]
foreach unit $units {
    set level($unit) [figure $log level$unit]
}

# one search for each unit and direction, side by side
set template [read_file [file join $root benches clocked.sp]]
set names {}
foreach unit $units {
    set angle [expr {asin(($level($unit) - 1.5) / $amplitude)}]
    foreach direction {rising falling} {
        set start [expr {$direction eq "rising" ? $angle : acos(-1) - $angle}]
        set name search_${unit}_$direction
        write_file $name.sp [fill $template [list @UNIT@ $unit @DIRECTION@ $direction \
            @ANGLE@ [format %.9f $start] @RISING@ [expr {$direction eq "rising"}]]]
        lappend names $name
    }
}
set cpu [expr {$cpu + [simulate $names]}]

set delays {}
foreach unit $units {
    foreach direction {rising falling} {
        set log [read_file search_${unit}_$direction.log]
        set delay [figure $log sampling_delay]
        if {[figure $log low] <= -0.5e-9 || [figure $log high] >= 3.5e-9} {
            puts stderr "unit $unit, $direction: the decision did not flip within the search window"
            exit 1
        }
        set short [dict get {rising rise falling fall} $direction]
        puts "tap${unit}_${short}_ps = [format %.1f [expr {1e12 * $delay}]]"
        lappend delays $delay
    }
}
set delays [lsort -real $delays]
puts "clocked_skew_ps = [format %.1f [expr {1e12 * ([lindex $delays end] - [lindex $delays 0])}]]"
puts "cpu_seconds = [format %.1f $cpu]"
