namespace eval gm {
    namespace export read_sweep flatness
}

# Reads the gm bench's wrdata file: common mode, gm, common mode, output
# common mode, one point a line.
proc gm::read_sweep {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set points {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 4} {
            error "$path:$number: expected four columns, got '$line'"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path:$number: '$value' is not a number"
            }
        }
        lassign $line common gm again output
        if {$common != $again} {
            error "$path:$number: the two common-mode columns differ"
        }
        lappend points [list $common $gm $output]
    }
    if {[llength $points] < 3} {
        error "$path: fewer than three points"
    }
    return $points
}

# gm at the reference common mode by linear interpolation, then the largest
# relative deviation over the sweep and the output common-mode spread
proc gm::flatness {points reference} {
    set points [lsort -real -index 0 $points]
    set low [lindex $points 0 0]
    set high [lindex $points end 0]
    if {$reference < $low || $reference > $high} {
        error "reference $reference lies outside the sweep $low to $high"
    }
    set gm_reference {}
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] x0 y0
        lassign [lindex $points $i] x1 y1
        if {$reference >= $x0 && $reference <= $x1} {
            if {$x1 == $x0} {
                set gm_reference $y0
            } else {
                set gm_reference [expr {$y0 + ($y1 - $y0) * ($reference - $x0) / ($x1 - $x0)}]
            }
            break
        }
    }
    if {$gm_reference <= 0} {
        error "gm at the reference is $gm_reference, not positive"
    }
    set worst 0.0
    set worst_at $low
    set output_low Inf
    set output_high -Inf
    foreach point $points {
        lassign $point common value output
        set deviation [expr {100.0 * ($value / $gm_reference - 1.0)}]
        if {abs($deviation) > abs($worst)} {
            set worst $deviation
            set worst_at $common
        }
        set output_low [expr {min($output_low, $output)}]
        set output_high [expr {max($output_high, $output)}]
    }
    return [dict create gm_reference $gm_reference deviation_pct [expr {abs($worst)}] \
        signed_pct $worst worst_at $worst_at \
        output_spread [expr {$output_high - $output_low}]]
}

if {[info exists argv0] && [file tail $argv0] eq "gm.tcl"} {
    # as a bench post, the run folder and supply come from the environment
    if {[llength $argv] == 2} {
        lassign $argv path avdd
    } elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)] && [info exists env(SIGNOFF_VDD)]} {
        set path [file join $env(SIGNOFF_DIR) gm_sweep.txt]
        set avdd $env(SIGNOFF_VDD)
    } else {
        puts stderr "usage: tclsh gm.tcl SWEEP AVDD"
        exit 2
    }
    set result [gm::flatness [gm::read_sweep $path] [expr {$avdd / 2.0}]]
    puts "gm_mid_us = [format %.3f [expr {1e6 * [dict get $result gm_reference]}]]"
    puts "gm_dev_pct = [format %.3f [dict get $result deviation_pct]]"
    puts "gm_worst_cm_v = [format %.3f [dict get $result worst_at]]"
    puts "vocm_spread_mv = [format %.2f [expr {1e3 * [dict get $result output_spread]}]]"
}
