# ==============================================================================
# draw.tcl  Magic helpers that draw the guard-ring check cases
# ==============================================================================

# The script that sources this file sets root and out first.
source [file join $root layout prim guard_ring.tcl]

namespace eval case {
    variable cell {}
    variable devices {}
}

proc case::iu {x} {
    return [expr {int(round($x * 200.0))}]
}

proc case::at {x0 y0 x1 y1} {
    box values [iu $x0] [iu $y0] [iu $x1] [iu $y1]
}

# ------------------------------------------------------------------ cells
proc case::begin {name} {
    variable cell
    set cell $name
    cellname create $name
    load $name
    units internal
    snap internal
}

proc case::finish {} {
    variable cell
    global out
    load $cell
    select top cell
    gds write [file join $out $cell.gds]
    select clear
}

# ------------------------------------------------------------------ devices
# One subcell per device kind, drawn by the kit generator at its origin and
# placed with its gate centre at x y.
proc case::device {kind x y} {
    variable cell
    variable devices
    set name dev_$kind
    if {![dict exists $devices $name]} {
        set params [dict merge [sky130::sky130_fd_pr__${kind}_defaults] {w 1 l 0.5 nf 1 guard 0}]
        cellname create $name
        load $name
        box values 0 0 0 0
        sky130::sky130_fd_pr__${kind}_draw $params
        load $cell
        dict set devices $name 1
    }
    at $x $y $x $y
    getcell $name child 0 0 parent [iu $x] [iu $y]
}

# ------------------------------------------------------------------ rings
proc case::ring {params} {
    variable cell
    guard_ring::draw $cell [dict merge [guard_ring::defaults] $params]
    load $cell
}

# ------------------------------------------------------------------ edits
# Magic looks its commands up by the name they are called with and does not
# know ::erase, so the helpers take other names. No types cuts every layer.
proc case::cut {types x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    if {[llength $types] == 0} {
        erase
    }
    foreach type $types { erase $type }
}

proc case::fill {types x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    foreach type $types { paint $type }
}
