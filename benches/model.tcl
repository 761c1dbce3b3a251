set root [pwd]
source [file join $root measure spectrum.tcl]
source [file join $root benches common.tcl]
namespace import bench::*

set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set folder [environment SIGNOFF_DIR]

# -0.5 dBFS about mid-scale, 479 cycles in 1024 samples at 50 MS/s
set rate_mhz 50.0
set samples 1024
set bin 479
set amplitude [expr {1.3 * 10 ** (-0.5 / 20.0)}]

cd $folder

# block simulations for the parameters, the flash and then the latches
simulate_parameters $root $header $netlist
write_parameters [read_file parameters.log] [read_file latch_levels.log] parameters.txt

# model on the sine
run_model $root [list +parameters=parameters.txt +codes=codes.txt \
    +period_ns=[expr {1e3 / $rate_mhz}] +offset=1.5 +amplitude=$amplitude \
    +frequency_mhz=[expr {$rate_mhz * $bin / $samples}] +samples=$samples]
set codes [spectrum::read_record codes.txt $samples]
set result [spectrum::analyse $codes $bin]

set missing 0
for {set code 0} {$code < 16} {incr code} {
    if {$code ni $codes} {
        incr missing
    }
}

puts "sndr_db = [format %.3f [dict get $result sndr_db]]"
puts "enob = [format %.3f [dict get $result enob]]"
puts "sfdr_db = [format %.3f [dict get $result sfdr_db]]"
puts "missing_codes = $missing"
puts "cpu_seconds = [format %.1f [child_cpu_seconds]]"
