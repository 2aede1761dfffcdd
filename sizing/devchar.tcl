#!/usr/bin/env tclsh
# ==============================================================================
# devchar.tcl  Runs devchar.sp at each corner, writes the device table
# ==============================================================================

# ------------------------------------------------------------------ settings
set corners {
    tt       tt  27
    ss_cold  ss  -40
    ff_hot   ff  125
}
set lengths {0.5 0.7 1 1.5 2 3 4 6}
set vds_grid {}
for {set i 1} {$i <= 20} {incr i} { lappend vds_grid [format %.1f [expr {0.5 * $i}]] }
set vgs_grid {}
for {set i 4} {$i <= 30} {incr i} { lappend vgs_grid [format %.1f [expr {0.1 * $i}]] }

# Capacitances change slowly, so a coarser grid serves them.
set cap_vgs_grid {}
for {set i 0} {$i <= 15} {incr i} { lappend cap_vgs_grid [format %.1f [expr {0.2 * $i}]] }
set cap_vds_grid {0.5 1.0 1.5 2.0 2.5 3.0 4.0 5.0 6.0 8.0 10.0}
set cap_names {cgg cdg cgd cdd}

# ------------------------------------------------------------------ wrdata reader
# Returns the data columns after the scale; stops on any line it cannot read.
set devchar_here [file dirname [file normalize [info script]]]

proc read_wrdata {path ncols {header 1}} {
    if {![file readable $path]} { error "missing ngspice output $path" }
    set f [open $path r]
    set lines [split [string trim [read $f]] "\n"]
    close $f
    set rows {}
    foreach line [lrange $lines $header end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $ncols + 1} { error "$path: cannot read line '$line'" }
        foreach x $fields {
            if {![string is double -strict $x] || [regexp -nocase {nan|inf} $x]} {
                error "$path: not a number '$x'"
            }
        }
        lappend rows [lrange $fields 1 end]
    }
    if {[llength $rows] == 0} { error "$path holds no data" }
    return $rows
}

# Options before the two folders: -deck, and -corners and -lengths, which
# must name entries of the settings above that the deck also runs.
proc parse_options {argv} {
    set options [dict create -deck [file join $::devchar_here devchar.sp] \
                     -corners {} -lengths $::lengths]
    while {[llength $argv] > 2} {
        set argv [lassign $argv key value]
        if {![dict exists $options $key]} { error "unknown option $key" }
        dict set options $key $value
    }
    if {[llength $argv] != 2} { error "usage: devchar.tcl ?-deck FILE? ?-corners NAMES? ?-lengths LIST? RUN_FOLDER TABLE_FILE" }
    set known {}
    foreach {corner process temp} $::corners { lappend known $corner }
    foreach corner [dict get $options -corners] {
        if {$corner ni $known} { error "unknown corner $corner" }
    }
    foreach length [dict get $options -lengths] {
        if {$length ni $::lengths} { error "unknown length $length" }
    }
    return [list $options {*}$argv]
}

# ------------------------------------------------------------------ main
proc fail {message {status 1}} {
    puts stderr "devchar: $message"
    exit $status
}

