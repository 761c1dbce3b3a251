# Merges the fingers that Magic extracts as separate MOS devices into one
# device with ng fingers, so that a drawn unit simulates about as fast as its
# schematic. Fingers merge where model, width, length, gate and bulk agree and
# drain and source are the same two nets in either order; a finger seen the
# other way round brings its source junction to the drain and back. A dummy
# whose four terminals are one net carries no current and is left out, since
# each MOS evaluation costs as much as a working device. Every other line, the
# wiring capacitors among them, is kept as it is.

namespace eval fingers {
    namespace export merge
}

proc fingers::parameters {words} {
    set values {}
    foreach word $words {
        if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value]} {
            error "unexpected parameter '$word'"
        }
        dict set values $key $value
    }
    return $values
}

# a number with an SI suffix as the kit's netlists write them
proc fingers::number {text} {
    if {![regexp {^([-+0-9.eE]+)([munpf]?)$} $text -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        error "'$text' is not a number"
    }
    set scale [dict get {"" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $suffix]
    return [expr {$mantissa * $scale}]
}

proc fingers::merge {text} {
    set output {}
    set groups {}
    set order {}
    set devices 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set model [lindex $words 5]
        if {![string match -nocase x* [lindex $words 0]] || $model ni {sg13_hv_nmos sg13_hv_pmos}} {
            lappend output $line
            continue
        }
        if {[llength $words] < 7} {
            error "short device line '$line'"
        }
        incr devices
        lassign $words name drain gate source bulk
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
            continue
        }
        set values [parameters [lrange $words 6 end]]
        foreach key {w l ad as pd ps} {
            if {![dict exists $values $key]} {
                error "device $name has no $key"
            }
        }
        set ad [dict get $values ad]
        set as [dict get $values as]
        set pd [dict get $values pd]
        set ps [dict get $values ps]
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain $as $ad $ps $pd] drain source ad as pd ps
        }
        set key [list $model [dict get $values w] [dict get $values l] $drain $gate $source $bulk]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0 \
                rest [dict remove $values w l ad as pd ps]]
            lappend order $key
            lappend output "@DEVICE [llength $order]"
        }
        set group [dict get $groups $key]
        dict incr group count
        dict set group ad [expr {[dict get $group ad] + [number $ad]}]
        dict set group as [expr {[dict get $group as] + [number $as]}]
        dict set group pd [expr {[dict get $group pd] + [number $pd]}]
        dict set group ps [expr {[dict get $group ps] + [number $ps]}]
        dict set groups $key $group
    }
    if {$devices == 0} {
        error "no MOS device found"
    }
    set lines {}
    foreach line $output {
        if {![regexp {^@DEVICE (\d+)$} $line -> index]} {
            lappend lines $line
            continue
        }
        set key [lindex $order [expr {$index - 1}]]
        lassign $key model width length drain gate source bulk
        set group [dict get $groups $key]
        set count [dict get $group count]
        set total [format %.6g [expr {[number $width] * $count * 1e6}]]
        set line "[dict get $group name] $drain $gate $source $bulk $model w=${total}u l=$length ng=$count"
        foreach name {ad as} {
            append line " $name=[format %.6g [expr {[dict get $group $name] * 1e12}]]p"
        }
        foreach name {pd ps} {
            append line " $name=[format %.6g [expr {[dict get $group $name] * 1e6}]]u"
        }
        dict for {name value} [dict get $group rest] {
            append line " $name=$value"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "merge_fingers.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh merge_fingers.tcl EXTRACTED OUTPUT"
        exit 2
    }
    lassign $argv input output
    set channel [open $input r]
    set text [read $channel]
    close $channel
    set merged [fingers::merge $text]
    set channel [open $output w]
    puts $channel $merged
    close $channel
}
