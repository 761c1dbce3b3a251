package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure dnl.tcl]
source [file join $here .. measure gm.tcl]

# quantiser with the given transition levels, on the ramp that the ramp bench uses
proc quantise {transitions} {
    set levels {}
    set codes {}
    for {set i 0} {$i <= 240} {incr i} {
        set level [expr {0.28 + $i * 2.44 / 240.0}]
        set code 0
        foreach edge $transitions {
            if {$level >= $edge} {
                incr code
            }
        }
        lappend levels $level
        lappend codes $code
    }
    return [list $levels $codes]
}

proc ideal_edges {} {
    set edges {}
    for {set k 1} {$k <= 15} {incr k} {
        lappend edges [expr {0.2 + $k * 0.1625}]
    }
    return $edges
}

# move one transition by a share of an LSB
proc moved_edges {index shift} {
    set edges [ideal_edges]
    lset edges $index [expr {[lindex $edges $index] + $shift * 0.1625}]
    return $edges
}

test dnl-ideal-1 {ideal quantiser has no missing code and small DNL} -body {
    lassign [quantise [ideal_edges]] levels codes
    set result [dnl::analyse $levels $codes 4]
    list [dict get $result missing_codes] [expr {[dict get $result dnl_max] < 0.07}] \
        [expr {abs([lindex [dict get $result transitions] 7] - 1.5) < 0.006}] \
        [expr {abs([dict get $result lsb] - 0.1625) < 0.002}]
} -result {0 1 1 1}

test dnl-wide-code-2 {a code 1.5 LSB wide gives DNL near +0.5 and its neighbour near -0.5} -body {
    lassign [quantise [moved_edges 5 0.5]] levels codes
    set dnl [dict get [dnl::analyse $levels $codes 4] dnl]
    list [expr {abs([lindex $dnl 4] - 0.5) < 0.08}] [expr {abs([lindex $dnl 5] + 0.5) < 0.08}]
} -result {1 1}

test dnl-worst-positive-3 {a code 0.6 LSB wide between two 0.3 LSB narrow ones} -body {
    set edges [moved_edges 5 0.3]
    lset edges 4 [expr {[lindex $edges 4] - 0.3 * 0.1625}]
    lassign [quantise $edges] levels codes
    set result [dnl::analyse $levels $codes 4]
    list [expr {[dict get $result dnl_worst] > 0.5}] [expr {abs([dict get $result dnl_max] - 0.6) < 0.08}]
} -result {1 1}

test dnl-worst-negative-4 {a code 0.6 LSB narrow between two 0.3 LSB wide ones} -body {
    set edges [moved_edges 5 -0.3]
    lset edges 4 [expr {[lindex $edges 4] + 0.3 * 0.1625}]
    lassign [quantise $edges] levels codes
    set result [dnl::analyse $levels $codes 4]
    list [expr {[dict get $result dnl_worst] < -0.5}] [expr {abs([dict get $result dnl_max] - 0.6) < 0.08}]
} -result {1 1}

test dnl-worst-order-5 {the larger of two errors wins whichever comes first} -body {
    set first [moved_edges 2 0.3]
    lset first 10 [expr {[lindex $first 10] - 0.7 * 0.1625}]
    set second [moved_edges 2 -0.7]
    lset second 10 [expr {[lindex $second 10] + 0.3 * 0.1625}]
    lassign [quantise $first] levels codes
    set a [dnl::analyse $levels $codes 4]
    lassign [quantise $second] levels codes
    set b [dnl::analyse $levels $codes 4]
    list [expr {abs([dict get $a dnl_max] - 0.7) < 0.08}] [expr {abs([dict get $b dnl_max] - 0.7) < 0.08}]
} -result {1 1}

test dnl-missing-code-6 {a code of zero width is missing and has DNL -1} -body {
    set edges [ideal_edges]
    lset edges 9 [lindex $edges 8]
    lassign [quantise $edges] levels codes
    set result [dnl::analyse $levels $codes 4]
    list [dict get $result missing] [expr {abs([lindex [dict get $result dnl] 8] + 1.0) < 0.01}]
} -result {9 1}

test dnl-out-of-range-7 {a ramp that never reaches code 15 reports it missing} -body {
    set edges [ideal_edges]
    lset edges 14 3.0
    lassign [quantise $edges] levels codes
    dict get [dnl::analyse $levels $codes 4] missing
} -result {15}

