# ==============================================================================
# sizing.test  Sizing script and hand model
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set cases [file join $root tests cases sizing]
source [file join $root sizing spec.tcl]
source [file join $root sizing sizing_lib.tcl]

proc near {a b tolerance} { expr {abs($a - $b) <= $tolerance * abs($b)} }

proc design_of {path} {
    set design {}
    source $path
    return $design
}

# A small table: one row per |Vgs| of 1 V and 2 V, the current of each row
# scaled by rise from 1 V to 10 V of |Vds|, and flat capacitances.
proc fake_table {name corners lengths rises {base 10.0} {edges {}}} {
    upvar 1 $name tb
    array unset tb
    set tb(corners) $corners
    set tb(lengths) $lengths
    set tb(vds) {0.5 1.0 2.0 3.0 5.0 9.0 10.0}
    set tb(vgs) {1.0 2.0}
    set tb(cvds) {0.5 10.0}
    set tb(cvgs) {0.0 3.0}
    set tb(finger_w) 5.0
    foreach corner $corners {
        foreach length $lengths rise $rises {
            foreach device {nfet pfet} {
                set rows {}
                foreach scale {0.25 1.0} {
                    set row {}
                    foreach vds $tb(vds) {
                        set slope [expr {($rise - 1.0) / 8.0}]
                        set flat [expr {$vds < 1.0 ? 0.9 : 1.0 + $slope * ($vds - 1.0)}]
                        if {$vds >= 2.0 && $vds <= 3.0} { set flat [expr {1.0 + $slope * ($vds - 1.0)}] }
                        lappend row [expr {$base * $scale * $flat}]
                    }
                    lappend rows $row
                }
                set tb(id,$device,$corner,$length) $rows
                foreach name {cgg cdg cgd cdd} value {2.0 0.5 0.5 0.5} {
                    set tb($name,$device,$corner,$length) [list [list $value $value] [list $value $value]]
                }
                set tb(edge,$device,$corner,$length) 0.001
            }
        }
    }
    foreach {key value} $edges { set tb($key) $value }
}

# ------------------------------------------------------------------ hand calculation
test ideal-p2-level16 {P2 at level 16 with an ideal source is 3.70 mA within 1 %} -body {
    set i [dict get [hand::ideal_steps spec 16] P2]
    near $i 3.70e-3 0.01
} -result 1

test ideal-p0 {P0 is 1.52 mA: 5 V over 8 clocks into the RC load} -body {
    near [dict get [hand::ideal_steps spec 1] P0] 1.519e-3 0.005
} -result 1

test ideal-n2-sign {N2 is positive at level 1, where the resistor alone would overshoot} -body {
    expr {[dict get [hand::ideal_steps spec 1] N2] > 0}
} -result 1

# ------------------------------------------------------------------ limits
test ratio-above {a ratio of 0.1201 is refused} -body {
    sizing::check_ratio 0.1201
} -returnCodes error -match glob -result "*outside*"

test ratio-below {a ratio of 0.0914 is refused} -body {
    sizing::check_ratio 0.0914
} -returnCodes error -match glob -result "*outside*"

test ratio-edges {0.0915 and 0.12 are accepted} -body {
    list [sizing::check_ratio 0.0915] [sizing::check_ratio 0.12]
} -result {0.0915 0.12}

test ratio-garbled {a ratio that is no number is refused} -body {
    sizing::check_ratio 0.1x
} -returnCodes error -match glob -result "*not a number*"

test gain-below {a gain of 1 is refused} -body {
    sizing::check_gain 1
} -returnCodes error -match glob -result "*outside*"

test gain-above {a gain of 41 is refused} -body {
    sizing::check_gain 41
} -returnCodes error -match glob -result "*outside*"

test gain-edges {gains of 2 and 40 are accepted} -body {
    list [sizing::check_gain 2] [sizing::check_gain 40]
} -result {2 40}

test gain-fraction {a gain of 2.5 is refused} -body {
    sizing::check_gain 2.5
} -returnCodes error -match glob -result "*not an integer*"

test code-above-full-scale {a step current just above full scale is refused} -body {
    sizing::check_code P2 [expr {63 * 1e-6 * 1.0001}] 1e-6
} -returnCodes error -match glob -result "*above the full scale*"

test code-at-full-scale {a step current at full scale gives code 63} -body {
    format %.3f [sizing::check_code P2 63e-6 1e-6]
} -result 63.000

