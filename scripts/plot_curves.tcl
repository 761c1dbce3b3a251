# usage: tclsh scripts/plot_curves.tcl RUN_FOLDER OUTPUT_FOLDER

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure gm.tcl]
source [file join $root measure spectrum.tcl]

set corners {tt ss_cold ss_hot ff_cold}
set colours {#1f4e9c #2a9d8f #c0392b #8e44ad}

proc read_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trim $text] \n]
}

# axis ticks at 1, 2 or 5 times a power of ten
proc ticks {low high} {
    set span [expr {$high - $low}]
    set raw [expr {$span / 8.0}]
    set power [expr {10 ** floor(log10($raw))}]
    foreach factor {1 2 5 10} {
        set step [expr {$factor * $power}]
        if {$step >= $raw} {
            break
        }
    }
    set values {}
    for {set value [expr {ceil($low / $step - 1e-9) * $step}]} {$value <= $high + 1e-9 * $span} \
            {set value [expr {$value + $step}]} {
        lappend values [expr {abs($value) < 1e-12 * $span ? 0.0 : $value}]
    }
    return $values
}

proc label {value} {
    return [string trimright [string trimright [format %.3f $value] 0] .]
}

# series: list of {name colour points}, points a flat list x y x y ...
proc plot {path title xtitle ytitle xrange yrange series {style line}} {
    set width 640
    set height 400
    set left 70
    set right 20
    set top 40
    set bottom 50
    lassign $xrange xlow xhigh
    lassign $yrange ylow yhigh
    set plotw [expr {$width - $left - $right}]
    set ploth [expr {$height - $top - $bottom}]
    set x [list apply {{value low high left plotw} {
        expr {$left + ($value - $low) / ($high - $low) * $plotw}}}]
    set svg {}
    lappend svg "<svg xmlns='http://www.w3.org/2000/svg' width='$width' height='$height' font-family='sans-serif' font-size='12'>"
    lappend svg "<rect width='$width' height='$height' fill='white'/>"
    lappend svg "<text x='[expr {$width / 2}]' y='22' text-anchor='middle' font-size='14'>$title</text>"

    # grid and ticks
    foreach value [ticks $xlow $xhigh] {
        set px [expr {$left + ($value - $xlow) / ($xhigh - $xlow) * $plotw}]
        lappend svg "<line x1='$px' y1='$top' x2='$px' y2='[expr {$top + $ploth}]' stroke='#dddddd'/>"
        lappend svg "<text x='$px' y='[expr {$top + $ploth + 16}]' text-anchor='middle'>[label $value]</text>"
    }
    foreach value [ticks $ylow $yhigh] {
        set py [expr {$top + $ploth - ($value - $ylow) / ($yhigh - $ylow) * $ploth}]
        lappend svg "<line x1='$left' y1='$py' x2='[expr {$left + $plotw}]' y2='$py' stroke='#dddddd'/>"
        lappend svg "<text x='[expr {$left - 6}]' y='[expr {$py + 4}]' text-anchor='end'>[label $value]</text>"
    }
    lappend svg "<rect x='$left' y='$top' width='$plotw' height='$ploth' fill='none' stroke='black'/>"
    lappend svg "<text x='[expr {$left + $plotw / 2}]' y='[expr {$height - 10}]' text-anchor='middle'>$xtitle</text>"
    lappend svg "<text transform='translate(16 [expr {$top + $ploth / 2}]) rotate(-90)' text-anchor='middle'>$ytitle</text>"

    # curves, clipped to the frame
    lappend svg "<clipPath id='frame'><rect x='$left' y='$top' width='$plotw' height='$ploth'/></clipPath>"
    set row 0
    foreach item $series {
        lassign $item name colour points
        set coordinates {}
        foreach {vx vy} $points {
            set px [expr {$left + ($vx - $xlow) / ($xhigh - $xlow) * $plotw}]
            set py [expr {$top + $ploth - ($vy - $ylow) / ($yhigh - $ylow) * $ploth}]
            lappend coordinates [format %.2f,%.2f $px $py]
        }
        if {$style eq "line"} {
            lappend svg "<polyline clip-path='url(#frame)' fill='none' stroke='$colour' stroke-width='1.6' points='[join $coordinates " "]'/>"
        } else {
            set base [expr {$top + $ploth}]
            foreach pair $coordinates {
                lassign [split $pair ,] px py
                lappend svg "<line clip-path='url(#frame)' x1='$px' y1='$base' x2='$px' y2='$py' stroke='$colour' stroke-width='1.2'/>"
            }
        }
        if {$name ne ""} {
            set ly [expr {$top + 16 + 16 * $row}]
            set lx [expr {$left + $plotw - 110}]
            lappend svg "<line x1='$lx' y1='[expr {$ly - 4}]' x2='[expr {$lx + 20}]' y2='[expr {$ly - 4}]' stroke='$colour' stroke-width='2'/>"
            lappend svg "<text x='[expr {$lx + 26}]' y='$ly'>$name</text>"
            incr row
        }
    }
    lappend svg "</svg>"
    set channel [open $path w]
    puts $channel [join $svg \n]
    close $channel
}

