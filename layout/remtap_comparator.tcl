# The comparator unit: remtap_preamp and remtap_latch placed in
# remtap_comparator, one GDS. Every size is in the table below; the rows,
# their finger order and the track of every net are written by hand.

# MOS: total width, length (um) and fingers; rppd: width, whole length and
# series segments
set sizes {
    MN1     6    0.8   2    MN2     6    0.8   2
    MN3     6    0.8   2    MN4     6    0.8   2
    MN5    10    0.8   2    MN6    10    0.8   2
    MN1C   12    0.5   5    MN3C   12    0.5   5    MN5C   14.4  0.5   6
    MN1S    5    2     5    MN3S    5    2     5    MN5S    6    2     6
    MP1    12    0.4   2    MP2    12    0.4   2
    MP3    12    0.4   2    MP4    12    0.4   2
    MP5    15    0.4   2    MP6    15    0.4   2
    MP1C   27.5  0.5   5    MP3C   27.5  0.5   5    MP5C   33    0.5   6
    MP1S   12    2     5    MP3S   12    2     5    MP5S   14.4  2     6
    MNFP   22.5  2     9    MNFN   22.5  2     9
    MNCP   12    0.5   5    MNCN   12    0.5   5
    MPRP    6    0.4   2    MPRN    6    0.4   2
    MPMP    6.4  0.4   2    MPMN    6.4  0.4   2
    MPOP    4    0.4   1    MPON    4    0.4   1
    MNCM    2.6  2     1
    RLP     0.5 39     4    RLN     0.5 39     4
    RDP     0.5 34.62  4    RDN     0.5 34.62  4
    RSP     0.5 16     4    RSN     0.5 16     4
    Mtail   4    0.45  2
    Minp    3    0.5   2    Minn    3    0.5   2
    Mcrossn_n 2  0.45  2    Mcrossn_p 2  0.45  2
    Mcrossp_n 2  0.4   2    Mcrossp_p 2  0.4   2
    Mresetout_n 1 0.4  1    Mresetout_p 1 0.4  1
    Mresetx_n 1  0.4   1    Mresetx_p 1  0.4   1
    Mnandp_a 2   0.4   1    Mnandn_a 2   0.4   1
    Mnandp_b 2   0.4   1    Mnandn_b 2   0.4   1
    Mnandp_top 3 0.45  1    Mnandn_top 3 0.45  1
    Mnandp_bottom 3 0.45 1  Mnandn_bottom 3 0.45 1
    Mshiftp 4    0.4   2    Mshiftn 1    0.45  1
}

# kind (n, p, r) and nets: drain gate source, or a resistor's two ends
# about a -
set devices {
    MN1 n drain_n inp tail_n1      MN2 n drain_p inn tail_n1
    MN3 n drain_n inp tail_n3      MN4 n drain_p inn tail_n3
    MN5 n tail_p3 inp tail_n5      MN6 n tail_p3 inn tail_n5
    MN1C n tail_n1 vbnc mid_n1     MN3C n tail_n3 vbnc mid_n3   MN5C n tail_n5 vbnc mid_n5
    MN1S n mid_n1 vbn avss         MN3S n mid_n3 vbn avss       MN5S n mid_n5 vbn avss
    MP1 p low_p inp tail_p1        MP2 p low_n inn tail_p1
    MP3 p low_p inp tail_p3        MP4 p low_n inn tail_p3
    MP5 p tail_n3 inp tail_p5      MP6 p tail_n3 inn tail_p5
    MP1C p tail_p1 vbpc mid_p1     MP3C p tail_p3 vbpc mid_p3   MP5C p tail_p5 vbpc mid_p5
    MP1S p mid_p1 vbp avdd         MP3S p mid_p3 vbp avdd       MP5S p mid_p5 vbp avdd
    MNFP n low_p vbnf deg_p        MNFN n low_n vbnf deg_n
    MNCP n return_p vbnfc low_p    MNCN n return_n vbnfc low_n
    MPRP p return_p return_p avdd  MPRN p return_n return_n avdd
    MPMP p fold_p return_p avdd    MPMN p fold_n return_n avdd
    MPOP p outp vbpf fold_p        MPON p outn vbpf fold_n
    MNCM n load_cm load_cm avss
    RLP r outp - load_cm           RLN r outn - load_cm
    RDP r fold_p - drain_p         RDN r fold_n - drain_n
    RSP r deg_p - avss             RSN r deg_n - avss
    Mtail n tail clka avss
    Minp n xn inp tail             Minn n xp inn tail
    Mcrossn_n n outn outp xn       Mcrossn_p n outp outn xp
    Mcrossp_n p outn outp avdd     Mcrossp_p p outp outn avdd
    Mresetout_n p outn clka avdd   Mresetout_p p outp clka avdd
    Mresetx_n p xn clka avdd       Mresetx_p p xp clka avdd
    Mnandp_a p decp outn avdd      Mnandn_a p decn outp avdd
    Mnandp_b p decp decn avdd      Mnandn_b p decn decp avdd
    Mnandp_top n decp decn stackp  Mnandn_top n decn decp stackn
    Mnandp_bottom n stackp outn avss  Mnandn_bottom n stackn outp avss
    Mshiftp p q decn dvdd          Mshiftn n q decn dvss
}

