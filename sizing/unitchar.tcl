#!/usr/bin/env tclsh
# ==============================================================================
# unitchar.tcl  DAC unit and MIM unit table from the kit
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here hand.tcl]

# ------------------------------------------------------------------ settings
set corners {
    tt       tt  27
    ss_cold  ss  -40
    ff_hot   ff  125
}

# MIM corners: the kit pairs its passive corners with typical transistors
set mim_corners {
    typical  tt
    high     hh
    low      ll
}

# Unit currents of the table, bracketing both DACs' LSB currents; the sizing
# interpolates between them.
set currents {25e-6 35e-6 45e-6}

# The step above the DAC node voltage that the saturation figure takes.
set sat_step 0.2

namespace eval unitchar {}

# ------------------------------------------------------------------ kit figure
# Threshold mismatch coefficient of nfet_01v8 in V um, from the kit's matching
# constants. The geometry factors of the model's delvto stay within 1 % of
# one for units of 2 um to 12 um by 2 um to 6 um, and are left out.
proc unitchar::avt {pdk} {
    set path [file join $pdk sky130A libs.tech combined continuous models_global.spice]
    if {![file readable $path]} { hand::fail "no kit matching constants at $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    if {![regexp -line {^\+\s*sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*(\S+)\s*;} $text -> value]} {
        hand::fail "$path has no sw_mm_vth0_sky130_fd_pr__nfet_01v8"
    }
    if {![hand::is_number $value] || $value <= 0} { hand::fail "$path: mismatch constant '$value' is not a positive number" }
    # the file gives V um for sqrt(w l) in um
    return $value
}

# ------------------------------------------------------------------ decks
proc unitchar::name {l w i} {
    return [string map {. p} "l${l}w${w}i[expr {round($i * 1e6)}]"]
}

# One group a unit size and current: a diode fed by the current, and two
# copies on its gate with their drains at the DAC node voltage and one step
# above it.
proc unitchar::unit_deck {lengths widths currents vnode step} {
    set lines [list "* unitchar  DAC unit candidates" ".include corner.spice" \
        "vnode node 0 $vnode" "vstep above 0 [expr {$vnode + $step}]"]
    set probes {}
    foreach l $lengths {
        foreach w $widths {
            foreach i $currents {
                set n [name $l $w $i]
                lappend lines "i$n 0 g$n $i" \
                    "xr$n g$n g$n 0 0 sky130_fd_pr__nfet_01v8 w=$w l=$l" \
                    "xa$n node g$n 0 0 sky130_fd_pr__nfet_01v8 w=$w l=$l" \
                    "xb$n above g$n 0 0 sky130_fd_pr__nfet_01v8 w=$w l=$l"
                lappend probes "echo \"unit $l $w $i \$&v(g$n) \$&@m.xa$n.msky130_fd_pr__nfet_01v8\[gm\] \$&@m.xa$n.msky130_fd_pr__nfet_01v8\[id\] \$&@m.xb$n.msky130_fd_pr__nfet_01v8\[id\]\""
            }
        }
    }
    lappend lines ".control" "op" {*}$probes ".endc" ".end"
    return [join $lines "\n"]
}

# The unit capacitor at 1 MHz, from the current of a 1 V AC source.
proc unitchar::mim_deck {w l} {
    return [join [list "* unitchar  MIM unit" ".include corner.spice" \
        "vac top 0 dc 0 ac 1" "xc top 0 sky130_fd_pr__cap_mim_m3_1 w=$w l=$l" \
        ".control" "ac lin 1 1meg 1meg" \
        "let current = mag(i(vac))" "echo \"mim \$&current\"" ".endc" ".end"] "\n"]
}

# ------------------------------------------------------------------ runs
proc unitchar::start {dir lib process temp deck} {
    file delete -force $dir
    file mkdir $dir
    set f [open [file join $dir corner.spice] w]
    puts $f ".lib $lib $process"
    puts $f ".temp $temp"
    close $f
    set f [open [file join $dir deck.sp] w]
    puts $f $deck
    close $f
    set f [open [file join $dir .spiceinit] w]
    puts $f "set ngbehavior=hsa"
    puts $f "set ng_nomodcheck"
    puts $f "set num_threads=1"
    close $f
    set cwd [pwd]
    cd $dir
    set pipe [open "|ngspice -b deck.sp 2>@1" r]
    cd $cwd
    return $pipe
}

proc unitchar::finish {dir pipe} {
    set log [read $pipe]
    set f [open [file join $dir run.log] w]
    puts -nonewline $f $log
    close $f
    if {[catch {close $pipe}]} { hand::fail "ngspice failed in $dir, see run.log" }
    return $log
}

