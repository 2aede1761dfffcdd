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

proc bounds_of {path} {
    set design {}
    set design_bounds {}
    source $path
    return $design_bounds
}
set design_bounds [bounds_of [file join $root sizing design.tcl]]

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

# A capacitance grid of |Vgs| 0 and 1 V by |Vds| 0 and 1 V, rows over cvgs
# and entries over cvds: cgg is 1 and 3 fF/um in the 0 V row and 5 and 9
# fF/um in the 1 V row, cdg, cgd and cdd are flat at 2, 0.5 and 0.25 fF/um.
proc cap_grid {name} {
    upvar 1 $name tb
    array unset tb
    array unset hand::caps
    set tb(cvgs) {0.0 1.0}
    set tb(cvds) {0.0 1.0}
    set tb(cgg,nfet,tt,1) {{1.0 3.0} {5.0 9.0}}
    foreach entry {cdg cgd cdd} value {2.0 0.5 0.25} {
        set tb($entry,nfet,tt,1) [list [list $value $value] [list $value $value]]
    }
}

proc cap_entries {table vgs vds} {
    upvar 1 $table tb
    lmap x [hand::cap_matrix tb nfet tt 1 $vgs $vds] { format %.4f [expr {$x * 1e15}] }
}

# Each corner weighs (1 - g or g) x (1 - d or d) at |Vgs| g and |Vds| d. The
# middle gives (1 + 3 + 5 + 9) / 4 = 4.5 fF/um, the same under a swap of the
# axes, hence the two points off the diagonal:
#   0.25 V, 0.75 V: 0.75 x 0.25 x 1 + 0.75 x 0.75 x 3 + 0.25 x 0.25 x 5 + 0.25 x 0.75 x 9 = 3.875
#   0.75 V, 0.25 V: 0.25 x 0.75 x 1 + 0.25 x 0.25 x 3 + 0.75 x 0.75 x 5 + 0.75 x 0.25 x 9 = 4.875
test cap-matrix-middle {cgg at 0.5 V and 0.5 V is 4.5 fF/um, the mean of the four corners} -body {
    cap_grid tb
    cap_entries tb 0.5 0.5
} -result {4.5000 2.0000 0.5000 0.2500}

test cap-matrix-off-diagonal {cgg at |Vgs| 0.25 V, |Vds| 0.75 V and the other way round is 3.875 and 4.875 fF/um} -body {
    cap_grid tb
    list [lindex [cap_entries tb 0.25 0.75] 0] [lindex [cap_entries tb 0.75 0.25] 0]
} -result {3.8750 4.8750}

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
    dict size [sizing::check_design [design_of [file join $root sizing design.tcl]] $design_bounds]
} -match regexp -result {^[0-9]+$}

test design-missing-key {a design input without finger_w is refused} -body {
    set design [design_of [file join $root sizing design.tcl]]
    sizing::check_design [dict remove $design finger_w] $design_bounds
} -returnCodes error -match glob -result "*no finger_w*"

test design-garbled {a design value that is no number is refused} -body {
    sizing::check_design [design_of [file join $cases garbled_design.tcl]] $design_bounds
} -returnCodes error -match glob -result "*not a number*"

test design-just-below {a finger just under the kit minimum is refused} -body {
    set design [design_of [file join $root sizing design.tcl]]
    sizing::check_design [dict replace $design finger_w 0.41] $design_bounds
} -returnCodes error -match glob -result "*outside*"

test design-bias-l-lowest {a bias length at its lower limit of 0.15 um is accepted} -body {
    set design [design_of [file join $root sizing design.tcl]]
    dict get [sizing::check_design [dict replace $design bias_l 0.15] $design_bounds] bias_l
} -result 0.15

test design-bias-w-widest {a bias width at its upper limit of 100 um is accepted} -body {
    set design [design_of [file join $root sizing design.tcl]]
    dict get [sizing::check_design [dict replace $design bias_w 100.0] $design_bounds] bias_w
} -result 100.0

test design-margin-above {a full-scale margin of 1.01 is refused} -body {
    set design [design_of [file join $root sizing design.tcl]]
    sizing::check_design [dict replace $design fullscale_margin_up 1.01] $design_bounds
} -returnCodes error -match glob -result "*fullscale_margin_up*outside*"

