# ==============================================================================
# unitmc.test  Unit pair Monte Carlo check
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root sizing unitmc.tcl]

proc pair_log {up down} {
    set lines {}
    set k 0
    foreach pair $up { incr k; lappend lines "pair up $k $pair" }
    set k 0
    foreach pair $down { incr k; lappend lines "pair down $k $pair" }
    return [join $lines "\n"]
}

# ------------------------------------------------------------------ statistics
# d = +0.02 and -0.02: sample sigma sqrt(2 x 0.0004 / 1) = 0.0282843, over
# sqrt(2) gives 0.02.
test sigma-hand {two opposite pairs by hand calculation} -body {
    format %.6f [unitmc::sigma {{1.01 0.99} {0.99 1.01}}]
} -result 0.020000

# d = 0, 0, 0.03: mean 0.01, deviations -0.01 -0.01 0.02, sigma
# sqrt(0.0006 / 2) = 0.0173205, over sqrt(2) gives 0.0122474.
test sigma-offset {a mean difference is taken out} -body {
    format %.6f [unitmc::sigma {{1.0 1.0} {2.0 2.0} {1.015 0.985}}]
} -result 0.012247

test sigma-one-pair {one pair gives no sigma} -body {
    unitmc::sigma {{1.0 1.0}}
} -returnCodes error -match glob -result "*two pairs*"

test sigma-not-positive {a unit without current fails} -body {
    unitmc::sigma {{1.0 1.0} {0.0 1.0}}
} -returnCodes error -match glob -result "*not positive*"

# ------------------------------------------------------------------ logs
test log-full {both sides in order are read} -body {
    set found [unitmc::read_log [pair_log {{1 2} {3 4}} {{5 6} {7 8}}] 2]
    list [dict get $found up] [dict get $found down]
} -result {{{1 2} {3 4}} {{5 6} {7 8}}}

test log-short {a side with too few pairs fails} -body {
    unitmc::read_log [pair_log {{1 2} {3 4}} {{5 6}}] 2
} -returnCodes error -match glob -result "*1 down pairs, not 2*"

test log-order {pairs out of order fail} -body {
    unitmc::read_log "pair up 2 1 2\npair up 1 3 4" 2
} -returnCodes error -match glob -result "*out of order*"

test log-garbled {a line of the wrong length fails} -body {
    unitmc::read_log "pair up 1 1.0" 1
} -returnCodes error -match glob -result "*cannot read*"

# ------------------------------------------------------------------ deck
# 3 pairs a side, 2 fingers a unit: 2 x (2 reference fingers + 3 x 2 x 2) = 28
test deck-instances {every unit is drawn finger by finger} -body {
    set sizing {dac_up_array {w 14 l 2.5 fingers 2} dac_down_array {w 12 l 2.5 fingers 2}
                dac_lsb_up 36e-6 dac_lsb_down 30e-6 dac_node_v 0.35}
    set deck [unitmc::deck lib.spice $sizing 3 7 tt]
    list [regexp -all -line {^x\S+ .*sky130_fd_pr__nfet_01v8 w=7.000 l=2.5$} $deck] \
         [regexp -all -line {^x\S+ .*sky130_fd_pr__nfet_01v8 w=6.000 l=2.5$} $deck] \
         [regexp -line {^\.option seed=7$} $deck]
} -result {14 14 1}

# The specification's corner table: tt at 27 C, ss_cold on the ss models at
# -40 C. The deck of each corner that the Monte Carlo runs takes the kit's
# section with mismatch and that temperature, and no other corner's.
test deck-corner-tt {the typical deck takes tt_mm at 27 C} -body {
    set sizing {dac_up_array {w 14 l 3 fingers 2} dac_down_array {w 14 l 4 fingers 2}
                dac_lsb_up 36e-6 dac_lsb_down 30e-6 dac_node_v 0.35}
    set deck [unitmc::deck lib.spice $sizing 1 7 tt]
    list [regexp -line {^\.lib lib\.spice tt_mm$} $deck] [regexp -all -line {^\.temp } $deck] \
         [regexp -line {^\.temp 27$} $deck] [regexp -line {ss_mm} $deck]
} -result {1 1 1 0}

test deck-corner-ss-cold {the slow and cold deck takes ss_mm at -40 C} -body {
    set sizing {dac_up_array {w 14 l 3 fingers 2} dac_down_array {w 14 l 4 fingers 2}
                dac_lsb_up 36e-6 dac_lsb_down 30e-6 dac_node_v 0.35}
    set deck [unitmc::deck lib.spice $sizing 1 7 ss_cold]
    list [regexp -line {^\.lib lib\.spice ss_mm$} $deck] [regexp -all -line {^\.temp } $deck] \
         [regexp -line {^\.temp -40$} $deck] [regexp -line {tt_mm} $deck]
} -result {1 1 1 0}

test deck-corner-unknown {a corner that the Monte Carlo does not run is refused} -body {
    set sizing {dac_up_array {w 14 l 3 fingers 2} dac_down_array {w 14 l 4 fingers 2}
                dac_lsb_up 36e-6 dac_lsb_down 30e-6 dac_node_v 0.35}
    unitmc::deck lib.spice $sizing 1 7 ff_hot
} -returnCodes error -match glob -result "*no corner ff_hot*"

test sizing-missing {a sizing output without the unit target fails} -body {
    set path [makeFile "dict set sizing dac_lsb_up 1e-6" sizing_short.tcl]
    unitmc::read_sizing $path
} -returnCodes error -match glob -result "*has no*"

# ------------------------------------------------------------------ command
test command-no-arguments {the command without arguments exits 1 with its usage} -body {
    set status [catch {exec [info nameofexecutable] [file join $root sizing unitmc.tcl] 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    list $code [lindex [split $output "\n"] 0]
} -result {1 {unitmc: usage: unitmc.tcl SIZING_FILE RUN_FOLDER REPORT_FILE}}

cleanupTests
