package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. measure symmetry.tcl]
source $script

# an extracted unit with every pair's nets, the given capacitors first
proc unit {lines {preamp {}}} {
    set text ""
    if {$preamp ne ""} {
        append text ".subckt remtap_preamp avdd avss inp inn outp outn\n$preamp\n.ends\n"
    }
    append text ".subckt remtap_comparator avdd avss vin tap q\n"
    append text "X0 outp vin xpreamp_fold_p avdd sg13_hv_pmos w=1u l=1u\n"
    append text [join $lines \n]\n
    foreach net {xpreamp_fold_p xpreamp_fold_n xlatch_xn xlatch_xp xlatch_outp xlatch_outn} {
        append text "Cw_$net $net avss 5e-15\n"
    }
    append text ".ends\n"
    return $text
}

proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)$" $line -> value]} {
            return $value
        }
    }
    error "no figure $name"
}

proc run {text} {
    set file [makeFile $text symmetry_case.spice]
    set code [catch {exec tclsh $::script $file} output]
    removeFile symmetry_case.spice
    return [list $code $output]
}

test symmetry-known-1 {10 fF and 9.9 fF differ by 1.005 % of their mean} -body {
    set lines [symmetry::measure [unit {"Cw0 outp avss 10f" "Cw1 outn avss 9.9f"}]]
    list [figure $lines outp_fF] [figure $lines outn_fF] [figure $lines out_pct] \
        [figure $lines fold_pct] [figure $lines unit_wiring_fF]
} -result {10.000 9.900 1.005 0.000 49.90}

test symmetry-both-nets-2 {a capacitor between the two halves counts on both} -body {
    set lines [symmetry::measure [unit {"Cw0 outp outn 2f" "Cw1 outp avss 3f" "Cw2 outn avdd 1f"}]]
    list [figure $lines outp_fF] [figure $lines outn_fF] [figure $lines out_pct]
} -result {5.000 3.000 50.000}

test symmetry-order-3 {the difference is the same whichever half is larger} -body {
    set a [symmetry::measure [unit {"Cw0 outp avss 12f" "Cw1 outn avss 9f"}]]
    set b [symmetry::measure [unit {"Cw0 outp avss 9f" "Cw1 outn avss 12f"}]]
    list [figure $a out_pct] [figure $b out_pct] [format %.6f [symmetry::difference 12 9]] \
        [format %.6f [symmetry::difference 9 12]]
} -result {28.571 28.571 28.571429 28.571429}

test symmetry-units-4 {values in F, with suffixes or as value=} -body {
    set lines [symmetry::measure [unit {"Cw0 outp avss 1.5e-15" "Cw1 outp avss 0.0005p"
        "Cw2 outn avss 2000a" "C3 outn avss c=0.002p"}]]
    list [figure $lines outp_fF] [figure $lines outn_fF]
} -result {2.000 4.000}

test symmetry-preamp-5 {the preamp's wiring is printed only where its netlist is there} -body {
    set with [symmetry::measure [unit {"Cw0 outp avss 1f" "Cw1 outn avss 1f"} "Cw0 outp avss 1.25f\nCw1 fold_p inp 2f"]]
    set without [symmetry::measure [unit {"Cw0 outp avss 1f" "Cw1 outn avss 1f"}]]
    list [figure $with preamp_wiring_fF] [figure $with unit_wiring_fF] \
        [catch {figure $without preamp_wiring_fF}]
} -result {3.25 32.00 1}

test symmetry-missing-net-6 {a pair's net missing from the netlist fails} -body {
    symmetry::measure [unit {"Cw0 outp avss 1f"}]
} -returnCodes error -result {net outn is not in the netlist}

test symmetry-garbled-7 {a capacitor value that is no number fails} -body {
    symmetry::measure [unit {"Cw0 outp avss 1f" "Cw1 outn avss 1xf"}]
} -returnCodes error -result {'1xf' is not a number}

test symmetry-short-line-8 {a capacitor line without a value fails} -body {
    symmetry::measure [unit {"Cw0 outp avss 1f" "Cw1 outn avss"}]
} -returnCodes error -result {capacitor line too short: Cw1 outn avss}

test symmetry-no-unit-9 {a netlist without the unit fails} -body {
    symmetry::measure ".subckt remtap_preamp a b\nCw0 a b 1f\n.ends\n"
} -returnCodes error -result {no capacitors in a subcircuit remtap_comparator}

test symmetry-empty-net-10 {a pair whose half has no capacitance fails} -body {
    symmetry::difference 0 1e-15
} -returnCodes error -result {a net of the pair has no capacitance}

test symmetry-command-11 {the command prints the figures and exits 0} -body {
    lassign [run [unit {"Cw0 outp avss 10f" "Cw1 outn avss 9.9f"}]] code output
    list $code [figure [split $output \n] out_pct]
} -result {0 1.005}

test symmetry-command-fails-12 {the command exits non-zero on garbled input, a missing file or no argument} -body {
    lassign [run [unit {"Cw0 outp avss 10f" "Cw1 outn avss ten"}]] garbled
    set missing [catch {exec tclsh $script [file join [temporaryDirectory] no_such.spice]}]
    set none [catch {exec tclsh $script}]
    list $garbled $missing $none
} -result {1 1 1}

cleanupTests
