# ==============================================================================
# slew_post.test  Slew bench post-processing
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set cases [file join $root tests cases slew]
set here [file join $root sizing]
source [file join $root sizing slew_post.tcl]
namespace eval :: [list source [file join $root sizing device_table.tcl]]
array set tb [array get ::devtable]
set sizing [slew::read_sizing [file join $cases sizing.tcl]]

set no_wiring {io 0.0 in 0.0 out 0.0}
set stage [dict create c_load [expr {18.29e-12 + 1.5e-12}] r_load 4000.0 vhv 10.0 \
               up [slew::mirror_of [dict get $sizing pu_mirror] pfet $no_wiring] \
               down [slew::mirror_of [dict get $sizing pd_mirror] nfet $no_wiring]]

# ------------------------------------------------------------------ logs
# The normal burst as the bench drives it: step, pull-up code, pull-down
# code, the simulated current that is judged, and the clamped mirror.
set burst {
    P0   P0  -   iup  down
    P1   P1  -   iup  down
    N2a  P0  N2  idn  {}
    P2   P2  -   iup  down
    N2b  P0  N2  idn  {}
}

# A log that follows the hand model's own chain from rest, with every end
# level moved by offset and every judged current scaled. The input currents
# are worked here from the codes and the LSBs of the sizing fixture.
proc make_values {scale offset} {
    global tb sizing stage burst
    set values {}
    foreach copy {1 w 16} {
        set level [expr {$copy eq "w" ? 8 : $copy}]
        set codes [dict get $sizing codes $level]
        set state [hand::rest_state]
        set b 0
        foreach {name up down column clamp} $burst {
            set i_up [expr {[dict get $codes $up] * 2.2718e-05}]
            set i_down [expr {$down eq "-" ? 0.0 : [dict get $codes $down] * 1.871e-05}]
            set t [expr {($name eq "P0" ? 8 : 4) / (8 * 7.89e6)}]
            set run [hand::run_step tb $stage tt $state $i_up $i_down $t $clamp]
            set mean [dict get $run [expr {$column eq "iup" ? "i_up_mean" : "i_down_mean"}]]
            dict set values iup_${copy}_$b 0.0
            dict set values idn_${copy}_$b 0.0
            dict set values ${column}_${copy}_$b [expr {$scale * $mean}]
            set state [dict get $run state]
            dict set state v [expr {[dict get $state v] + $offset}]
            incr b
            dict set values out_${copy}_$b [dict get $state v]
            dict set values gup_${copy}_$b [dict get $state up]
            dict set values gdn_${copy}_$b [dict get $state down]
        }
        dict set values kick_${copy}_2 [expr {[dict get $values out_${copy}_2] + 0.05}]
        dict set values kick_${copy}_3 [expr {[dict get $values out_${copy}_3] + 0.005}]
    }
    return $values
}

proc figures {results key} {
    set found {}
    dict for {copy entry} $results {
        foreach name {P0 P1 N2a P2 N2b} { lappend found [format %.4f [dict get $entry $name $key]] }
    }
    return [lsort -unique $found]
}

# The N2 end levels of one copy, and its kick copy's.
proc context_values {v2 v3 v4 v5 kick2 kick3} {
    return [dict create out_1_2 $v2 out_1_3 $v3 out_1_4 $v4 out_1_5 $v5 kick_1_2 $kick2 kick_1_3 $kick3]
}

# ------------------------------------------------------------------ comparison
test equal-chain {a log that follows the hand model gives zero error} -body {
    set results [slew::compare tb $sizing $stage [make_values 1.0 0.0] tt]
    list [figures $results error] [figures $results end_error]
} -result {0.0000 0.0000}

test higher-simulation {currents 5 % above the hand model read +0.05} -body {
    figures [slew::compare tb $sizing $stage [make_values 1.05 0.0] tt] error
} -result 0.0500

test lower-simulation {judged currents 11 % below the hand model read -0.11} -body {
    set results [slew::compare tb $sizing $stage [make_values 0.89 0.0] tt]
    format %.4f [dict get $results 16 N2b error]
} -result -0.1100

test end-level-higher {end levels 0.05 V above the hand model read +0.05 V} -body {
    figures [slew::compare tb $sizing $stage [make_values 1.0 0.05] tt] end_error
} -result 0.0500

test end-level-lower {end levels 0.09 V below the hand model read -0.09 V} -body {
    figures [slew::compare tb $sizing $stage [make_values 1.0 -0.09] tt] end_error
} -result -0.0900

