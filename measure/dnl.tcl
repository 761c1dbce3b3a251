namespace eval dnl {
    namespace export read_record analyse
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

    # widths against the mean code width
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
    return [dict create transitions $transitions lsb $lsb dnl $dnl \
        dnl_max [expr {abs($worst)}] dnl_worst $worst missing $missing \
        missing_codes [llength $missing]]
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