test design-unknown-key {an unknown design key is refused} -body {
    set design [design_of [file join $root sizing design.tcl]]
    sizing::check_design [dict replace $design finger_length 2] $design_bounds
} -returnCodes error -match glob -result "*unknown key*"

test design-bounds-garbled {a bounds row without its high bound is refused} -body {
    set design [design_of [file join $root sizing design.tcl]]
    sizing::check_design $design [lrange $design_bounds 0 end-1]
} -returnCodes error -match glob -result "*rows of key, kind, low and high*"

test design-bounds-reversed {bounds whose low lies above their high are refused} -body {
    set design [design_of [file join $root sizing design.tcl]]
    sizing::check_design $design [concat {finger_w number 100.0 0.42} [lrange $design_bounds 4 end]]
} -returnCodes error -match glob -result "*finger_w run from 100.0 down to 0.42*"

# Every bound of the design file, restated in this test: the bound itself is
# accepted, being inside, and a value one part in a thousand beyond it is
# refused. A zero low bound is passed by a thousandth of the high bound and an
# integer bound by one. A list input is given as one element.
#   key                   low      below      high        above
set bound_cases {
    finger_w              0.42     0.4196     100.0       100.1
    rise_tolerance        1.0      0.999      3.0         3.003
    bin_edge_limit        0.01     0.00999    0.3         0.3003
    sat_ratio_min         0.5      0.4995     1.0         1.001
    fullscale_margin_up   0.0      -0.001     1.0         1.001
    fullscale_margin_down 0.0      -0.001     1.0         1.001
    mirror_pole_target    1e-10    0.999e-10  10e-9       10.01e-9
    max_code              32       31         63          64
    wire_io_up            0.0      -1e-17     1e-14       1.001e-14
    wire_in_up            0.0      -1e-17     1e-14       1.001e-14
    wire_out_up           0.0      -1e-17     1e-14       1.001e-14
    wire_io_down          0.0      -1e-17     1e-14       1.001e-14
    wire_in_down          0.0      -1e-17     1e-14       1.001e-14
    wire_out_down         0.0      -1e-17     1e-14       1.001e-14
    bias_current          1e-7     0.999e-7   1e-3        1.001e-3
    bias_w                0.42     0.4196     100.0       100.1
    bias_l                0.15     0.14985    100.0       100.1
    bias_fingers          1        0          64          65
    dac_node_v            0.1      0.0999     1.0         1.001
    unit_sat_min          0.5      0.4995     1.0         1.001
    unit_sigma_margin     0.1      0.0999     1.0         1.001
    dnl_samples           100      99         1000000     1000001
    dnl_seed              1        0          2147483647  2147483648
    unit_fingers          1        0          8           9
    unit_lengths          0.5      0.4995     8.0         8.008
    unit_widths           0.42     0.4196     40.0        40.04
    mim_unit_w            2.0      1.998      30.0        30.03
    mim_unit_l            2.0      1.998      30.0        30.03
    c1_units              1        0          400         401
    c2_units              1        0          2000        2001
    c_hold_units          0        -1         20          21
    c_gate                0.0      -1e-14     1e-11       1.001e-11
    c_gate_swing          0.0      -1e-15     1e-12       1.001e-12
    c_par_div             0.0      -5e-15     5e-12       5.005e-12
    c_par_mid             0.0      -5e-15     5e-12       5.005e-12
    c_par_c1a             0.0      -5e-15     5e-12       5.005e-12
    c_par_c1b             0.0      -5e-15     5e-12       5.005e-12
    c_par_out_div         0.0      -1e-15     1e-12       1.001e-12
    c_par_out             0.0      -5e-15     5e-12       5.005e-12
    dnl_budget_lsb        0.0      -0.001     1.0         1.001
    replay_share          0.0      -0.0003    0.3         0.3003
    replay_target         0.0      -0.0003    0.3         0.3003
}