test code-negative {a negative step current is refused} -body {
    sizing::check_code N2 -1e-6 1e-6
} -returnCodes error -match glob -result "*negative*"

# ------------------------------------------------------------------ largest and smallest
test largest-both-orders {the largest of two unequal values, in both orders} -body {
    list [hand::largest {1.0 2.0}] [hand::largest {2.0 1.0}]
} -result {2.0 2.0}

test smallest-both-orders {the smallest of two unequal values, in both orders} -body {
    list [hand::smallest {1.0 2.0}] [hand::smallest {2.0 1.0}]
} -result {1.0 1.0}

test largest-empty {the largest of nothing is an error} -body {
    hand::largest {}
} -returnCodes error -match glob -result "*empty*"

test pick-length-flat-last {the flat length is picked when it comes second} -body {
    fake_table tb {tt} {1 2} {3.0 1.2}
    sizing::pick_length tb pfet 1.5 0.95 0.03
} -result 2

test pick-length-flat-first {the flat length is picked when it comes first} -body {
    fake_table tb {tt} {1 2} {1.2 3.0}
    sizing::pick_length tb pfet 1.5 0.95 0.03
} -result 1

test pick-length-edge {a length at a model bin edge is passed over} -body {
    fake_table tb {tt} {1 2} {1.2 1.3} 10.0 {edge,pfet,tt,1 0.2}
    sizing::pick_length tb pfet 1.5 0.95 0.03
} -result 2

test output-width-weak-second {the weaker corner sets the width when it comes second} -body {
    fake_table strong {tt} {2} {1.2} 20.0
    fake_table weak {ss} {2} {1.2} 10.0
    array set tb [array get strong]
    foreach {key value} [array get weak id,*] { set tb($key) $value }
    set tb(corners) {tt ss}
    format %.1f [sizing::output_width tb pfet 2 1e-3 0.95]
} -result 100.0

test output-width-weak-first {the weaker corner sets the width when it comes first} -body {
    fake_table strong {tt} {2} {1.2} 20.0
    fake_table weak {ss} {2} {1.2} 10.0
    array set tb [array get strong]
    foreach {key value} [array get weak id,*] { set tb($key) $value }
    set tb(corners) {ss tt}
    format %.1f [sizing::output_width tb pfet 2 1e-3 0.95]
} -result 100.0

# ------------------------------------------------------------------ device table
test density-grid-point {the density at a grid point is the table value} -body {
    fake_table tb {tt} {2} {1.0}
    format %.3g [expr {[hand::density tb pfet tt 2 2.0 5.0] * 1e6}]
} -result 10

test density-below-grid {below the first row the square root falls linearly} -body {
    fake_table tb {tt} {2} {1.0}
    format %.4g [expr {[hand::density tb pfet tt 2 0.5 5.0] * 1e6}]
} -result 0.625

test density-below-first-vds {below the first |Vds| point the current falls linearly to zero} -body {
    fake_table tb {tt} {2} {1.0}
    # 10 uA/um x 0.9 at 0.5 V in the 2 V row, half of it at 0.25 V
    list [format %.4g [expr {[hand::density tb pfet tt 2 2.0 0.5] * 1e6}]] \
         [format %.4g [expr {[hand::density tb pfet tt 2 2.0 0.25] * 1e6}]]
} -result {9 4.5}

test density-missing-entry {a corner the table lacks is an error} -body {
    fake_table tb {tt} {2} {1.0}
    hand::density tb pfet ss 2 2.0 5.0
} -returnCodes error -match glob -result "*no entry*"

test table-short-row {a table row with a missing point is refused} -body {
    fake_table tb {tt} {2} {1.0}
    set tb(id,nfet,tt,2) [list [lrange [lindex $tb(id,nfet,tt,2) 0] 1 end] [lindex $tb(id,nfet,tt,2) 1]]
    sizing::check_table tb
} -returnCodes error -match glob -result "*row of 6 points*"

test table-garbled-value {a table value that is no number is refused} -body {
    fake_table tb {tt} {2} {1.0}
    lset tb(id,pfet,tt,2) 1 3 abc
    sizing::check_table tb
} -returnCodes error -match glob -result "*not a number*"

# ------------------------------------------------------------------ design input
test design-valid {the committed design input passes} -body {
    dict size [sizing::check_design [design_of [file join $root sizing design.tcl]]]
} -match regexp -result {^[0-9]+$}

