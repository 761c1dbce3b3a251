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

# the ramp bench's windows of 0.4 LSB about each tap, cut from the whole ramp
proc windowed {levels codes} {
    set windows {}
    foreach indices [dnl::window_samples 0.28 [expr {2.44 / 240.0}] 240 [ideal_edges] 0.065] {
        set window_levels {}
        set window_codes {}
        foreach j $indices {
            lappend window_levels [lindex $levels $j]
            lappend window_codes [lindex $codes $j]
        }
        lappend windows [list $window_levels $window_codes]
    }
    return $windows
}

test dnl-window-samples-14 {windows of 0.4 LSB hold 13 samples about each tap} -body {
    set windows [dnl::window_samples 0.28 [expr {2.44 / 240.0}] 240 [ideal_edges] 0.065]
    set sizes {}
    foreach window $windows {
        lappend sizes [llength $window]
    }
    list [llength $windows] [lsort -unique $sizes] [lindex $windows 0 0] [lindex $windows 14 end]
} -result {15 13 2 238}

test dnl-window-overlap-15 {windows wider than half the tap spacing are refused} -body {
    dnl::window_samples 0.28 [expr {2.44 / 240.0}] 240 [ideal_edges] 0.1
} -returnCodes error -match glob -result {*overlaps the one below*}

test dnl-windows-whole-16 {windowed transitions equal the whole ramp's} -body {
    lassign [quantise [moved_edges 4 0.3]] levels codes
    set whole [dnl::analyse $levels $codes 4]
    set part [dnl::analyse_windows [windowed $levels $codes] 4]
    set largest 0.0
    foreach a [dict get $whole transitions] b [dict get $part transitions] {
        set largest [expr {max($largest, abs($a - $b))}]
    }
    list [expr {$largest < 1e-9}] \
        [expr {abs([dict get $part dnl_max] - 0.3) < 0.08}] [dict get $part missing_codes] \
        [dict get $part outside]
} -result {1 1 0 {}}

test dnl-windows-order-17 {the larger of two errors wins whichever comes first} -body {
    set edges [moved_edges 3 0.35]
    lset edges 9 [expr {[lindex $edges 9] - 0.2 * 0.1625}]
    set a [dnl::analyse_windows [windowed {*}[quantise $edges]] 4]
    set edges [moved_edges 9 0.35]
    lset edges 3 [expr {[lindex $edges 3] - 0.2 * 0.1625}]
    set b [dnl::analyse_windows [windowed {*}[quantise $edges]] 4]
    list [expr {abs([dict get $a dnl_max] - 0.35) < 0.08}] [expr {abs([dict get $b dnl_max] - 0.35) < 0.08}]
} -result {1 1}

test dnl-windows-outside-18 {a transition outside its window makes the DNL a whole LSB} -body {
    set result [dnl::analyse_windows [windowed {*}[quantise [moved_edges 6 0.45]]] 4]
    list [dict get $result outside] [dict get $result dnl_max] [lindex [dict get $result transitions] 6]
} -result {7 1.0 {}}

test dnl-windows-below-19 {a transition below its window is outside too, and a skipped code is missing} -body {
    set edges [moved_edges 6 -0.45]
    set below [dnl::analyse_windows [windowed {*}[quantise $edges]] 4]
    set edges [moved_edges 6 1.0]
    set skipped [dnl::analyse_windows [windowed {*}[quantise $edges]] 4]
    list [dict get $below outside] [dict get $skipped outside] [dict get $skipped missing]
} -result {7 {7 8} 7}

test dnl-windows-count-20 {a wrong number of windows fails} -body {
    dnl::analyse_windows [lrange [windowed {*}[quantise [ideal_edges]]] 0 13] 4
} -returnCodes error -match glob -result {*need 15 windows*}

test dnl-windows-order-21 {windows out of order fail} -body {
    set windows [windowed {*}[quantise [ideal_edges]]]
    set swapped [lreplace $windows 4 5 [lindex $windows 5] [lindex $windows 4]]
    dnl::analyse_windows $swapped 4
} -returnCodes error -match glob -result {*starts below the window before it*}

test dnl-windows-short-22 {a window whose levels and codes differ in length fails} -body {
    set windows [windowed {*}[quantise [ideal_edges]]]
    lset windows 2 1 [lrange [lindex $windows 2 1] 1 end]
    dnl::analyse_windows $windows 4
} -returnCodes error -match glob -result {*need matching levels and codes*}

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
    exec tclsh [file join $here .. measure gm.tcl] [file join $here cases gm_command gm_sweep.txt] 3.3
} -result [join {
    "gm_mid_us = 100.000" "gm_dev_pct = 10.000" "gm_worst_cm_v = 1.000" "vocm_spread_mv = 30.00"
    "margin_fold_v = 0.1500" "least fold margin at MNCN, common mode 2.80 V"
    "margin_mirror_v = 0.1200" "least mirror margin at MPMP, common mode 0.20 V"
    "margin_cascode_v = 0.3000" "least cascode margin at MPON, common mode 1.00 V"
    "margin_tail_source_v = -0.5000" "least tail source margin at MP3S, common mode 2.80 V"
    "margin_summing_v = 0.1200" "window_overlap_v = 1.000"
    "branch_min_ua = 3.400" "least branch current at full drive in branch_p, common mode 2.80 V"
    "return_min_ua = 3.100" "least return current at full drive in return_p, common mode 2.00 V"} \n]

