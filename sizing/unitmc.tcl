#!/usr/bin/env tclsh
# ==============================================================================
# unitmc.tcl  Fixed-seed Monte Carlo of one DAC unit pair
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here hand.tcl]

namespace eval unitmc {
    variable pairs 100
    variable seed  2024
    # Typical, and the corner of largest gm/id, where the sizing takes its
    # hand figure.
    #   corner    model section with mismatch, temperature
    variable corners {
        tt        {tt_mm 27}
        ss_cold   {ss_mm -40}
    }
}

# ------------------------------------------------------------------ sizing
proc unitmc::read_sizing {path} {
    if {![file readable $path]} { hand::fail "sizing output $path is missing" }
    set sizing {}
    if {[catch {source $path} message]} { hand::fail "sizing output cannot be read: $message" }
    foreach key {dac_up_array dac_down_array dac_lsb_up dac_lsb_down dac_node_v unit_sigma_target unit_sigma} {
        if {![dict exists $sizing $key]} { hand::fail "sizing output has no $key" }
    }
    return $sizing
}

# ------------------------------------------------------------------ deck
# Both units of a pair are drawn as the array draws them, one instance per
# finger, with their drains at the DAC node voltage and their gate on a
# diode of the same size fed by the LSB current.
proc unitmc::deck {lib sizing pairs seed corner} {
    variable corners
    if {![dict exists $corners $corner]} { hand::fail "no corner $corner, only [dict keys $corners]" }
    lassign [dict get $corners $corner] section temp
    set lines [list "* unitmc  DAC unit pairs with mismatch" ".lib $lib $section" \
        ".option seed=$seed" ".temp $temp" "vnode node 0 [dict get $sizing dac_node_v]"]
    set probes {}
    foreach side {up down} {
        set unit [dict get $sizing dac_${side}_array]
        set fingers [dict get $unit fingers]
        set wf [format %.3f [expr {[dict get $unit w] / double($fingers)}]]
        set l [dict get $unit l]
        set device "sky130_fd_pr__nfet_01v8 w=$wf l=$l"
        lappend lines "iref$side 0 g$side [dict get $sizing dac_lsb_$side]"
        for {set f 1} {$f <= $fingers} {incr f} {
            lappend lines "xref${side}_$f g$side g$side 0 0 $device"
        }
        for {set k 1} {$k <= $pairs} {incr k} {
            foreach half {a b} {
                set n ${side}${half}$k
                lappend lines "v$n node d$n 0"
                for {set f 1} {$f <= $fingers} {incr f} {
                    lappend lines "x${n}_$f d$n g$side 0 0 $device"
                }
            }
            lappend probes "echo \"pair $side $k \$&i(v${side}a$k) \$&i(v${side}b$k)\""
        }
    }
    return [join [concat $lines [list ".control" "op"] $probes [list ".endc" ".end"]] "\n"]
}

# ------------------------------------------------------------------ statistics
# Unit mismatch from pairs: sigma of (a - b) / mean over sqrt(2).
proc unitmc::sigma {pairs} {
    set n [llength $pairs]
    if {$n < 2} { hand::fail "a unit sigma needs two pairs or more, got $n" }
    set d {}
    foreach pair $pairs {
        lassign $pair a b
        hand::require_number "unit current" $a
        hand::require_number "unit current" $b
        if {$a <= 0 || $b <= 0} { hand::fail "unit current is not positive: $a $b" }
        lappend d [expr {2.0 * ($a - $b) / ($a + $b)}]
    }
    set mean [expr {[tcl::mathop::+ {*}$d] / $n}]
    set sum 0.0
    foreach x $d { set sum [expr {$sum + ($x - $mean) ** 2}] }
    return [expr {sqrt($sum / ($n - 1)) / sqrt(2.0)}]
}

# Pair lines of a log: exactly pairs of them for each side, in order.
proc unitmc::read_log {log pairs} {
    set found [dict create up {} down {}]
    foreach line [split $log "\n"] {
        if {[lindex $line 0] ne "pair"} continue
        if {[llength $line] != 5} { hand::fail "cannot read line '$line'" }
        lassign $line - side k a b
        if {$side ni {up down}} { hand::fail "unknown side in '$line'" }
        if {$k != [llength [dict get $found $side]] + 1} { hand::fail "pair $side $k out of order" }
        # the sources see the drain current flowing in, which ngspice gives as positive
        dict lappend found $side [list $a $b]
    }
    foreach side {up down} {
        if {[llength [dict get $found $side]] != $pairs} {
            hand::fail "log holds [llength [dict get $found $side]] $side pairs, not $pairs"
        }
    }
    return $found
}

# ------------------------------------------------------------------ main
proc unitmc::main {argv} {
    global env
    variable pairs
    variable seed
    variable corners
    if {[llength $argv] != 3} { hand::fail "usage: unitmc.tcl SIZING_FILE RUN_FOLDER REPORT_FILE" }
    lassign $argv sizing_file run_dir report_file
    set sizing [read_sizing $sizing_file]
    if {![info exists env(PDK_ROOT)]} { hand::fail "PDK_ROOT is not set" }
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} { hand::fail "no model library at $lib" }

    file delete -force $run_dir
    set target [dict get $sizing unit_sigma_target]
    set lines [list "DAC unit pairs, fixed-seed Monte Carlo" "" \
        "Generated by sizing/unitmc.tcl from the sizing output; rerun 'make unitmc'," \
        "never edit. $pairs pairs a DAC at each corner with the kit's mismatch models," \
        "seed $seed, drains at [dict get $sizing dac_node_v] V, gates on a diode of the same unit fed" \
        "the DAC's LSB current. sigma is that of (a - b) / mean over sqrt(2). The" \
        "hand figure is the sizing's, at the corner of largest gm/id." ""]
    lappend lines [format "%-10s %-8s %6s %6s %10s %12s %12s" DAC corner "W" "L" "hand (%)" "Monte Carlo (%)" "target (%)"]
    set failed {}
    foreach corner [dict keys $corners] {
        set dir [file join $run_dir $corner]
        file mkdir $dir
        set f [open [file join $dir deck.sp] w]
        puts $f [deck $lib $sizing $pairs $seed $corner]
        close $f
        set f [open [file join $dir .spiceinit] w]
        puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
        close $f
        set cwd [pwd]
        cd $dir
        set status [catch {exec ngspice -b deck.sp 2>@1} log]
        cd $cwd
        set f [open [file join $dir run.log] w]
        puts -nonewline $f $log
        close $f
        if {$status} { hand::fail "ngspice failed, see [file join $dir run.log]" }

        set found [read_log $log $pairs]
        foreach side {up down} name {pull-up pull-down} {
            set unit [dict get $sizing dac_${side}_array]
            set mc [sigma [dict get $found $side]]
            set hand [dict get $sizing unit_sigma $side]
            lappend lines [format "%-10s %-8s %6s %6s %10.3f %12.3f %12.3f" $name $corner [dict get $unit w] [dict get $unit l] \
                [expr {100 * $hand}] [expr {100 * $mc}] [expr {100 * $target}]]
            if {$mc > $target} { lappend failed "$name at $corner [format %.3f [expr {100 * $mc}]] %" }
        }
    }
    set f [open $report_file w]
    puts $f [join $lines "\n"]
    close $f
    if {[llength $failed]} {
        hand::fail "unit mismatch above the [format %.3f [expr {100 * $target}]] % target: [join $failed {, }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {unitmc::main $argv} message]} {
        puts stderr "unitmc: $message"
        exit 1
    }
}
