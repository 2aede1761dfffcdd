# ==============================================================================
# devchar.test  Device characterisation runner
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set cases [file join $root tests cases devchar]
source [file join $root sizing devchar.tcl]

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

test committed-grid {the committed table has the grids of the runner} -body {
    namespace eval ::table [list source [file join $root sizing device_table.tcl]]
    list [expr {$::table::devtable(vds) eq $::vds_grid}] [expr {$::table::devtable(vgs) eq $::vgs_grid}] \
         [expr {$::table::devtable(lengths) eq $::lengths}]
} -result {1 1 1}

cleanupTests