test dnl-falling-8 {a falling ramp is refused} -body {
    lassign [quantise [ideal_edges]] levels codes
    dnl::analyse [lreverse $levels] [lreverse $codes] 4
} -returnCodes error -match glob -result {*do not rise*}

test dnl-uneven-9 {an uneven input step is refused} -body {
    lassign [quantise [ideal_edges]] levels codes
    lset levels 100 [expr {[lindex $levels 100] + 0.004}]
    dnl::analyse $levels $codes 4
} -returnCodes error -match glob -result {*differs from the mean step*}

test dnl-garbled-10 {a garbled record fails} -body {
    dnl::read_record [file join $here cases dnl_garbled.txt]
} -returnCodes error -match glob -result {*not a non-negative integer*}

test dnl-empty-11 {an empty record fails} -body {
    dnl::read_record [file join $here cases dnl_empty.txt]
} -returnCodes error -match glob -result {*no samples*}

test dnl-absent-12 {a missing record fails} -body {
    dnl::read_record [file join $here cases no_such_record.txt]
} -returnCodes error -match glob -result {*no such file*}

test dnl-wide-code-13 {a code too wide for the bits fails} -body {
    dnl::analyse {0.1 0.2 0.3} {0 16 3} 4
} -returnCodes error -match glob -result {*does not fit*}

# gm sweep with a bump at 0.5 V and a dip at 2.5 V
proc sweep {bump dip} {
    set points {}
    for {set i 0} {$i <= 26} {incr i} {
        set common [expr {0.2 + 0.1 * $i}]
        set value 100e-6
        if {abs($common - 0.5) < 1e-9} {
            set value [expr {100e-6 * (1 + $bump)}]
        }
        if {abs($common - 2.5) < 1e-9} {
            set value [expr {100e-6 * (1 + $dip)}]
        }
        lappend points [list $common $value [expr {1.6 + 0.001 * $i}]]
    }
    return $points
}

test gm-known-1 {flat gm with one bump of 20 percent} -body {
    set result [gm::flatness [sweep 0.2 0.0] 1.65]
    list [format %.2f [dict get $result deviation_pct]] [format %.2f [dict get $result worst_at]] \
        [format %.4f [dict get $result output_spread]]
} -result {20.00 0.50 0.0260}

test gm-order-2 {larger dip wins over a smaller bump} -body {
    dict get [gm::flatness [sweep 0.15 -0.25] 1.65] signed_pct
} -result -25.0

test gm-order-3 {larger bump wins over a smaller dip} -body {
    dict get [gm::flatness [sweep -0.15 0.25] 1.65] signed_pct
} -result 25.0

test gm-reference-4 {gm at the reference is interpolated between points} -body {
    set points {{1.6 100e-6 1.7} {1.7 110e-6 1.7} {0.2 100e-6 1.7}}
    format %.3e [dict get [gm::flatness $points 1.65] gm_reference]
} -result 1.050e-04

test gm-outside-5 {a reference outside the sweep fails} -body {
    gm::flatness [sweep 0 0] 3.0
} -returnCodes error -match glob -result {*outside the sweep*}

test gm-short-row-6 {a short row fails} -body {
    gm::read_sweep [file join $here cases gm_short_row.txt]
} -returnCodes error -match glob -result {*four columns*}

test gm-columns-7 {common-mode columns that differ fail} -body {
    gm::read_sweep [file join $here cases gm_columns_differ.txt]
} -returnCodes error -match glob -result {*columns differ*}

test gm-absent-8 {a missing sweep fails} -body {
    gm::read_sweep [file join $here cases no_such_sweep.txt]
} -returnCodes error -match glob -result {*no such file*}

test gm-negative-9 {a sign-swapped gm at the reference fails} -body {
    gm::flatness {{1.6 -100e-6 1.7} {1.7 -100e-6 1.7} {0.2 -100e-6 1.7}} 1.65
} -returnCodes error -match glob -result {*not positive*}

test gm-command-10 {the command prints the bench figures} -body {
    exec tclsh [file join $here .. measure gm.tcl] [file join $here cases gm_known.txt] 3.3
} -result "gm_mid_us = 100.000\ngm_dev_pct = 10.000\ngm_worst_cm_v = 1.000\nvocm_spread_mv = 30.00"

test gm-command-11 {the command without a sweep fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} $saved { unset ::env($name) }
    set code [catch {exec tclsh [file join $here .. measure gm.tcl]} message]
    foreach {name value} $saved { set ::env($name) $value }
    list $code [string match *usage* $message]
} -result {1 1}

cleanupTests
