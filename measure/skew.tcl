namespace eval skew {
    namespace export read_delays figures
}

proc skew::number {path number value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} real]
            || $real != $real || abs($real) > 1e300} {
        error "$path:$number: '$value' is not a finite number"
    }
    return $real
}

# Reads the skew deck's data file. The sine line gives its mid-scale level
# in V, amplitude in V and frequency in Hz, the taps line their count, and
# each tap line the tap, its static level in V and its rising and falling
# preamp delays in ps.
proc skew::read_delays {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set sine {}
    set count {}
    set rows [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line}]} {
            error "$path:$number: cannot read '$line'"
        }
        switch -- [lindex $line 0] {
            sine {
                if {[llength $line] != 4 || $sine ne ""} {
                    error "$path:$number: expected one line 'sine MIDSCALE AMPLITUDE FREQUENCY'"
                }
                set sine {}
                foreach value [lrange $line 1 end] {
                    lappend sine [number $path $number $value]
                }
            }
            taps {
                if {[llength $line] != 2 || $count ne ""
                        || ![string is integer -strict [lindex $line 1]] || [lindex $line 1] < 2} {
                    error "$path:$number: expected one line 'taps COUNT' with at least two taps"
                }
                set count [lindex $line 1]
            }
            tap {
                if {[llength $line] != 5} {
                    error "$path:$number: expected 'tap TAP LEVEL RISE FALL', got '$line'"
                }
                set tap [lindex $line 1]
                if {![string is integer -strict $tap]} {
                    error "$path:$number: '$tap' is not a tap number"
                }
                if {[dict exists $rows $tap]} {
                    error "$path:$number: tap $tap appears twice"
                }
                set values {}
                foreach value [lrange $line 2 end] {
                    lappend values [number $path $number $value]
                }
                dict set rows $tap $values
            }
            default {
                error "$path:$number: unknown line '$line'"
            }
        }
    }
    if {$sine eq ""} {
        error "$path: no sine line"
    }
    if {$count eq ""} {
        error "$path: no taps line"
    }
    if {[dict size $rows] != $count} {
        error "$path: [dict size $rows] tap lines for $count taps"
    }
    lassign $sine midscale amplitude frequency
    if {$amplitude <= 0 || $frequency <= 0} {
        error "$path: the sine's amplitude and frequency must be positive"
    }
    set levels {}
    set rises {}
    set falls {}
    for {set tap 1} {$tap <= $count} {incr tap} {
        if {![dict exists $rows $tap]} {
            error "$path: no line for tap $tap"
        }
        lassign [dict get $rows $tap] level rise fall
        lappend levels $level
        lappend rises $rise
        lappend falls $fall
    }
    return [dict create midscale $midscale amplitude $amplitude frequency $frequency \
        levels $levels rises $rises falls $falls]
}

# Each tap's level error e in one direction is the sine's slope at its level
# times its delay's departure from the mean of all delays. A late rising
# crossing reads the level high and a late falling one reads it low.
proc skew::figures {data} {
    dict with data {}
    set delays [concat $rises $falls]
    set mean [expr {[tcl::mathop::+ {*}$delays] / double([llength $delays])}]
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set instants {}
    set rising_errors {}
    set falling_errors {}
    foreach level $levels rise $rises fall $falls {
        set reach [expr {$amplitude ** 2 - ($level - $midscale) ** 2}]
        if {$reach <= 0} {
            error "the level $level V lies outside the sine's swing"
        }
        set slope [expr {$omega * sqrt($reach)}]
        lappend instants [expr {($rise + $fall) / 2.0}]
        lappend rising_errors [expr {$slope * ($rise - $mean) * 1e-12}]
        lappend falling_errors [expr {-$slope * ($fall - $mean) * 1e-12}]
    }
    set level_error 0.0
    set neighbour_error 0.0
    foreach errors [list $rising_errors $falling_errors] {
        set previous {}
        foreach value $errors {
            set level_error [expr {max($level_error, abs($value))}]
            if {$previous ne ""} {
                set neighbour_error [expr {max($neighbour_error, abs($value - $previous))}]
            }
            set previous $value
        }
    }
    return [dict create \
        delay_spread_ps [expr {[tcl::mathfunc::max {*}$delays] - [tcl::mathfunc::min {*}$delays]}] \
        sampling_skew_ps [expr {[tcl::mathfunc::max {*}$instants] - [tcl::mathfunc::min {*}$instants]}] \
        level_error_mv [expr {1e3 * $level_error}] \
        neighbour_error_mv [expr {1e3 * $neighbour_error}] \
        sampling_error_mv [expr {1e3 * max($level_error, $neighbour_error)}]]
}

if {[info exists argv0] && [file tail $argv0] eq "skew.tcl"} {
    # as the skew bench's post, the data file is in the run folder
    if {[llength $argv] == 1} {
        set path [lindex $argv 0]
    } elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) skew_delays.txt]
    } else {
        puts stderr "usage: tclsh skew.tcl DELAYS"
        exit 2
    }
    if {[catch {skew::figures [skew::read_delays $path]} result]} {
        puts stderr "skew: $result"
        exit 1
    }
    puts "delay_spread_ps = [format %.2f [dict get $result delay_spread_ps]]"
    puts "sampling_skew_ps = [format %.2f [dict get $result sampling_skew_ps]]"
    puts "level_error_mv = [format %.3f [dict get $result level_error_mv]]"
    puts "neighbour_error_mv = [format %.3f [dict get $result neighbour_error_mv]]"
    puts "sampling_error_mv = [format %.3f [dict get $result sampling_error_mv]]"
}
