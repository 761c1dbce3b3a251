set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set files [lsort [glob -directory $here *.test]]
if {[llength $files] == 0} {
    puts stderr "no test files in $here"
    exit 1
}
foreach file $files {
    catch {exec tclsh $file 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no summary line, counted as failed"
        incr failed
        continue
    }
    if {$skip > 0 || $total != $pass + $fail} {
        puts "[file tail $file]: $skip skipped, counted as failed"
        incr failed $skip
    }
    incr passed $pass
    incr failed $fail
}
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0}]
