# ==============================================================================
# mim_array.tcl  Parameter checks, placements and netlist of the MIM array
# ==============================================================================

set mim [mim_array::defaults]

# Count, column sum and row sum of each group, sites counted from the
# bottom left; a group centred on site (c, c) has sums of count times c.
proc group_sums {rows} {
    set sums [dict create]
    foreach group {C1a C1b C2 hold x} {
        dict set sums $group {0 0 0}
    }
    dict for {site group} [mim_array::to_sites $rows] {
        lassign [dict get $sums $group] count x y
        dict set sums $group [list [incr count] [expr {$x + [lindex $site 0]}] \
                                                [expr {$y + [lindex $site 1]}]]
    }
    return $sums
}

# Instances of a netlist by their two plate nets.
proc plate_pairs {text} {
    set pairs [dict create]
    foreach line [split $text \n] {
        if {[regexp {^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 } $line -> top bottom]} {
            dict incr pairs "$top $bottom"
        }
    }
    return [lsort -stride 2 -index 0 $pairs]
}

# ------------------------------------------------------------------ accepted
test mim_array-1.1 {defaults pass} -body {
    mim_array::check $mim
} -result $mim

test mim_array-1.2 {kit size limits, no hold unit, no ring, ring 2 and no shield pass} -body {
    mim_array::check [with $mim unit_w 2.0 unit_l 30.0]
    mim_array::check [with $mim unit_w 30.0 unit_l 2.0]
    mim_array::check [with $mim hold_units 0 c2_units 67]
    mim_array::check [with $mim ring 0]
    mim_array::check [with $mim ring 2 shield 0]
    return ok
} -result ok

test mim_array-1.3 {count limits pass} -body {
    mim_array::check [with $mim c1_units 2 c2_units 1 hold_units 0]
    mim_array::check [with $mim c1_units 64 c2_units 256 hold_units 9]
    return ok
} -result ok

