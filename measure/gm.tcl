namespace eval gm {
    namespace export read_sweep flatness read_table margins least_current window

    # Device groups of the headroom rule. A tail source counts only where its
    # own cascode is saturated, because a pair turns off near its rail by its
    # tail leaving saturation, the cascode first.
    variable groups {
        fold {mnfp mnfn mncp mncn}
        mirror {mprp mpmp mprn mpmn}
        cascode {mpop mpon}
        tail_source {mn1s mn3s mp1s mp3s}
    }
    variable cascode_of {
        mn1s mn1c mn3s mn3c mp1s mp1c mp3s mp3c
    }
}

# Reads the gm bench's wrdata file: common mode, gm, common mode, output
# common mode, one point a line.
proc gm::read_sweep {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set points {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[llength $line] != 4} {
            error "$path:$number: expected four columns, got '$line'"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path:$number: '$value' is not a number"
            }
        }
        lassign $line common gm again output
        if {$common != $again} {
            error "$path:$number: the two common-mode columns differ"
        }
        lappend points [list $common $gm $output]
    }
    if {[llength $points] < 3} {
        error "$path: fewer than three points"
    }
    return $points
}

# gm at the reference common mode by linear interpolation, then the largest
# relative deviation over the sweep and the output common-mode spread
proc gm::flatness {points reference} {
    set points [lsort -real -index 0 $points]
    set low [lindex $points 0 0]
    set high [lindex $points end 0]
    if {$reference < $low || $reference > $high} {
        error "reference $reference lies outside the sweep $low to $high"
    }
    set gm_reference {}
    for {set i 1} {$i < [llength $points]} {incr i} {
        lassign [lindex $points [expr {$i - 1}]] x0 y0
        lassign [lindex $points $i] x1 y1
        if {$reference >= $x0 && $reference <= $x1} {
            if {$x1 == $x0} {
                set gm_reference $y0
            } else {
                set gm_reference [expr {$y0 + ($y1 - $y0) * ($reference - $x0) / ($x1 - $x0)}]
            }
            break
        }
    }
    if {$gm_reference <= 0} {
        error "gm at the reference is $gm_reference, not positive"
    }
    set worst 0.0
    set worst_at $low
    set output_low Inf
    set output_high -Inf
    foreach point $points {
        lassign $point common value output
        set deviation [expr {100.0 * ($value / $gm_reference - 1.0)}]
        if {abs($deviation) > abs($worst)} {
            set worst $deviation
            set worst_at $common
        }
        set output_low [expr {min($output_low, $output)}]
        set output_high [expr {max($output_high, $output)}]
    }
    return [dict create gm_reference $gm_reference deviation_pct [expr {abs($worst)}] \
        signed_pct $worst worst_at $worst_at \
        output_spread [expr {$output_high - $output_low}]]
}

# Reads a wrdata file written with wr_vecnames and wr_singlescale: a header
# of column names, then one row of numbers a point. Returns a dict of column
# name to list of values.
proc gm::read_table {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set names [lindex $lines 0]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "$path: no header of column names"
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            error "$path:$number: expected [llength $names] columns, got '$line'"
        }
        foreach name $names value $line {
            if {![string is double -strict $value]} {
                error "$path:$number: '$value' is not a number"
            }
            dict lappend columns $name $value
        }
    }
    if {$number < 4} {
        error "$path: fewer than three points"
    }
    return $columns
}

proc gm::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name"
    }
    return [dict get $table $name]
}

