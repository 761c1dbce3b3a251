# device sizes as in the schematic: width and length in um, then fingers
# (series segments for a resistor)
set sizes {
    MN1              6     0.8    2
    MN2              6     0.8    2
    MN1C            12     0.5    5
    MN1S             5     2      5
    MN3              6     0.8    2
    MN4              6     0.8    2
    MN3C            12     0.5    5
    MN3S             5     2      5
    MN5             10     0.8    2
    MN6             10     0.8    2
    MN5C            14.4   0.5    6
    MN5S             6     2      6
    MP1S            12     2      5
    MP1C            27.5   0.5    5
    MP1             12     0.4    2
    MP2             12     0.4    2
    MP3S            12     2      5
    MP3C            27.5   0.5    5
    MP3             12     0.4    2
    MP4             12     0.4    2
    MP5S            14.4   2      6
    MP5C            33     0.5    6
    MP5             15     0.4    2
    MP6             15     0.4    2
    MNFP            15     2     15
    MNFN            15     2     15
    MNCP            12     0.5    5
    MNCN            12     0.5    5
    MPRP             6     0.4    2
    MPMP             6.4   0.4    2
    MPRN             6     0.4    2
    MPMN             6.4   0.4    2
    MPOP             4     0.4    1
    MPON             4     0.4    1
    MNCM             1.8   2      1
    RLP              0.5  52      4
    RLN              0.5  52      4
    RDP              0.5  38.46   3
    RDN              0.5  38.46   3
    Mtail            4     0.45   2
    Minp             3     0.5    2
    Minn             3     0.5    2
    Mcrossn_n        2     0.45   1
    Mcrossn_p        2     0.45   1
    Mcrossp_n        2     0.4    1
    Mcrossp_p        2     0.4    1
    Mresetout_n      1     0.4    1
    Mresetout_p      1     0.4    1
    Mresetx_n        1     0.4    1
    Mresetx_p        1     0.4    1
    Mnandp_a         2     0.4    1
    Mnandp_b         2     0.4    1
    Mnandp_top       3     0.45   1
    Mnandp_bottom    3     0.45   1
    Mnandn_a         2     0.4    1
    Mnandn_b         2     0.4    1
    Mnandn_top       3     0.45   1
    Mnandn_bottom    3     0.45   1
    Mshiftp          4     0.4    2
    Mshiftn          1     0.45   1
}

# kind (n, p or r) and nets: drain, gate, source (a resistor's two ends)
set devices {
    MN1             n  drain_n   inp       tail_n1
    MN2             n  drain_p   inn       tail_n1
    MN1C            n  tail_n1   vbnc      mid_n1
    MN1S            n  mid_n1    vbn       avss
    MN3             n  drain_n   inp       tail_n3
    MN4             n  drain_p   inn       tail_n3
    MN3C            n  tail_n3   vbnc      mid_n3
    MN3S            n  mid_n3    vbn       avss
    MN5             n  tail_p3   inp       tail_n5
    MN6             n  tail_p3   inn       tail_n5
    MN5C            n  tail_n5   vbnc      mid_n5
    MN5S            n  mid_n5    vbn       avss
    MP1S            p  mid_p1    vbp       avdd
    MP1C            p  tail_p1   vbpc      mid_p1
    MP1             p  low_p     inp       tail_p1
    MP2             p  low_n     inn       tail_p1
    MP3S            p  mid_p3    vbp       avdd
    MP3C            p  tail_p3   vbpc      mid_p3
    MP3             p  low_p     inp       tail_p3
    MP4             p  low_n     inn       tail_p3
    MP5S            p  mid_p5    vbp       avdd
    MP5C            p  tail_p5   vbpc      mid_p5
    MP5             p  tail_n3   inp       tail_p5
    MP6             p  tail_n3   inn       tail_p5
    MNFP            n  low_p     vbn       avss
    MNFN            n  low_n     vbn       avss
    MNCP            n  return_p  vbnc      low_p
    MNCN            n  return_n  vbnc      low_n
    MPRP            p  return_p  return_p  avdd
    MPMP            p  fold_p    return_p  avdd
    MPRN            p  return_n  return_n  avdd
    MPMN            p  fold_n    return_n  avdd
    MPOP            p  outp      vbpc      fold_p
    MPON            p  outn      vbpc      fold_n
    MNCM            n  load_cm   load_cm   avss
    RLP             r  outp      -         load_cm
    RLN             r  outn      -         load_cm
    RDP             r  fold_p    -         drain_p
    RDN             r  fold_n    -         drain_n
    Mtail           n  tail      clka      avss
    Minp            n  xn        inp       tail
    Minn            n  xp        inn       tail
    Mcrossn_n       n  outn      outp      xn
    Mcrossn_p       n  outp      outn      xp
    Mcrossp_n       p  outn      outp      avdd
    Mcrossp_p       p  outp      outn      avdd
    Mresetout_n     p  outn      clka      avdd
    Mresetout_p     p  outp      clka      avdd
    Mresetx_n       p  xn        clka      avdd
    Mresetx_p       p  xp        clka      avdd
    Mnandp_a        p  decp      outn      avdd
    Mnandp_b        p  decp      decn      avdd
    Mnandp_top      n  decp      decn      stackp
    Mnandp_bottom   n  stackp    outn      avss
    Mnandn_a        p  decn      outp      avdd
    Mnandn_b        p  decn      decp      avdd
    Mnandn_top      n  decn      decp      stackn
    Mnandn_bottom   n  stackn    outp      avss
    Mshiftp         p  q         decn      dvdd
    Mshiftn         n  q         decn      dvss
}

