set root [pwd]
source [file join $root benches common.tcl]
namespace import bench::*

set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set folder [environment SIGNOFF_DIR]
set vcore [environment SIGNOFF_VCORE]

# input in the middle of code 5, away from the 15 of unbiased latches
set level 1.09375
set expected 5
set period 20e-9

proc edge {n} {
    return [expr {$::period / 2.0 + $n * $::period}]
}

# the encoder's own count
if {![regexp {parameter int READY_CYCLES = (\d+)} \
        [read_file [file join $root rtl remtap_encoder.sv]] -> count]} {
    puts stderr "rtl/remtap_encoder.sv gives no READY_CYCLES"
    exit 1
}

# Reset is released at 25 ns and the bias current arrives at 150 ns from
# 1 nA. The first phase allows the detector 600 ns, the count and its two
# synchroniser edges, and four checked conversions. The current is then lost
# for 400 ns and returns, and the run ends 400 ns later, after the detector
# has risen again while the count holds ready low over the lines' recharge.
set arrive 150e-9
set lose [expr {$arrive + 600e-9 + ($count + 6) * $period}]
set return [expr {$lose + 400e-9}]
set stop [expr {$return + 400e-9}]
set bias [format "pwl(0 1n %.4e 1n %.4e 10u %.4e 10u %.4e 1n %.4e 1n %.4e 10u)" \
    $arrive [expr {$arrive + 1e-9}] $lose [expr {$lose + 1e-9}] $return [expr {$return + 1e-9}]]

file copy -force [file join $root build cosim remtap_encoder] [file join $folder remtap_encoder]
cd $folder
# the bias lines beside the converter's own record
set lines {vbn vbnc vbp vbpc vbnf vbnfc vbpf}
set vectors {}
foreach line $lines {
    lappend vectors v(xflash.$line)
}
set deck [converter_deck $root $header $netlist $period "0 $level" $bias $stop [edge 1] [edge 2] codes.txt]
# While ibias is at 1 nA the preamps' inner nodes float, and the step control
# collapsed there at tt, so every node gets a 1 Tohm shunt as in the offset
# bench.
set deck [string map [list ".control\n" ".option rshunt=1e12\n.control\n" \
    "set num_threads=1\n" "set num_threads=1\nsave $vectors\n" \
    "linearize v(code3)" "linearize $vectors\nset wr_singlescale\nset wr_vecnames\nwrdata lines.txt $vectors\nsetplot tran1\nlinearize v(code3)"] $deck]
write_file ready.sp $deck
set cpu [simulate ready]

# a wrdata record of time and the given number of vectors, one row a point
proc read_levels {path vectors} {
    set rows [split [string trim [read_file $path]] \n]
    set record {}
    foreach row [lrange $rows 1 end] {
        if {[llength $row] != $vectors + 1} {
            error "$path: unexpected row '$row'"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "$path: unexpected row '$row'"
            }
        }
        lappend record $row
    }
    if {[llength $record] == 0} {
        error "$path: no record"
    }
    return $record
}

# first crossing of half of vcore in a column after a time, in the given
# direction, or an empty string
proc crossing {record column after rising} {
    set half [expr {$::vcore / 2.0}]
    set previous {}
    foreach row $record {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$time > $after && $previous ne {}} {
            lassign $previous before_time before_value
            if {($rising && $before_value < $half && $value >= $half)
                    || (!$rising && $before_value >= $half && $value < $half)} {
                return [expr {$before_time + ($time - $before_time) * ($half - $before_value)
                    / ($value - $before_value)}]
            }
        }
        set previous [list $time $value]
    }
    return {}
}

set codes [read_codes codes.txt $vcore]
set levels [read_levels codes_ready.txt 2]

set first_rise [crossing $levels 1 $arrive 1]
set fall [crossing $levels 1 $lose 0]
set detector_first [crossing $levels 2 $arrive 1]
set detector_fall [crossing $levels 2 $lose 0]
set detector_second [crossing $levels 2 $return 1]
foreach name {first_rise fall detector_first detector_fall detector_second} {
    if {[set $name] eq {}} {
        puts stderr "no [string map {_ " "} $name] of ready or the detector's output in the run"
        exit 1
    }
}

# Each line's settling after the detector's first rise: the last time before
# the loss at which it lies more than 10 mV from its value at the loss.
set rows [read_levels lines.txt [llength $lines]]
set final {}
foreach row $rows {
    if {[lindex $row 0] > $lose} {
        break
    }
    set final $row
}
if {$final eq {}} {
    puts stderr "lines.txt holds no record before the loss"
    exit 1
}
set worst 0.0
set worst_line {}
for {set i 0} {$i < [llength $lines]} {incr i} {
    set column [expr {$i + 1}]
    set target [lindex $final $column]
    set last $arrive
    foreach row $rows {
        set time [lindex $row 0]
        if {$time > $lose} {
            break
        }
        if {abs([lindex $row $column] - $target) > 0.01} {
            set last $time
        }
    }
    set settled [expr {$last - $detector_first}]
    if {$settled > $worst || $worst_line eq {}} {
        set worst $settled
        set worst_line [lindex $lines $i]
    }
}

# Each registered code is read 1.75 periods after its decision, with ready at
# the same instant.
set low_codes 0
set wrong_codes 0
set unknown_samples 0
set after_loss 0
for {set n 0} {[edge $n] + 1.75 * $period < $stop} {incr n} {
    set when [expr {[edge $n] + 1.75 * $period}]
    lassign [code_at $codes $when] time code unknown
    lassign [code_at $levels $when] time ready
    incr unknown_samples $unknown
    if {$ready < $vcore / 2.0} {
        if {$unknown || $code != 0} {
            incr low_codes
        }
    } elseif {$unknown || $code != $expected} {
        incr wrong_codes
    }
    if {$when > $lose && $when < $fall} {
        incr after_loss
    }
}

puts "ready_count_cycles = $count"
puts "detector_rise_ns = [format %.1f [expr {1e9 * ($detector_first - $arrive)}]]"
puts "line_settling_ns = [format %.1f [expr {1e9 * $worst}]]"
puts "last line to settle: $worst_line"
puts "ready_rise_ns = [format %.1f [expr {1e9 * ($first_rise - $arrive)}]]"
puts "detector_fall_ns = [format %.1f [expr {1e9 * ($detector_fall - $lose)}]]"
puts "ready_fall_ns = [format %.1f [expr {1e9 * ($fall - $lose)}]]"
puts "codes_after_loss = $after_loss"
puts "detector_return_ns = [format %.1f [expr {1e9 * ($detector_second - $return)}]]"
puts "codes_while_not_ready = $low_codes"
puts "wrong_codes_while_ready = $wrong_codes"
puts "unknown_samples = $unknown_samples"
puts "cpu_seconds = [format %.1f $cpu]"
