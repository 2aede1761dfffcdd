#!/usr/bin/env tclsh
# ==============================================================================
# slew_post.tcl  Slew bench against the hand model
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here spec.tcl]
source [file join $here hand.tcl]

namespace eval slew {
    # step  start boundary  pull-up code  pull-down code  active side
    variable steps {
        P0   0  P0  -   up
        P1   1  P1  -   up
        N2a  2  P0  N2  down
        P2   3  P2  -   up
        N2b  4  P0  N2  down
    }
    variable levels {1 16}
    variable judged {P1 N2a P2 N2b}
}

# ------------------------------------------------------------------ log reader
# Reads "name = value" lines of a run log into a dict. Every name that the
# bench must print has to be there, once, as a number.
proc slew::read_log {path names} {
    if {![file readable $path]} { hand::fail "slew log $path is missing" }
    set f [open $path r]
    set text [read $f]
    close $f
    set values {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([a-z0-9_]+)\s*=\s*(\S+)} $line -> name value]} {
            if {$name ni $names} { continue }
            if {[dict exists $values $name]} { hand::fail "slew log prints $name twice" }
            if {![hand::is_number $value]} { hand::fail "slew log value of $name is not a number: '$value'" }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} { hand::fail "slew log has no $name" }
    }
    return $values
}

proc slew::log_names {} {
    variable levels
    set names {}
    foreach level $levels {
        for {set b 1} {$b <= 5} {incr b} {
            lappend names out_${level}_$b gup_${level}_$b gdn_${level}_$b
        }
        for {set s 0} {$s <= 4} {incr s} {
            lappend names iup_${level}_$s idn_${level}_$s
        }
    }
    return $names
}

# ------------------------------------------------------------------ sizing
proc slew::read_sizing {path} {
    if {![file readable $path]} { hand::fail "sizing output $path is missing" }
    set sizing {}
    if {[catch {source $path} message]} { hand::fail "sizing output cannot be read: $message" }
    foreach key {pu_mirror pd_mirror codes dac_lsb_up dac_lsb_down} {
        if {![dict exists $sizing $key]} { hand::fail "sizing output has no $key" }
    }
    return $sizing
}

proc slew::mirror_of {params kind} {
    set w [dict get $params w]
    set fingers [dict get $params fingers]
    return [dict create device $kind length [dict get $params l] \
                w_diode [expr {$w * $fingers}] w_out [expr {$w * $fingers * [dict get $params ratio]}]]
}

# ------------------------------------------------------------------ comparison
# For each step the hand model starts from the simulated output voltage and
# gate drives at the step's first edge, and predicts the mean output current
# of the active mirror.
proc slew::compare {table sizing values corner} {
    upvar 1 $table tb
    variable steps
    variable levels
    set stage [dict create c_load $::spec(c_load) r_load $::spec(r_load) vhv $::spec(vhv) \
                   up [slew::mirror_of [dict get $sizing pu_mirror] pfet] \
                   down [slew::mirror_of [dict get $sizing pd_mirror] nfet]]
    set results {}
    foreach level $levels {
        set codes [dict get $sizing codes $level]
        set ends {}
        foreach {name boundary up_code down_code side} $steps {
            set clocks [expr {$name eq "P0" ? "P0" : "P1"}]
            set t [hand::step_time ::spec $clocks]
            if {$boundary == 0} {
                set state [hand::rest_state]
            } else {
                set state [dict create v [dict get $values out_${level}_$boundary] \
                               up [dict get $values gup_${level}_$boundary] \
                               down [dict get $values gdn_${level}_$boundary]]
            }
            set i_up [expr {[dict get $codes $up_code] * [dict get $sizing dac_lsb_up]}]
            set i_down [expr {$down_code eq "-" ? 0.0 : [dict get $codes $down_code] * [dict get $sizing dac_lsb_down]}]
            set run [hand::run_step tb $stage $corner $state $i_up $i_down $t]
            set column [expr {$side eq "up" ? "iup" : "idn"}]
            set simulated [dict get $values ${column}_${level}_$boundary]
            set predicted [dict get $run [expr {$side eq "up" ? "i_up_mean" : "i_down_mean"}]]
            if {$predicted <= 0} { hand::fail "hand model predicts no current for $name at level $level" }
            dict set results $level $name [dict create simulated $simulated predicted $predicted \
                error [expr {($simulated - $predicted) / $predicted}]]

            # sensitivity of the end level to the start level, for the context figure
            if {$name eq "N2a"} {
                set probe 0.01
                set plus [dict get [hand::run_step tb $stage $corner [dict replace $state v [expr {[dict get $state v] + $probe}]] $i_up $i_down $t] state v]
                set minus [dict get [hand::run_step tb $stage $corner [dict replace $state v [expr {[dict get $state v] - $probe}]] $i_up $i_down $t] state v]
                set carry [expr {($plus - $minus) / (2 * $probe)}]
            }
        }

        # the same N2 code after P1 and after P2, start levels taken out
        set v2 [dict get $values out_${level}_2]
        set v3 [dict get $values out_${level}_3]
        set v4 [dict get $values out_${level}_4]
        set v5 [dict get $values out_${level}_5]
        dict set results $level context [expr {($v5 - $v3) - $carry * ($v4 - $v2)}]
    }
    return $results
}

proc slew::report {results} {
    variable judged
    set lines {}
    dict for {level entry} $results {
        dict for {name step} $entry {
            if {$name eq "context"} { continue }
            lappend lines [format "slew_%s_%s_sim_ma = %.5f" [string tolower $name] $level [expr {[dict get $step simulated] * 1e3}]]
            lappend lines [format "slew_%s_%s_hand_ma = %.5f" [string tolower $name] $level [expr {[dict get $step predicted] * 1e3}]]
            if {$name in $judged} {
                lappend lines [format "hand_error = %.5f" [dict get $step error]]
            } else {
                lappend lines [format "slew_%s_%s_error = %.5f" [string tolower $name] $level [dict get $step error]]
            }
        }
        lappend lines [format "context_v = %.5f" [dict get $entry context]]
    }
    return [join $lines "\n"]
}

# ------------------------------------------------------------------ main
proc slew::main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)]} { hand::fail "$name is not set" }
    }
    set sizing [slew::read_sizing [file join build sizing sizing.tcl]]
    set table [file join $::here device_table.tcl]
    if {![file readable $table]} { hand::fail "device table $table is missing" }
    namespace eval :: [list source $table]
    array set tb [array get ::devtable]
    set values [slew::read_log [file join $::env(SIGNOFF_DIR) run.log] [slew::log_names]]
    set results [slew::compare tb $sizing $values $::env(SIGNOFF_CORNER)]
    puts [slew::report $results]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {slew::main} message]} {
        puts stderr "slew_post: $message"
        exit 1
    }
}
