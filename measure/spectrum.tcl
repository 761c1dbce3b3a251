namespace eval spectrum {
    namespace export read_record analyse
}

# Reads the model's code record: one sample a line, "index code", indices
# 0 to count-1 in order, blank lines and lines starting with # ignored. An
# unknown code (x) or anything else is an error.
proc spectrum::read_record {path count} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set codes {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 2} {
            error "$path:$number: expected 'index code', got '$line'"
        }
        lassign $line index code
        if {$index ne [llength $codes]} {
            error "$path:$number: sample $index out of order"
        }
        if {![string is integer -strict $code] || $code < 0} {
            error "$path:$number: code '$code' is not a non-negative integer"
        }
        lappend codes $code
    }
    if {[llength $codes] != $count} {
        error "$path: [llength $codes] samples, expected $count"
    }
    return $codes
}

# iterative radix-2 transform of real samples, returning {re im} pairs
proc spectrum::transform {samples} {
    set count [llength $samples]
    set bits 0
    while {(1 << $bits) < $count} {
        incr bits
    }
    if {$count < 2 || (1 << $bits) != $count} {
        error "the record length $count is not a power of two"
    }

    # bit-reversed order
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set i 0} {$i < $count} {incr i} {
        set j 0
        for {set b 0} {$b < $bits} {incr b} {
            set j [expr {($j << 1) | (($i >> $b) & 1)}]
        }
        lset re $j [expr {double([lindex $samples $i])}]
    }

    # butterflies
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set angle [expr {-2.0 * $pi * $k / $size}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set start $k} {$start < $count} {incr start $size} {
                set other [expr {$start + $half}]
                set xr [lindex $re $other]
                set xi [lindex $im $other]
                set tr [expr {$wr * $xr - $wi * $xi}]
                set ti [expr {$wr * $xi + $wi * $xr}]
                set ur [lindex $re $start]
                set ui [lindex $im $start]
                lset re $start [expr {$ur + $tr}]
                lset im $start [expr {$ui + $ti}]
                lset re $other [expr {$ur - $tr}]
                lset im $other [expr {$ui - $ti}]
            }
        }
    }
    return [list $re $im]
}

# SNDR, ENOB and SFDR of a coherently sampled sine in the given bin, with no
# window. DC is left out, every other bin up to half the rate is noise and
# distortion, and a record whose largest bin is not the signal's fails.
proc spectrum::analyse {samples signal} {
    set count [llength $samples]
    lassign [transform $samples] re im
    set half [expr {$count / 2}]
    if {$signal < 1 || $signal >= $half} {
        error "signal bin $signal lies outside 1 to [expr {$half - 1}]"
    }
    set power {}
    for {set k 0} {$k <= $half} {incr k} {
        lappend power [expr {[lindex $re $k] ** 2 + [lindex $im $k] ** 2}]
    }
    set carrier [lindex $power $signal]
    set rest 0.0
    set spur 0.0
    set spur_bin 0
    for {set k 1} {$k <= $half} {incr k} {
        if {$k == $signal} {
            continue
        }
        set value [lindex $power $k]
        set rest [expr {$rest + $value}]
        if {$value > $spur} {
            set spur $value
            set spur_bin $k
        }
    }
    if {$carrier <= $spur} {
        error "the largest bin is $spur_bin, not the signal's bin $signal"
    }
    if {$rest <= 0.0} {
        error "the record holds no noise or distortion to measure"
    }
    set sndr [expr {10.0 * log10($carrier / $rest)}]
    return [dict create \
        sndr_db $sndr \
        enob [expr {($sndr - 1.76) / 6.02}] \
        sfdr_db [expr {10.0 * log10($carrier / $spur)}] \
        spur_bin $spur_bin]
}
