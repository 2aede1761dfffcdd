# ==============================================================================
# mirror_pole.test  Sizing's mirror poles against an ngspice AC run
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests mirror_pole]
file delete -force $work
file mkdir $work

# AC run of a schematic mirror at tt: DC input current plus a unit AC
# current, output held 5 V from its rail. Returns the -3 dB time constant of
# the output current.
proc simulated_pole {cell rail polarity i_in} {
    global root work
    set deck [file join $work $cell.sp]
    set f [open [file join $work .spiceinit] w]
    puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $f
    set f [open $deck w]
    puts $f "* $cell pole"
    puts $f ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $f ".include [file join $root build spice $cell.spice]"
    puts $f "vrail rail 0 $rail"
    if {$polarity eq "p"} {
        puts $f "iin in 0 dc $i_in ac 1"
        puts $f "vout out 0 [expr {$rail - 5.0}]"
        puts $f "xdut rail in out 0 $cell"
    } else {
        puts $f "iin rail in dc $i_in ac 1"
        puts $f "vout out 0 5.0"
        puts $f "xdut in out 0 $cell"
    }
    puts $f ".control"
    puts $f "ac dec 50 1e5 1e10"
    puts $f "let gain = mag(i(vout))"
    puts $f "let low = gain\[0\]"
    puts $f "meas ac f3db when gain=\$&low*0.7071 fall=1"
    puts $f ".endc"
    puts $f ".end"
    close $f
    set cwd [pwd]
    cd $work
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $cwd
    if {![regexp -line {^f3db\s*=\s*(\S+)} $output -> f3db] || ![string is double -strict $f3db]} {
        error "ngspice gave no -3 dB point for $cell:\n$output"
    }
    return [expr {1.0 / (2.0 * acos(-1) * $f3db)}]
}

set sizing {}
set sizing_file [file join $root build sizing sizing.tcl]
if {[file readable $sizing_file]} { source $sizing_file }

proc ratio_of {cell rail polarity side} {
    global sizing
    if {![dict exists $sizing pole tt]} { error "no sizing output; run make sizing" }
    set index [expr {$side eq "up" ? 0 : 1}]
    set hand [lindex [dict get $sizing pole tt] $index]
    set i_in [expr {[dict get $sizing small_$side] / [dict get $sizing gain]}]
    set simulated [simulated_pole $cell $rail $polarity $i_in]
    return [expr {$simulated / $hand}]
}

# ------------------------------------------------------------------ comparison
test pull-up-pole {the pull-up pole of the sizing report is within 0.7 to 1.4 of ngspice} -body {
    set r [ratio_of pu_mirror 10.0 p up]
    expr {$r > 0.7 && $r < 1.4 ? "ok" : "ratio $r"}
} -result ok

test pull-down-pole {the pull-down pole of the sizing report is within 0.7 to 1.4 of ngspice} -body {
    set r [ratio_of pd_mirror 10.0 n down]
    expr {$r > 0.7 && $r < 1.4 ? "ok" : "ratio $r"}
} -result ok

cleanupTests
