#!/usr/bin/env tclsh
# ==============================================================================
# pd_leak_point.tcl  Runs pd_leak_point.sp at tt and ff_hot
# ==============================================================================

# ------------------------------------------------------------------ settings
set corners {
    tt      tt  27
    ff_hot  ff  125
}
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
set run_root [file join $root build runs pd_leak]
set vhv 10.0

# ------------------------------------------------------------------ mirrors
proc place_mirror {name dir} {
    global root
    set built [file join $root build spice $name.spice]
    if {![file readable $built]} {
        puts stderr "pd_leak_point: no $built; run make first"
        exit 2
    }
    file copy -force $built [file join $dir $name.spice]
    return $built
}

proc count_fingers {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return [list [regexp -all -line {^XD\d+ } $text] [regexp -all -line {^XO\d+ } $text]]
}

# ------------------------------------------------------------------ main
if {[info exists env(PDK_ROOT)]} {
    set pdk $env(PDK_ROOT)
} else {
    set pdk /opt/pdk
}
set model_lib [file join $pdk sky130A libs.tech combined sky130.lib.spice]
if {![file readable $model_lib]} {
    puts stderr "pd_leak_point: no model library at $model_lib"
    exit 2
}

set names {pu_from_vhv pu_into_out pu_into_gate pd_into_out pd_from_gate pd_from_vss}
set results {}
foreach {corner process temp} $corners {
    set dir [file join $run_root $corner]
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir corner.spice] w]
    puts $f ".lib $model_lib $process"
    puts $f ".temp $temp"
    close $f
    set f [open [file join $dir .spiceinit] w]
    puts $f "set ngbehavior=hsa"
    puts $f "set ng_nomodcheck"
    puts $f "set num_threads=1"
    close $f
    file copy -force [file join $here pd_leak_point.sp] [file join $dir pd_leak_point.sp]
    foreach cell {pu_mirror pd_mirror} {
        set source($cell) [place_mirror $cell $dir]
        set fingers($cell) [count_fingers [file join $dir $cell.spice]]
    }

    set cwd [pwd]
    cd $dir
    set status [catch {exec ngspice -b pd_leak_point.sp > run.log 2>@1} message]
    cd $cwd
    if {$status} {
        puts stderr "pd_leak_point: ngspice failed at $corner, see [file join $dir run.log]"
        exit 1
    }
    set f [open [file join $dir run.log] r]
    set log [read $f]
    close $f
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![string is double -strict $value]} {
            puts stderr "pd_leak_point: no $name at $corner, see [file join $dir run.log]"
            exit 1
        }
        dict set results $corner $name $value
    }
}

# ------------------------------------------------------------------ report
foreach cell {pu_mirror pd_mirror} {
    lassign $fingers($cell) diodes outputs
    puts "$cell  $diodes diode and $outputs output fingers, from $source($cell)"
}
puts ""
puts [format "%-36s  %12s  %12s" "current (nA)" tt ff_hot]
set labels {
    pu_from_vhv   "pull-up, drawn from VHV"
    pu_into_out   "pull-up, into OUT at 0 V"
    pu_into_gate  "pull-up, into the gate clamp"
    pd_into_out   "pull-down, into OUT at 10 V"
    pd_from_gate  "pull-down, out of the gate clamp"
    pd_from_vss   "pull-down, out of VSS"
}
foreach {name label} $labels {
    puts [format "%-36s  %12.4g  %12.4g" $label \
        [expr {1e9 * [dict get $results tt $name]}] [expr {1e9 * [dict get $results ff_hot $name]}]]
}
puts ""
puts [format "%-36s  %12.3f  %12.3f" "pull-up power at 10 V (uW)" \
    [expr {1e6 * $vhv * [dict get $results tt pu_from_vhv]}] [expr {1e6 * $vhv * [dict get $results ff_hot pu_from_vhv]}]]
puts [format "%-36s  %12.3f  %12.3f" "pull-down bound at 10 V (uW)" \
    [expr {1e6 * $vhv * [dict get $results tt pd_into_out]}] [expr {1e6 * $vhv * [dict get $results ff_hot pd_into_out]}]]
