#!/usr/bin/env tclsh
# ==============================================================================
# divider_post.tcl  Divider bench against the hand model
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here hand.tcl]
source [file join $here sizing_lib.tcl]

namespace eval divider_post {
    # Output of each step of the bench, in order: 5 V, then VH and VL of
    # levels 1, 8 and 16, which calibration compares, and 10 V, the highest
    # output, for the plate voltages only.
    variable levels   {5.0 5.25 4.75 7.0 3.0 9.0 1.0 10.0}
    variable compared 7

    # The bench's output must reach each level within this.
    variable level_tolerance 0.001

    variable ports {OUT MID DIV HOLD VSS}
}

# ------------------------------------------------------------------ log reader
proc divider_post::read_log {path} {
    variable levels
    if {![file readable $path]} { hand::fail "divider log $path is missing" }
    set f [open $path r]
    set text [read $f]
    close $f
    set names [list unit_cap_ff]
    for {set k 0} {$k < [llength $levels]} {incr k} {
        lappend names out_$k div_$k mid_$k
    }
    set values {}
    foreach line [split $text "\n"] {
        if {![regexp {^\s*([a-z0-9_]+)\s*=\s*(\S+)} $line -> name value]} continue
        if {$name ni $names} continue
        if {[dict exists $values $name]} { hand::fail "divider log prints $name twice" }
        if {![hand::is_number $value]} { hand::fail "divider log value of $name is not a number: '$value'" }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} { hand::fail "divider log has no $name" }
    }
    if {[dict get $values unit_cap_ff] <= 0} { hand::fail "divider log: unit capacitor is not positive" }
    return $values
}

# ------------------------------------------------------------------ netlist
# Capacitance between the nets of the divider array's subcircuit: MIM units
# counted per pair of plates, and wiring capacitors summed per pair, HOLD
# taken as the divider node since it tracks it in the bench. Pairs are
# sorted net names joined by a comma.
proc divider_post::pair {a b} {
    return [join [lsort [list $a $b]] ,]
}

