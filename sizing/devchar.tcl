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

# ------------------------------------------------------------------ wrdata reader
# Returns the data columns after the scale; stops on any line it cannot read.
set devchar_here [file dirname [file normalize [info script]]]

proc read_wrdata {path ncols} {
    if {![file readable $path]} { error "missing ngspice output $path" }
    set f [open $path r]
    set lines [split [string trim [read $f]] "\n"]
    close $f
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $ncols + 1} { error "$path: cannot read line '$line'" }
        foreach x $fields {
            if {![string is double -strict $x] || [regexp -nocase {nan|inf} $x]} {
                error "$path: not a number '$x'"
            }
        }
        lappend rows [lrange $fields 1 end]
    }
    return $rows
}

# ------------------------------------------------------------------ main
proc main {argv} {
    global env corners lengths vds_grid vgs_grid
    set here $::devchar_here
    if {[llength $argv] != 2} {
        puts stderr "usage: devchar.tcl RUN_FOLDER TABLE_FILE"
        exit 2
    }
    lassign $argv run_root table_file
    if {![info exists env(PDK_ROOT)]} {
        puts stderr "devchar: PDK_ROOT is not set"
        exit 2
    }
    set deck [file join $here devchar.sp]
    set f [open $deck r]
    set widths [lsort -unique [regexp -all -inline {w=[0-9.]+} [read $f]]]
    close $f
    if {[llength $widths] != 1} {
        puts stderr "devchar: devchar.sp must use one finger width, it has $widths"
        exit 2
    }
    set char_width [string range [lindex $widths 0] 2 end]
    set model_lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $model_lib]} {
        puts stderr "devchar: no model library at $model_lib"
        exit 2
    }


    # ------------------------------------------------------------------ runs
    set out {}
    foreach {corner process temp} $corners {
        set dir [file join $run_root $corner]
        file delete -force $dir
        file mkdir $dir
        set f [open [file join $dir corner.spice] w]
        puts $f ".lib $model_lib $process"
        puts $f ".temp $temp"
        close $f
        file copy -force [file join $here devchar.sp] [file join $dir devchar.sp]

        # The kit's models are written for ngspice's HSPICE mode, which sign-off
        # also uses; without it the HV devices' impact ionisation differs by corner.
        set f [open [file join $dir .spiceinit] w]
        puts $f "set ngbehavior=hsa"
        puts $f "set ng_nomodcheck"
        puts $f "set num_threads=1"
        close $f
        set cwd [pwd]
        cd $dir
        set status [catch {exec ngspice -b devchar.sp > run.log 2>@1} message]
        cd $cwd
        if {$status} {
            puts stderr "devchar: ngspice failed at $corner, see [file join $dir run.log]"
            exit 1
        }

        # rise ratios of the edge probes, shorter then longer, for each length
        foreach device {nfet pfet} {
            set probes [lindex [read_wrdata [file join $dir edges_$device] [expr {2 * [llength $lengths]}]] 0]
            foreach length $lengths {shorter longer} $probes {
                lappend out "set devtable(edge,$device,$corner,$length) [format %.4f [expr {abs($longer / $shorter - 1.0)}]]"
            }
        }

        # gate capacitance, one file per |Vgs|
        set caps {}
        foreach vgs $vgs_grid {
            lappend caps [lindex [read_wrdata [file join $dir cgg_$vgs] [expr {2 * [llength $lengths]}]] 0]
        }
        set column 0
        foreach length $lengths {
            foreach device {nfet pfet} {
                set cap_row {}
                foreach point $caps {
                    lappend cap_row [format %.5g [expr {[lindex $point $column] / $char_width * 1e15}]]
                }
                incr column
                set rows [read_wrdata [file join $dir id_${device}_$length] 1]
                set expected [expr {[llength $vds_grid] * [llength $vgs_grid]}]
                if {[llength $rows] != $expected} {
                    puts stderr "devchar: $corner $device L=$length has [llength $rows] points, not $expected"
                    exit 1
                }
                set table {}
                set k 0
                foreach vgs $vgs_grid {
                    set row {}
                    foreach vds $vds_grid {
                        set id [lindex $rows $k 0]
                        if {$id < 0} {
                            puts stderr "devchar: $corner $device L=$length has negative current at Vgs $vgs Vds $vds"
                            exit 1
                        }
                        lappend row [format %.5g [expr {$id / $char_width * 1e6}]]
                        incr k
                    }
                    lappend table "{$row}"
                }
                lappend out "set devtable(id,$device,$corner,$length) {\n    [join $table "\n    "]\n}"
                lappend out "set devtable(cgg,$device,$corner,$length) {$cap_row}"
            }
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
    puts $f "# in uA per um of width. devtable(cgg,...) holds the gate capacitance in fF per um"
    puts $f "# of width for each |Vgs|, at |Vds| = 5 V. Devices are single fingers of"
    puts $f "# [format %.2f $char_width] um, the finger width that design.tcl must use."
    puts $f "# devtable(edge,...) is the relative change of the 1 V to 9 V current rise"
    puts $f "# between devices 2.5 % shorter and longer, large across a model bin edge."
    puts $f ""
    set names {}
    foreach {corner process temp} $corners { lappend names $corner }
    puts $f "set devtable(corners) {$names}"
    puts $f "set devtable(finger_w) $char_width"
    puts $f "set devtable(lengths) {$lengths}"
    puts $f "set devtable(vds)     {$vds_grid}"
    puts $f "set devtable(vgs)     {$vgs_grid}"
    puts $f ""
    puts $f [join $out "\n"]
    close $f
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
