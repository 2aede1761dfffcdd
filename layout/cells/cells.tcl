# ==============================================================================
# cells.tcl  Builds the pulser layout cells into build/
# ==============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout prim mirror.tcl]
source [file join $root layout prim hv_mirror.tcl]
source [file join $root layout prim unit_array.tcl]
source [file join $root layout prim mim_array.tcl]

# ------------------------------------------------------------------ cells
#   cell            primitive   default parameters
set cells {
    bias_mirror     mirror      {device nfet_01v8       w 2.0  l 1.0  fingers 2  ratio 1   dummies 1}
    pu_mirror       hv_mirror   {device pfet_g5v0d10v5  w 5.0  l 2.0  fingers 4  ratio 20  row_fingers 24  guard 1  well 10}
    pd_mirror       hv_mirror   {device nfet_g5v0d10v5  w 5.0  l 2.0  fingers 2  ratio 20  row_fingers 24  guard 1  well 10}
    dac_up_array    unit_array  {device nfet_01v8       w 8.0  l 4.0  fingers 2  bits 6    ring 1}
    dac_down_array  unit_array  {device nfet_01v8       w 8.0  l 4.0  fingers 2  bits 6    ring 1}
    divider_array   mim_array   {unit_w 10.0  unit_l 10.0  c1_units 16  c2_units 68  hold_units 1  ring 1  shield 1}
}

# ------------------------------------------------------------------ sizing
# The sizing script writes one dictionary per cell; keys it leaves out keep
# their defaults. SIZING names another file, for trial sizes.
set sizing [dict create]
if {[info exists env(SIZING)]} {
    set sizing_file $env(SIZING)
} else {
    set sizing_file [file join $root build sizing sizing.tcl]
}
if {[file exists $sizing_file]} {
    source $sizing_file
}

# ------------------------------------------------------------------ build
proc build_cell {root cell primitive params} {
    ${primitive}::check $params
    ${primitive}::draw $cell $params

    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    set width  [expr {($x1 - $x0) / 200.0}]
    set height [expr {($y1 - $y0) / 200.0}]
    select clear

    file mkdir [file join $root build gds]
    gds write [file join $root build gds $cell.gds]
    ${primitive}::spice $cell $params [file join $root build spice $cell.spice]
    puts [format "%-14s %8.2f x %7.2f um  %9.1f um2  %s" $cell $width $height \
        [expr {$width * $height}] $params]
}

# Magic's interactive DRC rechecks every painted area and made the unit
# arrays take minutes; sign-off runs the full decks on the GDS instead.
drc off

set status 0
foreach {cell primitive defaults} $cells {
    set params $defaults
    if {[dict exists $sizing $cell]} {
        set params [dict merge $defaults [dict get $sizing $cell]]
    }
    if {[catch {build_cell $root $cell $primitive $params}]} {
        puts stderr "cells.tcl: $cell: $::errorInfo"
        file delete [file join $root build gds $cell.gds] [file join $root build spice $cell.spice]
        set status 1
    }
}

# Magic stays at its prompt after a script; leave explicitly with the status.
if {$status} {
    exit 1
}
quit -noprompt