test design-bound-cases {the cases below cover every bound of the design file, once} -body {
    set cases_keys [lsort [lmap {key low below high above} $bound_cases {set key}]]
    set table_keys [lsort [lmap {key kind low high} $design_bounds {set key}]]
    list [llength $cases_keys] [expr {[lsort -unique $cases_keys] eq $table_keys}]
} -result {42 1}

foreach {key low below high above} $bound_cases {
    foreach {side at beyond} [list low $low $below high $high $above] {
        test design-bound-$key-$side "$key of $at is accepted and $beyond refused" -body {
            set design [design_of [file join $root sizing design.tcl]]
            set kept [dict get [sizing::check_design [dict replace $design $key $at] $design_bounds] $key]
            set refused [catch {sizing::check_design [dict replace $design $key $beyond] $design_bounds} message]
            list $kept $refused [string match "design $key *outside*" $message]
        } -result [list $at 1 1]
    }
}

# ------------------------------------------------------------------ divider and budget
# Kit unit capacitors of the sizing's MIM unit at the typical, high and low
# corners (unit table), round figures for the hand calculations below.
set mim_units {typical 206e-15 high 234e-15 low 180e-15}

test divider-hand {16 and 68 units of 206 fF give the ratio of the hand calculation} -body {
    set design [design_of [file join $root sizing design.tcl]]
    dict set design c_par_div 0.252e-12
    dict set design c_par_mid 0.0
    dict set design c_par_c1a 0.0
    dict set design c_par_c1b 0.0
    dict set design c_par_out_div 0.0
    dict set design c_par_out 0.0
    set divider [sizing::divider $design $mim_units]
    # C1 = 16 x 206 / 2 = 1648 fF; below it 69 x 206 + 250 + 252 = 14716 fF;
    # ratio 1648 / 16364 = 0.1007089; load on OUT 1648 x (1 - 0.1007089) = 1482.03 fF
    list [format %.6f [dict get $divider ratio]] [format %.2f [expr {[dict get $divider load] * 1e15}]]
} -result {0.100709 1482.03}

test divider-corners {the MIM corners move the ratio as the fixed capacitance sets} -body {
    set design [design_of [file join $root sizing design.tcl]]
    dict set design c_par_div 0.252e-12
    dict set design c_par_mid 0.0
    dict set design c_par_c1a 0.0
    dict set design c_par_c1b 0.0
    dict set design c_par_out_div 0.0
    dict set design c_par_out 0.0
    set divider [sizing::divider $design $mim_units]
    # typical 1648 / 16364 = 0.1007089
    # low: 1440 / (1440 + 69 x 180 + 502) = 1440 / 14362 = 0.1002646, 0.4412 % below
    # high: 1872 / (1872 + 69 x 234 + 502) = 1872 / 18520 = 0.1010799, 0.3684 % above
    format %.4f [expr {100 * [dict get $divider corner_error]}]
} -result 0.4412

# The array's own wiring from OUT to ground loads the output one to one and
# leaves the ratio alone: 1482.03 fF of the hand calculation above plus 546 fF.
test divider-out-wiring {wiring from OUT to ground adds to the load on the output} -body {
    set design [design_of [file join $root sizing design.tcl]]
    foreach key {c_par_mid c_par_c1a c_par_c1b c_par_out_div} { dict set design $key 0.0 }
    dict set design c_par_div 0.252e-12
    dict set design c_par_out 0.546e-12
    set divider [sizing::divider $design $mim_units]
    list [format %.6f [dict get $divider ratio]] [format %.2f [expr {[dict get $divider load] * 1e15}]]
} -result {0.100709 2028.03}

test divider-ratio-middle-node {capacitance on C1's middle node lowers the ratio} -body {
    # a = b = 2 pF, m = 1 pF, bottom 10 pF: (2 x 2) / ((2 + 10) x 5 - 4) = 4 / 56
    format %.6f [sizing::divider_ratio 2e-12 2e-12 1e-12 10e-12]
} -result 0.071429

test divider-ratio-coupling {coupling from OUT to the divider node raises the ratio} -body {
    # a = b = 2 pF, m = 0, bottom 10 pF, coupling 0.5 pF:
    # (4 + 0.5 x 4) / ((2 + 10 + 0.5) x 4 - 4) = 6 / 46
    format %.6f [sizing::divider_ratio 2e-12 2e-12 0 10e-12 0.5e-12]
} -result 0.130435