# Lines "KIND fields..." of a log, each field a number; exactly count of them.
proc unitchar::records {log kind fields count where} {
    set rows {}
    foreach line [split $log "\n"] {
        if {[lindex $line 0] ne $kind} continue
        set values [lrange $line 1 end]
        if {[llength $values] != $fields} { hand::fail "$where: cannot read line '$line'" }
        foreach x $values {
            if {![hand::is_number $x]} { hand::fail "$where: not a number '$x' in '$line'" }
        }
        lappend rows $values
    }
    if {[llength $rows] != $count} { hand::fail "$where: [llength $rows] $kind lines, not $count" }
    return $rows
}

# ------------------------------------------------------------------ main
proc unitchar::main {argv} {
    global env corners mim_corners currents sat_step here
    if {[llength $argv] != 3} { hand::fail "usage: unitchar.tcl DESIGN_FILE RUN_FOLDER TABLE_FILE" }
    lassign $argv design_file run_root table_file
    if {![info exists env(PDK_ROOT)]} { hand::fail "PDK_ROOT is not set" }
    if {![file readable $design_file]} { hand::fail "design file $design_file is missing" }
    set design {}
    namespace eval :: [list source $design_file]
    foreach key {unit_lengths unit_widths dac_node_v mim_unit_w mim_unit_l} {
        if {![dict exists $::design $key]} { hand::fail "design file has no $key" }
    }
    set lengths [dict get $::design unit_lengths]
    set widths  [dict get $::design unit_widths]
    set vnode   [dict get $::design dac_node_v]
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} { hand::fail "no model library at $lib" }
    set avt [avt $env(PDK_ROOT)]

    # the corners and MIM corners run side by side, one ngspice each
    set runs {}
    foreach {corner process temp} $corners {
        set dir [file join $run_root unit_$corner]
        dict set runs unit,$corner [list $dir [start $dir $lib $process $temp \
            [unit_deck $lengths $widths $currents $vnode $sat_step]]]
    }
    foreach {corner section} $mim_corners {
        set dir [file join $run_root mim_$corner]
        dict set runs mim,$corner [list $dir [start $dir $lib $section 27 \
            [mim_deck [dict get $::design mim_unit_w] [dict get $::design mim_unit_l]]]]
    }
    set logs {}
    dict for {key run} $runs {
        dict set logs $key [finish {*}$run]
    }

    set out {}
    set count [expr {[llength $lengths] * [llength $widths] * [llength $currents]}]
    foreach {corner process temp} $corners {
        set rows [records [dict get $logs unit,$corner] unit 7 $count "unit $corner"]
        foreach row $rows {
            lassign $row l w i vgs gm id id_above
            if {$id <= 0 || $id_above <= 0} { hand::fail "unit $corner l $l w $w: no current" }
            set key "$corner,[prim_number $l],[prim_number $w],[prim_number [expr {$i * 1e6}]]"
            lappend out [format "set unittable(%s) {vgs %.5f gm_id %.4f id %.5g sat %.5f}" \
                $key $vgs [expr {$gm / $id}] $id [expr {$id / $id_above}]]
        }
    }
    foreach {corner section} $mim_corners {
        set rows [records [dict get $logs mim,$corner] mim 1 1 "mim $corner"]
        set c [expr {[lindex $rows 0 0] / (2.0 * acos(-1) * 1e6)}]
        lappend out [format "set unittable(mim,%s) %.5g" $corner $c]
    }

    set f [open $table_file w]
    puts $f "# =============================================================================="
    puts $f "# unit_table.tcl  DAC unit and MIM unit table, generated by sizing/unitchar.tcl"
    puts $f "# =============================================================================="
    puts $f ""
    puts $f "# Generated file: run 'make unitchar' to rewrite it, never edit it."
    puts $f "# unittable(CORNER,L,W,I) holds one nfet_01v8 of L by W um fed I uA as a diode,"
    puts $f "# and its copy with the drain at the DAC node voltage: gate voltage, gm/id (1/V)"
    puts $f "# and current of the copy, and sat, its current over that of a copy $sat_step V higher."
    puts $f "# unittable(mim,CORNER) is one cap_mim_m3_1 unit in F at the MIM corners."
    puts $f "# unittable(avt) is the kit's threshold mismatch constant of nfet_01v8 in V um."
    puts $f ""
    set names {}
    foreach {corner process temp} $corners { lappend names $corner }
    puts $f "set unittable(corners)  {$names}"
    puts $f "set unittable(lengths)  {[lmap x $lengths {prim_number $x}]}"
    puts $f "set unittable(widths)   {[lmap x $widths {prim_number $x}]}"
    puts $f "set unittable(currents) {[lmap x $currents {prim_number [expr {$x * 1e6}]}]}"
    puts $f "set unittable(dac_node_v) $vnode"
    puts $f "set unittable(mim_unit) {[dict get $::design mim_unit_w] [dict get $::design mim_unit_l]}"
    puts $f "set unittable(avt) $avt"
    puts $f ""
    puts $f [join $out "\n"]
    close $f
}

proc prim_number {x} {
    set text [format %.3f $x]
    return [string trimright [string trimright $text 0] .]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {unitchar::main $argv} message]} {
        puts stderr "unitchar: $message"
        exit 1
    }
}
