set root [pwd]
source [file join $root benches common.tcl]
namespace import bench::*

set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set folder [environment SIGNOFF_DIR]
set rate [environment SIGNOFF_FS_MHZ 50]

# input held at the middle of code 8, bias current arriving at time 0
# The pin starts at 1 nA in place of nothing, because the bias mirrors have no
# operating point without current.
set level 1.58125
set expected 8
set cycles 100
set period [expr {1e-6 / $rate}]

proc edge {n} {
    return [expr {$::period / 2.0 + $n * $::period}]
}

file copy -force [file join $root build cosim remtap_encoder_steady] [file join $folder remtap_encoder]
cd $folder

set stop [expr {[edge $cycles] + 2.0 * $period}]
write_file wakeup.sp [converter_deck $root $header $netlist $period "0 $level" \
    "pwl(0 1n 1n 10u)" $stop [edge [expr {$cycles - 10}]] [edge $cycles] codes.txt]
set cpu [simulate wakeup]

# The code of decision n is registered on the falling edge 1.5 periods later
# and read a quarter period after that.
set record [read_codes codes.txt $env(SIGNOFF_VCORE)]
set settled ""
for {set n [expr {$cycles - 1}]} {$n >= 0} {incr n -1} {
    lassign [code_at $record [expr {[edge $n] + 1.75 * $period}]] time code unknown
    if {$unknown || $code != $expected} {
        break
    }
    set settled $n
}
if {$settled eq "" || $settled > $cycles - 10} {
    puts stderr "the code did not settle at $expected for the last 10 of $cycles decisions"
    exit 1
}
puts "wakeup_decision = $settled"
puts "wakeup_ns = [format %.1f [expr {1e9 * ([edge $settled] + 1.5 * $period)}]]"
puts "cpu_seconds = [format %.1f $cpu]"