proc divider_post::read_netlist {path cell} {
    variable ports
    if {![file readable $path]} { hand::fail "cell netlist $path is missing" }
    set f [open $path r]
    set text [read $f]
    close $f

    # the subcircuit's lines, continuation lines joined
    regsub -all {\n\+} $text { } text
    set inside 0
    set found 0
    set lines {}
    set names {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set found 1
            foreach port [lrange $words 2 end] {
                if {[string toupper $port] ni $ports} { hand::fail "$cell has an unknown port $port" }
                dict set names $port [string toupper $port]
            }
            foreach port $ports {
                if {$port ni [dict values $names]} { hand::fail "$cell has no port $port" }
            }
            continue
        }
        if {!$inside} continue
        if {$head eq ".ends"} { set inside 0; continue }
        lappend lines $words
    }
    if {!$found} { hand::fail "cell netlist $path has no subcircuit $cell" }

    # The extraction ties its substrate net to ground through a milliohm and
    # leaves a teraohm on floating nets: a resistor below 1 ohm joins its
    # nets, one of 1 Tohm or more is open, any other is an error.
    set aliases {}
    foreach words $lines {
        if {[string tolower [string index [lindex $words 0] 0]] ne "r"} continue
        if {[llength $words] < 4} { hand::fail "cannot read resistor: [join $words]" }
        lassign [lrange $words 1 3] a b value
        set value [spice_number $value]
        if {$value < 1.0} {
            foreach {from to} [list $a $b $b $a] {
                if {[string toupper $to] in {0 GND VSS} || [dict exists $names $to]} { dict set aliases $from $to }
            }
        } elseif {$value < 1e12} {
            hand::fail "$cell holds a resistor of [join $words]; the divider array is extracted without wire resistance"
        }
    }

    # Wiring from OUT and MID into the hold node moves a held sample when
    # the output decays after the sampling edge.
    set units {}
    set wires {}
    set holds [dict create OUT 0.0 MID 0.0]
    set size {}
    foreach words $lines {
        set line [join $words]
        switch -glob -- [string tolower [lindex $words 0]] {
            x* {
                set model [lindex [lsearch -inline -all -not -regexp [lrange $words 1 end] {=}] end]
                if {![string match *cap_mim_m3_1 $model]} { hand::fail "$cell holds an unexpected instance: $line" }
                lassign [lrange $words 1 2] top bottom
                set geometry {}
                foreach word $words {
                    if {[regexp {^([wl])=(\S+)$} [string tolower $word] -> key value]} { dict set geometry $key $value }
                }
                if {![dict exists $geometry w] || ![dict exists $geometry l]} { hand::fail "MIM unit without w and l: $line" }
                set this [list [dict get $geometry w] [dict get $geometry l]]
                if {$size eq {}} { set size $this }
                if {abs([lindex $this 0] - [lindex $size 0]) > 1e-6 || abs([lindex $this 1] - [lindex $size 1]) > 1e-6} {
                    hand::fail "MIM units of two sizes, $size and $this"
                }
                dict incr units [pair [net $names $aliases $top] [net $names $aliases $bottom]]
            }
            c* {
                if {[llength $words] < 4} { hand::fail "cannot read capacitor: $line" }
                lassign [lrange $words 1 3] a b value
                set value [spice_number $value]
                set key [pair [net $names $aliases $a] [net $names $aliases $b]]
                dict set wires $key [expr {[dict exists $wires $key] ? [dict get $wires $key] + $value : $value}]
                foreach {p q} [list [port $names $aliases $a] [port $names $aliases $b] \
                                    [port $names $aliases $b] [port $names $aliases $a]] {
                    if {$p eq "HOLD" && $q in {OUT MID}} {
                        dict set holds $q [expr {[dict get $holds $q] + $value}]
                    }
                }
            }
            r* {}
            default {
                hand::fail "$cell holds an unexpected element: $line"
            }
        }
    }
    if {[dict size $units] == 0} { hand::fail "$cell holds no MIM unit" }
    return [dict create units $units wires $wires holds $holds size $size]
}

# Port name of a net, HOLD kept apart; every other net is an error, since a
# floating piece would make the hand model wrong.
proc divider_post::port {names aliases name} {
    if {[dict exists $aliases $name]} { set name [dict get $aliases $name] }
    set upper [string toupper $name]
    if {$upper in {0 GND}} { set upper VSS }
    if {![dict exists $names $name] && $upper ni {OUT MID DIV HOLD VSS}} {
        hand::fail "net $name is no port of the divider array"
    }
    return $upper
}

# Port names as the bench sees them, HOLD as DIV.
proc divider_post::net {names aliases name} {
    set upper [port $names $aliases $name]
    return [expr {$upper eq "HOLD" ? "DIV" : $upper}]
}

proc divider_post::spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$} $text -> number suffix]} {
        hand::fail "not a SPICE number: '$text'"
    }
    set value [expr {double($number)}]
    if {$suffix ne ""} { set value [expr {$value * [dict get $scale [string tolower $suffix]]}] }
    return $value
}

# ------------------------------------------------------------------ hand model
# The hand model's capacitors for a unit capacitor and the comparator gate.
proc divider_post::capacitors {netlist unit c_gate} {
    set units [dict get $netlist units]
    set wires [dict get $netlist wires]
    set get {{table key} {expr {[dict exists $table $key] ? [dict get $table $key] : 0.0}}}
    set c {}
    foreach {name pair} {a MID,OUT  b DIV,MID  m MID,VSS  bottom DIV,VSS  coupling DIV,OUT} {
        dict set c $name [expr {[apply $get $units $pair] * $unit + [apply $get $wires $pair]}]
    }
    dict set c bottom [expr {[dict get $c bottom] + $c_gate}]
    dict set c wire_div [apply $get $wires DIV,VSS]
    dict set c wire_mid [apply $get $wires MID,VSS]
    dict set c hold_out [dict get $netlist holds OUT]
    dict set c hold_mid [dict get $netlist holds MID]
    return $c
}

