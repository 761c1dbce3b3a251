namespace eval dnl {
    namespace export read_record analyse window_samples analyse_windows
}

# Reads a code record: one sample a line, "input_volts code", blank lines
# and lines starting with # ignored. Anything else is an error.
proc dnl::read_record {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set levels {}
    set codes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2} {
            error "$path:$number: expected 'volts code', got '$line'"
        }
        lassign $line level code
        if {![string is double -strict $level]} {
            error "$path:$number: input level '$level' is not a number"
        }
        if {![string is integer -strict $code] || $code < 0} {
            error "$path:$number: code '$code' is not a non-negative integer"
        }
        lappend levels $level
        lappend codes $code
    }
    if {[llength $codes] == 0} {
        error "$path: no samples"
    }
    return [list $levels $codes]
}

# Code widths against the mean code width between the first and last known
# transitions: the LSB, each code's DNL (empty where a transition is
# unknown) and the DNL of largest magnitude.
proc dnl::widths {transitions known full} {
    set first [lindex $known 0]
    set last [lindex $known end]
    set lsb [expr {([lindex $transitions $last] - [lindex $transitions $first]) / double($last - $first)}]
    set dnl {}
    set worst 0.0
    for {set k 1} {$k < $full} {incr k} {
        set lower [lindex $transitions [expr {$k - 1}]]
        set upper [lindex $transitions $k]
        if {$lower eq "" || $upper eq ""} {
            lappend dnl {}
            continue
        }
        set value [expr {($upper - $lower) / $lsb - 1.0}]
        lappend dnl $value
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return [list $lsb $dnl $worst]
}

# Transition levels by code density on a rising ramp of equal steps: the
# transition into code k lies half a step below the first sample that the
# count of samples under k points to. Bubbles and sparkles then count where
# they fall instead of moving an edge.
proc dnl::analyse {levels codes bits} {
    set count [llength $codes]
    if {$count < 3 || $count != [llength $levels]} {
        error "need matching levels and codes, at least three samples"
    }
    set full [expr {(1 << $bits) - 1}]
    set step [expr {([lindex $levels end] - [lindex $levels 0]) / double($count - 1)}]
    if {$step <= 0} {
        error "the input levels do not rise"
    }
    for {set i 1} {$i < $count} {incr i} {
        set gap [expr {[lindex $levels $i] - [lindex $levels [expr {$i - 1}]]}]
        if {abs($gap - $step) > 0.01 * $step} {
            error "sample $i: input step $gap differs from the mean step $step"
        }
    }

    # hits per code
    for {set k 0} {$k <= $full} {incr k} {
        set hits($k) 0
    }
    foreach code $codes {
        if {$code > $full} {
            error "code $code does not fit in $bits bits"
        }
        incr hits($code)
    }
    set missing {}
    for {set k 0} {$k <= $full} {incr k} {
        if {$hits($k) == 0} {
            lappend missing $k
        }
    }

    # transition levels, empty where the ramp does not cross one
    set below 0
    set transitions {}
    set known {}
    set start [lindex $levels 0]
    for {set k 1} {$k <= $full} {incr k} {
        incr below $hits([expr {$k - 1}])
        if {$below == 0 || $below == $count} {
            lappend transitions {}
        } else {
            lappend transitions [expr {$start + $step * ($below - 0.5)}]
            lappend known [expr {$k - 1}]
        }
    }
    if {[llength $known] < 2} {
        error "the ramp crosses fewer than two transitions"
    }

    lassign [widths $transitions $known $full] lsb dnl worst
    return [dict create transitions $transitions lsb $lsb dnl $dnl \
        dnl_max [expr {abs($worst)}] dnl_worst $worst missing $missing \
        missing_codes [llength $missing]]
}

# Indices of the samples of a ramp grid (first + j * step, j from 0 to
# count) that lie within a distance of each nominal transition, one list of
# rising indices a transition.
proc dnl::window_samples {first step count nominal distance} {
    if {$step <= 0 || $distance <= 0} {
        error "the step and the window must be positive"
    }
    set windows {}
    set previous -1
    foreach centre $nominal {
        set low [expr {max(0, int(ceil(($centre - $distance - $first) / $step - 1e-9)))}]
        set high [expr {min($count, int(floor(($centre + $distance - $first) / $step + 1e-9)))}]
        if {$high < $low + 1} {
            error "the window at $centre V holds fewer than two samples"
        }
        if {$low <= $previous} {
            error "the window at $centre V overlaps the one below"
        }
        set indices {}
        for {set j $low} {$j <= $high} {incr j} {
            lappend indices $j
        }
        lappend windows $indices
        set previous $high
    }
    return $windows
}

# Transition levels and DNL from a ramp stepped only within a window about
# each nominal transition, one window a transition in rising order, each a
# list of levels and a list of codes. Within window k only codes k-1 and k
# may appear, the first sample must read k-1 and the last k, and the
# transition is placed by code density as on the whole ramp. A transition
# that lies outside its window is unknown and makes the DNL a whole LSB,
# so the check is never weaker than the whole ramp's.
proc dnl::analyse_windows {windows bits} {
    set full [expr {(1 << $bits) - 1}]
    if {[llength $windows] != $full} {
        error "need $full windows, got [llength $windows]"
    }
    for {set k 0} {$k <= $full} {incr k} {
        set hits($k) 0
    }
    set transitions {}
    set outside {}
    set known {}
    set top -Inf
    set k 0
    foreach window $windows {
        incr k
        lassign $window levels codes
        set count [llength $codes]
        if {$count < 2 || $count != [llength $levels]} {
            error "window $k: need matching levels and codes, at least two samples"
        }
        set step [expr {([lindex $levels end] - [lindex $levels 0]) / double($count - 1)}]
        if {$step <= 0} {
            error "window $k: the input levels do not rise"
        }
        if {[lindex $levels 0] <= $top} {
            error "window $k: starts below the window before it"
        }
        set top [lindex $levels end]
        for {set i 1} {$i < $count} {incr i} {
            set gap [expr {[lindex $levels $i] - [lindex $levels [expr {$i - 1}]]}]
            if {abs($gap - $step) > 0.01 * $step} {
                error "window $k, sample $i: input step $gap differs from the mean step $step"
            }
        }
        set below 0
        set foreign 0
        foreach code $codes {
            if {$code > $full} {
                error "code $code does not fit in $bits bits"
            }
            incr hits($code)
            if {$code == $k - 1} {
                incr below
            } elseif {$code != $k} {
                incr foreign
            }
        }
        if {$foreign > 0 || [lindex $codes 0] != $k - 1 || [lindex $codes end] != $k} {
            lappend transitions {}
            lappend outside $k
        } else {
            lappend transitions [expr {[lindex $levels 0] + $step * ($below - 0.5)}]
            lappend known [expr {$k - 1}]
        }
    }
    set missing {}
    for {set k 0} {$k <= $full} {incr k} {
        if {$hits($k) == 0} {
            lappend missing $k
        }
    }
    if {[llength $known] < 2} {
        error "fewer than two transitions lie within their windows"
    }

    lassign [widths $transitions $known $full] lsb dnl worst
    set largest [expr {[llength $outside] > 0 ? max(1.0, abs($worst)) : abs($worst)}]
    return [dict create transitions $transitions lsb $lsb dnl $dnl \
        dnl_max $largest dnl_worst $worst missing $missing \
        missing_codes [llength $missing] outside $outside]
}

if {[info exists argv0] && [file tail $argv0] eq "dnl.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh dnl.tcl RECORD"
        exit 2
    }
    lassign [dnl::read_record [lindex $argv 0]] levels codes
    set result [dnl::analyse $levels $codes 4]
    puts "missing_codes = [dict get $result missing_codes]"
    puts "dnl_max_lsb = [format %.4f [dict get $result dnl_max]]"
    puts "transitions = [dict get $result transitions]"
}