test design-missing-key {a design input without finger_w is refused} -body {
    set design [design_of [file join $root sizing design.tcl]]
    sizing::check_design [dict remove $design finger_w]
} -returnCodes error -match glob -result "*no finger_w*"

test design-garbled {a design value that is no number is refused} -body {
    sizing::check_design [design_of [file join $cases garbled_design.tcl]]
} -returnCodes error -match glob -result "*not a number*"

test design-just-below {a finger just under the kit minimum is refused} -body {
    set design [design_of [file join $root sizing design.tcl]]
    sizing::check_design [dict replace $design finger_w 0.41]
} -returnCodes error -match glob -result "*outside*"

test design-bias-l-lowest {a bias length at its lower limit of 0.15 um is accepted} -body {
    set design [design_of [file join $root sizing design.tcl]]
    dict get [sizing::check_design [dict replace $design bias_l 0.15]] bias_l
} -result 0.15

test design-bias-w-widest {a bias width at its upper limit of 100 um is accepted} -body {
    set design [design_of [file join $root sizing design.tcl]]
    dict get [sizing::check_design [dict replace $design bias_w 100.0]] bias_w
} -result 100.0

test design-margin-above {a full-scale margin of 1.01 is refused} -body {
    set design [design_of [file join $root sizing design.tcl]]
    sizing::check_design [dict replace $design fullscale_margin_up 1.01]
} -returnCodes error -match glob -result "*fullscale_margin_up*outside*"

test design-unknown-key {an unknown design key is refused} -body {
    set design [design_of [file join $root sizing design.tcl]]
    sizing::check_design [dict replace $design finger_length 2]
} -returnCodes error -match glob -result "*unknown key*"

# ------------------------------------------------------------------ divider and budget
test divider-hand {16 and 68 units of 10 um give the ratio of the hand calculation} -body {
    set design [design_of [file join $root sizing design.tcl]]
    set divider [sizing::divider $design]
    # unit 2 fF/um2 x 10.15 um x 10.15 um = 206.045 fF; C1 = 8 units, C2 = 68,
    # hold 1 unit; 84 units of wiring on the divider node
    set unit 206.045e-15
    set c1 [expr {8 * $unit}]
    set total [expr {$c1 + 69 * $unit + [dict get $design c_gate] + 84 * [dict get $design c_par_per_unit]}]
    list [near [dict get $divider ratio] [expr {$c1 / $total}] 1e-6] \
         [near [dict get $divider load] [expr {$c1 * ($total - $c1) / $total}] 1e-6]
} -result {1 1}

test divider-level-error {the gate's change over levels is a share of the total} -body {
    set design [design_of [file join $root sizing design.tcl]]
    set divider [sizing::divider $design]
    near [dict get $divider level_error] [expr {[dict get $design c_gate_swing] / [dict get $divider total]}] 1e-9
} -result 1

test code-above-headroom {code 57.5 is refused under a headroom limit of 57} -body {
    sizing::check_code N2 57.5e-6 1e-6 57
} -returnCodes error -match glob -result "*headroom*"

test divider-too-small {a divider below 4 pF is refused} -body {
    set design [design_of [file join $root sizing design.tcl]]
    dict set design c1_units 4
    dict set design c2_units 14
    sizing::check_divider [sizing::divider $design]
} -returnCodes error -match glob -result "*below*"

# Equal moves of m and carries of c: the third N2 of a normal burst carries
# q_N2 + (c + c^3)(q_P2 - q_P1), so its worst is (0.65 + 1.15 (c + c^3)) m.
proc even_point {move carry} {
    return [dict create moves [dict create P0 $move P1 $move N2 $move P2 $move N1 $move] \
                carries [dict create P1 $carry N2 $carry P2 $carry N1 $carry]]
}

test quantization-even {equal carries give the normal burst's third N2 by hand calculation} -body {
    set point [even_point 0.1 0.44]
    set worst [sizing::quantization [dict get $point moves] [dict get $point carries] 0.15]
    # (0.65 + 1.15 x (0.44 + 0.085184)) x 0.1 = 0.125396
    list [format %.6f [dict get $worst size]] [dict get $worst step]
} -result {0.125396 {normal N2, step 7}}