test divider-ratio-negative {a negative capacitance is refused} -body {
    sizing::divider_ratio 2e-12 2e-12 -1e-15 10e-12
} -returnCodes error -match glob -result "*negative*"

test divider-missing-corner {a unit without its low corner is refused} -body {
    set design [design_of [file join $root sizing design.tcl]]
    sizing::divider $design {typical 206e-15 high 234e-15}
} -returnCodes error -match glob -result "*no low corner*"

# The case array of the divider bench's tests in sizing terms: units 200 fF,
# halves of 4, C2 10 and hold 1, gate 250 fF, wiring 22 fF on the divider
# node, 5 fF on the middle node, 1 fF from OUT to the divider node; its ratio
# by hand is 0.1390813 (tests/divider_post.test).
test divider-wiring {extracted wiring enters the sizing's ratio} -body {
    set design [design_of [file join $root sizing design.tcl]]
    foreach {key value} {c1_units 4 c2_units 10 c_hold_units 1 c_gate 250e-15 c_par_div 22e-15
                         c_par_mid 5e-15 c_par_c1a 0 c_par_c1b 0 c_par_out_div 1e-15 c_par_out 0} {
        dict set design $key $value
    }
    format %.7f [dict get [sizing::divider $design {typical 200e-15 high 230e-15 low 180e-15}] ratio]
} -result 0.1390813

test divider-level-error {the gate's change over levels is a share of the total} -body {
    set design [design_of [file join $root sizing design.tcl]]
    set divider [sizing::divider $design $mim_units]
    near [dict get $divider level_error] [expr {[dict get $design c_gate_swing] / [dict get $divider total]}] 1e-9
} -result 1

# ------------------------------------------------------------------ DAC units
test unit-sigma-target {0.15 LSB at 3 sigma with the mid-scale factor sqrt(63)} -body {
    # 0.15 / (3 x sqrt(63)) = 0.15 / 23.8118 = 0.0062994
    format %.7f [sizing::unit_sigma_target 0.15 [expr {sqrt(63)}]]
} -result 0.0062994

test unit-sigma-target-negative {a negative DNL allowance is refused} -body {
    sizing::unit_sigma_target -0.15 9.0
} -returnCodes error -match glob -result "*must be positive*"

test unit-sigma-target-garbled {a DNL factor that is not a number is refused} -body {
    sizing::unit_sigma_target 0.15 nine
} -returnCodes error -match glob -result "*DNL factor*"

# Two bits, units 1 + a and 2 + b with var(a) = 1 and var(b) = 2: to first
# order the steps are (2a - b)/3, (2b - 4a)/3 and (2a - b)/3 LSB, so the
# middle one is always the largest, with sigma sqrt((16 + 8) / 9) = 1.633.
test dnl-factor-two-bits {two bits give the hand spread of their middle step} -body {
    set f [sizing::dnl_factor 2 20000 2024]
    expr {abs($f / 1.633 - 1.0) < 0.02}
} -result 1

# tests/cases/sizing/dnl_factor.py, a NumPy Monte Carlo of 200,000 draws,
# printed 9.097 for six bits.
test dnl-factor-six-bits {six bits agree with the NumPy simulation within 2 %} -body {
    set f [sizing::dnl_factor 6 20000 2024]
    list [expr {abs($f / 9.097 - 1.0) < 0.02}] [expr {$f > sqrt(63)}]
} -result {1 1}

test dnl-factor-garbled {a count of draws that is not a whole number is refused} -body {
    sizing::dnl_factor 6 many 2024
} -returnCodes error -match glob -result "*samples*"

test dnl-factor-too-few {99 draws, one short of the least, are refused} -body {
    sizing::dnl_factor 6 99 2024
} -returnCodes error -match glob -result "*samples '99'*at least 100*"

test dnl-factor-one-bit {one bit has no step to judge and is refused} -body {
    sizing::dnl_factor 1 1000 2024
} -returnCodes error -match glob -result "*bits*"

