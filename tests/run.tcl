#!/usr/bin/env tclsh
# ==============================================================================
# run.tcl  Runs every test file, prints one total
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

set passed 0
set failed 0
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output

    # A file that crashes or prints no total counts as one failure.
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "$name: no test total, counted as failed"
        incr failed
        continue
    }
    if {$skip > 0} {
        puts "$name: $skip skipped tests, counted as failed"
        incr failed $skip
    }
    incr passed $pass
    incr failed $fail
    if {$status && $fail == 0} {
        puts "$name: exited with an error, counted as failed"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