proc divider_post::hand_ratio {c} {
    return [sizing::divider_ratio [dict get $c a] [dict get $c b] [dict get $c m] \
                [dict get $c bottom] [dict get $c coupling]]
}

# ------------------------------------------------------------------ figures
proc divider_post::compare {values c ratio0} {
    variable levels
    variable compared
    variable level_tolerance
    set hand [hand_ratio $c]
    set errors {}
    set shifts {}
    set ratios {}
    set plate 0.0
    for {set k 0} {$k < [llength $levels]} {incr k} {
        set level [lindex $levels $k]
        set out [dict get $values out_$k]
        set div [dict get $values div_$k]
        set mid [dict get $values mid_$k]
        if {abs($out - $level) > $level_tolerance} {
            hand::fail "output of step $k is $out V, not the level $level V"
        }
        set plate [expr {max($plate, abs($out - $mid), abs($mid - $div), abs($div))}]
        if {$k >= $compared} continue
        set ratio [expr {$div / $out}]
        lappend ratios $ratio
        lappend errors [expr {$div / ($out * $hand) - 1.0}]
        lappend shifts [expr {$ratio / $ratio0 - 1.0}]
    }
    set spread [expr {([hand::largest $ratios] - [hand::smallest $ratios]) / $ratio0}]
    return [dict create hand $hand ratios $ratios errors $errors shifts $shifts spread $spread plate $plate]
}

proc divider_post::report {result c unit} {
    variable levels
    set lines {}
    lappend lines [format "unit_cap_hand_ff = %.3f" [expr {$unit * 1e15}]]
    foreach name {a b m bottom coupling wire_div wire_mid} {
        lappend lines [format "c_%s_ff = %.4f" $name [expr {[dict get $c $name] * 1e15}]]
    }
    lappend lines [format "hold_out_ff = %.4f" [expr {[dict get $c hold_out] * 1e15}]]
    lappend lines [format "hold_mid_ff = %.4f" [expr {[dict get $c hold_mid] * 1e15}]]
    lappend lines [format "ratio_hand = %.6f" [dict get $result hand]]
    foreach level $levels ratio [dict get $result ratios] error [dict get $result errors] shift [dict get $result shifts] {
        if {$ratio eq ""} continue
        set tag [string map {. p} $level]
        lappend lines [format "ratio_%s = %.6f" $tag $ratio]
        lappend lines [format "hand_error = %.6f" $error]
        lappend lines [format "ratio_shift = %.6f" $shift]
    }
    lappend lines [format "level_shift = %.6f" [dict get $result spread]]
    lappend lines [format "plate_v_max = %.4f" [dict get $result plate]]
    return [join $lines "\n"]
}

# ------------------------------------------------------------------ main
proc divider_post::main {} {
    foreach name {SIGNOFF_DIR} {
        if {![info exists ::env($name)]} { hand::fail "$name is not set" }
    }
    set path [file join build sizing sizing.tcl]
    if {![file readable $path]} { hand::fail "sizing output $path is missing" }
    set sizing {}
    source $path
    foreach key {ratio divider} {
        if {![dict exists $sizing $key]} { hand::fail "sizing output has no $key" }
    }
    set values [read_log [file join $::env(SIGNOFF_DIR) run.log]]
    set netlist [read_netlist [file join $::env(SIGNOFF_DIR) cells.spice] divider_array]
    set unit [expr {[dict get $values unit_cap_ff] * 1e-15}]
    set c [capacitors $netlist $unit [dict get $sizing divider c_gate]]
    set result [compare $values $c [dict get $sizing ratio]]
    puts [report $result $c $unit]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {divider_post::main} message]} {
        puts stderr "divider_post: $message"
        exit 1
    }
}