# Carry 0.5 on P2 alone: only the inverted burst's first P2 starts away from
# its calibration start, by q_N1 - q_N2, so it ends at q_P2 + 0.5 (q_N1 - q_N2),
# worst 0.65 + 0.5 x 1.15 = 1.225 codes.
test quantization-one-carry {a carry on one step only reaches the step that it moves} -body {
    set worst [sizing::quantization {P0 1.0 P1 1.0 N2 1.0 P2 1.0 N1 1.0} {P1 0.0 N2 0.0 P2 0.5 N1 0.0} 0.15]
    list [format %.4f [dict get $worst size]] [dict get $worst step]
} -result {1.2250 {inverted P2, step 3}}

test quantization-no-carry {without carries every step ends within its own interval} -body {
    set worst [sizing::quantization {P0 0.2 P1 0.1 N2 0.1 P2 0.1 N1 0.1} {P1 0.0 N2 0.0 P2 0.0 N1 0.0} 0.15]
    format %.3f [dict get $worst size]
} -result 0.130

test budget-does-not-close {a full LSB of DNL leaves nothing for the comparator} -body {
    set design [design_of [file join $root sizing design.tcl]]
    dict set design dnl_budget_lsb 1.0
    sizing::budget $design [dict create tt [dict create 16 [even_point 0.158 0.4205]]] [sizing::divider $design]
} -returnCodes error -match glob -result "*does not close*"

# 0.3 - ((0.65 + 1.15 x (0.1 + 0.001)) x 0.15 + 0.01 x 9.0 + 0.03)
#   = 0.3 - (0.114923 + 0.09 + 0.03) = 0.065077 V, 6.51 mV at r = 0.1
test budget-offset {the offset share scales with the ratio} -body {
    set design [design_of [file join $root sizing design.tcl]]
    dict set design replay_share 0.030
    set points [dict create tt [dict create 16 [even_point 0.15 0.1]]]
    set budget [sizing::budget $design $points [dict create ratio 0.1 ratio_error 0.01]]
    format %.2f [dict get $budget offset_mv]
} -result 6.51

# Level 1 (VH 5.25 V), moves 0.15, carry 0.1: 0.114923 + 0.0525 + 0.03 leaves 0.102577 V.
# Level 16 (VH 9 V), moves 0.12, carry 0.4: (0.65 + 1.15 x 0.464) x 0.12 =
# 0.14204, + 0.09 + 0.03 leaves 0.03796 V, 3.80 mV.
test budget-least-room-second {the level with the least room sets the target, given second} -body {
    set design [design_of [file join $root sizing design.tcl]]
    dict set design replay_share 0.030
    set points [dict create tt [dict create 1 [even_point 0.15 0.1] 16 [even_point 0.12 0.4]]]
    set budget [sizing::budget $design $points [dict create ratio 0.1 ratio_error 0.01]]
    list [dict get $budget level] [format %.2f [dict get $budget offset_mv]]
} -result {16 3.80}

test budget-least-room-first {the level with the least room sets the target, given first} -body {
    set design [design_of [file join $root sizing design.tcl]]
    dict set design replay_share 0.030
    set points [dict create ss_cold [dict create 16 [even_point 0.12 0.4]] tt [dict create 1 [even_point 0.15 0.1]]]
    set budget [sizing::budget $design $points [dict create ratio 0.1 ratio_error 0.01]]
    list [dict get $budget level] [dict get $budget corner] [format %.2f [dict get $budget offset_mv]]
} -result {16 ss_cold 3.80}

test budget-carry-one {a carry of 1 never decays and is refused} -body {
    set design [design_of [file join $root sizing design.tcl]]
    sizing::budget $design [dict create tt [dict create 8 [even_point 0.14 1.0]]] [dict create ratio 0.1 ratio_error 0.01]
} -returnCodes error -match glob -result "*does not decay*"

test budget-empty {a budget without levels is refused} -body {
    set design [design_of [file join $root sizing design.tcl]]
    sizing::budget $design {} [dict create ratio 0.1 ratio_error 0.01]
} -returnCodes error -match glob -result "*no level*"

test worst-level-both-orders {the largest replay error picks the level, in both orders} -body {
    list [sizing::worst_level {1 0.01 2 -0.03 3 0.02}] [sizing::worst_level {3 0.02 2 -0.03 1 0.01}]
} -result {2 2}

