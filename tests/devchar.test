# ==============================================================================
# devchar.test  Device characterisation runner
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests devchar]
file delete -force $work
file mkdir $work
configure -tmpdir [file join $root build tests]
set cases [file join $root tests cases devchar]
source [file join $root sizing devchar.tcl]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance * abs($b)} }

proc run_devchar {pdk args} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $pdk
    set status [catch {exec [info nameofexecutable] [file join $::root sizing devchar.tcl] {*}$args 2>@1} output]
    set ::env(PDK_ROOT) $saved
    return [list $status $output]
}

# ------------------------------------------------------------------ wrdata reader
test wrdata-good {a two-column file reads back its data column} -body {
    read_wrdata [file join $cases good_wrdata] 1
} -result {8.79028000e-07 8.88698579e-07}

test wrdata-nan {a value that is no number stops the reader} -body {
    read_wrdata [file join $cases nan_wrdata] 1
} -returnCodes error -match glob -result "*not a number*"

test wrdata-short {a line with a column missing stops the reader} -body {
    read_wrdata [file join $cases short_wrdata] 2
} -returnCodes error -match glob -result "*cannot read line*"

test wrdata-missing {a missing output file stops the reader} -body {
    read_wrdata [file join $cases no_such_wrdata] 1
} -returnCodes error -match glob -result "*missing*"

# ------------------------------------------------------------------ runner
test no-kit {a kit folder without sky130A stops the run} -body {
    run_devchar [file join [temporaryDirectory] nokit] [temporaryDirectory] [file join [temporaryDirectory] t.tcl]
} -match glob -result {1 *no model library*}

test usage {a missing argument stops the run} -body {
    run_devchar $::env(PDK_ROOT) [temporaryDirectory]
} -match glob -result {1 *usage*}

test unknown-option {an unknown option stops the run} -body {
    run_devchar $::env(PDK_ROOT) -decks x [temporaryDirectory] [file join [temporaryDirectory] t.tcl]
} -match glob -result {1 *unknown option -decks*}

test unknown-corner {a corner the runner does not know stops the run} -body {
    run_devchar $::env(PDK_ROOT) -corners nokit_corner [temporaryDirectory] [file join [temporaryDirectory] t.tcl]
} -match glob -result {1 *unknown corner nokit_corner*}

# ------------------------------------------------------------------ corners
# Name, process and temperature of each [[corner]] of a limits file.
proc limits_corners {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    set result {}
    foreach block [regexp -all -inline {\[\[corner\]\][^\[]*} $text] {
        lassign {} name process temp
        regexp -line {^\s*name\s*=\s*"([^"]*)"} $block -> name
        regexp -line {^\s*process\s*=\s*"([^"]*)"} $block -> process
        regexp -line {^\s*temp\s*=\s*(\S+)} $block -> temp
        lappend result $name $process $temp
    }
    return $result
}

test corners-locked {the runner's corners are the locked corners of the limits file} -body {
    list {*}$::corners
} -result [limits_corners [file join $root signoff pulser.limits.toml]]

test committed-grid {the committed table has the grids of the runner} -body {
    namespace eval ::table [list source [file join $root sizing device_table.tcl]]
    list [expr {$::table::devtable(vds) eq $::vds_grid}] [expr {$::table::devtable(vgs) eq $::vgs_grid}] \
         [expr {$::table::devtable(lengths) eq $::lengths}]
} -result {1 1 1}

# ------------------------------------------------------------------ end to end
# The fixture deck runs once, at tt and two lengths; the tests below read its
# table.
set run_folder [file join $work run]
set run_table  [file join $work device_table.tcl]

proc characterised {} {
    if {![info exists ::characterised]} {
        set ::characterised [run_devchar $::env(PDK_ROOT) -deck [file join $::cases two_lengths.sp] \
                                 -corners tt -lengths {2 4} $::run_folder $::run_table]
    }
    return $::characterised
}

proc table_of {path} {
    source $path
    return [array get devtable]
}

# One pfet of the deck's finger, L = 4 um, at |Vgs| = 2 V and |Vds| = 5 V:
# drain current from an operating point and cgd from an AC run with the drain
# driven, in A and F.
proc pfet_check {} {
    if {[info exists ::pfet_check]} { return $::pfet_check }
    set dir [file join $::work pfet_check]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts $f "set ngbehavior=hsa"
    puts $f "set ng_nomodcheck"
    puts $f "set num_threads=1"
    close $f
    set f [open [file join $dir check.sp] w]
    puts $f "* check.sp  One pfet at one bias point"
    puts $f ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt"
    puts $f ".temp 27"
    puts $f "vg g 0 dc -2"
    puts $f "vd d 0 dc -5 ac 1"
    puts $f "xp d g 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29"
    puts $f ".control"
    puts $f "op"
    puts $f "let id = i(vd)"
    puts $f "print id"
    puts $f "ac lin 1 1e6 1e6"
    puts $f "let cgd = imag(i(vg)) / (2 * pi * 1e6)"
    puts $f "print cgd"
    puts $f ".endc"
    puts $f ".end"
    close $f
    set cwd [pwd]
    cd $dir
    catch {exec ngspice -b check.sp 2>@1} output
    cd $cwd
    if {![regexp {\mid = (\S+)} $output -> id] || ![regexp {\mcgd = (\S+)} $output -> cgd]} {
        error "pfet check gave no result: $output"
    }
    set ::pfet_check [dict create id $id cgd $cgd]
}

test run-end-to-end {the fixture deck runs through at tt and two lengths} -body {
    characterised
} -match glob -result {0 *}

test run-keys {the table holds every entry of both lengths at tt} -body {
    characterised
    array set tb [table_of $run_table]
    set missing {}
    foreach name {id cgg cdg cgd cdd edge} {
        foreach device {nfet pfet} {
            foreach length {2 4} {
                if {![info exists tb($name,$device,tt,$length)]} { lappend missing $name,$device,tt,$length }
            }
        }
    }
    list $tb(corners) $tb(lengths) $missing
} -result {tt {2 4} {}}

test run-current {the pfet current at 2 V and 5 V is that of an operating point within 1 %} -body {
    characterised
    array set tb [table_of $run_table]
    set row    [lsearch -exact $tb(vgs) 2.0]
    set column [lsearch -exact $tb(vds) 5.0]
    set expected [expr {[dict get [pfet_check] id] / 5.0 * 1e6}]
    near [lindex $tb(id,pfet,tt,4) $row $column] $expected 0.01
} -result 1

test run-cgd {the pfet cgd at 2 V and 5 V is that of an AC run within 1 %} -body {
    characterised
    array set tb [table_of $run_table]
    set row    [lsearch -exact $tb(cvgs) 2.0]
    set column [lsearch -exact $tb(cvds) 5.0]
    set expected [expr {[dict get [pfet_check] cgd] / 5.0 * 1e15}]
    near [lindex $tb(cgd,pfet,tt,4) $row $column] $expected 0.01
} -result 1

cleanupTests
