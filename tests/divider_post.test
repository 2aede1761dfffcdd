# ==============================================================================
# divider_post.test  Divider bench against the hand model
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases divider_post]
source [file join $root sizing divider_post.tcl]

proc case {name} { return [file join $::cases $name] }

# Four decimals, with no sign on a rounded zero.
proc four {x} { return [format %.4f [expr {abs($x) < 5e-5 ? 0.0 : $x}]] }

# The case array with 200 fF units and a 250 fF comparator gate:
#   a = 4 x 200 = 800 fF, b = 800 fF, m = 5 fF (MID to VSS),
#   bottom = 10 x 200 + 200 (hold) + 20 + 2 + 250 = 2472 fF, coupling 1 fF;
#   ratio = (800 x 800 + 1 x 1605) / ((800 + 2472 + 1) x 1605 - 800 x 800)
#         = 641605 / 4613165 = 0.1390813
proc case_capacitors {} {
    set netlist [divider_post::read_netlist [case array.spice] divider_array]
    return [divider_post::capacitors $netlist 200e-15 250e-15]
}

# ------------------------------------------------------------------ hand model
test hand-ratio {the case array's ratio by hand calculation} -body {
    format %.7f [divider_post::hand_ratio [case_capacitors]]
} -result 0.1390813

# DIV to VSS holds 15 + 5 fF written in both orders and HOLD's 2 fF: 22 fF
test capacitors-sorted {wiring capacitors add up whatever the order of their nets} -body {
    set c [case_capacitors]
    lmap name {a b m bottom coupling wire_div wire_mid} {format %.1f [expr {[dict get $c $name] * 1e15}]}
} -result {800.0 800.0 5.0 2472.0 1.0 22.0 5.0}

test units-counted {units are counted per pair of plates, dummies apart} -body {
    set netlist [divider_post::read_netlist [case array.spice] divider_array]
    lmap pair {MID,OUT DIV,MID DIV,VSS VSS,VSS} {dict get $netlist units $pair}
} -result {4 4 11 2}

# Into the hold node: 0.2 + 0.1 fF from OUT, 0.45 fF from MID; the 0.8 fF
# from DIV is not counted, since DIV and HOLD are one node while tracking.
test hold-coupling {wiring from OUT and MID into the hold node is summed apart} -body {
    set netlist [divider_post::read_netlist [case hold.spice] divider_array]
    set c [divider_post::capacitors $netlist 200e-15 250e-15]
    list [format %.2f [expr {[dict get $c hold_out] * 1e15}]] [format %.2f [expr {[dict get $c hold_mid] * 1e15}]]
} -result {0.30 0.45}

test hold-coupling-none {an array with no wiring into the hold node reads zero} -body {
    set c [case_capacitors]
    list [dict get $c hold_out] [dict get $c hold_mid]
} -result {0.0 0.0}

# 15 + 5 fF to VSS, HOLD's 2 fF and 4 fF to the substrate net: 26 fF
test netlist-substrate {the substrate net tied to ground counts as VSS} -body {
    set netlist [divider_post::read_netlist [case substrate.spice] divider_array]
    format %.1f [expr {[dict get $netlist wires DIV,VSS] * 1e15}]
} -result 26.0

test netlist-resistor {a wire resistor fails} -body {
    divider_post::read_netlist [case resistor.spice] divider_array
} -returnCodes error -match glob -result "*holds a resistor*"

test netlist-two-sizes {units of two sizes fail} -body {
    divider_post::read_netlist [case two_sizes.spice] divider_array
} -returnCodes error -match glob -result "*two sizes*"

test netlist-floating {a capacitor to a net that is no port fails} -body {
    divider_post::read_netlist [case floating.spice] divider_array
} -returnCodes error -match glob -result "*a_5_7# is no port*"

test netlist-garbled {a value that is no SPICE number fails} -body {
    divider_post::read_netlist [case garbled.spice] divider_array
} -returnCodes error -match glob -result "*not a SPICE number*"