test unit-sigma-hand {gm/id 10 and 3.356 mV um over 40 um2} -body {
    # 10 x 3.356e-3 / sqrt(40) = 0.033560 / 6.32456 = 0.0053063
    format %.7f [sizing::unit_sigma 3.356e-3 10.0 20 2]
} -result 0.0053063

# A unit table of two lengths and two widths at one corner, gm/id and
# saturation given per size, flat over the current.
proc fake_units {name entries {corners tt}} {
    upvar 1 $name ut
    array unset ut
    set ut(corners) $corners
    set ut(lengths) {2 4}
    set ut(widths) {10 20}
    set ut(currents) {25 35 45}
    set ut(avt) 3.356e-3
    foreach corner $corners {
        foreach {size gm_id sat} $entries {
            lassign $size l w
            foreach i $ut(currents) {
                set ut($corner,$l,$w,$i) [dict create vgs 0.8 gm_id $gm_id id [expr {$i * 1e-6}] sat $sat]
            }
        }
    }
}

# sigma at gm/id 10: 2 x 10 gives 0.33560 / sqrt(20) = 0.7504 %, 2 x 20 gives
# 0.5306 %, 4 x 10 gives 0.5306 %, 4 x 20 gives 0.3752 %.
test unit-least-area {the least area that meets mismatch and saturation is chosen} -body {
    fake_units ut {{2 10} 10 0.99 {2 20} 10 0.99 {4 10} 10 0.99 {4 20} 10 0.99}
    set chosen [dict get [sizing::unit ut 30e-6 0.006 0.975 2] chosen]
    list [dict get $chosen l] [dict get $chosen w]
} -result {2 20}

test unit-saturation-decides {a unit below the saturation limit is passed over} -body {
    fake_units ut {{2 10} 10 0.99 {2 20} 10 0.974 {4 10} 10 0.976 {4 20} 10 0.99}
    set chosen [dict get [sizing::unit ut 30e-6 0.006 0.975 2] chosen]
    list [dict get $chosen l] [dict get $chosen w]
} -result {4 10}

test unit-tie-both-orders {on equal area the smaller mismatch wins, in either table order} -body {
    # 2 x 20 and 4 x 10 are both 40 um2; gm/id 9 against 10 on the other
    fake_units ut {{2 10} 10 0.99 {2 20} 9 0.99 {4 10} 10 0.99 {4 20} 10 0.99}
    set first [dict get [sizing::unit ut 30e-6 0.006 0.975 2] chosen]
    fake_units ut {{2 10} 10 0.99 {2 20} 10 0.99 {4 10} 9 0.99 {4 20} 10 0.99}
    set second [dict get [sizing::unit ut 30e-6 0.006 0.975 2] chosen]
    list [dict get $first l] [dict get $first w] [dict get $second l] [dict get $second w]
} -result {2 20 4 10}

# At gm/id 12 on a second corner, 2 x 20 gives 12 x 0.003356 / sqrt(40) =
# 0.6367 %, past the 0.6 % target, and 4 x 10 the same; 4 x 20 gives
# 0.4503 % and is the least area that passes there. In the other order of
# corners the same unit wins.
test unit-worst-gm-id {the corner of largest gm/id sets the mismatch, in either corner order} -body {
    set result {}
    foreach corners {{tt ss_cold} {ss_cold tt}} {
        fake_units ut {{2 10} 10 0.99 {2 20} 10 0.99 {4 10} 10 0.99 {4 20} 10 0.99} $corners
        foreach size {{2 10} {2 20} {4 10} {4 20}} {
            lassign $size l w
            foreach i {25 35 45} {
                set ut(ss_cold,$l,$w,$i) [dict replace $ut(ss_cold,$l,$w,$i) gm_id 12]
            }
        }
        set chosen [dict get [sizing::unit ut 30e-6 0.006 0.975 2] chosen]
        lappend result [list [dict get $chosen l] [dict get $chosen w] [format %.4f [expr {100 * [dict get $chosen sigma]}]]]
    }
    set result
} -result {{4 20 0.4503} {4 20 0.4503}}