# the two halves of each differential path, and the tail sources of the
# first and third pairs, which are drawn as mirror images
set partners {
    MN1 MN2  MN3 MN4  MN5 MN6  MP1 MP2  MP3 MP4  MP5 MP6  MNFP MNFN  MNCP MNCN
    MPRP MPRN  MPMP MPMN  MPOP MPON  RLP RLN  RDP RDN  Minp Minn  Mcrossn_n Mcrossn_p
    MN1S MN3S  MN1C MN3C  MP1S MP3S  MP1C MP3C
    Mcrossp_n Mcrossp_p  Mresetout_n Mresetout_p  Mresetx_n Mresetx_p
    Mnandp_a Mnandn_a  Mnandp_b Mnandn_b  Mnandp_top Mnandn_top
    Mnandp_bottom Mnandn_bottom
}

# Rows run from the bottom up. Each row is a list of segments (kind, the net
# of its taps, well and dummies, then its slots); kind d is an NMOS segment on
# its own substrate marker. A row has its source and drain tracks above it
# and its gate tracks below it. In a row with a | the right half is the
# mirror of the left with every device replaced by its partner (slots after
# the | sit in the middle), so the two halves of a differential path see the
# same wiring; a pair split over two such rows with the halves swapped is
# cross-coupled.
set preamp_rows {
    {{p avdd {tap dummy [run MP1S] [half MP5S 0] | tap}}}
    {{p avdd {tap dummy [run MP1C] [half MP5C 0] |}}}
    {{n avss {tap dummy [run MN1S] |}}}
    {{n avss {tap dummy [half MN5S 0] |}}}
    {{n avss {tap dummy [run MN1C] [half MN5C 0] |}}}
    {{p avdd {tap dummy [half MP5 0] -MP1 MP3 |}}}
    {{p avdd {tap dummy [half MP6 1] -MP2 MP4 |}}}
    {{n avss {tap dummy [half MNFP 0 -] [half MNCP 0 -] [half MN5 0] -MN1 MN3 | tap MNCM tap}}}
    {{n avss {tap dummy [half MNFP 1 -] [half MNCP 1 -] [half MN6 1] -MN2 MN4 | tap}}}
    {{p avdd {tap dummy MPRP -MPMP MPMP -MPRP MPOP |}}}
    {{r {} {[chain RDP down] [chain RLP down] |}}}
}
# resistor chains with both ends in the channel below them
set resistor_ends {RLP below RLN below RDP below RDN below}

# nets kept apart from their neighbours on metal3
set light_nets {
    remtap_preamp {low_p low_n return_p return_n fold_p fold_n drain_p drain_n outp outn}
    remtap_latch {}
}

set latch_rows {
    {{n avss {tap dummy Mtail |}}}
    {{n avss {tap dummy Minp |}}}
    {{n avss {tap dummy Minn |}}}
    {{n avss {tap dummy Mnandp_bottom Mnandp_top Mcrossn_n |}}}
    {{p avdd {tap dummy Mnandp_a Mnandp_b Mresetx_n Mresetout_n Mcrossp_n |}}}
    {{d dvss {tap Mshiftn tap}}}
    {{p dvdd {tap Mshiftp |}}}
}

# vertical trunks on metal4: net and its x positions, the first one labelled
# for a port. A net whose halves lie on both sides has a trunk on each side,
# joined by a metal5 strap; the partner's trunks are the mirror image.
# Trunks that do not overlap in height may share a position.
set preamp_trunks {
    outp -0.8  outn 0.8  low_n {4.0 -1.6}  low_p {-4.0 1.6}
    drain_p {-2.4 3.2}  drain_n {2.4 -3.2}  fold_p -5.6  fold_n 5.6
    return_p -6.4  return_n 6.4
    inp {-8.0 8.8}  inn {8.0 -8.8}  tail_n1 {-9.6 9.6}  tail_n3 {-10.4 10.4}
    tail_n5 {-11.2 11.2}  tail_p1 {-12.0 12.0}  tail_p3 {-12.8 12.8}  tail_p5 {-13.6 13.6}
    vbn {-14.4 14.4}  vbnc {-15.2 15.2}  vbpc {-16.0 16.0}  load_cm {-16.8 16.8}
    vbp {-17.6 17.6}  mid_n1 -18.4  mid_n3 18.4  mid_p1 -18.4  mid_p3 18.4
    avdd {-19.2 19.2}  avss {-20.0 20.0}  mid_n5 {-20.8 20.8}  mid_p5 {-20.8 20.8}
}
set latch_trunks {
    inp {-0.8 4.0}  inn {0.8 -4.0}  xn {-1.6 4.8}  xp {1.6 -4.8}
    outp {-2.4 5.6}  outn {2.4 -5.6}  decp {-3.2 6.4}  decn {3.2 -6.4}
    stackp -7.2  stackn 7.2  tail {-8.0 8.0}  clka {8.8 -8.8}
    q 9.6  dvss -10.4  dvdd 10.4  avdd {-19.2 19.2}  avss {-20.0 20.0}
}

