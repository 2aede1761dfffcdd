# ==============================================================================
# unit_post.test  Bit weights and DNL of the unit array bench
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases unit_post]
source [file join $root sizing unit_post.tcl]
source [file join $root sizing sizing_lib.tcl]

# Values to a fixed number of digits, with no sign on a rounded zero.
proc rounded {values {digits 5}} {
    return [lmap x $values {format %.${digits}f [expr {abs($x) < 0.5 * 10.0 ** -$digits ? 0.0 : $x}]}]
}

# Bit currents in units of 10 uA.
proc weights {args} {
    return [lmap x $args {expr {$x * 1e-5}}]
}

# ------------------------------------------------------------------ bit weights
test bits-ideal {exact binary weights have no bit error} -body {
    rounded [unit_post::bit_errors [weights 1 2 4 8 16 32]]
} -result {0.00000 0.00000 0.00000 0.00000 0.00000 0.00000}

# MSB 1 % high: LSB = 63.32 / 63 = 1.0050794; bit 5 = 32.32 / 1.0050794 - 32
# = 0.15666 LSB; bit 0 = 1 / 1.0050794 - 1 = -0.00505 LSB.
test bits-msb-high {an MSB 1 % high by hand calculation} -body {
    set errors [unit_post::bit_errors [weights 1 2 4 8 16 32.32]]
    rounded [list [lindex $errors 0] [lindex $errors 5]]
} -result {-0.00505 0.15666}

# Bit 5 at 32 + x units with 31 x / (63 + x) = 0.0501 LSB, x = 0.101981.
test bits-just-past {a bit error just past 0.05 LSB reads just past it} -body {
    format %.4f [lindex [unit_post::bit_errors [weights 1 2 4 8 16 32.101981]] 5]
} -result 0.0501

# ------------------------------------------------------------------ DNL
test dnl-ideal {exact weights have no DNL} -body {
    set d [unit_post::dnl [weights 1 2 4 8 16 32]]
    list [rounded [dict get $d worst] 6] [llength [dict get $d steps]]
} -result {0.000000 63}

# MSB 1 % high: code 31 to 32 steps 32.32 - 31 = 1.32 units, 1.32 / 1.0050794 - 1
# = +0.31333 LSB; MSB 1 % low: 0.68 / (62.68 / 63) - 1 = -0.31653 LSB.
test dnl-msb-high {an MSB 1 % high gives a positive DNL at code 32} -body {
    set d [unit_post::dnl [weights 1 2 4 8 16 32.32]]
    list [format %.5f [dict get $d worst]] [dict get $d code]
} -result {0.31333 32}

test dnl-msb-low {an MSB 1 % low gives a negative DNL at code 32} -body {
    set d [unit_post::dnl [weights 1 2 4 8 16 31.68]]
    list [format %.5f [dict get $d worst]] [dict get $d code]
} -result {-0.31653 32}

test worst-negative-both-orders {the larger magnitude wins whatever its sign and place} -body {
    list [unit_post::worst {0.10 -0.12}] [unit_post::worst {-0.12 0.10}] \
         [unit_post::worst {0.12 -0.10}] [unit_post::worst {-0.10 0.12}]
} -result {-0.12 -0.12 0.12 0.12}

test worst-empty {the worst of nothing is an error} -body {
    unit_post::worst {}
} -returnCodes error -match glob -result "*empty*"

# ------------------------------------------------------------------ hand figure
# One table size, gate area irrelevant here: 34 uA at 30 uA's neighbours 25 uA
# (33 uA) and 35 uA (35 uA), so 33 + (35 - 33) x 0.5 = 34 uA at 30 uA, and the
# MSB holds 32 of them, 1088 uA.
test hand-msb {the MSB from the unit table by hand calculation} -body {
    array set ut {
        corners tt lengths 2.5 widths 14 currents {25 35 45}
        tt,2.5,14,25 {id 33e-6} tt,2.5,14,35 {id 35e-6} tt,2.5,14,45 {id 37e-6}
    }
    format %.1f [expr {1e6 * [unit_post::hand_msb ut tt {w 14 l 2.5 bits 6} 30e-6]}]
} -result 1088.0

# ------------------------------------------------------------------ logs
test log-ideal {a full log gives both arrays' currents} -body {
    set currents [unit_post::read_log [file join $cases ideal.log]]
    list [rounded [dict get $currents up] 7] [lindex [dict get $currents down] 5]
} -result {{0.0000100 0.0000200 0.0000400 0.0000800 0.0001600 0.0003200} 3.200000e-04}

test log-missing-file {a missing log fails} -body {
    unit_post::read_log [file join $cases no_such.log]
} -returnCodes error -match glob -result "*missing*"

test log-missing-bit {a log without a bit fails} -body {
    unit_post::read_log [file join $cases missing_bit.log]
} -returnCodes error -match glob -result "*no up_bit4*"

test log-garbled {a garbled number fails} -body {
    unit_post::read_log [file join $cases garbled.log]
} -returnCodes error -match glob -result "*not a number*"

test log-twice {a bit printed twice fails} -body {
    unit_post::read_log [file join $cases twice.log]
} -returnCodes error -match glob -result "*twice*"

test log-negative {a bit that does not sink current fails} -body {
    unit_post::read_log [file join $cases negative.log]
} -returnCodes error -match glob -result "*does not sink*"

test report-figures {the report prints every judged figure} -body {
    set currents [unit_post::read_log [file join $cases ideal.log]]
    set text [unit_post::report $currents {up 3.2e-4 down 3.2e-4}]
    list [regexp -all -line {^bit_error_lsb = } $text] [regexp -all -line {^dnl_up_lsb = } $text] \
         [regexp -all -line {^dnl_down_lsb = } $text] [regexp -all -line {^msb_hand_error = 0.00000$} $text]
} -result {12 1 1 2}

cleanupTests