# ------------------------------------------------------------------ sizes
test mim_array-2.1 {unit_w just under the kit minimum} -body {
    mim_array::check [with $mim unit_w 1.99]
} -returnCodes error -result {mim_array: unit_w 1.99 is outside the kit's 2.0 to 30.0 um}

test mim_array-2.2 {unit_l just over the kit maximum} -body {
    mim_array::check [with $mim unit_l 30.01]
} -returnCodes error -result {mim_array: unit_l 30.01 is outside the kit's 2.0 to 30.0 um}

test mim_array-2.3 {unit_w off the 10 nm grid} -body {
    mim_array::check [with $mim unit_w 10.005]
} -returnCodes error -result {mim_array: unit_w 10.005 is not a multiple of 0.01 um}

# ------------------------------------------------------------------ counts
test mim_array-3.1 {negative c1_units} -body {
    mim_array::check [with $mim c1_units -2]
} -returnCodes error -result {mim_array: c1_units '-2' is not a whole number}

test mim_array-3.2 {fractional c2_units} -body {
    mim_array::check [with $mim c2_units 68.5]
} -returnCodes error -result {mim_array: c2_units '68.5' is not a whole number}

test mim_array-3.3 {c1_units 0} -body {
    mim_array::check [with $mim c1_units 0]
} -returnCodes error -result {mim_array: c1_units 0 is outside 2 to 64}

test mim_array-3.4 {c1_units 66} -body {
    mim_array::check [with $mim c1_units 66]
} -returnCodes error -result {mim_array: c1_units 66 is outside 2 to 64}

test mim_array-3.5 {odd c1_units} -body {
    mim_array::check [with $mim c1_units 15]
} -returnCodes error -match glob -result {mim_array: c1_units 15 is odd*}

test mim_array-3.6 {c2_units 0 and 257} -body {
    list [catch {mim_array::check [with $mim c2_units 0]} first] $first \
         [catch {mim_array::check [with $mim c2_units 257]} second] $second
} -result {1 {mim_array: c2_units 0 is outside 1 to 256} 1 {mim_array: c2_units 257 is outside 1 to 256}}

test mim_array-3.7 {negative hold_units} -body {
    mim_array::check [with $mim hold_units -1]
} -returnCodes error -result {mim_array: hold_units '-1' is not a whole number}

test mim_array-3.8 {hold_units 10} -body {
    mim_array::check [with $mim hold_units 10]
} -returnCodes error -result {mim_array: hold_units 10 is outside 0 to 9}

test mim_array-3.9 {c2_units and hold_units both odd} -body {
    mim_array::check [with $mim c2_units 67]
} -returnCodes error -match glob -result {mim_array: c2_units 67 and hold_units 1 are both odd*}

test mim_array-3.10 {ring 3} -body {
    mim_array::check [with $mim ring 3]
} -returnCodes error -result {mim_array: ring 3 is outside 0 to 2}

test mim_array-3.11 {shield 2} -body {
    mim_array::check [with $mim shield 2]
} -returnCodes error -result {mim_array: shield 2 is outside 0 to 1}

# ------------------------------------------------------------------ keys and values
foreach key {unit_w unit_l c1_units c2_units hold_units ring shield} {
    test mim_array-4.$key "missing $key" -body {
        mim_array::check [with $mim $key -]
    } -returnCodes error -result "mim_array: missing parameter '$key'"
}

test mim_array-4.1 {unknown key} -body {
    mim_array::check [with $mim dummies 1]
} -returnCodes error -result {mim_array: unknown parameter 'dummies'}

test mim_array-4.2 {not a dictionary} -body {
    mim_array::check {unit_w 10.0 unit_l}
} -returnCodes error -result {mim_array: parameters are not a key-value list}

test mim_array-4.3 {unit_w abc} -body {
    mim_array::check [with $mim unit_w abc]
} -returnCodes error -result {mim_array: unit_w 'abc' is not a positive decimal number}

test mim_array-4.4 {exponent form} -body {
    mim_array::check [with $mim unit_l 1e1]
} -returnCodes error -result {mim_array: unit_l '1e1' is not a positive decimal number}

test mim_array-4.5 {empty ring} -body {
    mim_array::check [with $mim ring {}]
} -returnCodes error -result {mim_array: ring '' is not a whole number}

test mim_array-4.6 {shield yes} -body {
    mim_array::check [with $mim shield yes]
} -returnCodes error -result {mim_array: shield 'yes' is not a whole number}

# ------------------------------------------------------------------ computed placements
# Core sizes by hand: 101 active units need 11 x 11 (81 < 101 <= 121), whose
# OUT rows (1, 3 and 5 rows from the centre, 66 sites) hold 16 C1a and MID
# rows (55 sites) 16 C1b and the hold unit; 7 units fit 3 x 3; 33 need 7 x 7.
# The spare sites are dummies: 20, 2 and 16.
foreach {name counts size sums} {
    sizing   {c1_units 16 c2_units 68 hold_units 1}  11
        {C1a {16 80 80} C1b {16 80 80} C2 {68 340 340} hold {1 5 5} x {20 100 100}}
    small    {c1_units 2 c2_units 3 hold_units 0}    3
        {C1a {2 2 2} C1b {2 2 2} C2 {3 3 3} hold {0 0 0} x {2 2 2}}
    seven    {c1_units 6 c2_units 20 hold_units 1}   7
        {C1a {6 18 18} C1b {6 18 18} C2 {20 60 60} hold {1 3 3} x {16 48 48}}
    two_hold {c1_units 16 c2_units 67 hold_units 2}  11
        {C1a {16 80 80} C1b {16 80 80} C2 {67 335 335} hold {2 10 10} x {20 100 100}}
    wide_c1  {c1_units 30 c2_units 50 hold_units 1}  11
        {C1a {30 150 150} C1b {30 150 150} C2 {50 250 250} hold {1 5 5} x {10 50 50}}
} {
    test mim_array-5.$name "computed placement ($name): size, counts and centroids" -body {
        set rows [mim_array::placement [dict merge $mim $counts]]
        list [llength $rows] [lsort -unique [lmap row $rows { llength $row }]] [group_sums $rows]
    } -result [list $size $size $sums]
}

test mim_array-5.1 {the hold unit takes the centre site} -body {
    lindex [mim_array::placement $mim] 5 5
} -result hold

test mim_array-5.2 {two hold units sit beside the centre, which C2 takes} -body {
    lrange [lindex [mim_array::placement [with $mim c2_units 67 hold_units 2]] 5] 4 6
} -result {hold C2 hold}

test mim_array-5.3 {C1a in OUT rows and C1b in MID rows only} -body {
    set rows [mim_array::placement $mim]
    set found {}
    for {set k 0} {$k < 11} {incr k} {
        set kind [expr {abs($k - 5) % 2 ? "out" : "mid"}]
        set row [lindex $rows $k]
        lappend found [list $kind [expr {"C1a" in $row}] [expr {"C1b" in $row}]]
    }
    lsort -unique $found
} -result {{mid 0 1} {out 1 0}}

test mim_array-5.4 {the ring adds dummies around the core} -body {
    set rows [mim_array::grid [with $mim ring 2]]
    list [llength $rows] [llength [lindex $rows 0]] [lsort -unique [concat {*}[lrange $rows 0 1]]] \
         [lrange [lindex $rows 7] 0 1] [lrange [lindex $rows 7] end-1 end]
} -result {15 15 x {x x} {x x}}

test mim_array-5.5 {too few C2 units to join the DIV plates} -body {
    mim_array::placement [with $mim c1_units 38 c2_units 5 hold_units 0]
} -returnCodes error -match glob -result {mim_array: no placement keeps the DIV plates in one piece*}

# ------------------------------------------------------------------ given placements
set small [with $mim c1_units 2 c2_units 3 hold_units 0]
set good {
    {C1a  C2  x}
    {C1b  C2  C1b}
    {x    C2  C1a}
}

test mim_array-6.1 {a given placement passes and is used} -body {
    mim_array::placement [with $small placement $good]
} -result {{C1a C2 x} {C1b C2 C1b} {x C2 C1a}}

test mim_array-6.2 {the computed placement passes when given back} -body {
    mim_array::check [with $mim placement [mim_array::placement $mim]]
    return ok
} -result ok

test mim_array-6.3 {a given placement one C2 unit short} -body {
    set rows [mim_array::placement $mim]
    lset rows 5 4 x
    mim_array::check [with $mim placement $rows]
} -returnCodes error -result {mim_array: placement has 67 C2 units, not 68}

test mim_array-6.4 {both C1a units in the top row} -body {
    mim_array::check [with $small placement {{C1a C2 C1a} {C1b C2 C1b} {x C2 x}}]
} -returnCodes error -result {mim_array: placement puts the C1a centroid off the centre}

test mim_array-6.5 {C1a in the centre row} -body {
    mim_array::check [with $small placement {{C1b C2 x} {C1a C2 C1a} {x C2 C1b}}]
} -returnCodes error -match glob -result {mim_array: placement puts C1* in row * from the top, which has no * track}

# The two C2 units touch neither each other nor a C1b unit in their rows,
# and each C1b unit has only the hold unit beside it: four pieces.
test mim_array-6.6 {DIV plates cut in four} -body {
    mim_array::check [with $small c2_units 2 hold_units 1 placement {{C2 C1a x} {C1b hold C1b} {x C1a C2}}]
} -returnCodes error -result {mim_array: placement leaves the DIV plates in 4 pieces}

test mim_array-6.7 {an even number of rows} -body {
    mim_array::check [with $small placement {{C1a C2 x} {C1b C2 C1b}}]
} -returnCodes error -result {mim_array: placement is 3 by 2 sites; both must be odd}

test mim_array-6.8 {rows of different lengths} -body {
    mim_array::check [with $small placement {{C1a C2 x} {C1b C2} {x C2 C1a}}]
} -returnCodes error -result {mim_array: placement rows are not all 3 sites long}

test mim_array-6.9 {an unknown group} -body {
    mim_array::check [with $small placement {{C1a C2 x} {C1b C3 C1b} {x C2 C1a}}]
} -returnCodes error -result {mim_array: placement site 'C3' is not C1a, C1b, C2, hold or x}

set garbled "\{C1a C2"
test mim_array-6.10 {a garbled placement} -body {
    mim_array::check [with $small placement $garbled]
} -returnCodes error -result {mim_array: placement is not a list of rows}

# ------------------------------------------------------------------ geometry
# The x pitch is the unit plus 2 x 0.14 (capm.3) plus 1.2 (capm.2b).
test mim_array-7.1 {unit pitch of 10 um units} -body {
    set lefts [dict get [mim_array::plan $mim] lefts]
    format %.3f [expr {[lindex $lefts 1] - [lindex $lefts 0]}]
} -result 11.480

# Every row and its mirror image add up to twice the centre row's middle.
test mim_array-7.2 {rows lie symmetric about the centre row} -body {
    set bottoms [dict get [mim_array::plan $mim] bottoms]
    set middle [expr {2 * ([lindex $bottoms 6] + 5.0)}]
    set faults {}
    foreach low $bottoms high [lreverse $bottoms] {
        if {abs($low + $high + 10.0 - $middle) > 1e-6} { lappend faults $low }
    }
    set faults
} -result {}

# From the row edge above each channel below the centre (26.06, 79.88) down
# 1.34 (capm.11) to MID, and up from the centre row's top (89.88) in the
# hold channel: VSS, HOLD, VSS, MID and OUT tracks of 0.5 with 0.4 between,
# and the 2.3 lane below the centre row.
test mim_array-7.3 {the OUT screen spans the OUT track and the MID lane} -body {
    set tracks [dict get [mim_array::plan $mim] tracks]
    lmap key {1 5 6} {
        lmap y [lrange [mim_array::screen [dict get $tracks $key]] 1 2] { format %.2f $y }
    }
} -result {{23.32 24.72} {74.44 78.54} {93.92 95.32}}

# Row 1 of the default array spans 11.98 to 21.98 (0.5 pad, a 10 um row of
# dummies, the 1.48 plain gap) and meets its channel above, so its DIV
# ledge lies 0.205 to 0.535 over its top edge.
test mim_array-7.4 {DIV ledge of row 1 on its channel side} -body {
    lmap y [mim_array::ledge_span [mim_array::plan $mim] 1] { format %.3f $y }
} -result {22.185 22.515}

# Sites count from the bottom left. Site (1, 0) has one C1a on each side
# and takes the right gap, (1, 1) has one on the right, and (2, 0) is in
# the last column.
test mim_array-7.5 {a DIV run takes the column gap away from C1a} -body {
    set sites [mim_array::to_sites {{C2 C2 x} {x C2 C1a} {C1a C2 C2}}]
    list [mim_array::run_side $sites {1 0} 3] [mim_array::run_side $sites {1 1} 3] \
         [mim_array::run_side $sites {2 0} 3]
} -result {1 -1 -1}

# ------------------------------------------------------------------ netlist
# 13 x 13 sites with the ring: 101 active units and 68 dummies.
test mim_array-8.1 {instances by plate pair, top plate first} -body {
    set text [mim_array::spice divider_array $mim]
    list [lindex [split $text \n] 0] [plate_pairs $text]
} -result {{.subckt divider_array OUT MID DIV HOLD VSS} {{DIV VSS} 68 {HOLD VSS} 1 {MID DIV} 16 {MID OUT} 16 {VSS VSS} 68}}

# 5 x 5 core plus a ring of 2: 9 x 9 = 81 sites, 19 of them active.
test mim_array-8.2 {no hold port without hold units, ring 2} -body {
    set text [mim_array::spice top [with $mim c1_units 2 c2_units 15 hold_units 0 ring 2]]
    list [lindex [split $text \n] 0] [plate_pairs $text]
} -result {{.subckt top OUT MID DIV VSS} {{DIV VSS} 15 {MID DIV} 2 {MID OUT} 2 {VSS VSS} 62}}

test mim_array-8.3 {sizes on every instance} -body {
    set text [mim_array::spice top [with $mim unit_w 12.5 unit_l 8.0]]
    lsort -unique [regexp -all -inline {w=\S+ l=\S+} $text]
} -result {{w=12.5 l=8}}

test mim_array-8.4 {netlist refuses bad parameters} -body {
    mim_array::spice top [with $mim ring 3]
} -returnCodes error -result {mim_array: ring 3 is outside 0 to 2}
