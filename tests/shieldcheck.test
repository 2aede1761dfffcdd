# ==============================================================================
# shieldcheck.test  Layer check of the cells under the MIM shield
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests shieldcheck]
file mkdir $work
source [file join $root layout check shieldcheck.tcl]
source [file join $root tests cases ringcheck writer.tcl]

# A cell of li1 (67/20) and met1 (68/20) boxes and a met1 label (68/5), in
# 1 nm units, with the elements given added.
proc written {name args} {
    global work
    set elements [list [gdsw::rect 67 20 0 0 1000 500] [gdsw::rect 68 20 0 0 2000 500] \
                       [gdsw::label 68 5 100 100 VSS] {*}$args]
    return [gdsw::write [file join $work $name.gds] [gdsw::library [list top $elements]]]
}

proc faults {path} {
    return [dict get [shieldcheck::check_file $path] faults]
}

# ------------------------------------------------------------------ layers
test layers-allowed {li1, mcon, met1 and their pins and labels are allowed} -body {
    lmap key {67/20 67/44 68/20 68/16 68/5 66/20 65/20} { shieldcheck::forbidden $key }
} -result {{} {} {} {} {} {} {}}

test layers-forbidden {via1 and everything above are refused} -body {
    lmap key {68/44 69/20 69/16 69/44 70/20 70/44 71/20 72/20 89/44} { shieldcheck::forbidden $key }
} -result {via1 met2 met2 via2 met3 via3 met4 met5 capm}

# ------------------------------------------------------------------ files
test file-met1-only {a cell of li1 and met1 passes} -body {
    dict get [shieldcheck::check_file [written clean]] status
} -result pass

test file-met2 {one met2 box fails, named with its box} -body {
    faults [written met2 [gdsw::rect 69 20 0 0 400 400]]
} -result {{top: 1 shapes on met2 (69/20), first box 0.0 0.0 0.4 0.4}}

test file-via1 {a via1 fails} -body {
    lindex [faults [written via1 [gdsw::rect 68 44 0 0 150 150]]] 0
} -match glob -result "*shapes on via1 (68/44)*"

test file-met2-label {a met2 label alone fails} -body {
    lindex [faults [written label [gdsw::label 69 5 0 0 D5]]] 0
} -match glob -result "*on met2 (69/5), first label D5 at 0.0 0.0*"

test file-child-met3 {met3 in a placed child cell fails} -body {
    global work
    set cells [list child [list [gdsw::rect 70 20 0 0 500 500]] \
                    top [list [gdsw::rect 68 20 0 0 100 100] [gdsw::sref child 1000 0]]]
    lindex [faults [gdsw::write [file join $work child.gds] [gdsw::library $cells]]] 0
} -match glob -result "*1 shapes on met3 (70/20), first box 1.0 0.0 1.5 0.5*"

test file-two-layers {met2 and met4 give one fault each} -body {
    llength [faults [written two [gdsw::rect 69 20 0 0 400 400] [gdsw::rect 71 20 0 0 400 400] [gdsw::rect 71 20 0 500 400 900]]]
} -result 2

test file-empty {a cell without shapes fails} -body {
    global work
    lindex [faults [gdsw::write [file join $work empty.gds] [gdsw::library {top {}}]]] 0
} -match glob -result "*holds no shape*"

test file-missing {a missing file fails} -body {
    dict get [shieldcheck::check_file [file join $work no_such.gds]] status
} -result fail

test file-garbled {random bytes fail} -body {
    global work
    set f [open [file join $work garbled.gds] wb]
    puts -nonewline $f [binary format c* {0 5 0 2 17 -3 9 9 9 9 1 2 3}]
    close $f
    dict get [shieldcheck::check_file [file join $work garbled.gds]] status
} -result fail

test main-fails {the command exits 1 on a fault and 0 when clean} -body {
    list [shieldcheck::main [list [written clean2]]] [shieldcheck::main [list [written bad [gdsw::rect 69 20 0 0 400 400]]]]
} -output "*" -match glob -result {0 1}

test command-no-arguments {the command without a file exits 1 with its usage} -body {
    set status [catch {exec [info nameofexecutable] [file join $root layout check shieldcheck.tcl] 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    list $code [lindex [split $output "\n"] 0]
} -result {1 {usage: tclsh layout/check/shieldcheck.tcl FILE.gds [FILE.gds ...]}}

# ------------------------------------------------------------------ built cells
# Every cell that the Makefile places under the shield, as built.
set f [open [file join $root Makefile] r]
regexp -line {^UNDER_SHIELD\s*:=\s*(.*)$} [read $f] -> under
close $f
foreach cell $under {
    test built-$cell "built $cell uses li1 and met1 only" -body {
        set result [shieldcheck::check_file [file join $root build gds $cell.gds]]
        list [dict get $result status] [dict get $result faults]
    } -result {pass {}}
}

cleanupTests
