# Capacitance of the two halves of each differential net of the drawn unit,
# from the capacitors of its extracted netlist, and their relative
# difference.
#
#   tclsh measure/symmetry.tcl NETLIST
#
# NETLIST holds the extracted remtap_comparator and, if listed with it,
# remtap_preamp. The script prints "name = number" lines: each net's
# capacitance in fF (the sum of every capacitor on it), the difference of
# each pair in percent of the pair's mean, the unit's wiring capacitance and
# the preamp's where its netlist is there.

namespace eval symmetry {
    # figure, net, its other half
    variable pairs {
        out outp outn
        fold xpreamp_fold_p xpreamp_fold_n
        latch_x xlatch_xn xlatch_xp
        latch_out xlatch_outp xlatch_outn
    }
}

# A value with an SI suffix as Magic and the kit write them.
proc symmetry::number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnumk])?$} $text -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        error "'$text' is not a number"
    }
    set scale [dict get {"" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} \
        [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

# For each subcircuit (and "" outside any): a dict of capacitance in F on
# each net, and the sum of its capacitors.
proc symmetry::capacitance {text} {
    set result {}
    set cell ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set cell [lindex $words 1]
            continue
        }
        if {$first eq ".ends"} {
            set cell ""
            continue
        }
        if {![string match c* $first]} continue
        if {[llength $words] < 4} {
            error "capacitor line too short: $line"
        }
        lassign $words - a b value
        set c [number [lindex [split $value =] end]]
        if {$c < 0} {
            error "negative capacitor: $line"
        }
        if {![dict exists $result $cell]} {
            dict set result $cell [list {} 0.0]
        }
        lassign [dict get $result $cell] nets total
        foreach net [list $a $b] {
            set old [expr {[dict exists $nets $net] ? [dict get $nets $net] : 0.0}]
            dict set nets $net [expr {$old + $c}]
        }
        dict set result $cell [list $nets [expr {$total + $c}]]
    }
    return $result
}

# difference of two capacitances in percent of their mean
proc symmetry::difference {a b} {
    if {$a <= 0 || $b <= 0} {
        error "a net of the pair has no capacitance"
    }
    return [expr {abs($a - $b) / (($a + $b) / 2.0) * 100.0}]
}

# lines for pairs {figure netA netB ...}: both capacitances and the difference
proc symmetry::report {nets pairs} {
    set lines {}
    foreach {figure a b} $pairs {
        foreach net [list $a $b] {
            if {![dict exists $nets $net]} {
                error "net $net is not in the netlist"
            }
        }
        set ca [expr {[dict get $nets $a] * 1e15}]
        set cb [expr {[dict get $nets $b] * 1e15}]
        lappend lines [format "%s_fF = %.3f" $a $ca] [format "%s_fF = %.3f" $b $cb] \
            [format "%s_pct = %.3f" $figure [difference $ca $cb]]
    }
    return $lines
}

proc symmetry::measure {text} {
    variable pairs
    set cells [capacitance $text]
    if {![dict exists $cells remtap_comparator]} {
        error "no capacitors in a subcircuit remtap_comparator"
    }
    lassign [dict get $cells remtap_comparator] nets total
    set lines [report $nets $pairs]
    lappend lines [format "unit_wiring_fF = %.2f" [expr {$total * 1e15}]]
    if {[dict exists $cells remtap_preamp]} {
        lappend lines [format "preamp_wiring_fF = %.2f" [expr {[lindex [dict get $cells remtap_preamp] 1] * 1e15}]]
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh measure/symmetry.tcl NETLIST"
        exit 2
    }
    if {[catch {
        set file [open [lindex $argv 0]]
        set text [read $file]
        close $file
        puts [join [symmetry::measure $text] \n]
    } message]} {
        puts stderr "symmetry: $message"
        exit 1
    }
}