test netlist-port-lost {a subcircuit without its HOLD port fails} -body {
    divider_post::read_netlist [case no_hold.spice] divider_array
} -returnCodes error -match glob -result "*no port HOLD*"

test netlist-missing {a missing netlist fails} -body {
    divider_post::read_netlist [case no_such.spice] divider_array
} -returnCodes error -match glob -result "*missing*"

test netlist-other-cell {a netlist without the cell fails} -body {
    divider_post::read_netlist [case array.spice] dac_up_array
} -returnCodes error -match glob -result "*no subcircuit dac_up_array*"

# ------------------------------------------------------------------ figures
# The case log is the hand ratio, 0.1 % high at 5.25 V and 0.2 % low at
# 4.75 V; against a sizing ratio equal to the hand one the shifts are the
# same, and the spread over levels is 0.1 + 0.2 = 0.3 %. MID sits at 0.52 of
# the output, so at 10 V C1's upper half holds 10 - 5.2 = 4.8 V.
test figures-hand {errors, shifts, spread and plate voltage by hand calculation} -body {
    set c [case_capacitors]
    set values [divider_post::read_log [case hand.log]]
    set result [divider_post::compare $values $c 0.13908130318338927]
    list [lmap x [dict get $result errors] {four $x}] \
         [format %.4f [dict get $result spread]] [format %.3f [dict get $result plate]]
} -result {{0.0000 0.0010 -0.0020 0.0000 0.0000 0.0000 0.0000} 0.0030 4.800}

test figures-shift-sizing {the shift is taken against the sizing's ratio} -body {
    set c [case_capacitors]
    set values [divider_post::read_log [case hand.log]]
    # sizing ratio 0.5 % above the hand one: 5 V reads 1 / 1.005 - 1 = -0.4975 %
    set result [divider_post::compare $values $c [expr {0.13908130318338927 * 1.005}]]
    format %.5f [lindex [dict get $result shifts] 0]
} -result -0.00498

test figures-spread-past {a spread just past 0.24 % reads as 0.25 %} -body {
    set result [divider_post::compare [divider_post::read_log [case level_spread.log]] [case_capacitors] 0.13908130318338927]
    format %.4f [dict get $result spread]
} -result 0.0025

test figures-plate-past {5.01 V across C1's upper half reads as such} -body {
    set result [divider_post::compare [divider_post::read_log [case plate_past.log]] [case_capacitors] 0.13908130318338927]
    format %.3f [dict get $result plate]
} -result 5.010

test figures-swapped {VH and VL swapped fail} -body {
    divider_post::compare [divider_post::read_log [case swapped.log]] [case_capacitors] 0.139
} -returnCodes error -match glob -result "*step 1 is 4.75*not the level 5.25*"

# ------------------------------------------------------------------ logs
test log-missing-value {a log without one output fails} -body {
    divider_post::read_log [case missing.log]
} -returnCodes error -match glob -result "*no div_5*"

test log-garbled {a garbled number fails} -body {
    divider_post::read_log [case garbled.log]
} -returnCodes error -match glob -result "*not a number*"

test log-missing-file {a missing log fails} -body {
    divider_post::read_log [case no_such.log]
} -returnCodes error -match glob -result "*missing*"

test report-figures {the report prints every judged figure} -body {
    set c [case_capacitors]
    set result [divider_post::compare [divider_post::read_log [case hand.log]] $c 0.13908130318338927]
    set text [divider_post::report $result $c 200e-15]
    list [regexp -all -line {^hand_error = } $text] [regexp -all -line {^ratio_shift = } $text] \
         [regexp -all -line {^level_shift = } $text] [regexp -all -line {^plate_v_max = } $text] \
         [regexp -all -line {^hold_out_ff = } $text] [regexp -all -line {^hold_mid_ff = } $text]
} -result {7 7 1 1 1 1}

cleanupTests