# ports in the order of the schematic; each trunk runs to the edge where it
# is labelled (both: to either edge, labelled at the bottom)
set preamp_ports {
    avdd both  avss both  inp bottom  inn bottom  outp top  outn top
    vbn bottom  vbnc bottom  vbp bottom  vbpc bottom
}
set latch_ports {
    avdd both  avss both  dvdd top  dvss top  clka entry  inp bottom
    inn bottom  q top
}

set track_pitch 0.6
set row_clearance 0.45
set channel_margin 0.45
set ring_margin 1.2

foreach {name w l count} $sizes {
    set width($name) $w
    set length($name) $l
    set fingers($name) $count
}
foreach {name kind drain gate source} $devices {
    set type($name) $kind
    set nets($name) [list $drain $gate $source]
}

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

foreach {a b} $partners {
    set partner($a) $b
    set partner($b) $a
}

# slot patterns
proc run {device} {
    return [lrepeat $::fingers($device) $device]
}

# One of the two rows of a cross-coupled pair: the larger half first. With
# alternate + or -, neighbouring fingers face each other with like terminals,
# the first one as drawn or flipped.
proc half {device phase {alternate {}}} {
    set count [expr {($::fingers($device) + ($phase ? 0 : 1)) / 2}]
    if {$alternate eq {}} {
        return [lrepeat $count $device]
    }
    set result {}
    set flip [expr {$alternate eq "-"}]
    for {set i 0} {$i < $count} {incr i} {
        lappend result [expr {$flip ? "-$device" : $device}]
        set flip [expr {!$flip}]
    }
    return $result
}

# ABBA order over count fingers of each: a palindrome for even counts, the
# mirrored complement for odd ones; the second half is flipped
proc pair {a b {count {}}} {
    if {$count eq {}} {
        set count $::fingers($a)
    }
    set half {}
    for {set i 0} {$i < $count} {incr i} {
        lappend half [expr {($i % 4 == 0 || $i % 4 == 3) ? $a : $b}]
    }
    set second {}
    foreach device [lreverse $half] {
        if {$count % 2} {
            set device [expr {$device eq $a ? $b : $a}]
        }
        lappend second -$device
    }
    return [concat $half $second]
}

proc chain {resistor direction} {
    set slots {}
    for {set i 0} {$i < $::fingers($resistor)} {incr i} {
        lappend slots $resistor:$i
    }
    return [expr {$direction eq "down" ? [lreverse $slots] : $slots}]
}

# mirror image of a list of slots: reversed, partners swapped, flips toggled
proc mirror {tokens} {
    set result {}
    foreach token [lreverse $tokens] {
        if {$token in {tap dummy}} {
            lappend result $token
            continue
        }
        set flip [string match -* $token]
        set token [string trimleft $token -]
        lassign [split $token :] device segment
        if {[info exists ::partner($device)]} {
            set device $::partner($device)
        }
        set token [expr {$segment eq {} ? $device : "$device:$segment"}]
        lappend result [expr {$flip || $segment ne {} ? $token : "-$token"}]
    }
    return $result
}

# A row's segments with its right half filled in from the mirror mark.
proc expand_row {row} {
    set left {}
    set segments {}
    foreach segment $row {
        lassign $segment kind segnet tokens
        set tokens [subst $tokens]
        set mark [lsearch -exact $tokens |]
        if {$mark < 0} {
            lappend left [list $kind $segnet $tokens]
            continue
        }
        set half [lrange $tokens 0 [expr {$mark - 1}]]
        set centre [lrange $tokens [expr {$mark + 1}] end]
        set segments $left
        lappend segments [list $kind $segnet [concat $half $centre [mirror $half]]]
        foreach side [lreverse $left] {
            lassign $side kind segnet tokens
            lappend segments [list $kind $segnet [mirror $tokens]]
        }
        return $segments
    }
    return $left
}

# device generation
proc generator {kind} {
    return [dict get {n sg13g2::sg13_hv_nmos p sg13g2::sg13_hv_pmos
        d sg13g2::sg13_hv_nmos r sg13g2::rppd} $kind]
}

proc parameters {kind w l} {
    if {$kind eq "r"} {
        return [dict merge [sg13g2::rppd_defaults] [list w $w l $l bar 0 guard 0]]
    }
    set defaults [expr {$kind eq "p" ? [sg13g2::sg13_hv_pmos_defaults] \
        : [sg13g2::sg13_hv_nmos_defaults]}]
    # Source and drain vias sit at the top end only, where the stubs leave:
    # metal2 over the whole stripe would double the coupling across each gate.
    return [dict merge $defaults [list w $w l $l nf 1 topc 0 botc 1 guard 0 viasrc -1 viadrn -1]]
}

# Measure a device once: its box and terminals relative to its origin.
proc probe {kind w l} {
    set key [list $kind $w $l]
    if {[info exists ::probes($key)]} {
        return $::probes($key)
    }
    box values -900 -900 -900 -900
    magic::gencell [generator $kind] probe {*}[parameters $kind $w $l]
    set def [instance list celldef probe]
    select cell probe
    delete
    getcell $def child 0 0 parent -900 -900
    identify probe
    select cell probe
    lassign [box values] x1 y1 x2 y2
    set result [dict create box [list [expr {$x1 + 900}] [expr {$y1 + 900}] \
        [expr {$x2 + 900}] [expr {$y2 + 900}]]]
    set terminals [expr {$kind eq "r" ? {top R1 bottom R2} : {left D right S gate G}}]
    foreach {side label} $terminals {
        goto probe/$label
        lassign [box values] x y
        dict set result $side [list [snap [expr {$x + 900}]] [snap [expr {$y + 900}]]]
    }
    select cell probe
    delete
    set ::probes($key) $result
    return $result
}