# least Vds minus Vdsat of each group, with its device and common mode
proc gm::margins {table} {
    variable groups
    variable cascode_of
    set common [column $table v-sweep]
    set result [dict create]
    foreach {group devices} $groups {
        set least Inf
        set where {}
        foreach device $devices {
            set margin [column $table margin_$device]
            set counted {}
            if {[dict exists $cascode_of $device]} {
                foreach cascode [column $table margin_[dict get $cascode_of $device]] {
                    lappend counted [expr {$cascode >= 0}]
                }
            } else {
                set counted [lrepeat [llength $margin] 1]
            }
            foreach value $margin point $common use $counted {
                if {$use && $value < $least} {
                    set least $value
                    set where [list $device $point]
                }
            }
        }
        if {$where eq {}} {
            error "group $group has no counted point"
        }
        dict set result $group [list $least {*}$where]
    }
    return $result
}

# least of every current column over the full-drive tables, with its column
# and common mode
proc gm::least_current {tables prefix} {
    set least Inf
    set where {}
    foreach table $tables {
        set common [column $table v-sweep]
        set found 0
        foreach name [dict keys $table] {
            if {![string match $prefix* $name]} {
                continue
            }
            incr found
            foreach value [dict get $table $name] point $common {
                if {$value < $least} {
                    set least $value
                    set where [list $name $point]
                }
            }
        }
        if {$found == 0} {
            error "no column starting with $prefix"
        }
    }
    return [list $least {*}$where]
}

# common-mode window where the main pairs' tail sources and cascodes are
# saturated: lowest point of the NMOS window, highest of the PMOS window
proc gm::window {table} {
    set common [column $table v-sweep]
    set n_low {}
    set p_high {}
    foreach point $common source [column $table margin_mn1s] cascode [column $table margin_mn1c] {
        if {$n_low eq {} && min($source, $cascode) >= 0} {
            set n_low $point
        }
    }
    foreach point $common source [column $table margin_mp1s] cascode [column $table margin_mp1c] {
        if {min($source, $cascode) >= 0} {
            set p_high $point
        }
    }
    if {$n_low eq {} || $p_high eq {}} {
        error "a main pair's tail is never saturated"
    }
    return [expr {$p_high - $n_low}]
}

if {[info exists argv0] && [file tail $argv0] eq "gm.tcl"} {
    # as a bench post, the run folder and supply come from the environment
    if {[llength $argv] == 2} {
        lassign $argv path avdd
    } elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)] && [info exists env(SIGNOFF_VDD)]} {
        set path [file join $env(SIGNOFF_DIR) gm_sweep.txt]
        set avdd $env(SIGNOFF_VDD)
    } else {
        puts stderr "usage: tclsh gm.tcl SWEEP AVDD"
        exit 2
    }
    set result [gm::flatness [gm::read_sweep $path] [expr {$avdd / 2.0}]]
    puts "gm_mid_us = [format %.3f [expr {1e6 * [dict get $result gm_reference]}]]"
    puts "gm_dev_pct = [format %.3f [dict get $result deviation_pct]]"
    puts "gm_worst_cm_v = [format %.3f [dict get $result worst_at]]"
    puts "vocm_spread_mv = [format %.2f [expr {1e3 * [dict get $result output_spread]}]]"

    # headroom of each device group and currents at full drive
    set folder [file dirname $path]
    set devices [gm::read_table [file join $folder gm_devices.txt]]
    set least Inf
    dict for {group entry} [gm::margins $devices] {
        lassign $entry margin device common
        puts "margin_${group}_v = [format %.4f $margin]"
        puts "least [string map {_ " "} $group] margin at [string toupper $device], common mode [format %.2f $common] V"
        if {$group ne "tail_source"} {
            set least [expr {min($least, $margin)}]
        }
    }
    puts "margin_summing_v = [format %.4f $least]"
    puts "window_overlap_v = [format %.3f [gm::window $devices]]"
    set drives [list [gm::read_table [file join $folder gm_drive_dc3.txt]] \
        [gm::read_table [file join $folder gm_drive_dc4.txt]]]
    foreach prefix {branch return} {
        lassign [gm::least_current $drives $prefix] current name common
        puts "${prefix}_min_ua = [format %.3f $current]"
        puts "least $prefix current at full drive in $name, common mode [format %.2f $common] V"
    }
}
