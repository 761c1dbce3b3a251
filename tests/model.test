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


# The parameter decks' logs of fifteen units. Unit k's preamp level lies
# (k - 8) / 2 mV from its tap, its gain is 2 + k / 10, and its latch trips at
# (k - 8) / 10 mV times that gain, which is (k - 8) / 10 mV at the input.
source [file join $root benches common.tcl]

proc parameter_logs {} {
    set skew {}
    set latch {}
    for {set k 1} {$k <= 15} {incr k} {
        set tap [expr {0.2 + $k * 0.1625}]
        set gain [expr {2 + $k / 10.0}]
        append skew "tap$k level_mv = [expr {1000 * $tap + ($k - 8) / 2.0}]\
            rise_ps = [expr {1800 + $k}] fall_ps = [expr {1900 - $k}] motion_mv = 3\n"
        append skew "tap$k common_mv = [expr {1600 + $k}] gain = $gain\n"
        append latch "unit$k latch_trip_mv = [expr {($k - 8) / 10.0 * $gain}]\
            memory_mv = [expr {4.5 * $gain}]\n"
    }
    return [list $skew $latch]
}

proc parameter_lines {skew latch} {
    set path [file join $::build parameters.txt]
    bench::write_parameters $skew $latch $path
    return [lrange [split [string trim [read_file $path]] \n] 1 end]
}

test parameters-known {each level is the preamp's plus the latch's trip divided by the gain} -body {
    lassign [parameter_logs] skew latch
    set lines [parameter_lines $skew $latch]
    list [llength $lines] [lindex $lines 2] [lindex $lines 7] [lindex $lines 14]
} -result {15 {3 0.684500 1.8030 1.8970} {8 1.500000 1.8080 1.8920} {15 2.641700 1.8150 1.8850}}

test parameters-parts {the latch's term and memory are referred to the input} -body {
    lassign [parameter_logs] skew latch
    set unit [lindex [bench::unit_parameters $skew $latch] 2]
    list [format %.4f [dict get $unit latch_mv]] [format %.4f [dict get $unit memory_mv]] \
        [format %.4f [dict get $unit preamp_v]] [format %.2f [dict get $unit gain]]
} -result {-0.5000 4.5000 0.6850 2.30}

test parameters-latch-deck {the latch deck gets each unit's common mode after its includes} -body {
    lassign [parameter_logs] skew latch
    set lines [split [bench::latch_deck $root header.spice cells.spice $skew] \n]
    list [string match "remtap latch trip points*" [lindex $lines 0]] [lrange $lines 1 2] \
        [lindex $lines 5] [lindex $lines 17] [expr {[lsearch -exact $lines .control] > 17}]
} -result {1 {{.include header.spice} {.include cells.spice}} {.param common3=1.603000} {.param common15=1.615000} 1}

test parameters-missing-unit {a latch log without unit 7 fails} -body {
    lassign [parameter_logs] skew latch
    regsub -line {^unit7 .*$} $latch "" latch
    parameter_lines $skew $latch
} -returnCodes error -result {ngspice printed no trip, memory for unit 7}

test parameters-missing-common {a skew log without unit 12's common mode gives no latch deck} -body {
    lassign [parameter_logs] skew latch
    regsub -line {^tap12 common_mv.*$} $skew "" skew
    bench::latch_deck $root header.spice cells.spice $skew
} -returnCodes error -result {ngspice printed no common, gain for unit 12}

test parameters-garbled-gain {a gain that is not a number fails} -body {
    lassign [parameter_logs] skew latch
    regsub -line {^tap5 common_mv = (\S+) gain = \S+$} $skew {tap5 common_mv = \1 gain = 2.5.1} skew
    parameter_lines $skew $latch
} -returnCodes error -result {unit 5: gain '2.5.1' is not a finite number}

test parameters-nan-trip {a trip point that ngspice printed as nan fails} -body {
    lassign [parameter_logs] skew latch
    regsub -line {^unit9 latch_trip_mv = \S+} $latch {unit9 latch_trip_mv = nan} latch
    parameter_lines $skew $latch
} -returnCodes error -result {unit 9: trip 'nan' is not a finite number}

test parameters-no-gain {a unit whose preamp has no gain at its tap fails} -body {
    lassign [parameter_logs] skew latch
    regsub -line {^tap4 common_mv = (\S+) gain = \S+$} $skew {tap4 common_mv = \1 gain = 0} skew
    parameter_lines $skew $latch
} -returnCodes error -result {unit 4: DC gain 0 is not positive}

cleanupTests
file delete -force $build
