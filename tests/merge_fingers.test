package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts merge_fingers.tcl]

proc device_lines {text} {
    return [lsearch -all -inline -regexp [split $text \n] {^X}]
}

test merge-swapped-fingers {fingers with drain and source swapped merge, junctions follow the nets} -body {
    set text [join {
        ".subckt cell a b c"
        "X0 d g s b sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=3u l=0.5u pre_layout=0"
        "X1 s g d b sg13_hv_nmos ad=5p pd=8u as=7p ps=10u w=3u l=0.5u pre_layout=0"
        "C0 d 0 1e-15"
        ".ends cell"
    } \n]
    device_lines [fingers::merge $text]
} -result {{X0 d g s b sg13_hv_nmos w=6u l=0.5u ng=2 ad=8p as=7p pd=14u ps=14u pre_layout=0}}

test merge-drops-shorted-dummies {a device with all four terminals on one net is left out, one with three is kept} -body {
    set text [join {
        ".subckt cell a b c"
        "X0 avss avss avss avss sg13_hv_nmos ad=1p pd=4u as=9p ps=60u w=2u l=0.5u"
        "X1 avss avss avss b sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u"
        "X2 d g s avss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u"
        ".ends cell"
    } \n]
    device_lines [fingers::merge $text]
} -result {{X1 avss avss avss b sg13_hv_nmos w=2u l=0.5u ng=1 ad=1p as=1p pd=4u ps=4u} {X2 d g s avss sg13_hv_nmos w=2u l=0.5u ng=1 ad=1p as=1p pd=4u ps=4u}}

test merge-keeps-other-lines {capacitors, resistors and the subcircuit lines stay as they are} -body {
    set text [join {
        ".subckt cell a b c"
        "X0 d g s b sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.4u"
        "X8 n1 n2 avss rppd l=12.82u w=0.5u"
        "Cw0 d s 3.5e-16"
        ".ends cell"
    } \n]
    set merged [split [fingers::merge $text] \n]
    list [lindex $merged 0] [lindex $merged 2] [lindex $merged 3] [lindex $merged 4]
} -result {{.subckt cell a b c} {X8 n1 n2 avss rppd l=12.82u w=0.5u} {Cw0 d s 3.5e-16} {.ends cell}}

test merge-keeps-different-devices {fingers of other lengths, widths, gates or bulks stay apart, in either order} -body {
    set text [join {
        "X0 d g s b sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.5u"
        "X1 d g s b sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.8u"
        "X2 d g s b sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=3u l=0.5u"
        "X3 d h s b sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.5u"
        "X4 d g s avdd sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.5u"
        "X5 d g s b sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.5u"
    } \n]
    set lines [device_lines [fingers::merge $text]]
    list [llength $lines] [lindex $lines 0]
} -result {5 {X0 d g s b sg13_hv_nmos w=4u l=0.5u ng=2 ad=2p as=2p pd=2u ps=2u}}

test merge-garbled-parameter {a parameter that is not name=value fails} -body {
    fingers::merge "X0 d g s b sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.5u junk"
} -returnCodes error -match glob -result {unexpected parameter*}

test merge-garbled-number {a value that is not a number fails} -body {
    fingers::merge "X0 d g s b sg13_hv_nmos ad=1q pd=1u as=1p ps=1u w=2u l=0.5u"
} -returnCodes error -match glob -result {*is not a number}

test merge-missing-junction {a device without its junction areas fails} -body {
    fingers::merge "X0 d g s b sg13_hv_nmos pd=1u as=1p ps=1u w=2u l=0.5u"
} -returnCodes error -result {device X0 has no ad}

test merge-no-device {a netlist without a MOS device fails} -body {
    fingers::merge ".subckt cell a\nC0 a 0 1f\n.ends cell"
} -returnCodes error -result {no MOS device found}

test merge-missing-file {a missing input file fails} -body {
    exec tclsh [file join $here .. scripts merge_fingers.tcl] [file join $here cases no_such_netlist.spice] /dev/null
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