# Hand calculation: with the pull-down gate settled for its input current
# and the output held near its mean over the step, the mirror carries G
# times its input. N2 at level 16 is code 53 of 18.71 uA, so 0.992 mA in and
# 2.98 mA out at G = 3; the table's rise with drain voltage keeps the model
# within 25 % of that.
test n2-current-hand-calculation {the N2 mean current is about G x code x LSB} -body {
    set values [make_values 1.0 0.0]
    set results [slew::compare tb $sizing $stage $values tt]
    set predicted [dict get $results 16 N2a predicted]
    set hand [expr {3 * 53 * 18.71e-6}]
    expr {abs($predicted / $hand - 1.0) < 0.25 ? "ok" : "model $predicted against $hand"}
} -result ok

test worst-level-codes {the w copy runs the sizing's worst level} -body {
    set results [slew::compare tb $sizing $stage [make_values 1.0 0.0] tt]
    list [dict get $results w level] [dict get $results 1 level] [dict get $results 16 level]
} -result {8 1 16}

test unknown-corner {a corner the table lacks is an error} -body {
    slew::compare tb $sizing $stage [make_values 1.0 0.0] nokit_corner
} -returnCodes error -match glob -result "*no entry*"

# ------------------------------------------------------------------ context
# Hand calculation: carry (1.005 - 1.000) / (9.05 - 9.00) = 0.1, and
# (1.05 - 1.00) - 0.1 x (9.10 - 9.00) = 0.040.
test context-hand-calculation {the context takes out the start levels with the kick's carry} -body {
    set replay [slew::context [context_values 9.00 1.00 9.10 1.05 9.05 1.005] 1]
    list [format %.3f [dict get $replay carry]] [format %.3f [dict get $replay context]]
} -result {0.100 0.040}

# Start levels 0.6 V apart: with the carry of 0.1 the figure is +0.020, inside
# the 0.030 V row; a carry twice or half as large puts it at -0.040 or +0.050.
test context-carry-doubled {a carry twice too large moves the figure past the row} -body {
    set right [slew::context [context_values 9.00 1.00 9.60 1.08 9.05 1.005] 1]
    set doubled [slew::context [context_values 9.00 1.00 9.60 1.08 9.05 1.010] 1]
    set halved [slew::context [context_values 9.00 1.00 9.60 1.08 9.05 1.0025] 1]
    lmap r [list $right $doubled $halved] {format %.3f [dict get $r context]}
} -result {0.020 -0.040 0.050}

test context-negative {N2 after P2 ending lower reads negative} -body {
    format %.3f [dict get [slew::context [context_values 9.00 1.00 9.00 0.98 9.05 1.005] 1] context]
} -result -0.020

test context-no-kick {a kick that did not move the start level is an error} -body {
    slew::context [context_values 9.00 1.00 9.10 1.05 9.005 1.001] 1
} -returnCodes error -match glob -result "*kick moved*"

# ------------------------------------------------------------------ wiring
# Hand sums of the fixture: IN to OUT 1.0 + 0.5 = 1.5e-13, IN to the rest
# 4.0 + 0.2 = 4.2e-13, OUT to the rest 3.0e-13; VHV to VSS is neither.
test wiring-pieces {pieces of a split net add up} -body {
    set wiring [slew::read_wiring [file join $cases cells.spice] pu_mirror]
    lmap key {io in out} {format %.3g [dict get $wiring $key]}
} -result {1.5e-13 4.2e-13 3e-13}

test wiring-second-cell {the second subcircuit is read alone} -body {
    set wiring [slew::read_wiring [file join $cases cells.spice] pd_mirror]
    lmap key {io in out} {format %.3g [dict get $wiring $key]}
} -result {2e-14 7e-14 4e-14}

test wiring-missing-cell {a netlist without the cell is an error} -body {
    slew::read_wiring [file join $cases cells.spice] nokit_mirror
} -returnCodes error -match glob -result "*no subcircuit*"

test wiring-missing-file {a missing netlist is an error} -body {
    slew::read_wiring [file join $cases no_such.spice] pu_mirror
} -returnCodes error -match glob -result "*missing*"

test wiring-none {a subcircuit without wiring capacitance is an error} -body {
    slew::read_wiring [file join $cases plain_cells.spice] pu_mirror
} -returnCodes error -match glob -result "*no wiring capacitance*"

test wiring-garbled {a capacitor value that is a word is an error} -body {
    slew::read_wiring [file join $cases garbled_cells.spice] pd_mirror
} -returnCodes error -match glob -result "*not a number*"

