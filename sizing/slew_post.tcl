#!/usr/bin/env tclsh
# ==============================================================================
# slew_post.tcl  Slew bench against the hand model
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here spec.tcl]
source [file join $here hand.tcl]

namespace eval slew {
    # step  start boundary  pull-up code  pull-down code  active side  clamped
    variable steps {
        P0   0  P0  -   up    down
        P1   1  P1  -   up    down
        N2a  2  P0  N2  down  {}
        P2   3  P2  -   up    down
        N2b  4  P0  N2  down  {}
    }

    # Bench copies: levels 1 and 16, and w for the hand model's worst replay level.
    variable copies {1 w 16}
    variable judged {P1 N2a P2 N2b}

    # A kick smaller than this cannot give a carry above the noise of the
    # measures.
    variable kick_min 0.010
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
    variable copies
    set names {}
    foreach copy $copies {
        for {set b 1} {$b <= 5} {incr b} {
            lappend names out_${copy}_$b gup_${copy}_$b gdn_${copy}_$b
        }
        for {set s 0} {$s <= 4} {incr s} {
            lappend names iup_${copy}_$s idn_${copy}_$s
        }
        lappend names kick_${copy}_2 kick_${copy}_3
    }
    return $names
}

# ------------------------------------------------------------------ sizing
proc slew::read_sizing {path} {
    if {![file readable $path]} { hand::fail "sizing output $path is missing" }
    set sizing {}
    if {[catch {source $path} message]} { hand::fail "sizing output cannot be read: $message" }
    foreach key {pu_mirror pd_mirror codes dac_lsb_up dac_lsb_down worst_level divider_load} {
        if {![dict exists $sizing $key]} { hand::fail "sizing output has no $key" }
    }
    foreach level [list 1 16 [dict get $sizing worst_level]] {
        if {![dict exists $sizing codes $level]} { hand::fail "sizing output has no codes of level $level" }
    }
    return $sizing
}

# Level that a bench copy runs.
proc slew::level_of {sizing copy} {
    if {$copy eq "w"} { return [dict get $sizing worst_level] }
    return $copy
}

# ------------------------------------------------------------------ wiring
# Wiring capacitance of a mirror cell from the netlist that the bench ran:
# gate to output, gate to anything else, output to anything else, in F. With
# wire resistance the nets are split into pieces named NET__..., which are
# summed.
proc slew::read_wiring {path cell} {
    if {![file readable $path]} { hand::fail "cell netlist $path is missing" }
    set f [open $path r]
    set text [read $f]
    close $f
    set inside 0
    set found 0
    set sums [dict create io 0.0 in 0.0 out 0.0]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
            if {$inside} { set found 1 }
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp -nocase {^\s*c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} { continue }
        if {![hand::is_number $value]} { hand::fail "capacitor value '$value' in $cell is not a number" }
        set nets [lsort [list [regsub {__.*$} $a {}] [regsub {__.*$} $b {}]]]
        if {"IN" in $nets && "OUT" in $nets} {
            dict set sums io [expr {[dict get $sums io] + $value}]
        } elseif {"IN" in $nets} {
            dict set sums in [expr {[dict get $sums in] + $value}]
        } elseif {"OUT" in $nets} {
            dict set sums out [expr {[dict get $sums out] + $value}]
        }
    }
    if {!$found} { hand::fail "cell netlist $path has no subcircuit $cell" }

    # An extracted mirror always couples its gate to something; none means
    # the netlist is not an extraction.
    if {[dict get $sums io] + [dict get $sums in] <= 0} {
        hand::fail "cell netlist $path has no wiring capacitance on the gate of $cell"
    }
    return $sums
}

proc slew::mirror_of {params kind wiring} {
    set w [dict get $params w]
    set fingers [dict get $params fingers]
    return [dict create device $kind length [dict get $params l] \
                w_diode [expr {$w * $fingers}] w_out [expr {$w * $fingers * [dict get $params ratio]}] \
                c_io [dict get $wiring io] c_in [dict get $wiring in] c_out [dict get $wiring out]]
}

# ------------------------------------------------------------------ comparison
# Input currents of a step from its codes.
proc slew::inputs {sizing codes up_code down_code} {
    set i_up [expr {[dict get $codes $up_code] * [dict get $sizing dac_lsb_up]}]
    set i_down 0.0
    if {$down_code ne "-"} {
        set i_down [expr {[dict get $codes $down_code] * [dict get $sizing dac_lsb_down]}]
    }
    return [list $i_up $i_down]
}

