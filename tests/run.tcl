#!/usr/bin/env tclsh
# ==============================================================================
# run.tcl  Runs every test file, prints one total
# ==============================================================================

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

# ------------------------------------------------------------------ listed misses
set misses {}
set f [open [file join $here misses] r]
foreach line [split [read $f] "\n"] {
    if {[regexp {^\s*(#|$)} $line]} { continue }
    if {![regexp {^(\S+\.test)\s+(\S+)\s+(\S.*)$} $line -> file case reason]} {
        puts "misses: cannot read line '$line'"
        exit 1
    }
    dict set misses $file $case $reason
}
close $f

# ------------------------------------------------------------------ files
set passed 0
set failed 0
set missed {}
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output

    # Failed cases that the list of misses names count apart.
    set failures [lsort -unique [regexp -all -inline -line {^==== (\S+) FAILED$} $output]]
    set listed 0
    if {[dict exists $misses $name]} {
        dict for {case reason} [dict get $misses $name] {
            if {"==== $case FAILED" in $failures} {
                lappend missed "$name $case: $reason"
                incr listed
            } else {
                puts "$name: listed miss $case did not fail; remove it from tests/misses"
                incr failed
            }
        }
    }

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
    incr failed [expr {$fail - $listed}]
    if {$status && $fail == 0} {
        puts "$name: exited with an error, counted as failed"
        incr failed
    }
}
foreach file [dict keys $misses] {
    if {![file exists [file join $here $file]]} {
        puts "misses: no test file $file"
        incr failed
    }
}
if {[llength $missed]} {
    puts "listed misses, not counted as failed:"
    foreach line $missed { puts "  $line" }
}
puts "$passed passed, $failed failed, [llength $missed] listed misses"
exit [expr {$failed > 0}]
