#!/usr/bin/env tclsh
# ==============================================================================
# unit_post.tcl  Bit weights and DNL of the DAC unit arrays
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here hand.tcl]
source [file join $here sizing_lib.tcl]

namespace eval unit_post {
    variable bits  6
    variable sides {up down}
}

# ------------------------------------------------------------------ log reader
# Every bit current of both arrays, once each, as a positive number.
proc unit_post::read_log {path} {
    variable bits
    variable sides
    if {![file readable $path]} { hand::fail "unit array log $path is missing" }
    set f [open $path r]
    set text [read $f]
    close $f
    set values {}
    foreach line [split $text "\n"] {
        if {![regexp {^\s*((up|down)_bit[0-9]+)\s*=\s*(.*?)\s*$} $line -> name - value]} continue
        if {[dict exists $values $name]} { hand::fail "unit array log prints $name twice" }
        if {![hand::is_number $value]} { hand::fail "unit array log value of $name is not a number: '$value'" }
        if {$value <= 0} { hand::fail "unit array log: $name = $value does not sink current" }
        dict set values $name $value
    }
    set currents {}
    foreach side $sides {
        set list {}
        for {set b 0} {$b < $bits} {incr b} {
            if {![dict exists $values ${side}_bit$b]} { hand::fail "unit array log has no ${side}_bit$b" }
            lappend list [dict get $values ${side}_bit$b]
        }
        dict set currents $side $list
    }
    return $currents
}

# ------------------------------------------------------------------ figures
# The LSB, the current of a code and the DNL of every step are the sizing
# library's, which its Monte Carlo of the DNL figure's spread shares.
proc unit_post::lsb {currents} {
    return [sizing::dac_lsb $currents]
}

# Each bit's current over the LSB, less its weight, in LSB.
proc unit_post::bit_errors {currents} {
    set lsb [lsb $currents]
    set errors {}
    set b 0
    foreach i $currents {
        lappend errors [expr {$i / $lsb - 2 ** $b}]
        incr b
    }
    return $errors
}

proc unit_post::dnl {currents} {
    return [sizing::dnl $currents]
}

# The signed value of largest magnitude; on a tie the first stands.
proc unit_post::worst {values} {
    if {[llength $values] == 0} { hand::fail "worst of an empty list" }
    set best [lindex $values 0]
    foreach x $values {
        if {abs($x) > abs($best) + 1e-15} { set best $x }
    }
    return $best
}

# ------------------------------------------------------------------ hand figure
# MSB current from the unit table: 2^(bits-1) units at the table's current of
# one unit, interpolated to the LSB current, at the bench corner.
proc unit_post::hand_msb {table corner unit lsb} {
    upvar 1 $table ut
    set bits [dict get $unit bits]
    set id [sizing::unit_point ut $corner [dict get $unit l] [dict get $unit w] $lsb id]
    return [expr {2 ** ($bits - 1) * $id}]
}

proc unit_post::report {currents hand} {
    variable sides
    set lines {}
    foreach side $sides {
        set list [dict get $currents $side]
        set errors [bit_errors $list]
        set b 0
        foreach i $list e $errors {
            lappend lines [format "%s_bit%d_ua = %.5f" $side $b [expr {$i * 1e6}]]
            lappend lines [format "%s_bit%d_error_lsb = %.5f" $side $b $e]
            lappend lines [format "bit_error_lsb = %.5f" $e]
            incr b
        }
        set d [dnl $list]
        lappend lines [format "%s_dnl_code = %d" $side [dict get $d code]]
        lappend lines [format "dnl_%s_lsb = %.5f" $side [dict get $d worst]]
        set msb [lindex $list end]
        set predicted [dict get $hand $side]
        lappend lines [format "%s_msb_hand_ua = %.5f" $side [expr {$predicted * 1e6}]]
        lappend lines [format "msb_hand_error = %.5f" [expr {$msb / $predicted - 1.0}]]
    }
    return [join $lines "\n"]
}

# ------------------------------------------------------------------ main
proc unit_post::main {} {
    variable sides
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} { hand::fail "$name is not set" }
    }
    set path [file join build sizing sizing.tcl]
    if {![file readable $path]} { hand::fail "sizing output $path is missing" }
    set sizing {}
    source $path
    set table [file join $::here unit_table.tcl]
    if {![file readable $table]} { hand::fail "unit table $table is missing" }
    namespace eval :: [list source $table]
    array set ut [array get ::unittable]
    if {$::env(SIGNOFF_CORNER) ni $ut(corners)} { hand::fail "unit table has no corner $::env(SIGNOFF_CORNER)" }

    set currents [read_log [file join $::env(SIGNOFF_DIR) run.log]]
    set hand {}
    foreach side $sides {
        foreach key [list dac_${side}_array dac_lsb_$side] {
            if {![dict exists $sizing $key]} { hand::fail "sizing output has no $key" }
        }
        dict set hand $side [hand_msb ut $::env(SIGNOFF_CORNER) [dict get $sizing dac_${side}_array] \
                                 [dict get $sizing dac_lsb_$side]]
    }
    puts [report $currents $hand]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {unit_post::main} message]} {
        puts stderr "unit_post: $message"
        exit 1
    }
}