foreach {name w l nf} $sizes {
    set size($name) [list $w $l $nf]
}
foreach {name kind d g s} $devices {
    set type($name) $kind
    set nets($name) [list $d $g $s]
}

proc snap {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# a substrate (n row) or well (p row) tie: a 0.3 um stripe up to metal2
proc tap {kind x y1 y2} {
    lassign [expr {$kind eq "p" ? {hvnsd hvnsc} : {hvpsd hvpsc}}] diffusion contact
    rect $diffusion [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    rect m1 [expr {$x - 0.15}] [expr {$y1 + 0.02}] [expr {$x + 0.15}] [expr {$y2 - 0.02}]
    rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
    rect m2 [expr {$x - 0.1}] [expr {$y1 + 0.15}] [expr {$x + 0.1}] [expr {$y2 - 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.2}] [expr {$x + 0.1}] [expr {$y2 - 0.2}]
}

# a 0.5 um ring of substrate ties (its thick-oxide marker keeps TGO.f)
# through the corners x y ... of a rectilinear outline
proc ring {args} {
    foreach {x1 y1} $args {x2 y2} [concat [lrange $args 2 end] [lrange $args 0 1]] {
        set a [expr {min($x1, $x2) - 0.25}]
        set b [expr {min($y1, $y2) - 0.25}]
        set c [expr {max($x1, $x2) + 0.25}]
        set d [expr {max($y1, $y2) + 0.25}]
        rect hvpsd $a $b $c $d
        rect m1 $a $b $c $d
        rect hvpsc [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
    }
}

# a trunk's via stack down to a ring's metal1
proc tie {net x y} {
    foreach layer {m2 m3} {
        rect $layer [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    }
    foreach via {via1 via2 via3} {
        rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    lappend ::trunk($net,$x) $y
}

# one finger or resistor segment with its lower left corner at x y
proc device {kind name w l x y down} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    if {$kind eq "r"} {
        magic::gencell sg13g2::rppd $name {*}[dict merge [sg13g2::rppd_defaults] \
            [list w $w l $l bar 0 guard 0]]
        return
    }
    set generator [expr {$kind eq "p" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
    # source and drain vias at the top end only, where the stubs leave
    magic::gencell sg13g2::$generator $name {*}[dict merge [sg13g2::${generator}_defaults] \
        [list w $w l $l nf 1 topc 0 botc 1 guard 0 viasrc -1 viadrn -1]]
    if {$down} {
        select cell $name
        upsidedown
    }
}

# Rows of one column, bottom up. Each row is {gap orientation groups tracks}:
# u rows have their gates below and sources and drains above, d rows the
# reverse, and tracks are those of the channel above the row (the first
# entry of a column is the channel below its first row). A group is
# {centre bulk slots ?pitch?}: slots at a fixed pitch, by default the
# longest gate or widest segment plus its spacing, -NAME flipped (source left),
# .NAME a dummy of NAME's size on the bulk net, NAME:k a resistor's segment
# k (of a chain that starts at the top), with ties at both ends. A
# track is pieces joined by |, each a net (net/lo or net/hi for the row
# below or above only, net/s a shield that no stub reaches) and the x of
# the trunks it reaches (=x: only extended to x).
proc column {cell spec base} {
    global size type nets
    set below [lindex $spec 0]
    set rows [lrange $spec 1 end]
    set y [expr {$base + 0.45 + max([llength $below] - 1, 0) * 0.6 + 0.7}]
    set channels [list [list $base $below]]
    set terminals {}
    set index 0
    foreach row $rows {
        lassign $row gap orient groups tracks
        set y [expr {$y + $gap}]
        set down [expr {$orient eq "d"}]
        # row height: the tallest finger or segment
        set height 0
        foreach group $groups {
            foreach slot [lindex $group 2] {
                set name [lindex [split [string trimleft $slot .-] :] 0]
                lassign $size($name) w l nf
                set h [expr {$type($name) eq "r" ? double($l) / $nf + 0.86 : double($w) / $nf + 0.55}]
                set height [expr {max($height, $h)}]
            }
        }
        foreach group $groups {
            lassign $group centre bulk slots spacing
            set kind $type([lindex [split [string trimleft [lindex $slots 0] .-] :] 0])
            set lmax 0
            foreach slot $slots {
                lassign $size([lindex [split [string trimleft $slot .-] :] 0]) w l nf
                set lmax [expr {max($lmax, $kind eq "r" ? $w : $l)}]
            }
            set pitch [expr {$lmax + ($kind eq "r" ? 0.8 : 1.1)}]
            if {$spacing ne ""} {
                set pitch $spacing
            }
            set count [llength $slots]
            set wmax [expr {$height - 0.55}]
            set i 0
            foreach slot $slots {
                lassign [split [string trimleft $slot .-] :] name segment
                lassign $size($name) w l nf
                set x [expr {$centre + ($i - ($count - 1) / 2.0) * $pitch}]
                incr i
                set dummy [string match .* $slot]
                if {$kind eq "r"} {
                    set seg [expr {$dummy ? 0 : [incr ::drawn($name)] - 1}]
                    if {$segment ne ""} {
                        set seg $segment
                    }
                    set lseg [expr {double($l) / $nf}]
                    device r ${name}_$i $w $lseg [expr {$x - $w / 2.0}] $y 0
                    lappend ::resistors [list [expr {$x - $w / 2.0}] $y [expr {$x + $w / 2.0}] [expr {$y + $lseg + 0.86}]]
                    # a chain starts at the top: node k joins segment k-1 and k
                    lassign $nets($name) a - b
                    set nodes [list $a]
                    for {set k 1} {$k < $nf} {incr k} {
                        lappend nodes ${name}_$k
                    }
                    lappend nodes $b
                    set top [lindex $nodes [expr {$seg + $seg % 2}]]
                    set bottom [lindex $nodes [expr {$seg + 1 - $seg % 2}]]
                    if {$dummy} {
                        lassign [list $bulk $bulk] top bottom
                    }
                    lappend terminals [list $top $x [expr {$y + $lseg + 0.71}] [expr {$index + 1}] $index]
                    lappend terminals [list $bottom $x [expr {$y + 0.15}] $index $index]
                    continue
                }
                set w [expr {double($w) / $nf}]
                set boxw [expr {$l + ($kind eq "p" ? 1.92 : 0.68)}]
                set off [expr {$kind eq "p" ? 0.25 : 0.0}]
                if {$down} {
                    set ly [expr {$y + $wmax - $w - ($kind eq "p" ? 0.69 : 0.0) + $off}]
                    set gy [expr {$y + $wmax + 0.4}]
                    set sdy [expr {$y + $wmax - $w + 0.63}]
                } else {
                    set ly [expr {$y - $off}]
                    set gy [expr {$y + 0.15}]
                    set sdy [expr {$y + $w - 0.08}]
                }
                if {$dummy} {
                    lassign [list $bulk $bulk $bulk] d g s
                    set cellname dummy_$::dummies
                    incr ::dummies
                } else {
                    lassign $nets($name) d g s
                    set cellname ${name}_[expr {[incr ::drawn($name)] - 1}]
                }
                if {[string match -* $slot]} {
                    lassign [list $s $d] d s
                }
                device $kind $cellname $w $l [expr {$x - $boxw / 2.0}] $ly $down
                set dx [expr {$l / 2.0 + 0.19}]
                set sd [expr {$index + 1 - $down}]
                set gc [expr {$index + $down}]
                lappend terminals [list $d [expr {$x - $dx}] $sdy $sd $index] \
                    [list $s [expr {$x + $dx}] $sdy $sd $index] [list $g $x $gy $gc $index]
            }
            if {$kind eq "r"} continue
            # ties at both ends, well over a p group
            set edge [expr {($count - 1) / 2.0 * $pitch + ($lmax + 0.68) / 2.0 + 0.75}]
            set dlo [expr {$y + ($down ? 0.18 : 0.37)}]
            set dhi [expr {$dlo + $wmax}]
            foreach x [list [expr {$centre - $edge}] [expr {$centre + $edge}]] {
                tap $kind $x $dlo $dhi
                lappend terminals [list $bulk $x [expr {($dlo + $dhi) / 2.0}] [expr {$index + 1 - $down}] $index]
            }
            set reach [expr {$edge + ($kind eq "p" ? 0.77 : 0.15)}]
            if {$kind eq "p"} {
                rect nwell [expr {$centre - $reach}] [expr {$dlo - 0.62}] \
                    [expr {$centre + $reach}] [expr {$dhi + 0.62}]
            }
            set ::extent [list [expr {min([lindex $::extent 0], $centre - $reach)}] \
                [expr {max([lindex $::extent 1], $centre + $reach)}]]
            if {$bulk eq "dvss"} {
                set ::digisub [list [expr {$centre - $edge - 2.0}] [expr {$dlo - 2.0}] \
                    [expr {$centre + $edge + 2.0}] [expr {$dhi + 2.0}]]
            }
        }
        set top [expr {$y + $height}]
        lappend channels [list $top $tracks]
        set y [expr {$top + 0.45 + max([llength $tracks] - 1, 0) * 0.6 + 0.7}]
        incr index
    }

    # tracks on metal3, stubs on metal2 from each terminal to its track
    set stubs {}
    set c 0
    foreach channel $channels {
        lassign $channel bottom tracks
        set t 0
        foreach track $tracks {
            set ty [snap [expr {$bottom + 0.45 + $t * 0.6}]]
            incr t
            foreach piece [split $track |] {
                set xs [lassign $piece key]
                regexp {^([^/+:]+)(?:\+([0-9]+))?(?::([0-9]+))?(?:/(.*))?$} $key - net up down side
                set reach [string map {= {}} $xs]
                foreach term $terminals {
                    lassign $term tnet x ty0 tc row
                    if {$tnet ne $net || $tc != $c} continue
                    set from [expr {$row == $c ? "hi" : "lo"}]
                    if {$side ne "" && $side ne $from} continue
                    lappend reach $x
                    # net+k: stubs from below run on k tracks past their
                    # own, net:k those from above, as long as their partner's
                    if {$from eq "lo"} {
                        set y1 $ty0
                        set y2 [expr {$ty + ($up eq "" ? 0 : $up * 0.6)}]
                    } else {
                        set y1 [expr {$ty - ($down eq "" ? 0 : $down * 0.6)}]
                        set y2 $ty0
                    }
                    rect m2 [expr {$x - 0.1}] [expr {$from eq "lo" ? $y1 : $y1 - 0.15}] \
                        [expr {$x + 0.1}] [expr {$from eq "lo" ? $y2 + 0.15 : $y2}]
                    rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
                    lappend stubs [list $net $x [expr {min($y1, $ty)}] [expr {max($y2, $ty)}] $c]
                    dict set ::done $term 1
                }
                if {$reach eq {}} {
                    error "$cell: channel $c track $key reaches nothing"
                }
                set x1 [tcl::mathfunc::min {*}$reach]
                set x2 [tcl::mathfunc::max {*}$reach]
                rect m3 [expr {$x1 - 0.15}] [expr {$ty - 0.15}] [expr {$x2 + 0.15}] [expr {$ty + 0.15}]
                if {![string match {R[LDS][PN]_*} $net] && ![info exists ::labelled($cell,$net)]} {
                    box values [snap $x1] [snap $ty] [snap $x1] [snap $ty]
                    label $net c m3
                    set ::labelled($cell,$net) 1
                }
                foreach x $xs {
                    if {[string match =* $x]} continue
                    rect via3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
                    lappend ::trunk($net,$x) $ty
                }
                set ::extent [list [expr {min([lindex $::extent 0], $x1 - 0.15)}] \
                    [expr {max([lindex $::extent 1], $x2 + 0.15)}]]
            }
        }
        incr c
    }
    foreach term $terminals {
        if {![dict exists $::done $term]} {
            error "$cell: [lindex $term 0] at x [lindex $term 1] has no track in channel [lindex $term 3]"
        }
    }
    # stubs must not overlap unless they are one net at one x
    foreach a $stubs {
        foreach b $stubs {
            lassign $a na xa ya1 ya2 ca
            lassign $b nb xb yb1 yb2
            set dx [expr {abs($xa - $xb)}]
            if {($na ne $nb || $dx > 0.001) && $dx < 0.42 && $ya1 < $yb2 + 0.4 && $yb1 < $ya2 + 0.4} {
                error "$cell: stubs of $na and $nb meet at x $xa in channel $ca"
            }
        }
    }
    return [expr {$y - 0.7}]
}

# trunks on metal4 through every height their net reaches at their x; the
# span of each is kept for the level above
proc trunks {cell} {
    foreach key [array names ::trunk] {
        lassign [split $key ,] net x
        set y1 [tcl::mathfunc::min {*}$::trunk($key)]
        set y2 [expr {max([tcl::mathfunc::max {*}$::trunk($key)], $y1 + 0.3)}]
        rect m4 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
        set ::span($cell,$key) [list $y1 $y2]
    }
    array unset ::trunk
}

# two trunks of a pair, each run over the heights of both
proc pair {a b} {
    set all [concat $::trunk($a) $::trunk($b)]
    foreach key [list $a $b] {
        lappend ::trunk($key) [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]
    }
}

# metal5 joining two trunks at height y
proc link {net y x1 x2} {
    rect m5 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
    foreach x [list $x1 $x2] {
        rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        lappend ::trunk($net,$x) $y
    }
}

# ports in order, each labelled on its trunk at x y (or on a track's end)
proc ports {list} {
    set number 1
    foreach {net x y layer} $list {
        if {$layer eq "m4"} {
            lappend ::trunk($net,$x) $y
        }
        box values [snap $x] [snap $y] [snap $x] [snap $y]
        label $net c $layer
        select area label
        port make $number
        incr number
    }
}

proc start {cell} {
    load $cell
    set ::extent {1e9 -1e9}
    set ::dummies 0
    set ::done {}
    set ::resistors {}
    array unset ::drawn
}

proc check_fingers {names} {
    foreach name $names {
        if {$::drawn($name) != [lindex $::size($name) 2]} {
            error "$name has $::drawn($name) fingers drawn, [lindex $::size($name) 2] in the table"
        }
    }
}

drc off
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag *.gds]

# preamp
# Column A (x 0): the pairs and their tails, PMOS above NMOS, the steering
# pairs' rows facing the channel between the types. Quads are two rows of
# mirror images with the halves swapped.
set xb 40.0
set A {
    {{avss -19.6 19.6} {vbn -18.8}}
    {0 u {{0 avss {.MN1S MN1S MN1S MN1S MN5S MN5S -MN5S -MN3S -MN3S -MN3S .MN3S}}}
        {{avss/lo -19.6 19.6} {mid_n1 -12 | mid_n3 12} {mid_n5 0} {avss/hi -19.6 19.6}}}
    {0 d {{0 avss {.MN1S MN1S MN1S MN5S MN5S -MN5S -MN3S -MN3S .MN3S}}}
        {{avss/lo -19.6 19.6} {vbn -18.8} {vbnc -18} {avss/hi -19.6 19.6}}}
    {0 u {{0 avss {.MN1C MN1C MN1C MN1C MN1C MN1C MN5C MN5C MN5C -MN5C -MN5C -MN5C -MN3C -MN3C -MN3C -MN3C -MN3C .MN3C}}}
        {{avss/lo -19.6 19.6} {mid_n1 -12 | mid_n3 12} {mid_n5 0} {tail_n5 0.8} {tail_n1 -2.4}
         {tail_n3 2.4} {drain_n -4} {drain_p 4} {avss/hi -19.6 19.6}}}
    {0 d {{0 avss {.MN3 MN3 MN1 -MN2 -MN4 .MN4}}}
        {{avss/lo -19.6 19.6} {inp/lo -9.2} {inn/lo 9.2} {inp/hi -9.2} {inn/hi 9.2} {avss/hi -19.6 19.6}}}
    {0 u {{0 avss {.MN5 MN5 MN6 MN4 MN2 -MN1 -MN3 -MN6 -MN5 .MN5}}}
        {{avss/lo -19.6 19.6} {drain_n -4} {drain_p 4} {tail_n1 -2.4} {tail_n5 0.8} {tail_p3/lo 1.6}
         {tail_n3 2.4} {tail_p3/hi 1.6} {low_p -4.8} {tail_p5 0} {tail_p1 -1.6} {low_n 4.8}
         {avdd -20.4 20.4}}}
    {1.5 d {{0 avdd {.MP5 MP5 MP6 MP4 MP2 -MP1 -MP3 -MP6 -MP5 .MP5}}}
        {{avdd/lo -20.4 20.4} {inp/lo -9.2 =-23} {inn/lo 9.2 =-23} {inp/hi -9.2} {inn/hi 9.2} {avdd/hi -20.4 20.4}}}
    {0 u {{0 avdd {.MP3 MP3 MP1 -MP2 -MP4 .MP4}}}
        {{avdd -20.4 20.4} {low_p -4.8} {tail_p1 -1.6} {low_n 4.8} {tail_p3 1.6} {tail_p5 0}
         {mid_p1 -12 | mid_p3 12} {mid_p5 -0.8}}}
    {0 d {{0 avdd {.MP1C MP1C MP1C MP1C MP1C MP1C MP5C MP5C MP5C -MP5C -MP5C -MP5C -MP3C -MP3C -MP3C -MP3C -MP3C .MP3C}}}
        {{avdd/lo -20.4 20.4} {vbpc 18} {vbp 18.8} {avdd/hi -20.4 20.4}}}
    {0 u {{0 avdd {.MP1S MP1S MP1S MP1S MP5S MP5S -MP5S -MP3S -MP3S -MP3S .MP3S}}}
        {{avdd/lo -20.4 20.4} {mid_p1 -12 | mid_p3 12} {mid_p5 -0.8} {avdd/hi -20.4 20.4}}}
    {0 d {{0 avdd {.MP1S MP1S MP1S MP5S MP5S -MP5S -MP3S -MP3S .MP3S}}}
        {{avdd -20.4 20.4} {vbp 18.8}}}
}

# Column B (x xb): the fold sinks in three rows whose halves balance
# (rows shifted so that no two stubs meet) with the common-mode diode in the
# middle, the fold cascodes with the drain caps at their ends, the resistors
# and the mirrors with the output cascodes. The resistors are mirror images about the centre: each pair's
# segments are nested around it in ABBA order, a dummy at each end. Where
# the two halves of a pair share a channel, their tracks stand in mirrored
# order between like neighbours. The mirror row keeps the pitch of 0.6 um
# gates, where its stubs clear the resistors'.
set B {
    {{avss XB-15.6 XB+15.6} {vbnf XB-14.8} {load_cm XB}}
    {0 u {{XB+0.8 avss {.MNFP MNFP MNFN MNFP MNCM -MNFN -MNFP -MNFN .MNFN}}}
        {{avss/lo XB-15.6 XB+15.6} {deg_p XB-7.6} {low_p XB-6} {load_cm XB} {low_n XB+6} {deg_n XB+7.6}
         {avss/hi XB-15.6 XB+15.6}}}
    {0 d {{XB-0.8 avss {.MNFN MNFN MNFP MNFN .MNFP -MNFP -MNFN -MNFP .MNFP}}}
        {{avss/lo XB-15.6 XB+15.6} {vbnf XB-14.8} {avss/hi XB-15.6 XB+15.6}}}
    {0 u {{XB+0.8 avss {.MNFP MNFP MNFN MNFN .MNFP -MNFP -MNFP -MNFN .MNFN}}}
        {{avss/lo XB-15.6 XB+15.6} {deg_n XB+7.6} {deg_p XB-7.6} {low_p XB-6} {avss/s XB-15.6 XB+15.6}
         {low_n XB+6} {avss/s XB-15.6 XB+15.6} {return_p XB-10} {avss/s XB-15.6 XB+15.6}
         {return_n XB+10} {avss/hi XB-15.6 XB+15.6}}}
    {0 d {{XB-0.7 avss {.MNCP MNCP MNCN MNCP MNCN MNCP -MNCN -MNCP -MNCN -MNCP -MNCN .MNCN}}}
        {{avss/lo XB-15.6 XB+15.6} {vbnfc XB-14} {RSP_3} {RSN_3} {RSP_1} {RSN_1} {RLP_3} {RLN_3}
         {RLP_1} {RLN_1} {RDP_1 | RDN_1} {RDP_3 | RDN_3} {avss/hi XB-15.6 XB+15.6}}}
    {0 u {{XB avss {.RSP RSP:3 RSN:2 RSN:1 RSP:0 RLP:3 RLN:2 RLN:1 RLP:0
                    RDP:0 RDN:3 RDN:2 RDP:1 RDN:1 RDP:2 RDP:3 RDN:0
                    RLN:0 RLP:1 RLP:2 RLN:3 RSN:0 RSP:1 RSP:2 RSN:3 .RSN}}}
        {{deg_p XB-7.6} {drain_p XB+4} {RDP_2} {RSN_2 | RLN_2 | RLP_2 | RSP_2} {load_cm XB} {RDN_2}
         {drain_n XB-4} {deg_n XB+7.6} {avss/lo XB-15.6 XB+15.6} {fold_p+3} {outp+1 XB-8.4} {outn:1 XB+8.4}
         {fold_n:3} {avdd/hi XB-16.4 XB+16.4} {return_p XB-10} {avdd/s XB-16.4 XB+16.4} {return_n XB+10}}}
    {1.0 d {{XB avdd {.MPRP MPRP MPMP MPRN MPMN MPOP -MPON -MPMP -MPRP -MPMN -MPRN .MPRN} 1.7}}
        {{return_p XB-10} {return_n XB+10} {vbpf XB-14.8 XB+14.8} {avdd XB-16.4 XB+16.4}}}
}
# XB+d is the column's centre plus d
set B [subst [regsub -all {XB([-+][0-9.]+)?} $B {[expr {$xb\1}]}]]

start remtap_preamp
set topa [column remtap_preamp $A 1.7]
set aright [snap [expr {[lindex $extent 1] + 1.2}]]
set topb [column remtap_preamp $B 1.7]
check_fingers {MN1 MN2 MN3 MN4 MN5 MN6 MN1C MN3C MN5C MN1S MN3S MN5S MP1 MP2 MP3 MP4 MP5 MP6
    MP1C MP3C MP5C MP1S MP3S MP5S MNFP MNFN MNCP MNCN MPRP MPRN MPMP MPMN MPOP MPON MNCM
    RLP RLN RDP RDN RSP RSN}
set ptop [snap [expr {max($topa, $topb) + 1.2}]]
set pleft [snap [expr {[lindex $extent 0] - 1.2}]]
set pright [snap [expr {[lindex $extent 1] + 1.2}]]
# the ring steps down over column B, where the latch stands
set pstep [snap [expr {$topb + 1.2}]]
ring [expr {$pleft + 0.25}] 0.25 [expr {$pright - 0.25}] 0.25 [expr {$pright - 0.25}] [expr {$pstep - 0.25}] \
    [expr {$aright - 0.25}] [expr {$pstep - 0.25}] [expr {$aright - 0.25}] [expr {$ptop - 0.25}] \
    [expr {$pleft + 0.25}] [expr {$ptop - 0.25}]
foreach x {-19.6 19.6} {
    tie avss $x 0.25
}
foreach x [list [expr {$xb - 15.6}] [expr {$xb + 15.6}]] {
    tie avss $x 0.25
}
# The pairs' drains and the folding nodes reach column B on metal5. The two
# low links run 6 um apart, because at 0.6 um their mutual capacitance,
# which a differential signal sees twice, made the PMOS pairs' path the
# slower one. The drain links run 5.4 um apart for the same reason, since
# 0.6 um apart their 6.6 fF kept the NMOS pairs' path from settling after a
# rail step at ss_hot.
set ylow [lindex [lsort -real $trunk(low_p,-4.8)] 0]
link low_p $ylow -4.8 [expr {$xb - 6}]
link low_n [expr {$ylow + 6.0}] 4.8 [expr {$xb + 6}]
set ydrain [expr {[lindex [lsort -real $trunk(drain_p,4)] end] + 1.2}]
link drain_n [expr {$ydrain - 4.8}] -4 [expr {$xb - 4}]
link drain_p [expr {$ydrain + 0.6}] 4 [expr {$xb + 4}]
set yvdd [tcl::mathfunc::max {*}$trunk(avdd,[expr {$xb - 16.4}])]
link avdd $yvdd 20.4 [expr {$xb - 16.4}]
set vin [lindex [lsort -real $trunk(inp,-9.2)] 2]
set vtap [lindex [lsort -real $trunk(inn,9.2)] 2]
set top [expr {$ptop - 0.3}]
set preamp_ports [list avdd 20.4 $top m4 avss -19.6 0.3 m4 inp -23 $vin m3 inn -23 $vtap m3 \
    outp [expr {$xb - 8.4}] [expr {$pstep - 0.25}] m4 outn [expr {$xb + 8.4}] [expr {$pstep - 0.25}] m4 \
    vbn -18.8 0.3 m4 \
    vbnc -18 0.3 m4 vbp 18.8 $top m4 vbpc 18 $top m4 vbnf [expr {$xb - 14.8}] 0.3 m4 \
    vbnfc [expr {$xb - 14}] 0.3 m4 vbpf [expr {$xb + 14.8}] 0.3 m4]
ports $preamp_ports
pair outp,[expr {$xb - 8.4}] outn,[expr {$xb + 8.4}]
trunks remtap_preamp
# Magic writes no EXTBlock over rppd: one box in um as a mask hint
set r [lindex $resistors 0]
foreach b $resistors {
    set r [list [expr {min([lindex $r 0], [lindex $b 0])}] [expr {min([lindex $r 1], [lindex $b 1])}] \
        [expr {max([lindex $r 2], [lindex $b 2])}] [expr {max([lindex $r 3], [lindex $b 3])}]]
}
property MASKHINTS_EXTBLOCK [join [lmap v [list [expr {[lindex $r 0] - 0.3}] [expr {[lindex $r 1] - 0.3}] \
    [expr {[lindex $r 2] + 0.3}] [expr {[lindex $r 3] + 0.3}]] {snap $v}]]

# latch
# The StrongARM in the analog ring: the tail and the NAND's NMOS, the input
# and cross-coupled NMOS quads, the resets and the cross-coupled PMOS quad,
# the NAND's PMOS. In every channel the two halves of a pair stand in
# mirrored order, the rows below and above in groups apart, between like
# neighbours. The down-shift inverter sits above, in a ring of its own on
# dvss over digisub.
set L {
    {{avss/s -10 10} {outp -7.6} {decp -6.8} {clka -9.2 9.2} {decn:2 6.8} {outn:4 7.6} {avss -10 10}}
    {0 u {{0 avss {.Mtail Mnandp_bottom Mnandp_top Mtail -Mtail -Mnandn_top -Mnandn_bottom .Mtail}}}
        {{avss/lo -10 10} {decp -6.8} {stackp} {tail/lo 0} {stackn} {decn 6.8} {avss/s -10 10}
         {outn 7.6} {xn -2.4} {tail/hi 0} {xp:2 2.4} {outp:4 -7.6} {avss/hi -10 10}}}
    {0 d {{0 avss {.Minp Mcrossn_n Minp -Minn -Mcrossn_p .Minn}}}
        {{avss/lo -10 10} {outp+3/lo -7.6} {inp+1/lo -8.4} {inn/lo 8.4} {outn/lo 7.6} {avss/s -10 10}
         {outn/hi 7.6} {inn/hi 8.4} {inp:1/hi -8.4} {outp:3/hi -7.6} {avss/hi -10 10}}}
    {0 u {{0 avss {.Mcrossn_p Mcrossn_p Minn -Minp -Mcrossn_n .Mcrossn_n}}}
        {{avss -10 10} {outp+4/lo -7.6} {xp+2/lo 2.4} {tail 0} {xn/lo -2.4} {outn/lo 7.6} {avdd/s -10.8 10.8}
         {xn/hi -2.4} {outn/hi 7.6} {outp:1/hi -7.6} {xp:3/hi 2.4} {avdd -10.8 10.8}}}
    {1.5 d {{0 avdd {.Mresetx_n Mresetx_n Mresetout_n Mcrossp_n -Mcrossp_p -Mresetout_p -Mresetx_p .Mresetx_p}}}
        {{avdd/lo -10.8 10.8} {outp+2/lo -7.6} {clka -9.2 9.2} {outn/lo 7.6} {avdd/s -10.8 10.8}
         {outn/hi 7.6} {decn 6.8} {decp:1 -6.8} {outp:3/hi -7.6} {avdd/hi -10.8 10.8}}}
    {0 u {{0 avdd {.Mnandp_a Mnandp_a Mnandp_b Mcrossp_p -Mcrossp_n -Mnandn_b -Mnandn_a .Mnandn_a}}}
        {{avdd -10.8 10.8} {decp+3 -6.8} {outp+1 -7.6} {outn 7.6} {decn 6.8}}}
}
set D {
    {{decn 6.8}}
    {0 u {{0 dvss {Mshiftn}}} {{dvss -2} {q 0} {dvdd 2}}}
    {1.5 d {{0 dvdd {Mshiftp -Mshiftp}}} {{decn 6.8}}}
}
start remtap_latch
set ltop [snap [expr {[column remtap_latch $L 1.7] + 1.2}]]
set lleft [snap [expr {[lindex $extent 0] - 1.2}]]
set lright [snap [expr {[lindex $extent 1] + 1.2}]]
ring [expr {$lleft + 0.25}] 0.25 [expr {$lright - 0.25}] 0.25 [expr {$lright - 0.25}] [expr {$ltop - 0.25}] \
    [expr {$lleft + 0.25}] [expr {$ltop - 0.25}]
foreach x {-10 10} {
    tie avss $x 0.25
}
set extent {1e9 -1e9}
set dbase [expr {$ltop + 2.0}]
set dtop [snap [expr {[column remtap_latch $D [expr {$dbase + 1.7}]] + 1.2}]]
set dleft [snap [expr {[lindex $extent 0] - 1.2}]]
set dright [snap [expr {[lindex $extent 1] + 1.2}]]
ring [expr {$dleft + 0.25}] [expr {$dbase + 0.25}] [expr {$dright - 0.25}] [expr {$dbase + 0.25}] \
    [expr {$dright - 0.25}] [expr {$dtop - 0.25}] [expr {$dleft + 0.25}] [expr {$dtop - 0.25}]
rect digisub [expr {$dleft - 0.5}] [expr {$dbase - 0.5}] [expr {$dright + 0.5}] [expr {$dtop + 0.5}]
tie dvss -2 [expr {$dtop - 0.25}]
check_fingers {Mtail Minp Minn Mcrossn_n Mcrossn_p Mcrossp_n Mcrossp_p Mresetout_n Mresetout_p
    Mresetx_n Mresetx_p Mnandp_a Mnandp_b Mnandp_top Mnandp_bottom Mnandn_a Mnandn_b
    Mnandn_top Mnandn_bottom Mshiftp Mshiftn}
# The latch stands over column B, its ring 0.6 um above the preamp's, and
# its inputs continue the outputs' trunks straight up.
set xl $xb
set yl [snap [expr {$pstep + 0.6}]]
set yclk [tcl::mathfunc::max {*}$trunk(clka,-9.2)]
ports [list avdd 10.8 [tcl::mathfunc::max {*}$trunk(avdd,10.8)] m4 avss -10 0.3 m4 \
    dvdd 2 [expr {$dtop - 0.3}] m4 dvss -2 [expr {$dtop - 0.3}] m4 clka -9.2 $yclk m4 \
    inp -8.4 0.25 m4 inn 8.4 0.25 m4 q 0 [expr {$dtop - 0.3}] m4]
pair outp,-7.6 outn,7.6
pair xn,-2.4 xp,2.4
pair inp,-8.4 inn,8.4
trunks remtap_latch

# unit
load remtap_comparator
box values 0 0 0 0
getcell remtap_preamp child 0 0 parent 0 0
identify xpreamp
getcell remtap_latch child 0 0 parent $xl $yl
identify xlatch
set utop [expr {max($ptop, $yl + $dtop)}]
foreach x {-8.4 8.4} net {outp outn} {
    rect m4 [expr {$xl + $x - 0.15}] [expr {$pstep - 0.4}] [expr {$xl + $x + 0.15}] [expr {$yl + 0.4}]
}
# the two rings joined on metal1
foreach x {-6 0 6} {
    rect m1 [expr {$xl + $x - 0.25}] [expr {$pstep - 0.5}] [expr {$xl + $x + 0.25}] [expr {$yl + 0.5}]
}
# the clock comes in on metal5 from the top edge through one via
rect m5 [expr {$xl - 9.35}] [expr {$yl + $yclk - 0.15}] [expr {$xl - 9.05}] $utop
rect via4 [expr {$xl - 9.3}] [expr {$yl + $yclk - 0.1}] [expr {$xl - 9.1}] [expr {$yl + $yclk + 0.1}]
# avdd of the two cells joined on metal5 at the latch's lowest avdd track
set px [expr {$xb + 16.4}]
set lx [expr {$xl + 10.8}]
set trunk(avdd,$px) $span(remtap_preamp,avdd,$px)
set y [expr {$yl + [lindex $span(remtap_latch,avdd,10.8) 0]}]
set trunk(avdd,$lx) [list $y $y]
link avdd $y $px $lx
trunks remtap_comparator
set number 1
foreach {port layer x y} [list avdd m4 20.4 [expr {$ptop - 0.3}] avss m4 -19.6 0.3 \
        dvdd m4 [expr {$xl + 2}] [expr {$yl + $dtop - 0.3}] dvss m4 [expr {$xl - 2}] [expr {$yl + $dtop - 0.3}] \
        vin m3 -23 $vin tap m3 -23 $vtap clka m5 [expr {$xl - 9.2}] [expr {$utop - 0.3}] \
        vbn m4 -18.8 0.3 vbnc m4 -18 0.3 vbp m4 18.8 [expr {$ptop - 0.3}] vbpc m4 18 [expr {$ptop - 0.3}] \
        vbnf m4 [expr {$xb - 14.8}] 0.3 vbnfc m4 [expr {$xb - 14}] 0.3 vbpf m4 [expr {$xb + 14.8}] 0.3 \
        q m4 $xl [expr {$yl + $dtop - 0.3}]] {
    lassign [expr {$layer eq "m3" ? {0.3 0.15} : {0.15 0.3}}] dx dy
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $port c $layer
    select area label
    port make $number
    incr number
}

# one GDS holds every cell: a second gds write in one session leaves the
# pSD off the rppd
writeall force
gds write remtap_comparator.gds
quit -noprompt
