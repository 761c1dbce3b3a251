package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set build [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] remtap_model_test_[pid]]
file mkdir $build

set sources [list [file join $root model remtap_model.sv] [file join $root model remtap_model_tb.sv]]
set icarus [list vvp -n [file join $build remtap_model_tb.vvp]]
set verilator [list [file join $build verilator remtap_model_tb] +verilator+quiet]

# sine of 479 periods in 1024 samples at 50 MS/s
set frequency [expr {479.0 / 1024.0 * 50.0}]
set offset 1.5
set amplitude 1.25

proc run {simulator parameters codes input samples} {
    exec {*}$simulator +parameters=[file join $::cases $parameters] \
        +codes=$codes {*}$input +samples=$samples 2>@1
}

proc sine {} {
    return [list +offset=$::offset +amplitude=$::amplitude +frequency_mhz=$::frequency]
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc read_codes {file} {
    set codes {}
    foreach line [split [string trim [read_file $file]] \n] {
        lappend codes [lindex $line 1]
    }
    return $codes
}

# level where the sine's codes reach a code, from the share of samples at that code or above
proc sine_transition {codes code} {
    set above 0
    foreach sample $codes {
        if {$sample >= $code} {
            incr above
        }
    }
    set share [expr {double($above) / [llength $codes]}]
    return [expr {$::offset + $::amplitude * cos(acos(-1.0) * $share)}]
}

# the first sample at each code from 1 to 15
proc first_samples {codes} {
    set firsts {}
    for {set k 1} {$k <= 15} {incr k} {
        lappend firsts [lsearch -exact $codes $k]
    }
    return $firsts
}

proc failure {simulator parameters} {
    set codes [file join $::build failed.txt]
    set status [catch {run $simulator $parameters $codes [sine] 16} message]
    list $status [file exists $codes] $message
}

test model-build-icarus {the model builds in Icarus} -body {
    exec iverilog -g2012 -I [file join $root rtl] \
        -o [file join $build remtap_model_tb.vvp] {*}$sources 2>@1
    file exists [file join $build remtap_model_tb.vvp]
} -result 1

test model-build-verilator {the model builds in Verilator} -body {
    exec verilator --binary --quiet -j 2 --no-sched-zero-delay \
        -I[file join $root rtl] --top-module remtap_model_tb \
        -Mdir [file join $build verilator] -o remtap_model_tb {*}$sources 2>@1
    file exists [lindex $verilator 0]
} -result 1

test model-simulators-agree {the same parameters and sine give the same code record in both simulators} -body {
    set first [file join $build uneven_icarus.txt]
    set second [file join $build uneven_verilator.txt]
    run $icarus model_uneven.txt $first [sine] 256
    run $verilator model_uneven.txt $second [sine] 256
    set codes [read_codes $first]
    list [llength $codes] [lsearch -exact $codes x] \
        [string equal [read_file $first] [read_file $second]]
} -result {256 -1 1}

# The ramp runs from 0.1 V at 0 ns to 2.9 V at 10 us and sample n is decided at
# (70 + 20 n) ns, so it sees 0.1196 + 0.0056 n volts. Code k first appears at
# the first sample at or above 0.2 + 2.6 k/16 V.
set ramp_firsts {44 73 102 131 160 189 218 247 276 305 334 363 392 421 450}

test model-ramp-icarus {ideal levels on a slow ramp give every code with its transitions at the levels, Icarus} -body {
    set codes [file join $build ramp_icarus.txt]
    run $icarus model_ideal.txt $codes [list +pwl=[file join $cases model_ramp.pwl]] 500
    set codes [read_codes $codes]
    list [lindex $codes 0] [lindex $codes end] [first_samples $codes] \
        [string equal $codes [lsort -integer $codes]]
} -result [list 0 15 $ramp_firsts 1]

test model-ramp-verilator {ideal levels on a slow ramp give every code with its transitions at the levels, Verilator} -body {
    set codes [file join $build ramp_verilator.txt]
    run $verilator model_ideal.txt $codes [list +pwl=[file join $cases model_ramp.pwl]] 500
    set codes [read_codes $codes]
    list [lindex $codes 0] [lindex $codes end] [first_samples $codes] \
        [string equal $codes [lsort -integer $codes]]
} -result [list 0 15 $ramp_firsts 1]

# Unit 8's two delays differ by 0.55 ns. That moves its transition on the sine
# by pi f A (0.55 ns), about 50 mV, up when the rising delay is the larger and
# down when the falling one is.
set shift [expr {acos(-1.0) * $frequency * 1e-3 * $amplitude * 0.55}]

test model-delay-ideal {without delays the sine's transition 7 to 8 sits at its level} -body {
    set codes [file join $build ideal.txt]
    run $verilator model_ideal.txt $codes [sine] 1024
    expr {abs([sine_transition [read_codes $codes] 8] - 1.5) < 0.004}
} -result 1

test model-delay-rising {a large rising delay moves the transition up} -body {
    set codes [file join $build rising_late.txt]
    run $verilator model_rising_late.txt $codes [sine] 1024
    expr {abs([sine_transition [read_codes $codes] 8] - (1.5 + $shift)) < 0.008}
} -result 1

test model-delay-falling {a large falling delay moves the transition down} -body {
    set codes [file join $build falling_late.txt]
    run $verilator model_falling_late.txt $codes [sine] 1024
    expr {abs([sine_transition [read_codes $codes] 8] - (1.5 - $shift)) < 0.008}
} -result 1

foreach {name simulator} [list icarus $icarus verilator $verilator] {
    test model-missing-unit-$name "a missing unit fails in $name" -body {
        failure $simulator model_missing_unit.txt
    } -match glob -result {1 0 {*gives no unit 7*}}

    test model-garbled-$name "a garbled line fails in $name" -body {
        failure $simulator model_garbled.txt
    } -match glob -result {1 0 {*line 10 is not*}}

    test model-absent-$name "an absent parameter file fails in $name" -body {
        failure $simulator no_such_parameters.txt
    } -match glob -result {1 0 {*cannot read the parameter file*}}
}

cleanupTests
file delete -force $build
