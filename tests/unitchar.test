# ==============================================================================
# unitchar.test  Unit table script: kit figure, decks and log records
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases unitchar]
source [file join $root sizing unitchar.tcl]

# ------------------------------------------------------------------ kit figure
test avt-read {the nfet_01v8 constant, not the lvt one on the next line} -body {
    unitchar::avt [file join $cases good]
} -result 3.356e-03

test avt-garbled {a constant that is no number fails} -body {
    unitchar::avt [file join $cases garbled]
} -returnCodes error -match glob -result "*3.3x6e-03*is not a positive number*"

test avt-missing {a kit without the file fails} -body {
    unitchar::avt [file join $cases nokit]
} -returnCodes error -match glob -result "*no kit matching constants*"

# ------------------------------------------------------------------ decks
# 2 lengths x 3 widths x 2 currents, three devices each
test deck-groups {every candidate and current gets a diode and two copies} -body {
    set deck [unitchar::unit_deck {2 4} {8 10 12} {25e-6 35e-6} 0.35 0.2]
    list [regexp -all -line {^x[rab]\S+ .*sky130_fd_pr__nfet_01v8 w=} $deck] \
         [regexp -all -line {^echo "unit } $deck] [regexp -line {^vstep above 0 0.55$} $deck]
} -result {36 12 1}

# ------------------------------------------------------------------ records
test records-read {records of a kind are read in order} -body {
    unitchar::records "unit 2 8 3e-05 0.9 1e-4 3e-5 3.1e-5\nother 1\nunit 4 8 3e-05 0.8 1e-4 3e-5 3.1e-5" unit 7 2 test
} -result {{2 8 3e-05 0.9 1e-4 3e-5 3.1e-5} {4 8 3e-05 0.8 1e-4 3e-5 3.1e-5}}

test records-count {a missing record fails} -body {
    unitchar::records "unit 2 8 3e-05 0.9 1e-4 3e-5 3.1e-5" unit 7 2 test
} -returnCodes error -match glob -result "*1 unit lines, not 2*"

test records-garbled {a field that is no number fails} -body {
    unitchar::records "mim 2.0x6e-13" mim 1 1 test
} -returnCodes error -match glob -result "*not a number*"

test records-short {a short record fails} -body {
    unitchar::records "mim" mim 1 1 test
} -returnCodes error -match glob -result "*cannot read*"

cleanupTests