proc convert {svg} {
    exec rsvg-convert -o [file rootname $svg].png $svg
    file delete $svg
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/plot_curves.tcl RUN_FOLDER OUTPUT_FOLDER"
    exit 2
}
lassign $argv run output
file mkdir $output
set spec [file join $run spec]

# gm over input common mode, each corner against its value at avdd/2
set halves {tt 1.65 ss_cold 1.5 ss_hot 1.5 ff_cold 1.8}
set series {}
foreach corner $corners colour $colours {
    set points [gm::read_sweep [file join $spec gm $corner gm_sweep.txt]]
    set half [dict get $halves $corner]
    set middle ""
    foreach point $points {
        lassign $point common gm
        if {$middle eq "" || abs($common - $half) < abs($middle_common - $half)} {
            set middle $gm
            set middle_common $common
        }
    }
    set curve {}
    foreach point $points {
        lassign $point common gm
        lappend curve $common [expr {100.0 * ($gm / $middle - 1.0)}]
    }
    lappend series [list $corner $colour $curve]
}
set svg [file join $output remtap_gm.svg]
plot $svg "Preamp gm against input common mode (extracted preamp)" \
    "input common mode (V)" "gm change from mid-rail (%)" {0.2 2.8} {-25 25} $series
convert $svg

# DNL of each corner's ramp from its transition levels
set series {}
set lsb 0.1625
foreach corner $corners colour $colours {
    set levels [read_lines [file join $spec ramp $corner transitions.txt]]
    if {[llength $levels] != 15 || "none" in $levels} {
        error "$corner: the ramp's transitions are incomplete"
    }
    set curve {}
    for {set code 1} {$code < 15} {incr code} {
        set width [expr {[lindex $levels $code] - [lindex $levels [expr {$code - 1}]]}]
        lappend curve $code [expr {$width / $lsb - 1.0}]
    }
    lappend series [list $corner $colour $curve]
}
set svg [file join $output remtap_dnl.svg]
plot $svg "DNL of the whole converter on the ramp (extracted unit)" \
    "code" "DNL (LSB)" {1 14} {-0.5 0.5} $series
convert $svg

# model spectrum of the first sample at ss_hot
set folder [lindex [lsort [glob -directory [file join $spec model] -type d ss_hot*]] 0]
set codes [spectrum::read_record [file join $folder codes.txt] 1024]
lassign [spectrum::transform $codes] re im
set power {}
for {set k 1} {$k <= 512} {incr k} {
    lappend power [expr {[lindex $re $k] ** 2 + [lindex $im $k] ** 2}]
}
set carrier [tcl::mathfunc::max {*}$power]
set curve {}
for {set k 1} {$k <= 512} {incr k} {
    set value [expr {max([lindex $power [expr {$k - 1}]], 1e-30)}]
    lappend curve [expr {50.0 * $k / 1024}] [expr {10.0 * log10($value / $carrier)}]
}
set svg [file join $output remtap_spectrum.svg]
plot $svg "Model output spectrum, -0.5 dBFS at 23.39 MHz, [file tail $folder]" \
    "frequency (MHz)" "power (dBc)" {0 25} {-80 0} [list [list "" #1f4e9c $curve]] bars
convert $svg
