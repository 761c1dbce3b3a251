package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] remtap_skew_test_[pid]]
source [file join $root measure skew.tcl]

proc figures_of {name} {
    skew::figures [skew::read_delays [file join $::cases $name]]
}

# each figure rounded to 0.01, in the order the post prints them
proc rounded {result} {
    set values {}
    foreach name {delay_spread_ps sampling_skew_ps level_error_mv neighbour_error_mv sampling_error_mv} {
        lappend values [format %.2f [dict get $result $name]]
    }
    return $values
}

proc post {folder} {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh [file join $::root measure skew.tcl] 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    list $status $output
}

test skew-known-1 {tap 8 rising 90 ps late and tap 9 90 ps early, so the neighbours differ by both} -body {
    rounded [figures_of skew_known.txt]
} -result {180.00 90.00 16.23 32.32 32.32}

test skew-directions-2 {neighbours are compared in one direction, not tap 7 rising with tap 8 falling} -body {
    rounded [figures_of skew_directions.txt]
} -result {90.00 45.00 15.15 16.22 16.22}

test skew-pair-3 {taps 7 and 8 rising equally late read high together, so their own difference is small} -body {
    rounded [figures_of skew_pair.txt]
} -result {90.00 45.00 15.15 16.22 16.22}

test skew-lowpass-4 {a low-pass that every tap shares moves no sampling instant and gives a gain error} -body {
    rounded [figures_of skew_lowpass.txt]
} -result {350.54 0.00 11.87 1.93 11.87}

test skew-orders-5 {each worst is found with the taps mirrored and the directions swapped} -body {
    set data [skew::read_delays [file join $cases skew_uneven.txt]]
    set rises [dict get $data rises]
    set falls [dict get $data falls]
    set results {}
    foreach {rising falling} [list $rises $falls [lreverse $rises] [lreverse $falls] \
            $falls $rises [lreverse $falls] [lreverse $rises]] {
        dict set data rises $rising
        dict set data falls $falling
        lappend results [rounded [skew::figures $data]]
    }
    set results
} -result [lrepeat 4 {265.00 132.50 12.08 17.17 17.17}]

test skew-post-6 {the post reads the run folder's data file and prints the figures} -setup {
    set folder [file join $scratch run]
    file mkdir $folder
    file copy -force [file join $cases skew_known.txt] [file join $folder skew_delays.txt]
} -body {
    lassign [post $folder] status output
    list $status [regexp -all -line {^\w+ = [-0-9.]+$} $output] \
        [regexp -line {^sampling_error_mv = 32.323$} $output]
} -cleanup {
    file delete -force $scratch
} -result {0 5 1}

test skew-post-missing-7 {a run folder without the data file fails and prints no figure} -setup {
    set folder [file join $scratch empty]
    file mkdir $folder
} -body {
    lassign [post $folder] status output
    list $status [regexp -line { = } $output]
} -cleanup {
    file delete -force $scratch
} -result {1 0}

test skew-garbled-8 {a delay that is not a number fails} -body {
    figures_of skew_garbled.txt
} -returnCodes error -match glob -result {*'nan' is not a finite number}

test skew-missing-tap-9 {a record without tap 15 fails} -body {
    figures_of skew_missing_tap.txt
} -returnCodes error -match glob -result {*14 tap lines for 15 taps}

test skew-short-row-10 {a tap line without its falling delay fails} -body {
    figures_of skew_short_row.txt
} -returnCodes error -match glob -result {*expected 'tap TAP LEVEL RISE FALL'*}

test skew-duplicate-tap-11 {a tap given twice fails} -body {
    figures_of skew_duplicate_tap.txt
} -returnCodes error -match glob -result {*tap 8 appears twice}

test skew-no-sine-12 {a record without the sine fails} -body {
    figures_of skew_no_sine.txt
} -returnCodes error -match glob -result {*no sine line}

test skew-outside-13 {a level beyond the sine's peak fails} -body {
    figures_of skew_outside.txt
} -returnCodes error -match glob -result {*lies outside the sine's swing}

test skew-empty-14 {an empty record fails} -body {
    figures_of skew_empty.txt
} -returnCodes error -match glob -result {*no sine line}

cleanupTests
