namespace eval bench {
    namespace export environment child_cpu_seconds read_file write_file start finish simulate figure read_codes code_at
    namespace export parameter_deck latch_deck simulate_parameters simulate_with_parameters
    namespace export unit_parameters write_parameters run_model converter_deck
}

proc bench::environment {name {default ""}} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$default eq ""} {
        error "environment variable $name is not set"
    }
    return $default
}

# children's CPU seconds of this process, from /proc
proc bench::child_cpu_seconds {} {
    set channel [open /proc/[pid]/stat r]
    set fields [split [string trim [read $channel]] " "]
    close $channel
    set offset [lsearch -glob $fields "*)"]
    set cutime [lindex $fields [expr {$offset + 14}]]
    set cstime [lindex $fields [expr {$offset + 15}]]
    return [expr {($cutime + $cstime) / 100.0}]
}

proc bench::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc bench::write_file {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Starts each deck in its own ngspice in the current folder and returns the
# runs for finish.
proc bench::start {names} {
    set runs {}
    foreach name $names {
        lappend runs $name [open [list | ngspice -b $name.sp >& $name.log] w]
    }
    return $runs
}

# Waits for runs that start began. A deck that fails, or whose log shows an
# error, raises an error once every run has ended.
proc bench::finish {runs} {
    set failed 0
    foreach {name pipe} $runs {
        if {[catch {close $pipe} message]} {
            puts stderr "ngspice failed: $message"
            set failed 1
        }
    }
    foreach {name pipe} $runs {
        set log [read_file $name.log]
        foreach pattern {{(?i)\merror\M} {simulation interrupted} {timestep too small} {mismatched}} {
            if {[regexp $pattern $log]} {
                puts stderr "ngspice reported a failure ($pattern), see [file join [pwd] $name.log]"
                set failed 1
            }
        }
    }
    if {$failed} {
        error "a simulation failed"
    }
}

# Runs each deck in its own ngspice side by side in the current folder and
# returns the CPU seconds they took.
proc bench::simulate {names} {
    set before [child_cpu_seconds]
    finish [start $names]
    return [expr {[child_cpu_seconds] - $before}]
}

# a figure that ngspice printed as "name = number"
proc bench::figure {log name} {
    if {![regexp "(?m)^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "ngspice printed no $name"
    }
    return $value
}

# Reads the four code bits written by wrdata and returns one list of time,
# code and an unknown flag for each row. The bridges give half of vcore for
# an unknown bit, which reads as 0 here and is flagged.
proc bench::read_codes {path vcore} {
    set rows [split [string trim [read_file $path]] \n]
    set record {}
    foreach row [lrange $rows 1 end] {
        if {[llength $row] != 5} {
            error "$path: unexpected row '$row'"
        }
        lassign $row time bit3 bit2 bit1 bit0
        set code 0
        set unknown 0
        foreach bit [list $bit3 $bit2 $bit1 $bit0] {
            set share [expr {$bit / $vcore}]
            if {$share > 0.25 && $share < 0.75} {
                set unknown 1
            }
            set code [expr {2 * $code + ($share >= 0.75)}]
        }
        lappend record [list $time $code $unknown]
    }
    if {[llength $record] == 0} {
        error "$path: no code record"
    }
    return $record
}

# the last row of a code record at or before a time
proc bench::code_at {record when} {
    set found [lindex $record 0]
    foreach row $record {
        if {[lindex $row 0] > $when} {
            break
        }
        set found $row
    }
    return $found
}

# The model's parameters come from the sampling-skew deck itself, run at the
# bench's own corner and sample on the whole flash: each unit's preamp level,
# output common mode and DC gain from the DC sweep, and its rising and falling
# delays from the sine. The latch deck then finds each unit's latch trip
# point at that common mode, which the gain refers to the input.
proc bench::parameter_deck {root header netlist} {
    set lines [split [read_file [file join $root benches skew.sp]] \n]
    set body [join [lrange $lines 1 end] \n]
    set body [string map [list ".include cells/" ".include $root/cells/"] $body]
    return "[lindex $lines 0]\n.include $header\n.include $netlist\n$body"
}

# The numbers that a log printed on one unit's line, which the pattern's
# groups capture, named for the messages.
proc bench::unit_figures {log unit pattern names} {
    set match [regexp -inline -- "(?m)^$pattern" $log]
    if {[llength $match] != [llength $names] + 1} {
        error "ngspice printed no [join $names {, }] for unit $unit"
    }
    foreach name $names value [lrange $match 1 end] {
        if {![string is double -strict $value] || [catch {expr {double($value)}} real]
                || $real != $real || abs($real) > 1e300} {
            error "unit $unit: $name '$value' is not a finite number"
        }
    }
    return [lrange $match 1 end]
}

# latch deck with each unit's output common mode from the skew deck's log
proc bench::latch_deck {root header netlist log} {
    set lines [split [read_file [file join $root benches latch_levels.sp]] \n]
    set parameters {}
    for {set unit 1} {$unit <= 15} {incr unit} {
        lassign [unit_figures $log $unit "tap$unit common_mv = (\\S+) gain = (\\S+)" {common gain}] common
        lappend parameters [format ".param common%d=%.6f" $unit [expr {$common / 1000.0}]]
    }
    return "[lindex $lines 0]\n.include $header\n.include $netlist\n[join $parameters \n]\n[join [lrange $lines 1 end] \n]"
}

# The model's parameter decks in the current folder, the flash and then the
# latches at the flash's output common modes. Returns the CPU seconds of each.
proc bench::simulate_parameters {root header netlist} {
    write_file parameters.sp [parameter_deck $root $header $netlist]
    set flash [simulate parameters]
    write_file latch_levels.sp [latch_deck $root $header $netlist [read_file parameters.log]]
    set latch [simulate latch_levels]
    return [list $flash $latch]
}

# Runs decks side by side with the model's parameter decks and returns the CPU
# seconds of all of them. The decks are waited for even when a parameter deck
# fails.
proc bench::simulate_with_parameters {root header netlist names} {
    set before [child_cpu_seconds]
    set runs [start $names]
    set failed [catch {simulate_parameters $root $header $netlist} message]
    finish $runs
    if {$failed} {
        error $message
    }
    return [expr {[child_cpu_seconds] - $before}]
}

# Each unit's parameters from the skew deck's log and the latch deck's log,
# one dict a unit. The latch's trip point and memory at the latch input,
# divided by the preamp's DC gain, give its term and memory at the input,
# and the term is added to the preamp's level. Levels are in V, the latch's
# figures in mV and delays in ns.
proc bench::unit_parameters {log latch_log} {
    set units {}
    for {set unit 1} {$unit <= 15} {incr unit} {
        lassign [unit_figures $log $unit \
            "tap$unit level_mv = (\\S+) rise_ps = (\\S+) fall_ps = (\\S+)" {level rising falling}] \
            level rising falling
        lassign [unit_figures $log $unit "tap$unit common_mv = (\\S+) gain = (\\S+)" {common gain}] \
            common gain
        lassign [unit_figures $latch_log $unit "unit$unit latch_trip_mv = (\\S+) memory_mv = (\\S+)" \
            {trip memory}] trip memory
        if {$gain <= 0} {
            error "unit $unit: DC gain $gain is not positive"
        }
        set latch [expr {$trip / $gain}]
        lappend units [dict create preamp_v [expr {$level / 1000.0}] gain $gain \
            latch_mv $latch memory_mv [expr {$memory / $gain}] \
            level_v [expr {($level + $latch) / 1000.0}] \
            rising_ns [expr {$rising / 1000.0}] falling_ns [expr {$falling / 1000.0}]]
    }
    return $units
}

# parameter file of the model, one line a unit: level in V, delays in ns
proc bench::write_parameters {log latch_log path} {
    set lines [list "# unit level_v rising_delay_ns falling_delay_ns"]
    set unit 0
    foreach parameters [unit_parameters $log $latch_log] {
        incr unit
        dict with parameters {}
        lappend lines [format "%d %.6f %.4f %.4f" $unit $level_v $rising_ns $falling_ns]
    }
    write_file $path [join $lines \n]
}

# Runs the model's Verilator build with the given plusargs. It decides
# sample n at rising edge n + 3, after its warm-up.
proc bench::run_model {root arguments} {
    set model [file join $root build model verilator remtap_model_tb]
    if {![file executable $model]} {
        error "$model is not built"
    }
    if {[catch {exec $model {*}$arguments > model.log 2>@ stderr} message]} {
        puts stderr [read_file model.log]
        error "the model failed: $message"
    }
}

# The whole converter's deck (benches/ramp.sp) for an input given as
# piecewise-linear points, a reference current, a stop time, a span over
# which power is averaged and a file for the code record. ready and the bias
# detector's output go to a file of their own beside it. The clock's rising
# edges fall at period/2 + n*period, and reset is released at 1.25 periods.
proc bench::converter_deck {root header netlist period staircase bias stop from to codes} {
    return [string map [list \
        @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root \
        @PERIOD@ [format %.6e $period] \
        @CLOCK_DELAY@ [format %.6e [expr {$period / 2.0}]] \
        @CLOCK_HIGH@ [format %.6e [expr {$period / 2.0 - 1e-10}]] \
        @STAIRCASE@ $staircase \
        @RELEASE@ [format %.6e [expr {1.25 * $period}]] \
        @RELEASE_END@ [format %.6e [expr {1.25 * $period + 1e-10}]] \
        @STEP@ [format %.6e [expr {$period / 40.0}]] \
        @MAXSTEP@ [format %.6e [expr {$period / 50.0}]] \
        @STOP@ [format %.6e $stop] \
        @POWER_FROM@ [format %.6e $from] \
        @POWER_TO@ [format %.6e $to] \
        @CODES@ $codes @READY@ [file rootname $codes]_ready.txt @BIAS@ $bias \
        ] [read_file [file join $root benches ramp.sp]]]
}
