set root [pwd]
source [file join $root benches common.tcl]
namespace import bench::*

set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set folder [environment SIGNOFF_DIR]

cd $folder

# the model's parameter decks, the flash and then the latches
lassign [simulate_parameters $root $header $netlist] flash_cpu latch_cpu
set units [unit_parameters [read_file parameters.log] [read_file latch_levels.log]]

# the offset bench's units and names, against the ideal taps
foreach {name unit} {low 1 mid 8 high 15} {
    set tap [expr {0.2 + $unit * 0.1625}]
    set parameters [lindex $units [expr {$unit - 1}]]
    puts "offset_${name}_mv = [format %.4f [expr {1000.0 * ([dict get $parameters level_v] - $tap)}]]"
    puts "preamp_${name}_mv = [format %.4f [expr {1000.0 * ([dict get $parameters preamp_v] - $tap)}]]"
    puts "latch_${name}_mv = [format %.4f [dict get $parameters latch_mv]]"
    puts "memory_${name}_mv = [format %.4f [dict get $parameters memory_mv]]"
    puts "gain_${name} = [format %.4f [dict get $parameters gain]]"
}
puts "flash_cpu_seconds = [format %.1f $flash_cpu]"
puts "latch_cpu_seconds = [format %.1f $latch_cpu]"
