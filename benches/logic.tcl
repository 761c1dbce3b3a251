set root [pwd]
source [file join $root benches common.tcl]
namespace import bench::*

set folder [environment SIGNOFF_DIR]
set rtl [file join $root rtl]
set encoder [file join $rtl remtap_encoder.sv]
set model [file join $root model remtap_model.sv]
set bench [file join $root sim remtap_encoder_tb.sv]
set reset [file join $root sim remtap_encoder_reset_tb.sv]

proc run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        puts stderr "[lindex $args 0] failed, see [file join [pwd] $log]"
        exit 1
    }
}

# the one line "name = N" that a simulation printed
proc count {log name} {
    set lines [regexp -all -inline -line "^$name\\M.*$" [read_file $log]]
    if {[llength $lines] != 1} {
        puts stderr "[file join [pwd] $log] holds [llength $lines] lines of $name, not one"
        exit 1
    }
    if {![regexp "^$name = (\\d+)$" [lindex $lines 0] -> value]} {
        puts stderr "[file join [pwd] $log]: cannot read '[lindex $lines 0]'"
        exit 1
    }
    return $value
}

# the generator's last state, which both simulators must reach
proc state {log} {
    if {![regexp -line {^random_state = ([0-9a-f]{8})$} [read_file $log] -> value]} {
        puts stderr "[file join [pwd] $log] shows no random_state"
        exit 1
    }
    return $value
}

cd $folder
set before [child_cpu_seconds]

# The bench drives the encoder through the model, which includes the encoder
# from rtl.

# icarus
run icarus_build.log iverilog -g2012 -I $rtl -s remtap_encoder_tb -o encoder_tb.vvp $bench $model
run icarus.log vvp -n encoder_tb.vvp

# verilator
run verilator_build.log verilator --binary -j 2 --no-sched-zero-delay -I$rtl \
    --top-module remtap_encoder_tb -Mdir verilator $bench $model
run verilator.log verilator/Vremtap_encoder_tb

# reset test in icarus
run reset_build.log iverilog -g2012 -s remtap_encoder_reset_tb -o reset_tb.vvp $reset $encoder
run reset.log vvp -n reset_tb.vvp

# A simulator that stopped early or drew other random words stops the bench.
set icarus_checks [count icarus.log checks]
set verilator_checks [count verilator.log checks]
if {$icarus_checks == 0 || $icarus_checks != $verilator_checks} {
    puts stderr "Icarus made $icarus_checks checks and Verilator $verilator_checks"
    exit 1
}
set icarus_state [state icarus.log]
set verilator_state [state verilator.log]
if {$icarus_state ne $verilator_state} {
    puts stderr "the random generators ended at $icarus_state in Icarus and $verilator_state in Verilator"
    exit 1
}

# Words that are not thermometer codes give the vote its work.
set irregular [count icarus.log irregular_words]
if {$irregular != [count verilator.log irregular_words]} {
    puts stderr "the simulators saw different numbers of irregular words"
    exit 1
}

set icarus_failures [count icarus.log failures]
set verilator_failures [count verilator.log failures]
set unknown [count reset.log unknown_outputs]

puts "checks = $icarus_checks"
puts "irregular_words = $irregular"
puts "icarus_failures = $icarus_failures"
puts "verilator_failures = $verilator_failures"
puts "failures = [expr {$icarus_failures + $verilator_failures}]"
puts "unknown_outputs = $unknown"
puts "cpu_seconds = [format %.1f [expr {[child_cpu_seconds] - $before}]]"