proc main {argv} {
    global env corners vds_grid vgs_grid cap_vgs_grid cap_vds_grid cap_names
    if {[catch {parse_options $argv} parsed]} { fail $parsed 2 }
    lassign $parsed options run_root table_file
    set deck [dict get $options -deck]
    set lengths [dict get $options -lengths]
    set chosen [dict get $options -corners]
    if {![info exists env(PDK_ROOT)]} { fail "PDK_ROOT is not set" 2 }
    if {![file readable $deck]} { fail "no deck at $deck" 2 }
    set f [open $deck r]
    set widths [lsort -unique [regexp -all -inline {w=[0-9.]+} [read $f]]]
    close $f
    if {[llength $widths] != 1} { fail "the deck must use one finger width, it has $widths" 2 }
    set char_width [string range [lindex $widths 0] 2 end]
    set model_lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $model_lib]} { fail "no model library at $model_lib" 2 }

    # ------------------------------------------------------------------ runs
    # The corners run side by side, one ngspice each.
    set names {}
    foreach {corner process temp} $corners {
        if {[llength $chosen] && $corner ni $chosen} { continue }
        lappend names $corner
        set dir [file join $run_root $corner]
        file delete -force $dir
        file mkdir $dir
        set f [open [file join $dir corner.spice] w]
        puts $f ".lib $model_lib $process"
        puts $f ".temp $temp"
        close $f
        file copy -force $deck [file join $dir devchar.sp]

        # The kit's models are written for ngspice's HSPICE mode, which sign-off
        # also uses; without it the HV devices' impact ionisation differs by corner.
        set f [open [file join $dir .spiceinit] w]
        puts $f "set ngbehavior=hsa"
        puts $f "set ng_nomodcheck"
        puts $f "set num_threads=1"
        close $f
        set cwd [pwd]
        cd $dir
        set pipe($corner) [open "|ngspice -b devchar.sp 2>@1" r]
        cd $cwd
    }
    if {[llength $names] == 0} { fail "no corner to run" 2 }
    set failed {}
    foreach corner $names {
        set log [read $pipe($corner)]
        set f [open [file join $run_root $corner run.log] w]
        puts -nonewline $f $log
        close $f
        if {[catch {close $pipe($corner)}]} { lappend failed $corner }
    }
    if {[llength $failed]} {
        fail "ngspice failed at [join $failed {, }], see run.log in [file join $run_root CORNER]"
    }

    set out {}
    foreach corner $names {
        set dir [file join $run_root $corner]
        if {[catch {
            # rise ratios of the edge probes, shorter then longer, for each length
            foreach device {nfet pfet} {
                set probes [lindex [read_wrdata [file join $dir edges_$device] [expr {2 * [llength $lengths]}]] 0]
                foreach length $lengths {shorter longer} $probes {
                    lappend out "set devtable(edge,$device,$corner,$length) [format %.4f [expr {abs($longer / $shorter - 1.0)}]]"
                }
            }

            # capacitance matrix, one row per point, four columns per length
            set points [expr {[llength $cap_vgs_grid] * [llength $cap_vds_grid]}]
            foreach device {nfet pfet} {
                set caps($device) [read_wrdata [file join $dir caps_$device] \
                                       [expr {4 * [llength $lengths]}] 0]
                if {[llength $caps($device)] != $points} {
                    error "$corner $device capacitances have [llength $caps($device)] points, not $points"
                }
            }

            set column 0
            foreach length $lengths {
                foreach device {nfet pfet} {
                    set rows [read_wrdata [file join $dir id_${device}_$length] 1]
                    set expected [expr {[llength $vds_grid] * [llength $vgs_grid]}]
                    if {[llength $rows] != $expected} {
                        error "$corner $device L=$length has [llength $rows] points, not $expected"
                    }
                    set table {}
                    set k 0
                    foreach vgs $vgs_grid {
                        set row {}
                        foreach vds $vds_grid {
                            set id [lindex $rows $k 0]
                            if {$id < 0} {
                                error "$corner $device L=$length has negative current at Vgs $vgs Vds $vds"
                            }
                            lappend row [format %.5g [expr {$id / $char_width * 1e6}]]
                            incr k
                        }
                        lappend table "{$row}"
                    }
                    lappend out "set devtable(id,$device,$corner,$length) {\n    [join $table "\n    "]\n}"

                    set base [expr {4 * [lsearch -exact $lengths $length]}]
                    foreach name $cap_names offset {0 1 2 3} {
                        set table {}
                        set k 0
                        foreach vgs $cap_vgs_grid {
                            set row {}
                            foreach vds $cap_vds_grid {
                                set c [lindex $caps($device) $k [expr {$base + $offset}]]
                                lappend row [format %.4g [expr {$c / $char_width * 1e15}]]
                                incr k
                            }
                            lappend table "{$row}"
                        }
                        lappend out "set devtable($name,$device,$corner,$length) {\n    [join $table "\n    "]\n}"
                    }
                }
            }
        } message]} {
            fail $message
        }
    }

    # ------------------------------------------------------------------ table
    set f [open $table_file w]
    puts $f "# =============================================================================="
    puts $f "# device_table.tcl  HV device table, generated by sizing/devchar.tcl"
    puts $f "# =============================================================================="
    puts $f ""
    puts $f "# Generated file: run 'make devchar' to rewrite it, never edit it."
    puts $f "# devtable(id,DEVICE,CORNER,L) holds one row per |Vgs| and one column per |Vds|,"
    puts $f "# in uA per um of width. devtable(cgg|cdg|cgd|cdd,...) hold the capacitance"
    puts $f "# matrix of gate and drain, source and bulk grounded, in fF per um of width, one"
    puts $f "# row per |Vgs| of cvgs and one column per |Vds| of cvds. The drain junction is"
    puts $f "# that of an inner finger. Devices are single fingers of [format %.2f $char_width] um,"
    puts $f "# the finger width that design.tcl must use."
    puts $f "# devtable(edge,...) is the relative change of the 1 V to 9 V current rise"
    puts $f "# between devices 2.5 % shorter and longer, large across a model bin edge."
    puts $f ""
    puts $f "set devtable(corners) {$names}"
    puts $f "set devtable(finger_w) $char_width"
    puts $f "set devtable(lengths) {$lengths}"
    puts $f "set devtable(vds)     {$vds_grid}"
    puts $f "set devtable(vgs)     {$vgs_grid}"
    puts $f "set devtable(cvds)    {$cap_vds_grid}"
    puts $f "set devtable(cvgs)    {$cap_vgs_grid}"
    puts $f ""
    puts $f [join $out "\n"]
    close $f
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
