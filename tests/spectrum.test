package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure spectrum.tcl]

set pi [expr {acos(-1.0)}]

# the SNDR row's record: 479 cycles in 1024 samples, -0.5 dBFS about mid-scale
proc sine {bin amplitude {offset 1.5}} {
    set samples {}
    for {set n 0} {$n < 1024} {incr n} {
        lappend samples [expr {$offset + $amplitude * sin(2.0 * $::pi * $bin * $n / 1024.0)}]
    }
    return $samples
}

proc quantise {samples} {
    set codes {}
    foreach value $samples {
        set code 0
        for {set k 1} {$k <= 15} {incr k} {
            if {$value > 0.2 + $k * 0.1625} {
                incr code
            }
        }
        lappend codes $code
    }
    return $codes
}

proc add {first second} {
    set sum {}
    foreach a $first b $second {
        lappend sum [expr {$a + $b}]
    }
    return $sum
}

proc scale {samples factor} {
    set scaled {}
    foreach value $samples {
        lappend scaled [expr {$value * $factor}]
    }
    return $scaled
}

proc write_case {name text} {
    return [makeFile $text $name]
}

set full_scale [expr {1.3 * 10 ** (-0.5 / 20.0)}]

test spectrum-ideal-quantiser {an ideal 4-bit quantiser of the row's sine gives 25.9 dB} -body {
    set result [spectrum::analyse [quantise [sine 479 $full_scale]] 479]
    format %.1f [dict get $result sndr_db]
} -result 25.9

test spectrum-enob {ENOB follows from SNDR} -body {
    set result [spectrum::analyse [quantise [sine 479 $full_scale]] 479]
    format %.2f [dict get $result enob]
} -result 4.01

test spectrum-missing-code {the lowest transition at tap 2 costs 2.3 dB} -body {
    set codes [quantise [sine 479 $full_scale]]
    set moved {}
    foreach code $codes {
        lappend moved [expr {$code == 1 ? 0 : $code}]
    }
    format %.1f [dict get [spectrum::analyse $moved 479] sndr_db]
} -result 23.6

test spectrum-pure-sine {a pure sine leaves only rounding noise} -body {
    expr {[dict get [spectrum::analyse [sine 479 1.0] 479] sndr_db] > 250}
} -result 1

test spectrum-amplitude-doubled {twice the sine over the same tone gives 6.02 dB more} -body {
    set tone [sine 101 0.01 0.0]
    set once [dict get [spectrum::analyse [add [sine 479 1.0] $tone] 479] sndr_db]
    set twice [dict get [spectrum::analyse [add [sine 479 2.0] $tone] 479] sndr_db]
    format %.2f [expr {$twice - $once}]
} -result 6.02

test spectrum-record-doubled {doubling the whole record leaves SNDR as it is} -body {
    set codes [quantise [sine 479 $full_scale]]
    set once [dict get [spectrum::analyse $codes 479] sndr_db]
    set twice [dict get [spectrum::analyse [scale $codes 2] 479] sndr_db]
    expr {abs($twice - $once) < 1e-9}
} -result 1

test spectrum-spur-higher-bin {the larger spur sets SFDR when it lies above the smaller} -body {
    set record [add [add [sine 479 1.0] [sine 101 0.01 0.0]] [sine 300 0.1 0.0]]
    set result [spectrum::analyse $record 479]
    list [dict get $result spur_bin] [format %.2f [dict get $result sfdr_db]]
} -result {300 20.00}

test spectrum-spur-lower-bin {the larger spur sets SFDR when it lies below the smaller} -body {
    set record [add [add [sine 479 1.0] [sine 101 0.1 0.0]] [sine 300 0.01 0.0]]
    set result [spectrum::analyse $record 479]
    list [dict get $result spur_bin] [format %.2f [dict get $result sfdr_db]]
} -result {101 20.00}

test spectrum-wrong-bin {a sine in another bin than the one named fails} -body {
    spectrum::analyse [sine 480 1.0] 479
} -returnCodes error -result {the largest bin is 480, not the signal's bin 479}

test spectrum-short-record {a record that is not a power of two fails} -body {
    spectrum::analyse [lrange [sine 479 1.0] 0 999] 479
} -returnCodes error -result {the record length 1000 is not a power of two}

test spectrum-read-record {a record file reads back as its codes} -body {
    set path [write_case good.txt "# model codes\n0 3\n1 15\n\n2 0\n"]
    spectrum::read_record $path 3
} -result {3 15 0}

test spectrum-missing-file {a missing record file fails} -body {
    spectrum::read_record [file join [temporaryDirectory] absent.txt] 1024
} -returnCodes error -match glob -result {couldn't open*}

test spectrum-unknown-code {an unknown code fails} -body {
    spectrum::read_record [write_case unknown.txt "0 3\n1 x\n"] 2
} -returnCodes error -result {*: code 'x' is not a non-negative integer} -match glob

test spectrum-garbled-line {a line with three fields fails} -body {
    spectrum::read_record [write_case garbled.txt "0 3\n1 4 5\n"] 2
} -returnCodes error -match glob -result {*expected 'index code'*}

test spectrum-out-of-order {a skipped sample fails} -body {
    spectrum::read_record [write_case skipped.txt "0 3\n2 4\n"] 2
} -returnCodes error -match glob -result {*sample 2 out of order}

test spectrum-truncated {a record shorter than expected fails} -body {
    spectrum::read_record [write_case short.txt "0 3\n1 4\n"] 1024
} -returnCodes error -match glob -result {*2 samples, expected 1024}

cleanupTests