proc place {kind name w l x y} {
    lassign [dict get [probe $kind $w $l] box] x1 y1
    box values [snap [expr {$x + $x1}]] [snap [expr {$y + $y1}]] \
        [snap [expr {$x + $x1}]] [snap [expr {$y + $y1}]]
    magic::gencell [generator $kind] $name {*}[parameters $kind $w $l]
}

proc tap {kind x y1 y2} {
    if {$kind eq "p"} {
        set diffusion hvnsd
        set contact hvnsc
    } else {
        set diffusion hvpsd
        set contact hvpsc
    }
    rect $diffusion [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    rect m1 [expr {$x - 0.15}] [expr {$y1 + 0.02}] [expr {$x + 0.15}] [expr {$y2 - 0.02}]
    rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
    rect m2 [expr {$x - 0.1}] [expr {$y1 + 0.15}] [expr {$x + 0.1}] [expr {$y2 - 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.2}] [expr {$x + 0.1}] [expr {$y2 - 0.2}]
}

# The ring is 0.5 um wide so that its thick-oxide marker keeps TGO.f.
proc ring {x1 y1 x2 y2} {
    foreach side [list [list $x1 $y1 $x2 [expr {$y1 + 0.5}]] \
            [list $x1 [expr {$y2 - 0.5}] $x2 $y2] \
            [list $x1 $y1 [expr {$x1 + 0.5}] $y2] \
            [list [expr {$x2 - 0.5}] $y1 $x2 $y2]] {
        lassign $side a b c d
        rect hvpsd $a $b $c $d
        rect m1 $a $b $c $d
        rect hvpsc [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
    }
}

# via stack from the ring's metal1 to a trunk's metal4
proc ring_tie {x y} {
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    foreach via {via1 via2 via3} {
        rect $via [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# Expand a segment's tokens into slots: {what device flip w l}.
proc slots_of {kind tokens} {
    set slots {}
    foreach token $tokens {
        set flip [string match -* $token]
        set token [string trimleft $token -]
        if {$token in {tap dummy}} {
            lappend slots [list $token {} 0 {} {}]
        } elseif {[string match *:* $token]} {
            lassign [split $token :] device segment
            set l [expr {$::length($device) / $::fingers($device)}]
            lappend slots [list resistor $token 0 $::width($device) $l]
        } else {
            if {$::type($token) ne [string map {d n} $kind]} {
                error "$token is no device of kind $kind"
            }
            set w [expr {$::width($token) / double($::fingers($token))}]
            lappend slots [list mos $token $flip $w $::length($token)]
        }
    }
    # a dummy takes the size of the nearest device inward
    set count [llength $slots]
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $slots $i 0] ne "dummy"} continue
        set step [expr {$i < $count / 2 ? 1 : -1}]
        for {set j $i} {$j >= 0 && $j < $count} {incr j $step} {
            if {[lindex $slots $j 0] eq "mos"} break
        }
        lset slots $i 3 [lindex $slots $j 3]
        lset slots $i 4 [lindex $slots $j 4]
    }
    return $slots
}

# resistor segment k joins node k to node k+1, turning at alternate ends
proc resistor_nets {token} {
    lassign [split $token :] device k
    lassign $::nets($device) first - last
    set count $::fingers($device)
    set node [list $first]
    for {set i 1} {$i < $count} {incr i} {
        lappend node ${device}_$i
    }
    lappend node $last
    set a [lindex $node $k]
    set b [lindex $node [expr {$k + 1}]]
    set turn [expr {$k % 2}]
    if {[dict exists $::resistor_ends $device] && [dict get $::resistor_ends $device] eq "below"} {
        set turn [expr {!$turn}]
    }
    return [expr {$turn ? [list $b $a] : [list $a $b]}]
}

proc gap {a b} {
    if {"tap" in [list $a $b]} {
        return 0.6
    }
    if {"resistor" in [list $a $b]} {
        return 0.8
    }
    return 0.42
}

proc draw_cell {cell rows trunk_table port_table} {
    global track_pitch row_clearance channel_margin ring_margin
    load $cell
    set light [dict get $::light_nets $cell]
    array set trunks $trunk_table
    foreach {net side} $port_table {
        lappend portnets $net
    }

    # horizontal placement, terminals and extents of every row
    set index 0
    set layouts {}
    foreach row $rows {
        set placed {}
        set cursor 0
        set previous {}
        set segments($index) {}
        foreach segment [expand_row $row] {
            lassign $segment kind segnet tokens
            set slots [slots_of $kind $tokens]
            if {$placed ne {}} {
                set cursor [expr {$cursor + 3.0}]
                set previous {}
            }
            set start $cursor
            foreach slot $slots {
                lassign $slot what device flip w l
                set probekind [expr {$what eq "resistor" ? "r" : $kind}]
                if {$what eq "tap"} {
                    set half 0.15
                } else {
                    set shape [probe $probekind $w $l]
                    if {$what eq "resistor"} {
                        set half [expr {-[lindex [dict get $shape box] 0]}]
                    } else {
                        set half [expr {abs([lindex [dict get $shape left] 0]) + 0.15}]
                    }
                }
                if {$previous ne {}} {
                    set cursor [expr {$cursor + [gap $previous $what]}]
                }
                set x [expr {$cursor + $half}]
                set cursor [expr {$x + $half}]
                set previous $what
                lappend placed [list $kind $segnet $slot $x]
            }
            lappend segments($index) [list $kind $segnet $start $cursor]
        }
        set shift [snap [expr {-$cursor / 2.0}]]

        # diffusion extent of the row, for taps and wells
        set low 1e9
        set high -1e9
        set top -1e9
        set bottom 1e9
        foreach item $placed {
            lassign $item kind segnet slot x
            lassign $slot what device flip w l
            if {$what eq "tap"} continue
            set shape [probe [expr {$what eq "resistor" ? "r" : $kind}] $w $l]
            lassign [dict get $shape box] x1 y1 x2 y2
            set top [expr {max($top, $y2)}]
            set bottom [expr {min($bottom, $y1)}]
            if {$what ne "resistor"} {
                set centre [lindex [dict get $shape left] 1]
                set low [expr {min($low, $centre - $w / 2.0)}]
                set high [expr {max($high, $centre + $w / 2.0)}]
            }
        }
        foreach segment $segments($index) {
            if {[lindex $segment 0] eq "p"} {
                set top [expr {max($top, $high + 0.62)}]
                set bottom [expr {min($bottom, $low - 0.62)}]
            }
        }

        set terminals {}
        set devices {}
        foreach item $placed {
            lassign $item kind segnet slot x
            lassign $slot what device flip w l
            set x [expr {$x + $shift}]
            switch $what {
                tap {
                    lappend terminals above $segnet $x [expr {($low + $high) / 2.0}]
                }
                resistor {
                    set shape [probe r $w $l]
                    lassign [resistor_nets $device] upper lower
                    lappend terminals above $upper [expr {$x + [lindex [dict get $shape top] 0]}] \
                        [lindex [dict get $shape top] 1]
                    lappend terminals below $lower [expr {$x + [lindex [dict get $shape bottom] 0]}] \
                        [lindex [dict get $shape bottom] 1]
                }
                default {
                    set shape [probe $kind $w $l]
                    if {$what eq "dummy"} {
                        lassign [list $segnet $segnet $segnet] drain gate source
                    } else {
                        lassign $::nets($device) drain gate source
                    }
                    lassign [expr {$flip ? [list $source $drain] : [list $drain $source]}] leftnet rightnet
                    foreach {side net} [list left $leftnet right $rightnet] {
                        lassign [dict get $shape $side] dx dy
                        lappend terminals above $net [expr {$x + $dx}] [expr {$dy + $w / 2.0 - 0.45}]
                    }
                    lassign [dict get $shape gate] dx dy
                    lappend terminals below $gate [expr {$x + $dx}] $dy
                }
            }
            lappend devices [list $kind $what $device $w $l $x]
        }
        set wells {}
        foreach segment $segments($index) {
            lassign $segment kind segnet start end
            lappend wells [list $kind $segnet [expr {$start + $shift}] [expr {$end + $shift}]]
        }
        lappend layouts [dict create terminals $terminals devices $devices \
            top $top bottom $bottom low $low high $high wells $wells \
            mirrored [expr {[string first | $row] >= 0}]]
        incr index
    }

    # Tracks: each net of a channel gets a stretch of one track that reaches
    # its trunks on its own side (all of them if it spans both sides), and
    # stretches that do not overlap share a track. In a mirrored row a net
    # whose mirror image is another net is cut at the middle, and each piece
    # on the right takes the track of its mirror image on the left.
    set index 0
    foreach layout $layouts {
        foreach channel {above below} {
            set terms {}
            foreach {side net x y} [dict get $layout terminals] {
                if {$side eq $channel} {
                    lappend terms $net $x
                }
            }
            set image [dict create]
            set cut {}
            if {[dict get $layout mirrored]} {
                set images [dict create]
                foreach {net x} $terms {
                    foreach {other x2} $terms {
                        if {abs($x + $x2) < 0.01} {
                            dict lappend images $net $other
                        }
                    }
                }
                # a net whose terminals mirror onto more than one net counts
                # as its own image
                dict for {net others} $images {
                    set others [lsort -unique $others]
                    dict set image $net [expr {[llength $others] == 1 ? $others : $net}]
                }
                foreach {net x} $terms {
                    if {[dict get $image $net] ne $net && $x < 0} {
                        foreach {other x2} $terms {
                            if {$other eq $net && $x2 > 0 && $net ni $cut} {
                                lappend cut $net
                            }
                        }
                    }
                }
            }
            set cuts($index,$channel) $cut
            set spans [dict create]
            foreach {net x} $terms {
                dict lappend spans [piece $net $x $cut] $x
            }
            set order {}
            dict for {key xs} $spans {
                set net [lindex [split $key /] 0]
                set x1 [tcl::mathfunc::min {*}$xs]
                set x2 [tcl::mathfunc::max {*}$xs]
                set joined {}
                if {[info exists trunks($net)]} {
                    foreach x $trunks($net) {
                        if {($x1 < 0 && $x < 0) || ($x2 > 0 && $x > 0)} {
                            lappend joined $x
                        }
                    }
                    if {$joined eq {}} {
                        set joined $trunks($net)
                    }
                    set x1 [tcl::mathfunc::min $x1 {*}$joined]
                    set x2 [tcl::mathfunc::max $x2 {*}$joined]
                }
                if {$x2 - $x1 < 0.3} {
                    set x1 [expr {($x1 + $x2) / 2.0 - 0.15}]
                    set x2 [expr {$x1 + 0.3}]
                }
                lappend order [list $key $x1 $x2 $joined $net]
                lappend channels($net) $index,$channel
            }
            set used {}
            set assigned [dict create]
            set later {}
            set first {}
            set second {}
            foreach span [lsort -real -index 1 $order] {
                if {[lindex $span 4] in $light} {
                    lappend first $span
                } else {
                    lappend second $span
                }
            }
            foreach span [concat $first $second] {
                lassign $span key x1 x2 joined net
                if {[dict size $image] && $x1 > 0} {
                    lappend later $span
                    continue
                }
                dict set assigned $key [list [free_track used $x1 $x2 [expr {$net in $light}]] \
                    $x1 $x2 $joined $net]
            }
            set mirrored {}
            set rest {}
            foreach span $later {
                lassign $span key x1 x2 joined net
                set other [expr {[dict exists $image $net] ? [dict get $image $net] : $net}]
                set mirrorkey [expr {$net in $cut ? "$other/left" : $other}]
                if {[dict exists $assigned $mirrorkey]} {
                    lappend mirrored [list {*}$span $mirrorkey]
                } else {
                    lappend rest [list {*}$span {}]
                }
            }
            foreach span [concat $mirrored $rest] {
                lassign $span key x1 x2 joined net mirrorkey
                if {$mirrorkey ne {}} {
                    set track [lindex [dict get $assigned $mirrorkey] 0]
                    foreach stretch [lindex $used $track] {
                        lassign $stretch a b
                        if {$a < $x2 + 0.6 && $b > $x1 - 0.6} {
                            error "$cell: row $index $channel: $key finds the track of $mirrorkey taken"
                        }
                    }
                    occupy used $track $x1 $x2 [expr {$net in $light}]
                } else {
                    set track [free_track used $x1 $x2 [expr {$net in $light}]]
                }
                dict set assigned $key [list $track $x1 $x2 $joined $net]
            }
            set tracks($index,$channel) $assigned
            while {[llength $used] && [lsearch -index 2 [lindex $used end] wire] < 0} {
                set used [lrange $used 0 end-1]
            }
            set count($index,$channel) [llength $used]
        }
        incr index
    }
    foreach net [array names channels] {
        if {![info exists trunks($net)] && [llength [lsort -unique $channels($net)]] > 1} {
            error "$cell: net $net spans several channels and has no trunk"
        }
    }

    # vertical placement; each trunk collects the heights of its tracks
    set cursor [expr {0.5 + 0.5 + $ring_margin}]
    set index 0
    foreach layout $layouts {
        set below $count($index,below)
        set above $count($index,above)
        set origin [snap [expr {$cursor + $channel_margin + max($below - 1, 0) * $track_pitch \
            + $row_clearance - [dict get $layout bottom]}]]
        set rowy($index) $origin
        foreach side {below above} {
            dict for {key track} $tracks($index,$side) {
                lassign $track t x1 x2 joined net
                if {$side eq "below"} {
                    set y [expr {$origin + [dict get $layout bottom] - $row_clearance - $t * $track_pitch}]
                } else {
                    set y [expr {$origin + [dict get $layout top] + $row_clearance + $t * $track_pitch}]
                }
                set y [snap $y]
                dict set tracky($index,$side) $key $y
                foreach x $joined {
                    lappend trunky($net,$x) $y
                }
            }
        }
        set cursor [expr {$origin + [dict get $layout top] + $row_clearance \
            + max($above - 1, 0) * $track_pitch + $channel_margin}]
        incr index
    }
    set content_top $cursor

    # devices, taps, wells and substrate markers
    set index 0
    set left 1e9
    set right -1e9
    foreach layout $layouts {
        set origin $rowy($index)
        set low [expr {$origin + [dict get $layout low]}]
        set high [expr {$origin + [dict get $layout high]}]
        set number 0
        foreach item [dict get $layout devices] {
            lassign $item kind what device w l x
            switch $what {
                tap {
                    tap $kind $x $low $high
                }
                dummy {
                    place $kind dummy_${index}_$number $w $l $x $origin
                }
                resistor {
                    place r [string map {: _} $device] $w $l $x $origin
                }
                default {
                    if {![info exists drawn($device)]} {
                        set drawn($device) 0
                    }
                    place $kind ${device}_$drawn($device) $w $l $x $origin
                    incr drawn($device)
                }
            }
            incr number
        }
        foreach well [dict get $layout wells] {
            lassign $well kind segnet x1 x2
            set left [expr {min($left, $x1 - 0.62)}]
            set right [expr {max($right, $x2 + 0.62)}]
            if {$kind eq "p"} {
                rect nwell [expr {$x1 - 0.62}] [expr {$low - 0.62}] [expr {$x2 + 0.62}] [expr {$high + 0.62}]
            } elseif {$kind eq "d"} {
                rect digisub [expr {$x1 - 1.0}] [expr {$origin + [dict get $layout bottom] - 0.3}] \
                    [expr {$x2 + 1.0}] [expr {$origin + [dict get $layout top] + 0.3}]
            } elseif {$kind eq "r"} {
                set extblock [list [expr {$x1 - 0.3}] [expr {$origin + [dict get $layout bottom] - 0.3}] \
                    [expr {$x2 + 0.3}] [expr {$origin + [dict get $layout top] + 0.3}]]
            }
        }
        incr index
    }
    foreach {name value} [array get drawn] {
        if {$value != $::fingers($name)} {
            error "$cell: $name has $value fingers drawn, $::fingers($name) in the table"
        }
    }

    # stubs on metal2, tracks on metal3
    set index 0
    foreach layout $layouts {
        foreach {side net x y} [dict get $layout terminals] {
            set y [expr {$rowy($index) + $y}]
            set ty [dict get $tracky($index,$side) [piece $net $x $cuts($index,$side)]]
            if {$side eq "above"} {
                rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$ty + 0.15}]
            } else {
                rect m2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] $y
            }
            rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
        }
        foreach side {above below} {
            dict for {key track} $tracks($index,$side) {
                lassign $track t x1 x2
                set ty [dict get $tracky($index,$side) $key]
                rect m3 [expr {$x1 - 0.15}] [expr {$ty - 0.15}] [expr {$x2 + 0.15}] [expr {$ty + 0.15}]
                set left [expr {min($left, $x1 - 0.15)}]
                set right [expr {max($right, $x2 + 0.15)}]
            }
        }
        incr index
    }

    # metal5 straps join the trunks of a net that no track joins
    set straps {}
    foreach net [lsort [array names trunks]] {
        set groups {}
        foreach index [array names tracks] {
            foreach track [dict values $tracks($index)] {
                if {[lindex $track 4] eq $net} {
                    lappend groups [lindex $track 3]
                }
            }
        }
        set reached [lindex $groups 0]
        set grown 1
        while {$grown} {
            set grown 0
            foreach group $groups {
                if {[intersect $reached $group] ne {}} {
                    foreach x $group {
                        if {$x ni $reached} {
                            lappend reached $x
                            set grown 1
                        }
                    }
                }
            }
        }
        if {[llength $reached] == [llength $trunks($net)]} continue
        set x1 [tcl::mathfunc::min {*}$trunks($net)]
        set x2 [tcl::mathfunc::max {*}$trunks($net)]
        # the strap sits at the height that lengthens the trunks least
        set best {}
        foreach candidate [lsort -real [concat {*}[lmap x $trunks($net) {
                expr {[info exists trunky($net,$x)] ? $trunky($net,$x) : {}}}]]] {
            set growth 0
            foreach x $trunks($net) {
                if {![info exists trunky($net,$x)]} continue
                set low [tcl::mathfunc::min {*}$trunky($net,$x)]
                set high [tcl::mathfunc::max {*}$trunky($net,$x)]
                set growth [expr {$growth + max(0, $low - $candidate) + max(0, $candidate - $high)}]
            }
            if {$best eq {} || $growth < [lindex $best 1] - 1e-6} {
                set best [list $candidate $growth]
            }
        }
        set y [lindex $best 0]
        set free 0
        while {!$free} {
            set free 1
            foreach strap $straps {
                lassign $strap sy sx1 sx2
                if {abs($sy - $y) < 0.59 && $sx1 < $x2 + 0.6 && $sx2 > $x1 - 0.6} {
                    set free 0
                    set y [expr {$y + $track_pitch}]
                    break
                }
            }
        }
        lappend straps [list $y $x1 $x2]
        rect m5 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
        foreach x $trunks($net) {
            rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            lappend strapy($net,$x) $y
        }
    }

    # guard ring and trunks
    set ring_left [snap [expr {$left - $ring_margin - 0.5}]]
    set ring_right [snap [expr {$right + $ring_margin + 0.5}]]
    set ring_bottom 0.5
    set ring_top [snap [expr {$content_top + $ring_margin + 0.5}]]
    ring $ring_left $ring_bottom $ring_right $ring_top
    set edge_top [expr {$ring_top + 0.5}]
    set drawn_trunks {}
    foreach net [array names trunks] {
        set first 1
        foreach x $trunks($net) {
            set ys [expr {[info exists trunky($net,$x)] ? $trunky($net,$x) : {}}]
            set all [concat $ys [expr {[info exists strapy($net,$x)] ? $strapy($net,$x) : {}}]]
            if {$all eq {}} {
                error "$cell: trunk $net at $x reaches no track"
            }
            set y1 [expr {[tcl::mathfunc::min {*}$all] - 0.15}]
            set y2 [expr {max([tcl::mathfunc::max {*}$all] + 0.15, $y1 + 0.6)}]
            if {$first && $net in $portnets} {
                set side [dict get $port_table $net]
                if {$side in {bottom both}} {
                    set y1 0
                }
                if {$side in {top both}} {
                    set y2 $edge_top
                }
            }
            rect m4 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
            foreach other $drawn_trunks {
                lassign $other othernet ox oy1 oy2
                if {abs($ox - $x) < 0.59 && $oy1 < $y2 + 0.3 && $oy2 > $y1 - 0.3} {
                    error "$cell: trunks of $net and $othernet meet at $x"
                }
            }
            lappend drawn_trunks [list $net $x $y1 $y2]
            foreach y $ys {
                rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            }
            if {$net ni {avdd avss}} {
                set first 0
            }
        }
    }
    foreach x $trunks(avss) {
        ring_tie $x [expr {$ring_bottom + 0.25}]
        ring_tie $x [expr {$ring_top - 0.25}]
    }

    # port labels; an entry port comes in on metal5 through one via at the
    # top of its trunk
    set number 1
    foreach {net side} $port_table {
        set x [lindex $trunks($net) 0]
        set layer m4
        if {$side eq "entry"} {
            set y [tcl::mathfunc::max {*}$trunky($net,$x)]
            rect m5 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $edge_top
            rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
            set layer m5
        }
        set y [expr {$side in {bottom both} ? 0.3 : $edge_top - 0.3}]
        box values [snap $x] [snap $y] [snap $x] [snap $y]
        label $net c $layer
        select area label
        port make $number
        incr number
    }

    # Magic writes no EXTBlock over rppd, so it goes in as a mask hint, in
    # um and one box only. A saved .mag loses the hint: use the GDS.
    if {[info exists extblock]} {
        property MASKHINTS_EXTBLOCK [join [lmap value $extblock {snap $value}]]
    }
    set ::edge($cell) [list $ring_left $ring_right $edge_top]
}

