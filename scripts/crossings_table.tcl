package require csv

# Writes the crossings page from the values.csv of one signoff sim run over
# the crossing corners, with each row's limit taken from the run's log.

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh crossings_table.tcl VALUES_CSV RUN_LOG OUTPUT_RST COMMIT"
    exit 2
}
lassign $argv values_path log_path output_path commit

proc read_text {path} {
    if {![file readable $path]} {
        puts stderr "cannot read $path"
        exit 1
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# limits, from lines such as "row gm_flatness, met on the schematic: 8.1 % (at most 20) at tt"
set limits {}
foreach line [split [read_text $log_path] \n] {
    if {[regexp {^row (\S+), [^:]*: .*\((at (?:most|least) [^)]+)\)} $line -> row limit]} {
        dict set limits $row $limit
    }
}

set lines [split [string trim [read_text $values_path]] \n]
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    puts stderr "$values_path: unexpected header '[lindex $lines 0]'"
    exit 1
}
set entries {}
foreach line [lrange $lines 1 end] {
    set fields [csv::split $line]
    if {[llength $fields] != 5} {
        puts stderr "$values_path: unexpected line '$line'"
        exit 1
    }
    lassign $fields row where value unit netlist
    if {![dict exists $limits $row]} {
        puts stderr "$log_path: no limit for row $row"
        exit 1
    }
    lappend entries [list $row $where $value $unit $netlist [dict get $limits $row]]
}
if {[llength $entries] == 0} {
    puts stderr "$values_path: no figures"
    exit 1
}

set channel [open $output_path w]
puts $channel "Crossings
=========

These figures come from one run of ``make crossings`` on commit $commit,
which runs the shortest bench of each block (gm for the preamp, delay for the
comparator unit, skew for the whole flash) at corners that cross the
specification's ranges beyond the locked corners. The comparator unit is its
extracted layout and the other cells are schematics. The corners are defined
in ``offline/remtap_offline.toml``. A row shown as missed there is kept here
as it was measured.
"
puts $channel {
.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Figure
     - Limit
     - Netlist}
foreach entry [lsort -index 0 [lsort -index 1 $entries]] {
    lassign $entry row where value unit netlist limit
    puts $channel "   * - $row"
    puts $channel "     - $where"
    puts $channel "     - $value $unit"
    puts $channel "     - $limit"
    puts $channel "     - $netlist"
}
close $channel
