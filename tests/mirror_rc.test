# ==============================================================================
# mirror_rc.test  pu_mirror's reduced wire resistance against the whole
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests mirror_rc]
file delete -force $work
file mkdir $work

# The slew bench runs pu_mirror on the project's own extraction
# (layout/reduced_rc.tcl), which leaves the rings and taps out of the
# resistance network and reduces the rest, because Magic's whole network is
# too slow to simulate in CI. This file holds the reduced cell to the whole
# network at two bias points, in DC and at three frequencies around the
# mirror pole, at tt.

# ------------------------------------------------------------------ limits
#   what              largest relative difference
set limits {
    dc                0.005
    ac                0.02
}
set frequencies {1e6 1e7 3e7}

# ------------------------------------------------------------------ comparison
# Relative differences of two result dicts (name value), and the names whose
# difference passes its limit. Every name of the first must be in the second
# as a number.
proc compare_runs {reference trial} {
    global limits
    set worst {}
    set over {}
    dict for {name value} $reference {
        if {![dict exists $trial $name]} { error "no $name in the trial run" }
        set other [dict get $trial $name]
        foreach x [list $value $other] {
            if {![string is double -strict $x] || [regexp -nocase {nan|inf} $x]} {
                error "$name is not a number: '$x'"
            }
        }
        if {$value == 0} { error "$name is zero in the reference run" }
        set difference [expr {abs($other / $value - 1.0)}]
        set kind [expr {[string match dc_* $name] ? "dc" : "ac"}]
        if {![dict exists $worst $kind] || $difference > [dict get $worst $kind]} {
            dict set worst $kind $difference
        }
        if {$difference > [dict get $limits $kind]} { lappend over $name }
    }
    return [list $worst $over]
}

# ------------------------------------------------------------------ runs
# The reduced network is the configuration's own; an empty pu_ext takes
# Magic's whole wire-resistance network through signoff.
proc extract {kind} {
    global root work
    set built [file join $root build extracted pu_mirror.spice]
    file delete -force $built
    set options [expr {$kind eq "full" ? [list -D pu_ext=] : {}}]
    set cwd [pwd]
    cd $root
    set status [catch {exec signoff extract signoff/pulser.toml pu_mirror {*}$options 2>@1} output]
    cd $cwd
    if {$status || ![file readable $built]} { error "signoff extract failed for $kind:\n$output" }
    file copy -force $built [file join $work pu_mirror_$kind.spice]
}

# Output current at each input current, and the output's AC magnitude at
# each frequency, for one netlist.
proc measure {kind inputs} {
    global work frequencies
    set dir [file join $work $kind]
    file mkdir $dir
    set f [open [file join $dir .spiceinit] w]
    puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $f
    set lines [list "* pu_mirror $kind" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" \
        ".include [file join $work pu_mirror_$kind.spice]" \
        "vrail rail 0 10" "iin in 0 dc [lindex $inputs 0] ac 1" "vout out 0 5" \
        "xdut rail in out 0 pu_mirror" ".control"]
    foreach input $inputs index {0 1} {
        lappend lines "alter iin dc $input" "op" "let dc_$index = -i(vout)" "echo dc_$index = \$&dc_$index"
    }
    lappend lines "alter iin dc [lindex $inputs 0]"
    foreach frequency $frequencies index {0 1 2} {
        lappend lines "ac lin 1 $frequency $frequency" "let ac_$index = mag(i(vout))" "echo ac_$index = \$&ac_$index"
    }
    lappend lines ".endc" ".end"
    set f [open [file join $dir run.sp] w]
    puts $f [join $lines "\n"]
    close $f
    set cwd [pwd]
    cd $dir
    set status [catch {exec ngspice -b run.sp 2>@1} output]
    cd $cwd
    if {$status} { error "ngspice failed for $kind:\n$output" }
    set values {}
    foreach name {dc_0 dc_1 ac_0 ac_1 ac_2} {
        if {![regexp -line "^$name = (\\S+)" $output -> value]} { error "ngspice printed no $name for $kind" }
        dict set values $name $value
    }
    return $values
}

# ------------------------------------------------------------------ comparison tests
test compare-equal {equal runs differ by nothing} -body {
    compare_runs {dc_0 1e-3 ac_0 2.0} {dc_0 1e-3 ac_0 2.0}
} -result {{dc 0.0 ac 0.0} {}}

test compare-dc-past {a DC current 0.6 % off is past its limit} -body {
    lindex [compare_runs {dc_0 1e-3 dc_1 2e-3} {dc_0 1.006e-3 dc_1 2e-3}] 1
} -result dc_0

test compare-dc-inside {a DC current 0.4 % off is inside its limit} -body {
    lindex [compare_runs {dc_0 1e-3} {dc_0 0.996e-3}] 1
} -result {}

test compare-ac-worst-both-orders {the larger AC difference is reported, in both orders} -body {
    set first [lindex [compare_runs {ac_0 1.0 ac_1 1.0} {ac_0 1.01 ac_1 1.03}] 0]
    set second [lindex [compare_runs {ac_0 1.0 ac_1 1.0} {ac_0 1.03 ac_1 1.01}] 0]
    list [format %.3f [dict get $first ac]] [format %.3f [dict get $second ac]]
} -result {0.030 0.030}

test compare-missing {a value missing from the trial is an error} -body {
    compare_runs {dc_0 1e-3 ac_0 1.0} {dc_0 1e-3}
} -returnCodes error -match glob -result "*no ac_0*"

test compare-garbled {a value that is no number is an error} -body {
    compare_runs {dc_0 1e-3} {dc_0 one}
} -returnCodes error -match glob -result "*not a number*"

# ------------------------------------------------------------------ pu_mirror
set sizing {}
set sizing_file [file join $root build sizing sizing.tcl]
if {[file readable $sizing_file]} { source $sizing_file }

test pu-mirror-rc {the reduced network moves pu_mirror by less than the limits from the whole one} -body {
    if {![dict exists $sizing small_up]} { error "no sizing output; run make sizing" }
    set gain [dict get $sizing gain]
    set inputs [list [expr {[dict get $sizing small_up] / $gain}] [expr {63 * [dict get $sizing dac_lsb_up]}]]
    extract full
    extract reduced
    set reference [measure full $inputs]
    set trial [measure reduced $inputs]
    lassign [compare_runs $reference $trial] worst over
    dict for {name value} $reference {
        puts [format "pu_mirror %-5s full %-12.6g reduced %-12.6g difference %+.4f" $name $value \
            [dict get $trial $name] [expr {[dict get $trial $name] / $value - 1.0}]]
    }
    set over
} -result {}

# The reduction must leave wire resistance on the gate straps, the drain bus
# and the source bus, so that the network is not capacitance only.
test pu-mirror-rc-wired {the reduced network holds resistors on IN, OUT and VHV} -body {
    set path [file join $work pu_mirror_reduced.spice]
    if {![file readable $path]} { error "no reduced netlist; the case pu-mirror-rc extracts it" }
    set f [open $path r]
    set text [read $f]
    close $f
    set counts [dict create IN 0 OUT 0 VHV 0]
    foreach line [split $text "\n"] {
        if {![regexp -nocase {^\s*r\S*\s+(\S+)\s+(\S+)} $line -> a b]} { continue }
        set net [regsub {__.*$} $a {}]
        if {[regsub {__.*$} $b {}] eq $net && [dict exists $counts $net]} { dict incr counts $net }
    }
    set bare {}
    dict for {net count} $counts {
        puts "pu_mirror reduced: $count resistors on $net"
        if {$count == 0} { lappend bare $net }
    }
    set bare
} -result {}

cleanupTests