# the key of a terminal's track: a net cut at the middle has two pieces
proc piece {net x cut} {
    if {$net ni $cut} {
        return $net
    }
    return [expr {$x < 0 ? "$net/left" : "$net/right"}]
}

# Lowest track with room for a stretch; used holds each track's stretches.
# A light net also keeps the tracks beside it free of wires over its length.
proc free_track {usedname x1 x2 {light 0}} {
    upvar $usedname used
    set track 0
    while 1 {
        set clear [expr {![crowded $used $track $x1 $x2 {wire guard}]}]
        if {$clear && $light} {
            foreach side {-1 1} {
                if {[crowded $used [expr {$track + $side}] $x1 $x2 wire]} {
                    set clear 0
                }
            }
        }
        if {$clear} {
            occupy used $track $x1 $x2 $light
            return $track
        }
        incr track
    }
}

proc crowded {used track x1 x2 kinds} {
    if {$track < 0 || $track >= [llength $used]} {
        return 0
    }
    foreach stretch [lindex $used $track] {
        lassign $stretch a b kind
        if {$kind in $kinds && $a < $x2 + 0.6 && $b > $x1 - 0.6} {
            return 1
        }
    }
    return 0
}

proc occupy {usedname track x1 x2 light} {
    upvar $usedname used
    while {[llength $used] <= $track + 1} {
        lappend used {}
    }
    lset used $track [concat [lindex $used $track] [list [list $x1 $x2 wire]]]
    if {$light} {
        foreach side {-1 1} {
            set other [expr {$track + $side}]
            if {$other >= 0} {
                lset used $other [concat [lindex $used $other] [list [list $x1 $x2 guard]]]
            }
        }
    }
}