test unit-worst-corner {the saturation of the worst corner counts} -body {
    fake_units ut {{2 10} 10 0.99 {2 20} 10 0.99 {4 10} 10 0.99 {4 20} 10 0.99} {tt ff_hot}
    set ut(ff_hot,2,20,25) [dict replace $ut(ff_hot,2,20,25) sat 0.90]
    set ut(ff_hot,2,20,35) [dict replace $ut(ff_hot,2,20,35) sat 0.90]
    set chosen [dict get [sizing::unit ut 30e-6 0.006 0.975 2] chosen]
    list [dict get $chosen l] [dict get $chosen w]
} -result {4 10}

test unit-none-fits {a target no unit meets is an error} -body {
    fake_units ut {{2 10} 10 0.99 {2 20} 10 0.99 {4 10} 10 0.99 {4 20} 10 0.99}
    sizing::unit ut 30e-6 0.003 0.975 2
} -returnCodes error -match glob -result "*no unit of the table*"

test unit-current-off-table {a current outside the table is an error} -body {
    fake_units ut {{2 10} 10 0.99 {2 20} 10 0.99 {4 10} 10 0.99 {4 20} 10 0.99}
    sizing::unit ut 50e-6 0.006 0.975 2
} -returnCodes error -match glob -result "*outside the unit table*"

test unit-interpolation {gm/id between two table currents is interpolated} -body {
    fake_units ut {{2 10} 10 0.99 {2 20} 10 0.99 {4 10} 10 0.99 {4 20} 10 0.99}
    set ut(tt,2,10,35) [dict replace $ut(tt,2,10,35) gm_id 12.0]
    # 30 uA lies halfway from 25 uA (gm/id 10) to 35 uA (12)
    sizing::unit_point ut tt 2 10 30e-6 gm_id
} -result 11.0

test unit-table-other-node {a unit table made at another DAC node voltage is refused} -body {
    set design [design_of [file join $root sizing design.tcl]]
    source [file join $root sizing unit_table.tcl]
    array set ut [array get unittable]
    set ut(dac_node_v) 0.40
    sizing::check_unit_table ut $design
} -returnCodes error -match glob -result "*DAC node*"

test unit-table-missing-key {a unit table without its MIM corners is refused} -body {
    set design [design_of [file join $root sizing design.tcl]]
    source [file join $root sizing unit_table.tcl]
    array set ut [array get unittable]
    unset ut(mim,low)
    sizing::check_unit_table ut $design
} -returnCodes error -match glob -result "*no mim,low*"

test code-above-headroom {code 57.5 is refused under a headroom limit of 57} -body {
    sizing::check_code N2 57.5e-6 1e-6 57
} -returnCodes error -match glob -result "*headroom*"

# 4 / 2 x 206 + 14 x 206 + 502 = 3798 fF, ratio 412 / 3798 = 0.108, with no
# wiring on C1's middle node or across C1
test divider-too-small {a divider below 4 pF is refused} -body {
    set design [design_of [file join $root sizing design.tcl]]
    dict set design c_par_div 0.252e-12
    dict set design c_par_mid 0.0
    dict set design c_par_c1a 0.0
    dict set design c_par_c1b 0.0
    dict set design c_par_out_div 0.0
    dict set design c_par_out 0.0
    dict set design c1_units 4
    dict set design c2_units 13
    sizing::check_divider [sizing::divider $design $mim_units]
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
    sizing::budget $design [dict create tt [dict create 16 [even_point 0.158 0.4205]]] [sizing::divider $design $mim_units]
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

test script-unbounded-design {a design file without its bounds table stops the script} -body {
    run_sizing -design [file join $cases unbounded_design.tcl] -out [file join [tcltest::temporaryDirectory] s5]
} -match glob -result {1 *no design_bounds*}

test script-garbled-table {a garbled device table stops the script} -body {
    run_sizing -table [file join $cases garbled_table.tcl] -out [file join [tcltest::temporaryDirectory] s4]
} -match glob -result {1 *not a number*}

test script-unknown-option {an unknown option stops the script} -body {
    run_sizing -tables x
} -match glob -result {1 *unknown option*}

cleanupTests