test gm-command-11 {the command without a sweep fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} $saved { unset ::env($name) }
    set code [catch {exec tclsh [file join $here .. measure gm.tcl]} message]
    foreach {name value} $saved { set ::env($name) $value }
    list $code [string match *usage* $message]
} -result {1 1}

# device table with every column at 0.5 V of margin and 5 uA, then changes
proc device_table {changes} {
    set columns [dict create v-sweep {0.2 1.0 2.0 2.8}]
    foreach device {mnfp mnfn mncp mncn mprp mpmp mprn mpmn mpop mpon mn1s mn1c mn3s mn3c mp1s mp1c mp3s mp3c} {
        dict set columns margin_$device {0.5 0.5 0.5 0.5}
    }
    foreach device {mn1 mn2 mn3 mn4 mp1 mp2 mp3 mp4} {
        dict set columns current_$device {5 5 5 5}
    }
    foreach {name index value} $changes {
        set values [dict get $columns $name]
        lset values $index $value
        dict set columns $name $values
    }
    return $columns
}

test gm-margins-12 {each group's least margin with its device and common mode} -body {
    set result [gm::margins [device_table {margin_mnfn 2 0.21 margin_mpmn 0 0.13 margin_mpop 3 0.4 margin_mp3s 1 0.2}]]
    list [dict get $result fold] [dict get $result mirror] [dict get $result cascode] [dict get $result tail_source]
} -result {{0.21 mnfn 2.0} {0.13 mpmn 0.2} {0.4 mpop 2.8} {0.2 mp3s 1.0}}

test gm-margins-order-13 {the smaller margin wins whichever device holds it} -body {
    set first [gm::margins [device_table {margin_mnfp 1 0.2 margin_mncn 1 0.3}]]
    set second [gm::margins [device_table {margin_mnfp 1 0.3 margin_mncn 1 0.2}]]
    list [dict get $first fold] [dict get $second fold]
} -result {{0.2 mnfp 1.0} {0.2 mncn 1.0}}

test gm-margins-tail-14 {a tail source counts only where its own cascode is saturated} -body {
    set table [device_table {margin_mn3s 0 -0.3 margin_mn3c 0 -0.01
        margin_mn3s 1 0.05 margin_mn3c 1 0 margin_mp1c 2 -0.2}]
    dict get [gm::margins $table] tail_source
} -result {0.05 mn3s 1.0}

test gm-margins-missing-15 {a missing device column fails} -body {
    gm::margins [dict remove [device_table {}] margin_mpon]
} -returnCodes error -result {no column margin_mpon}

test gm-current-16 {least current over both drive tables, in either order} -body {
    set one [dict create v-sweep {0.2 2.8} branch_p {5 3} branch_n {6 7} return_p {9 9}]
    set two [dict create v-sweep {0.2 2.8} branch_p {4 8} branch_n {2.5 9} return_p {1 9}]
    list [gm::least_current [list $one $two] branch] [gm::least_current [list $two $one] branch] \
        [gm::least_current [list $one $two] return]
} -result {{2.5 branch_n 0.2} {2.5 branch_n 0.2} {1 return_p 0.2}}

test gm-current-missing-17 {a drive table without the columns fails} -body {
    gm::least_current [list [dict create v-sweep {0.2 2.8} other {1 2}]] branch
} -returnCodes error -result {no column starting with branch}

test gm-window-18 {window between the NMOS pair's lowest and the PMOS pair's highest saturated point} -body {
    gm::window [device_table {margin_mn1c 0 -0.1 margin_mp1s 3 -0.2 margin_mp1c 2 -0.01}]
} -result 0.0

test gm-window-never-19 {a tail that is never saturated fails} -body {
    gm::window [device_table {margin_mn1s 0 -1 margin_mn1s 1 -1 margin_mn1s 2 -1 margin_mn1s 3 -1}]
} -returnCodes error -result {a main pair's tail is never saturated}

test gm-table-20 {a table is read by its header} -body {
    set path [makeFile "v-sweep a b\n0.2 1 2\n1.0 3 4\n2.8 5 6" table_known.txt]
    set table [gm::read_table $path]
    list [dict get $table v-sweep] [dict get $table b]
} -result {{0.2 1.0 2.8} {2 4 6}}

test gm-table-garbled-21 {a word among the numbers fails} -body {
    gm::read_table [makeFile "v-sweep a\n0.2 1\n1.0 nan-ish\n2.8 5" table_garbled.txt]
} -returnCodes error -match glob -result {*'nan-ish' is not a number}

test gm-table-header-22 {a table without its header fails} -body {
    gm::read_table [makeFile "0.2 1\n1.0 2\n2.8 5\n3.0 6" table_headless.txt]
} -returnCodes error -match glob -result {*no header of column names}

test gm-table-short-23 {a short row fails} -body {
    gm::read_table [makeFile "v-sweep a b\n0.2 1 2\n1.0 3\n2.8 5 6" table_short.txt]
} -returnCodes error -match glob -result {*expected 3 columns*}

test gm-command-devices-24 {the command fails without the device table} -body {
    set folder [makeDirectory gm_no_devices]
    file copy -force [file join $here cases gm_command gm_sweep.txt] $folder
    catch {exec tclsh [file join $here .. measure gm.tcl] [file join $folder gm_sweep.txt] 3.3}
} -result 1

cleanupTests
