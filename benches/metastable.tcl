set root [pwd]
source [file join $root benches common.tcl]
namespace import bench::*

set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set folder [environment SIGNOFF_DIR]
set vcore [environment SIGNOFF_VCORE]

set period 20e-9
set cycles 12

# search window and halvings, 20 mV in 2^14 steps of 1.2 uV
set centre 1.5
set window 0.01
set halvings 14

file copy -force [file join $root build cosim remtap_encoder_steady] [file join $folder remtap_encoder]
cd $folder

# dynamic trip level of unit 8 on the whole flash
set deck [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
    @CENTRE@ $centre @WINDOW@ $window @HALVINGS@ $halvings] \
    [read_file [file join $root benches metastable_search.sp]]]
write_file search.sp $deck
set cpu [simulate search]
set log [read_file search.log]
foreach name {trip_shift bracket lowlimit highlimit} {
    set found($name) [figure $log $name]
}
if {$found(lowlimit) <= -$window || $found(highlimit) >= $window} {
    puts stderr "the trip level of unit 8 lies outside the search window of +/-$window V"
    exit 1
}
set level [expr {$centre + $found(trip_shift)}]

# Decision n happens at the rising edge 10 ns + n periods. It is captured on
# the next falling edge and registered one period later, so its code is read
# 1.75 periods after the decision. ready rises on the third capture edge after
# reset, so the codes of decisions 0 and 1 read 0 and the record starts at 2.
set first 2
set stop [expr {10e-9 + ($first + $cycles + 2) * $period}]
set deck [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
    @LEVEL@ [format %.9f $level] @STOP@ [format %.6e $stop]] \
    [read_file [file join $root benches metastable.sp]]]
write_file hold.sp $deck
set cpu [expr {$cpu + [simulate hold]}]

set record [read_codes codes.txt $vcore]
set wrong 0
set unknown 0
set sevens 0
set eights 0
for {set n $first} {$n < $first + $cycles} {incr n} {
    set when [expr {10e-9 + $n * $period + 1.75 * $period}]
    lassign [code_at $record $when] time code flag
    incr unknown $flag
    if {$flag} {
        incr wrong
    } elseif {$code == 7} {
        incr sevens
    } elseif {$code == 8} {
        incr eights
    } else {
        incr wrong
    }
}

puts "trip_level_v = [format %.7f $level]"
puts "trip_bracket_uv = [format %.2f [expr {1e6 * $found(bracket)}]]"
puts "codes_7 = $sevens"
puts "codes_8 = $eights"
puts "unknown_samples = $unknown"
puts "metastable_wrong_codes = $wrong"
puts "cpu_seconds = [format %.1f $cpu]"
