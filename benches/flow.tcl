package require json

set root [pwd]
source [file join $root benches common.tcl]
namespace import bench::*

set folder [environment SIGNOFF_DIR]
set flow [environment FLOW_HOME]
set work [file join $folder flow]
set logs [file join $work logs ihp-sg13g2 remtap_encoder base]
set results [file join $work results ihp-sg13g2 remtap_encoder base]
set log [file join $folder flow.log]

proc fail {message} {
    puts stderr $message
    exit 1
}

proc flow_file {path} {
    if {![file exists $path]} {
        fail "the flow wrote no [file tail $path]"
    }
    return [read_file $path]
}

proc metric {path name} {
    set values [json::json2dict [flow_file $path]]
    if {![dict exists $values $name] || ![string is double -strict [dict get $values $name]]} {
        fail "[file tail $path] holds no number $name"
    }
    return [dict get $values $name]
}

# Clear the calling make's flags, which would otherwise pass its variables into the flow.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain env($name)
}

# Run the flow from the run folder, because extraction writes a file into the working folder.
file delete -force $work
cd $folder
set before [child_cpu_seconds]
set command [list make -f [file join $flow Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] FLOW_HOME=$flow WORK_HOME=$work finish]
if {[catch {exec {*}$command >& $log}]} {
    fail "the flow failed, see $log"
}
set cpu [expr {[child_cpu_seconds] - $before}]

# both corners timed, with the derate
set report [flow_file [file join $logs 6_report.log]]
foreach corner {slow fast} {
    if {![regexp "read_liberty -corner $corner " $report]} {
        fail "the final report did not load the $corner corner"
    }
}
set constraints [flow_file [file join $results 6_final.sdc]]
foreach {side factor} {early 0.95 late 1.05} {
    if {![regexp "set_timing_derate -$side $factor" $constraints]} {
        fail "the final constraints lack the $side derate of $factor"
    }
}

# routing and antenna violations
set routing [file join $logs 5_2_route.json]
set violations [expr {[metric $routing detailedroute__route__drc_errors]
    + [metric $routing detailedroute__antenna__violating__nets]}]

set final [file join $logs 6_report.json]
puts "route_violations = $violations"
puts "setup_slack_ns = [format %.3f [metric $final finish__timing__setup__ws]]"
puts "hold_slack_ns = [format %.3f [metric $final finish__timing__hold__ws]]"
puts "cpu_seconds = [format %.1f $cpu]"