# ------------------------------------------------------------------ log reader
# Every name that the meas loops of the bench schematic's control block write
# (xschem/slew_tb.sch), for each of the copies 1, w and 16: out, gup and gdn
# at boundaries 1 to 5, iup and idn over steps 0 to 4, and kick at boundaries
# 2 and 3, so 3 x (15 + 10 + 2) = 81 names.
set bench_names {
    out_1_1 out_1_2 out_1_3 out_1_4 out_1_5
    gup_1_1 gup_1_2 gup_1_3 gup_1_4 gup_1_5
    gdn_1_1 gdn_1_2 gdn_1_3 gdn_1_4 gdn_1_5
    iup_1_0 iup_1_1 iup_1_2 iup_1_3 iup_1_4
    idn_1_0 idn_1_1 idn_1_2 idn_1_3 idn_1_4
    kick_1_2 kick_1_3
    out_w_1 out_w_2 out_w_3 out_w_4 out_w_5
    gup_w_1 gup_w_2 gup_w_3 gup_w_4 gup_w_5
    gdn_w_1 gdn_w_2 gdn_w_3 gdn_w_4 gdn_w_5
    iup_w_0 iup_w_1 iup_w_2 iup_w_3 iup_w_4
    idn_w_0 idn_w_1 idn_w_2 idn_w_3 idn_w_4
    kick_w_2 kick_w_3
    out_16_1 out_16_2 out_16_3 out_16_4 out_16_5
    gup_16_1 gup_16_2 gup_16_3 gup_16_4 gup_16_5
    gdn_16_1 gdn_16_2 gdn_16_3 gdn_16_4 gdn_16_5
    iup_16_0 iup_16_1 iup_16_2 iup_16_3 iup_16_4
    idn_16_0 idn_16_1 idn_16_2 idn_16_3 idn_16_4
    kick_16_2 kick_16_3
}

test log-names-bench {the reader asks for the 81 names of the bench's meas loops, none twice: out, gup and gdn at boundaries 1 to 5, iup and idn over steps 0 to 4, kick at 2 and 3, for copies 1, w and 16} -body {
    set names [slew::log_names]
    list [llength $names] [llength [lsort -unique $names]] \
         [lmap name $bench_names { if {$name in $names} continue; set name }] \
         [lmap name $names { if {$name in $bench_names} continue; set name }]
} -result {81 81 {} {}}

test log-missing {a missing run log is an error} -body {
    slew::read_log [file join $cases no_such.log] [slew::log_names]
} -returnCodes error -match glob -result "*missing*"

test log-short {a run log without every measure is an error} -body {
    slew::read_log [file join $cases short_run.txt] [slew::log_names]
} -returnCodes error -match glob -result "*has no *"

test log-garbled {a garbled value is an error} -body {
    slew::read_log [file join $cases garbled_run.txt] {out_1_1}
} -returnCodes error -match glob -result "*not a number*"

test log-nan {a value printed as nan is an error} -body {
    slew::read_log [makeFile "out_1_1 = nan" nan.log] {out_1_1}
} -returnCodes error -match glob -result "*not a number*"

test log-twice {a measure printed twice is an error} -body {
    slew::read_log [makeFile "out_1_1 = 1.0\nout_1_1 = 2.0" twice.log] {out_1_1}
} -returnCodes error -match glob -result "*twice*"

test log-good {a complete log reads back its values} -body {
    set text [join [lmap name [slew::log_names] {string cat $name " = 1.5e-3 from= 0 to= 1"}] "\n"]
    dict get [slew::read_log [makeFile $text good.log] [slew::log_names]] kick_w_3
} -result 1.5e-3

test sizing-missing-key {a sizing output without codes is an error} -body {
    slew::read_sizing [makeFile "dict set sizing pu_mirror {w 5 l 4 fingers 1 ratio 3}" sizing_short.tcl]
} -returnCodes error -match glob -result "*has no pd_mirror*"

test sizing-missing-level {a sizing output without the worst level's codes is an error} -body {
    set text "source [file join $cases sizing.tcl]\ndict set sizing worst_level 9"
    slew::read_sizing [makeFile $text sizing_level.tcl]
} -returnCodes error -match glob -result "*no codes of level 9*"

test main-without-env {the post fails when sign-off's folder is not named} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set code [catch {slew::main} message]
    array set ::env $saved
    list $code $message
} -match glob -result {1 *SIGNOFF_DIR*}

cleanupTests
