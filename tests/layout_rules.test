package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. measure layout_rules.py]
set python python3
if {[info exists ::env(PYTHON_EXE)]} {
    set python $::env(PYTHON_EXE)
}

# test layouts, written into a temporary folder
set base /tmp
if {[info exists ::env(TMPDIR)]} {
    set base $::env(TMPDIR)
}
set folder [file join $base layout_rules_[pid]]
file mkdir $folder
exec $python [file join $here cases layout_rules_cases.py] $folder

proc run_rules {file cell args} {
    set code [catch {exec $::python $::script $file $cell {*}$args 2>@1} output]
    return [list $code $output]
}

proc figures {name args} {
    lassign [run_rules [file join $::folder $name.gds] top --no-kit-drc {*}$args] code output
    if {$code} {
        error $output
    }
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set result $key $value
        }
    }
    return $result
}

proc failure {name cell pattern} {
    lassign [run_rules [file join $::folder $name] $cell --no-kit-drc] code output
    list $code [string match $pattern $output]
}

proc near {value expected} {
    expr {abs($value - $expected) <= 0.002}
}

proc lub {name} {
    dict get [figures $name] lub_max_distance_um
}

proc wide {name layer} {
    set result [figures $name]
    list [dict get $result ${layer}_wide_space_min_um] [dict get $result ${layer}_wide_space_violations] \
        [dict get $result wide_space_violations]
}

test lub-near-1 {N+ area 10 um from a tie} -body {
    near [lub lub_near] 10.0
} -result 1

test lub-far-2 {N+ area 25 um from a tie, beyond the 20 um limit} -body {
    near [lub lub_far] 25.0
} -result 1

test lub-diagonal-3 {the distance to a corner of the tie is euclidean} -body {
    near [lub lub_diagonal] 10.0
} -result 1

test lub-order-4 {the farther of two areas wins whichever is drawn first} -body {
    list [near [lub lub_order_a] 19.0] [near [lub lub_order_b] 19.0]
} -result {1 1}

test lub-ring-5 {inside a tie ring the farthest point is the middle of the area} -body {
    near [lub lub_ring] 10.0
} -result 1

test lub-definition-6 {only contacted p+ outside an n-well ties, and n+ in an n-well is left out} -body {
    near [lub lub_definition] 14.0
} -result 1

test lub-no-tie-7 {N+ without any tie fails and prints no distance} -body {
    lassign [run_rules [file join $folder lub_no_tie.gds] top --no-kit-drc] code output
    list $code [string match *lub_max_distance_um* $output] [string match {*no substrate tie*} $output]
} -result {1 0 1}

test wide-metal1-meets-1 {Metal1 line 0.5 um wide, 0.25 um to its neighbour} -body {
    wide m1_meets metal1
} -result {0.250 0 0}

test wide-metal1-breaks-2 {Metal1 line 0.5 um wide, 0.20 um to its neighbour} -body {
    wide m1_breaks metal1
} -result {0.200 1 1}

test wide-metal2-meets-3 {Metal2 line 1 um wide, 0.26 um to its neighbour} -body {
    wide m2_meets metal2
} -result {0.260 0 0}

test wide-metal2-breaks-4 {Metal2 line 1 um wide, 0.22 um to its neighbour} -body {
    wide m2_breaks metal2
} -result {0.220 1 1}

test wide-metal2-meets-5 {Metal2 line 12 um wide over 20 um, 0.65 um to its neighbour} -body {
    wide m2_wide_meets metal2
} -result {0.650 0 0}

test wide-metal2-breaks-6 {Metal2 line 12 um wide over 20 um, 0.5 um to its neighbour} -body {
    wide m2_wide_breaks metal2
} -result {0.500 1 1}

test wide-topmetal2-meets-7 {TopMetal2 line 6 um wide over 60 um, 5.5 um to its neighbour} -body {
    wide tm2_meets topmetal2
} -result {5.500 0 0}

test wide-topmetal2-breaks-8 {TopMetal2 line 6 um wide over 60 um, 4 um to its neighbour} -body {
    wide tm2_breaks topmetal2
} -result {4.000 1 1}

test wide-order-9 {the smaller of two spaces wins whichever is drawn first} -body {
    list [wide m3_order_a metal3] [wide m3_order_b metal3]
} -result {{0.220 1 1} {0.220 1 1}}

test wide-not-wide-10 {a short run and narrow lines give no wide space} -body {
    set result [figures m4_not_wide]
    list [dict exists $result metal4_wide_space_min_um] [dict get $result metal4_wide_space_violations]
} -result {0 0}

test kit-drc-1 {the kit's deck finds the one Metal2 space beside a wide line} -body {
    lassign [run_rules [file join $folder m2_breaks.gds] top] code output
    list $code [regexp -line {^kit_drc_violations = 1$} $output] [string match {*kit DRC M2.e: 1*} $output]
} -result {0 1 1}

test fail-absent-1 {a missing file fails} -body {
    failure no_such_layout.gds top {*no such file*}
} -result {1 1}

test fail-garbled-2 {a garbled file fails} -body {
    failure garbled.gds top {*not a GDS file*}
} -result {1 1}

test fail-truncated-3 {a cut GDS stream fails} -body {
    failure truncated.gds top {*unreadable GDS*}
} -result {1 1}

test fail-oasis-4 {a layout in another format fails} -body {
    failure oasis.oas top {*not a GDS file*}
} -result {1 1}

test fail-cell-5 {a missing cell fails} -body {
    failure lub_near.gds absent {*no cell absent*}
} -result {1 1}

test fail-no-metal-6 {a layout without metal fails} -body {
    failure no_metal.gds top {*has no metal*}
} -result {1 1}

test fail-no-active-7 {a layout without active fails} -body {
    failure no_active.gds top {*has no active*}
} -result {1 1}

file delete -force $folder
cleanupTests