proc intersect {a b} {
    return [lmap x $a {expr {$x in $b ? $x : [continue]}}]
}

drc off
file mkdir build/layout
cd build/layout
file delete {*}[glob -nocomplain *.mag *.gds]

draw_cell remtap_preamp $preamp_rows $preamp_trunks $preamp_ports
draw_cell remtap_latch $latch_rows $latch_trunks $latch_ports

# the unit: latch above the preamp, trunks joined across the gap
load remtap_comparator
set preamp_top [lindex $edge(remtap_preamp) 2]
set latch_bottom [snap [expr {$preamp_top + 2.0}]]
box values 0 0 0 0
getcell remtap_preamp child 0 0 parent 0 0
identify xpreamp
getcell remtap_latch child 0 0 parent 0 $latch_bottom
identify xlatch
set latch_top [expr {$latch_bottom + [lindex $edge(remtap_latch) 2]}]
foreach {lower upper} {outp inp outn inn avdd avdd avss avss} {
    set xs [dict get $preamp_trunks $lower]
    if {$lower ni {avdd avss}} {
        set xs [lrange $xs 0 0]
    }
    foreach x $xs y [lrange [dict get $latch_trunks $upper] 0 [llength $xs]-1] {
        if {$x != $y} {
            error "preamp $lower and latch $upper trunks do not line up"
        }
        rect m4 [expr {$x - 0.15}] [expr {$preamp_top - 0.3}] [expr {$x + 0.15}] [expr {$latch_bottom + 0.3}]
    }
}

# top ports, each on a piece of metal of this cell
set number 1
set middle [expr {($preamp_top + $latch_bottom) / 2.0}]
foreach {port net trunks y layer} [list \
        avdd avdd $preamp_trunks $middle m4 \
        avss avss $preamp_trunks $middle m4 \
        dvdd dvdd $latch_trunks [expr {$latch_top - 0.3}] m4 \
        dvss dvss $latch_trunks [expr {$latch_top - 0.3}] m4 \
        vin inp $preamp_trunks 0.3 m4 \
        tap inn $preamp_trunks 0.3 m4 \
        clka clka $latch_trunks [expr {$latch_top - 0.3}] m5 \
        vbn vbn $preamp_trunks 0.3 m4 \
        vbnc vbnc $preamp_trunks 0.3 m4 \
        vbp vbp $preamp_trunks 0.3 m4 \
        vbpc vbpc $preamp_trunks 0.3 m4 \
        q q $latch_trunks [expr {$latch_top - 0.3}] m4] {
    set x [lindex [dict get $trunks $net] 0]
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $port c $layer
    select area label
    port make $number
    incr number
}

# One GDS holds every cell: a second gds write in the same session leaves
# the pSD off the rppd.
writeall force
gds write remtap_comparator.gds
quit -noprompt