test worst-level-empty {no replay error is refused} -body {
    sizing::worst_level {}
} -returnCodes error -match glob -result "*no replay error*"

# ------------------------------------------------------------------ coupled step model
# Flat capacitances per um: cgg 2.0, cdg 0.5, cgd 0.25, cdd 0.4 fF. Each
# mirror has a 10 um diode and a 30 um output, both devices off, so
#   gate node  10 (2.0 + 0.4 - 0.25 - 0.5) + 30 x 2.0 = 76.5 fF
#   to gate    30 x 0.25 = 7.5 fF,  to output 30 x 0.5 = 15 fF
#   output     10 pF + 2 x 30 x 0.4 fF = 10.024 pF
# With 1 mA drawn from the pull-up gate and 5 V on 4 kOhm,
#   dV/dt  = (-1.25 mA - 15/76.5 x 1 mA) / (10.024 pF - 2 x 15 x 7.5 / 76.5 fF)
#          = -1.44304e8 V/s
#   pull-up drive rate  (1 mA - 7.5 fF x dV/dt) / 76.5 fF = 1.30860e10 V/s
#   pull-down gate rate 7.5 fF x dV/dt / 76.5 fF          = -1.41474e7 V/s
proc coupled_table {} {
    upvar 1 tb tb
    fake_table tb {tt} {2} {1.0}
    foreach device {nfet pfet} {
        foreach name {cgg cdg cgd cdd} value {2.0 0.5 0.25 0.4} {
            set tb($name,$device,tt,2) [list [list $value $value] [list $value $value]]
        }
    }
    array unset hand::caps
}

proc coupled_stage {} {
    set mirror {length 2 w_diode 10.0 w_out 30.0 c_io 0.0 c_in 0.0 c_out 0.0}
    return [dict create c_load 10e-12 r_load 4000.0 vhv 10.0 \
                up [dict merge $mirror {device pfet}] down [dict merge $mirror {device nfet}]]
}

test coupled-rates {the three node rates match the hand solution} -body {
    coupled_table
    lassign [hand::derivatives tb [coupled_stage] tt {5.0 0.0 0.0} 1e-3 0.0 {}] rates
    lassign $rates dv dup ddown
    list [format %.5e $dv] [format %.5e $dup] [format %.5e $ddown]
} -result {-1.44304e+08 1.30860e+10 -1.41474e+07}

# Clamping the pull-down gate drops its row: (-1.25 mA - 15/76.5 x 1 mA) /
# (10.024 pF - 15 x 7.5 / 76.5 fF) = -1.44283e8 V/s.
test coupled-clamp {a clamped gate holds still and leaves the output's rate} -body {
    coupled_table
    lassign [hand::derivatives tb [coupled_stage] tt {5.0 0.0 0.0} 1e-3 0.0 down] rates
    lassign $rates dv dup ddown
    list [format %.5e $dv] $ddown
} -result {-1.44283e+08 0.0}

test coupled-clamp-with-input {a clamped mirror with input current is refused} -body {
    coupled_table
    hand::run_step tb [coupled_stage] tt [hand::rest_state] 0.0 1e-3 1e-9 down
} -returnCodes error -match glob -result "*clamped but has input*"

# ------------------------------------------------------------------ script
proc run_sizing {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root sizing sizing.tcl] {*}$args 2>@1} output]
    return [list $status $output]
}

test script-missing-design {a missing design file stops the script} -body {
    run_sizing -design [file join $cases no_such_design.tcl] -out [file join [tcltest::temporaryDirectory] s1]
} -match glob -result {1 *design file*missing*}

test script-garbled-design {a garbled design file stops the script} -body {
    run_sizing -design [file join $cases garbled_design.tcl] -out [file join [tcltest::temporaryDirectory] s2]
} -match glob -result {1 *not a number*}

test script-broken-design {a design file that is not Tcl stops the script} -body {
    run_sizing -design [file join $cases broken_design.tcl] -out [file join [tcltest::temporaryDirectory] s3]
} -match glob -result {1 *cannot be read*}

test script-garbled-table {a garbled device table stops the script} -body {
    run_sizing -table [file join $cases garbled_table.tcl] -out [file join [tcltest::temporaryDirectory] s4]
} -match glob -result {1 *not a number*}

test script-unknown-option {an unknown option stops the script} -body {
    run_sizing -tables x
} -match glob -result {1 *unknown option*}

cleanupTests