# N2 found after P1 and replayed after P2: the difference of the two end
# levels less the part that the different start levels explain. The carry
# is measured on the kick copy, whose N2 starts higher by the kick alone.
proc slew::context {values copy} {
    variable kick_min
    foreach b {2 3 4 5} { set v$b [dict get $values out_${copy}_$b] }
    set moved [expr {[dict get $values kick_${copy}_2] - $v2}]
    if {abs($moved) < $kick_min} {
        hand::fail "the kick moved the N2 start of copy $copy by [format %.4f $moved] V only"
    }
    set carry [expr {([dict get $values kick_${copy}_3] - $v3) / $moved}]
    return [dict create carry $carry context [expr {($v5 - $v3) - $carry * ($v4 - $v2)}]]
}

# For each step the hand model starts from the simulated output voltage and
# gate drives at the step's first edge, and predicts the mean output current
# of the active mirror and the end level.
proc slew::compare {table sizing stage values corner} {
    upvar 1 $table tb
    variable steps
    variable copies
    set results {}
    foreach copy $copies {
        set level [slew::level_of $sizing $copy]
        set codes [dict get $sizing codes $level]
        foreach {name boundary up_code down_code side clamp} $steps {
            set clocks [expr {$name eq "P0" ? "P0" : "P1"}]
            set t [hand::step_time ::spec $clocks]
            if {$boundary == 0} {
                set state [hand::rest_state]
            } else {
                set state [dict create v [dict get $values out_${copy}_$boundary] \
                               up [dict get $values gup_${copy}_$boundary] \
                               down [dict get $values gdn_${copy}_$boundary]]
            }
            lassign [slew::inputs $sizing $codes $up_code $down_code] i_up i_down
            set run [hand::run_step tb $stage $corner $state $i_up $i_down $t $clamp]
            set column [expr {$side eq "up" ? "iup" : "idn"}]
            set simulated [dict get $values ${column}_${copy}_$boundary]
            set predicted [dict get $run [expr {$side eq "up" ? "i_up_mean" : "i_down_mean"}]]
            if {$predicted <= 0} { hand::fail "hand model predicts no current for $name at level $level" }
            set end_simulated [dict get $values out_${copy}_[expr {$boundary + 1}]]
            set end_predicted [dict get $run state v]
            dict set results $copy $name [dict create simulated $simulated predicted $predicted \
                error [expr {($simulated - $predicted) / $predicted}] \
                end_simulated $end_simulated end_predicted $end_predicted \
                end_error [expr {$end_simulated - $end_predicted}]]
        }
        dict set results $copy replay [slew::context $values $copy]
        dict set results $copy level $level
    }
    return $results
}

proc slew::report {results} {
    variable judged
    variable steps
    set lines {}
    dict for {copy entry} $results {
        set level [dict get $entry level]
        foreach {name boundary up_code down_code side clamp} $steps {
            set step [dict get $entry $name]
            set tag [string tolower $name]_$level
            lappend lines [format "slew_%s_sim_ma = %.5f" $tag [expr {[dict get $step simulated] * 1e3}]]
            lappend lines [format "slew_%s_hand_ma = %.5f" $tag [expr {[dict get $step predicted] * 1e3}]]
            if {$name in $judged} {
                lappend lines [format "hand_error = %.5f" [dict get $step error]]
            } else {
                lappend lines [format "slew_%s_error = %.5f" $tag [dict get $step error]]
            }
            lappend lines [format "end_%s_sim_v = %.4f" $tag [dict get $step end_simulated]]
            lappend lines [format "end_%s_hand_v = %.4f" $tag [dict get $step end_predicted]]
            lappend lines [format "end_error_v = %.5f" [dict get $step end_error]]
        }
        lappend lines [format "carry_%s = %.4f" $level [dict get $entry replay carry]]
        lappend lines [format "context_v = %.5f" [dict get $entry replay context]]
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
    set cells [file join $::env(SIGNOFF_DIR) cells.spice]
    set c_load [expr {$::spec(c_load) + [dict get $sizing divider_load]}]
    set stage [dict create c_load $c_load r_load $::spec(r_load) vhv $::spec(vhv) \
                   up [slew::mirror_of [dict get $sizing pu_mirror] pfet [slew::read_wiring $cells pu_mirror]] \
                   down [slew::mirror_of [dict get $sizing pd_mirror] nfet [slew::read_wiring $cells pd_mirror]]]
    set values [slew::read_log [file join $::env(SIGNOFF_DIR) run.log] [slew::log_names]]
    set results [slew::compare tb $sizing $stage $values $::env(SIGNOFF_CORNER)]
    puts [slew::report $results]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {slew::main} message]} {
        puts stderr "slew_post: $message"
        exit 1
    }
}
