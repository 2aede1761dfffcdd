# ==============================================================================
# mim_array.tcl  Common-centroid MIM divider array over a grounded shield
# ==============================================================================

namespace eval mim_array {
    variable here [file dirname [file normalize [info script]]]
    variable keys {unit_w unit_l c1_units c2_units hold_units ring shield}

    # ------------------------------------------------------------------ kit rules
    # SkyWater SKY130 periphery rules as the kit's Magic deck (sky130A.tech)
    # and KLayout deck (sky130A_mr.drc) give them, in um.
    #   unit_min      least w and l of the kit's cap_mim_m3_1 generator
    #   unit_max      largest w and l of that generator
    #   enclosure     met3 bottom plate around capm (capm.3)
    #   plate_space   bottom plate to bottom plate (capm.2b)
    #   clearance     capm to met3 that does not enclose it (Magic's capm.11,
    #                 which is capm.2b plus capm.3)
    #   contact_inset capm around its via3 contact, as the kit generator draws
    #   top_inset     dummy met4 top plate edge inside capm, 0.005 over the
    #                 contact
    #   contact_depth depth of a top-plate contact pad, Magic's least via3
    #                 contact (via3.1 plus twice via3.4), one row of cuts
    #   via_gap       capm to a via3 contact, whose cut then keeps 0.16 from
    #                 capm (capm.5 asks 0.14); via2 contacts keep 0.02 more
    #                 (Magic's capm.8 asks 0.10)
    variable rules {
        unit_min        2.0
        unit_max       30.0
        enclosure       0.14
        plate_space     1.2
        clearance       1.34
        contact_inset   0.2
        top_inset       0.195
        contact_depth   0.32
        via_gap         0.1
    }

    # ------------------------------------------------------------------ wiring
    #   track       met3 channel track, wide enough for a via3 contact
    #   space       between tracks; straps wider than 3 um make a track wide
    #               metal where they join it (met3.3d)
    #   pad         depth of a VSS pad into its channel
    #   spine       OUT and MID collecting spines at the array sides
    #   lead_width  met4 DIV lead down to the bottom edge
    #   slot        inset of the pad and stub slots from the capm edge and
    #               from the unit centre
    #   crossing    largest width of a met4 stub or bridge over the tracks,
    #               which sets its coupling to them, and of a met4 merge
    #               between DIV top plates
    #   mid_track   width of the met4 MID run and spine and of the met3
    #               jumpers, just wide enough for a via3, since whatever of
    #               it the OUT screen does not cover loads C1's middle node
    #   ledge       near and far offsets out from capm of the met4 DIV
    #               ledge along a C2 unit's channel edge, those of the C1b
    #               tabs
    variable wiring {
        track       0.5
        space       0.4
        pad         0.5
        spine       1.0
        lead_width  0.6
        slot        0.2
        crossing    1.0
        mid_track   0.34
        ledge       {0.205 0.535}
    }

    # ------------------------------------------------------------------ groups
    # Nets on each group's plates, top plate (capm, via3 to met4) first, and
    # the prefix of its netlist instances.
    variable groups {
        C1a   {top MID   bottom OUT  prefix C1A_}
        C1b   {top MID   bottom DIV  prefix C1B_}
        C2    {top DIV   bottom VSS  prefix C2_}
        hold  {top HOLD  bottom VSS  prefix HOLD_}
        x     {top VSS   bottom VSS  prefix DUMMY_}
    }
}

source [file join $mim_array::here common.tcl]
source [file join $mim_array::here mosarray.tcl]

# ------------------------------------------------------------------ parameters
proc mim_array::defaults {} {
    return {unit_w 10.0 unit_l 10.0 c1_units 16 c2_units 68 hold_units 1 ring 1 shield 1}
}

proc mim_array::check {params} {
    variable keys
    variable rules
    prim::require_dict mim_array $params $keys {placement}
    set low  [dict get $rules unit_min]
    set high [dict get $rules unit_max]
    foreach key {unit_w unit_l} {
        set value [prim::number mim_array $params $key]
        if {$value < $low - 1e-9 || $value > $high + 1e-9} {
            prim::fail mim_array "$key $value is outside the kit's $low to $high um"
        }
        prim::on_grid mim_array $key $value
    }
    set c1   [prim::integer mim_array $params c1_units   2 64]
    set c2   [prim::integer mim_array $params c2_units   1 256]
    set hold [prim::integer mim_array $params hold_units 0 9]
    prim::integer mim_array $params ring   0 2
    prim::integer mim_array $params shield 0 1

    # Only the centre site is its own mirror image.
    if {$c1 % 2} {
        prim::fail mim_array "c1_units $c1 is odd; each half of C1 goes in point-symmetric pairs"
    }
    if {$c2 % 2 && $hold % 2} {
        prim::fail mim_array "c2_units $c2 and hold_units $hold are both odd; one centre site cannot take both"
    }
    if {[dict exists $params placement]} {
        given [dict get $params placement] [counts $params]
    }
    return $params
}

proc mim_array::counts {params} {
    set c1 [dict get $params c1_units]
    return [dict create C1a $c1 C1b $c1 C2 [dict get $params c2_units] \
                        hold [dict get $params hold_units]]
}

# ------------------------------------------------------------------ sites
# Rows an odd distance from the centre row have an OUT track beside them and
# take C1a; the others, the centre row among them, have a MID track beside
# them and take C1b. Hold units sit in the centre row.
proc mim_array::kind {row centre} {
    return [expr {abs($row - $centre) % 2 ? "out" : "mid"}]
}

# Placements are written top row first; sites are {column row} from the
# bottom left.
proc mim_array::to_sites {rows} {
    set sites [dict create]
    set count [llength $rows]
    for {set k 0} {$k < $count} {incr k} {
        set column 0
        foreach group [lindex $rows $k] {
            dict set sites [list $column [expr {$count - 1 - $k}]] $group
            incr column
        }
    }
    return $sites
}

# Sides of the C2 neighbours in the row that a C1b bottom plate reaches in
# met4, 1 right and -1 left.
proc mim_array::tab_sides {sites site} {
    lassign $site c r
    set sides {}
    foreach side {1 -1} {
        set next [list [expr {$c + $side}] $r]
        if {[dict exists $sites $next] && [dict get $sites $next] eq "C2"} {
            lappend sides $side
        }
    }
    return $sides
}

# Whether two neighbouring sites join on DIV: C2 top plates in a row or a
# column, a C1b bottom plate and the C2 beside it in a row.
proc mim_array::div_link {sites site next} {
    if {![dict exists $sites $next]} {
        return 0
    }
    set pair [lsort [list [dict get $sites $site] [dict get $sites $next]]]
    if {$pair eq {C2 C2}} {
        return 1
    }
    return [expr {$pair eq {C1b C2} && [lindex $site 1] == [lindex $next 1]}]
}

proc mim_array::to_rows {sites columns count} {
    set rows {}
    for {set r [expr {$count - 1}]} {$r >= 0} {incr r -1} {
        set row {}
        for {set c 0} {$c < $columns} {incr c} {
            lappend row [dict get $sites [list $c $r]]
        }
        lappend rows $row
    }
    return $rows
}

# Number of pieces the DIV plates, C2 top plates and C1b bottom plates,
# fall into when neighbours are joined as div_link allows.
proc mim_array::div_pieces {sites} {
    set left [dict create]
    dict for {site group} $sites {
        if {$group in {C1b C2}} {
            dict set left $site 1
        }
    }
    set pieces 0
    while {[dict size $left] > 0} {
        incr pieces
        set queue [list [lindex [dict keys $left] 0]]
        dict unset left [lindex $queue 0]
        while {[llength $queue] > 0} {
            lassign [lindex $queue 0] c r
            set queue [lrange $queue 1 end]
            foreach next [list [list [expr {$c - 1}] $r] [list [expr {$c + 1}] $r] \
                               [list $c [expr {$r - 1}]] [list $c [expr {$r + 1}]]] {
                if {[dict exists $left $next] && [div_link $sites [list $c $r] $next]} {
                    dict unset left $next
                    lappend queue $next
                }
            }
        }
    }
    return $pieces
}

# ------------------------------------------------------------------ given placement
proc mim_array::given {rows counts} {
    if {[catch {llength $rows} count] || $count == 0 ||
        [catch {llength [lindex $rows 0]} columns]} {
        prim::fail mim_array "placement is not a list of rows"
    }
    foreach row $rows {
        if {[catch {llength $row} length] || $length != $columns} {
            prim::fail mim_array "placement rows are not all $columns sites long"
        }
        foreach group $row {
            if {$group ni {C1a C1b C2 hold x}} {
                prim::fail mim_array "placement site '$group' is not C1a, C1b, C2, hold or x"
            }
        }
    }
    if {$count % 2 == 0 || $columns % 2 == 0} {
        prim::fail mim_array "placement is $columns by $count sites; both must be odd"
    }

    # counts and centroids, in sites from the centre
    set sites [to_sites $rows]
    set middle [expr {($columns - 1) / 2}]
    set centre [expr {($count - 1) / 2}]
    dict for {group expected} $counts {
        set found 0
        set sum_x 0
        set sum_y 0
        dict for {site name} $sites {
            if {$name ne $group} continue
            incr found
            incr sum_x [expr {[lindex $site 0] - $middle}]
            incr sum_y [expr {[lindex $site 1] - $centre}]
        }
        if {$found != $expected} {
            prim::fail mim_array "placement has $found $group units, not $expected"
        }
        if {$sum_x != 0 || $sum_y != 0} {
            prim::fail mim_array "placement puts the $group centroid off the centre"
        }
    }

    # rows that the channel tracks can serve
    dict for {site group} $sites {
        set r [lindex $site 1]
        set line [expr {$count - $r}]
        if {$group eq "C1a" && [kind $r $centre] ne "out"} {
            prim::fail mim_array "placement puts C1a in row $line from the top, which has no OUT track"
        }
        if {$group eq "C1b" && [kind $r $centre] ne "mid"} {
            prim::fail mim_array "placement puts C1b in row $line from the top, which has no MID track"
        }
        if {$group eq "hold" && $r != $centre} {
            prim::fail mim_array "placement puts hold in row $line from the top, off the centre row"
        }
    }

    set pieces [div_pieces $sites]
    if {$pieces > 1} {
        prim::fail mim_array "placement leaves the DIV plates in $pieces pieces"
    }
}

# ------------------------------------------------------------------ computed placement
# Smallest odd square core that holds every unit, with enough OUT-row sites
# for C1a, MID-row sites for C1b and the hold units, and a centre row long
# enough for the hold units.
proc mim_array::least_size {counts} {
    set c1   [dict get $counts C1a]
    set c2   [dict get $counts C2]
    set hold [dict get $counts hold]
    set active [expr {2 * $c1 + $c2 + $hold}]
    set mid_need [expr {$c1 + $hold + ($hold % 2 ? 0 : 1)}]
    for {set n 3} {1} {incr n 2} {
        set out_rows [expr {2 * ((($n - 1) / 2 + 1) / 2)}]
        if {$n * $n >= $active && $n * $out_rows >= $c1 &&
            $n * ($n - $out_rows) >= $mid_need && $n >= $hold} {
            return $n
        }
    }
}

# count indices spread evenly over 0 .. total-1
proc mim_array::spread {total count} {
    set picks {}
    for {set k 0} {$k < $count} {incr k} {
        lappend picks [expr {((2 * $k + 1) * $total) / (2 * $count)}]
    }
    return $picks
}

# The even spread can cut the DIV plates apart in a small array. Shifted
# spreads are tried next, then a core two sites larger, up to the counts
# below; a placement that stays cut is refused.
proc mim_array::compute {counts} {
    set least [least_size $counts]
    for {set n $least} {$n <= $least + 4} {incr n 2} {
        for {set shift 0} {$shift < 16} {incr shift} {
            set sites [arrange $counts $n [expr {$shift % 4}] [expr {$shift / 4}]]
            if {[div_pieces $sites] == 1} {
                return [to_rows $sites $n $n]
            }
        }
    }
    prim::fail mim_array "no placement keeps the DIV plates in one piece; give more C2 units or a placement"
}

# Every unit outside the centre has its mirror image through the centre in
# the same group, so each group's centroid is the centre and a linear
# gradient cancels. Spare sites are the pairs farthest from the centre.
# C1a and C1b are spread evenly over their rows, which alternate, each
# spread turned by its own shift, and C2 takes every site left.
proc mim_array::arrange {counts n shift_a shift_b} {
    set c1   [dict get $counts C1a]
    set c2   [dict get $counts C2]
    set hold [dict get $counts hold]
    set last [expr {$n - 1}]
    set centre [expr {$last / 2}]
    set sites [dict create]

    # centre site and the hold pairs beside it
    if {$hold % 2} {
        set middle hold
    } elseif {$c2 % 2} {
        set middle C2
    } else {
        set middle x
    }
    dict set sites [list $centre $centre] $middle
    for {set k 1} {$k <= $hold / 2} {incr k} {
        dict set sites [list [expr {$centre - $k}] $centre] hold
        dict set sites [list [expr {$centre + $k}] $centre] hold
    }

    # one site of each mirror pair: rows below the centre, left of it in the
    # centre row
    set half {}
    for {set r 0} {$r <= $centre} {incr r} {
        for {set c 0} {$c < $n} {incr c} {
            if {$r == $centre && $c >= $centre} break
            if {![dict exists $sites [list $c $r]]} {
                lappend half [list $c $r]
            }
        }
    }

    # dummies, outermost first, leaving each row kind room for its C1 half
    set free [dict create out 0 mid 0]
    foreach site $half {
        dict incr free [kind [lindex $site 1] $centre]
    }
    set quota [dict create out [expr {[dict get $free out] - $c1 / 2}] \
                           mid [expr {[dict get $free mid] - $c1 / 2}]]
    set active [expr {2 * $c1 + $c2 + $hold}]
    set pairs [expr {($n * $n - $active - ($middle eq "x")) / 2}]
    set ranked {}
    foreach site $half {
        lassign $site c r
        lappend ranked [list [expr {($c - $centre) ** 2 + ($r - $centre) ** 2}] $site]
    }
    foreach entry [lsort -integer -decreasing -index 0 $ranked] {
        if {$pairs == 0} break
        set site [lindex $entry 1]
        set kind [kind [lindex $site 1] $centre]
        if {[dict get $quota $kind] == 0} continue
        pair sites $site x $last
        dict incr quota $kind -1
        incr pairs -1
    }

    # C1a and C1b, evenly along a snake through their rows
    foreach {group kind shift} [list C1a out $shift_a C1b mid $shift_b] {
        set candidates {}
        set turn 0
        for {set r 0} {$r <= $centre} {incr r} {
            if {[kind $r $centre] ne $kind} continue
            set row {}
            foreach site $half {
                if {[lindex $site 1] == $r && ![dict exists $sites $site]} {
                    lappend row $site
                }
            }
            if {$turn % 2} {
                set row [lreverse $row]
            }
            lappend candidates {*}$row
            incr turn
        }
        set total [llength $candidates]
        foreach index [spread $total [expr {$c1 / 2}]] {
            pair sites [lindex $candidates [expr {($index + $shift) % $total}]] $group $last
        }
    }

    foreach site $half {
        if {![dict exists $sites $site]} {
            pair sites $site C2 $last
        }
    }
    return $sites
}

proc mim_array::pair {name site group last} {
    upvar 1 $name sites
    lassign $site c r
    dict set sites $site $group
    dict set sites [list [expr {$last - $c}] [expr {$last - $r}]] $group
}

# Core placement, top row first: the given one, or one computed from the counts.
proc mim_array::placement {params} {
    check $params
    if {[dict exists $params placement]} {
        return [lmap row [dict get $params placement] { lmap group $row { set group } }]
    }
    return [compute [counts $params]]
}

# The whole array with its dummy ring, top row first.
proc mim_array::grid {params} {
    set core [placement $params]
    set ring [dict get $params ring]
    set columns [expr {[llength [lindex $core 0]] + 2 * $ring}]
    set edge [lrepeat $ring x]
    set rows [lrepeat $ring [lrepeat $columns x]]
    foreach row $core {
        lappend rows [concat $edge $row $edge]
    }
    lappend rows {*}[lrepeat $ring [lrepeat $columns x]]
    return $rows
}

# ------------------------------------------------------------------ geometry
# Rows come in pairs across a plain gap, the centre row alone, and a wiring
# channel runs between pairs, so every row of the core has one channel beside
# it (the centre row two). In each channel the track next to the row nearer
# the centre is MID and the one next to the farther row is OUT, so C1a's
# bottom plate reaches OUT in met3. MID runs in met4 over an OUT screen in
# met3 that fills the band from the OUT track to the far side of the MID
# lane, and the C1a and C1b top plates reach it in met4; MID's own lane
# carries it in met3 only under DIV bridges, where the screen narrows to
# the OUT track. MID's wiring thus couples to OUT, across C1a, rather than
# to the shield. The hold channel above the centre row adds HOLD between two
# VSS tracks, clear of the centre row's plates and of MID, and the channel
# below leaves an empty lane three tracks wide, which keeps both channels,
# and so the unit positions, symmetric; the screen fills that lane too. MID
# runs only from the first unit that it serves to its spine, a met4 strip
# over a met3 OUT screen that HOLD crosses in met3.
proc mim_array::plan {params} {
    variable rules
    variable wiring
    set grid [grid $params]
    set sites [to_sites $grid]
    set columns [llength [lindex $grid 0]]
    set count [llength $grid]
    set centre [expr {($count - 1) / 2}]
    set middle [expr {($columns - 1) / 2}]
    set ring [dict get $params ring]
    set hold [dict get $params hold_units]
    set w [expr {double([dict get $params unit_w])}]
    set l [expr {double([dict get $params unit_l])}]
    dict with rules {}
    dict with wiring {}

    # Neighbours may hold bottom plates of different nets, so units keep
    # capm.2b plus two enclosures apart, not capm.2a's 0.84.
    set gap [expr {2 * $enclosure + $plate_space}]

    # ------------------------------------------------------------------ channels
    # Nets of each gap's tracks, from the row nearer the centre outwards.
    set channels {}
    for {set r 0} {$r < $count - 1} {incr r} {
        if {$r < $centre} {
            set near [expr {$r + 1}]
            set far $r
        } else {
            set near $r
            set far [expr {$r + 1}]
        }
        set near_core [expr {$near >= $ring && $near < $count - $ring}]
        set far_core  [expr {$far >= $ring && $far < $count - $ring}]
        if {abs($far - $centre) % 2 == 0 || !$near_core} {
            lappend channels {}
        } elseif {$near == $centre && $hold > 0 && $far < $centre} {
            set guard [expr {3 * $track + 2 * $space}]
            lappend channels [list [list MID $track] [list {} $guard] [list OUT $track]]
        } elseif {$near == $centre && $hold > 0} {
            lappend channels [list [list VSS $track] [list HOLD $track] [list VSS $track] \
                                   [list MID $track] [list OUT $track]]
        } elseif {$far_core} {
            lappend channels [list [list MID $track] [list OUT $track]]
        } else {
            lappend channels [list [list MID $track]]
        }
    }
    # Without a ring an outer row may have no channel; it gets one outside.
    set outer [expr {$ring == 0 && $centre % 2 == 0}]
    set outer_width [expr {$clearance + $track}]

    # ------------------------------------------------------------------ rows and columns
    set y [expr {$outer ? $outer_width : $pad}]
    set bottoms {}
    for {set r 0} {$r < $count} {incr r} {
        lappend bottoms [mosarray::to_grid $y]
        set y [expr {$y + $l}]
        if {$r < $count - 1} {
            set nets [lindex $channels $r]
            if {[llength $nets] == 0} {
                set y [expr {$y + $gap}]
            } else {
                set width [expr {2 * $clearance + $space * ([llength $nets] - 1)}]
                foreach entry $nets {
                    set width [expr {$width + [lindex $entry 1]}]
                }
                set y [expr {$y + $width}]
            }
        }
    }
    set height [mosarray::to_grid [expr {$y + ($outer ? $outer_width : $pad)}]]

    set lefts {}
    for {set c 0} {$c < $columns} {incr c} {
        lappend lefts [mosarray::to_grid [expr {$spine + $clearance + $c * ($w + $gap)}]]
    }
    set x_first [lindex $lefts 0]
    set x_last  [expr {[lindex $lefts end] + $w}]
    set mid_spine [list [expr {$x_last + $clearance}] [expr {$x_last + $clearance + $spine}]]
    set width [expr {[lindex $mid_spine 1] + ($hold > 0 ? $space + $spine : 0)}]

    # ------------------------------------------------------------------ tracks
    # Each track is {net y0 y1}; gaps by index, the outer ones as below and above.
    set tracks [dict create]
    for {set r 0} {$r < $count - 1} {incr r} {
        set nets [lindex $channels $r]
        if {[llength $nets] == 0} continue
        set low  [expr {[lindex $bottoms $r] + $l}]
        set high [lindex $bottoms [expr {$r + 1}]]
        set list {}
        if {$r < $centre} {
            set edge [expr {$high - $clearance}]
            foreach entry $nets {
                lassign $entry net size
                lappend list [list $net [mosarray::to_grid [expr {$edge - $size}]] [mosarray::to_grid $edge]]
                set edge [expr {$edge - $size - $space}]
            }
        } else {
            set edge [expr {$low + $clearance}]
            foreach entry $nets {
                lassign $entry net size
                lappend list [list $net [mosarray::to_grid $edge] [mosarray::to_grid [expr {$edge + $size}]]]
                set edge [expr {$edge + $size + $space}]
            }
        }
        dict set tracks $r $list
    }
    if {$outer} {
        dict set tracks below [list [list MID 0.0 $track]]
        dict set tracks above [list [list MID [expr {$height - $track}] $height]]
    }

    # ------------------------------------------------------------------ access
    # The channel, or outer side, where each row puts its pads and straps:
    # {side key}, side 1 above the row and -1 below, key empty for an outer
    # side with no tracks. The centre row uses the channel below; the hold
    # stubs go up into the hold channel.
    set access {}
    for {set r 0} {$r < $count} {incr r} {
        set below [expr {$r - 1}]
        if {$r == $centre && $count > 1} {
            lappend access [list -1 $below]
        } elseif {$r < $count - 1 && [dict exists $tracks $r]} {
            lappend access [list 1 $r]
        } elseif {$r > 0 && [dict exists $tracks $below]} {
            lappend access [list -1 $below]
        } elseif {$r == 0} {
            lappend access [list -1 [expr {$outer ? "below" : ""}]]
        } elseif {$r == $count - 1} {
            lappend access [list 1 [expr {$outer ? "above" : ""}]]
        } else {
            lappend access {}
        }
    }

    # ------------------------------------------------------------------ DIV bridges
    # C2 top plates join in met4 across plain gaps and within rows; the
    # pieces left are joined by the fewest met4 bridges over the channels,
    # nearest the centre column and clear of the HOLD track where possible.
    set parent [dict create]
    dict for {site group} $sites {
        if {$group in {C1b C2}} {
            dict set parent $site $site
        }
    }
    dict for {site group} $sites {
        if {$group ni {C1b C2}} continue
        lassign $site c r
        set right [list [expr {$c + 1}] $r]
        if {[div_link $sites $site $right]} {
            join_sets parent $site $right
        }
        set up [list $c [expr {$r + 1}]]
        if {[div_link $sites $site $up] && [llength [lindex $channels $r]] == 0} {
            join_sets parent $site $up
        }
    }
    set hold_columns {}
    dict for {site group} $sites {
        if {$group eq "hold"} {
            lappend hold_columns [lindex $site 0]
        }
    }
    set hold_start [expr {[llength $hold_columns] ? [tcl::mathfunc::min {*}$hold_columns] : $columns}]
    set candidates {}
    dict for {site group} $sites {
        if {$group ne "C2"} continue
        lassign $site c r
        set up [list $c [expr {$r + 1}]]
        if {![div_link $sites $site $up] || [llength [lindex $channels $r]] == 0} continue
        set crossing [expr {$r == $centre && $c >= $hold_start}]
        lappend candidates [list [expr {$crossing * 1000 + abs($c - $middle)}] $c $r]
    }
    set bridges {}
    foreach candidate [lsort -integer -index 0 $candidates] {
        lassign $candidate cost c r
        set up [list $c [expr {$r + 1}]]
        if {[find_set parent [list $c $r]] ne [find_set parent $up]} {
            join_sets parent [list $c $r] $up
            lappend bridges [list $c $r]
        }
    }
    set roots {}
    set tabs [dict create]
    dict for {site group} $sites {
        if {$group in {C1b C2}} {
            lappend roots [find_set parent $site]
        }
        if {$group eq "C1b"} {
            dict set tabs $site [tab_sides $sites $site]
        }
    }
    set pieces [llength [lsort -unique $roots]]
    if {$pieces != 1} {
        prim::fail mim_array "placement leaves the DIV plates in $pieces pieces"
    }

    # ------------------------------------------------------------------ DIV lead
    # From the ledge of the C2 unit nearest the centre column in the lowest
    # row that has one, down a column gap to the bottom edge.
    set lead_start {}
    for {set r 0} {$r < $count && $lead_start eq {}} {incr r} {
        set best {}
        for {set c 0} {$c < $columns} {incr c} {
            if {[dict get $sites [list $c $r]] eq "C2" &&
                ($best eq {} || abs($c - $middle) < abs($best - $middle))} {
                set best $c
            }
        }
        if {$best ne {}} {
            set side [run_side $sites [list $best $r] $columns]
            set lead_start [list $best $r [expr {$side > 0 ? $best : $best - 1}]]
        }
    }

    return [dict create \
        w           $w \
        l           $l \
        gap         $gap \
        columns     $columns \
        count       $count \
        centre      $centre \
        sites       $sites \
        lefts       $lefts \
        bottoms     $bottoms \
        channels    $channels \
        tracks      $tracks \
        access      $access \
        bridges     $bridges \
        tabs        $tabs \
        lead_start  $lead_start \
        hold_start  $hold_start \
        mid_spine   $mid_spine \
        width       [mosarray::to_grid $width] \
        height      $height]
}

proc mim_array::find_set {name site} {
    upvar 1 $name parent
    while {[dict get $parent $site] ne $site} {
        set site [dict get $parent $site]
    }
    return $site
}

proc mim_array::join_sets {name a b} {
    upvar 1 $name parent
    set a [find_set parent $a]
    set b [find_set parent $b]
    if {$a ne $b} {
        dict set parent $a $b
    }
}

# ------------------------------------------------------------------ drawing helpers
proc mim_array::adjacent {tracks side} {
    set pick {}
    foreach entry $tracks {
        lassign $entry net y0 y1
        if {$pick eq {} || ($side > 0 && $y0 < [lindex $pick 1]) ||
                           ($side < 0 && $y1 > [lindex $pick 2])} {
            set pick $entry
        }
    }
    return $pick
}

proc mim_array::track {tracks net} {
    foreach entry $tracks {
        if {[lindex $entry 0] eq $net} {
            return $entry
        }
    }
    error "mim_array: no $net track where one is needed"
}

# Box from the edge y, side 1 up or -1 down, between offsets a and b.
proc mim_array::span {edge side a b} {
    set p [expr {$edge + $side * $a}]
    set q [expr {$edge + $side * $b}]
    return [list [expr {min($p, $q)}] [expr {max($p, $q)}]]
}

# met3 from inside the bottom plate out to the far side of a track
proc mim_array::strap {x0 x1 edge side entry} {
    lassign $entry net t0 t1
    set far [expr {$side > 0 ? $t1 : $t0}]
    mosarray::rect m3 $x0 [expr {min($edge, $far)}] $x1 [expr {max($edge, $far)}]
}

# Part of the right slot of a unit, or of the left one, that a met4 stub or
# bridge takes.
proc mim_array::crossing {x0 w slot width {which right}} {
    if {$which eq "right"} {
        set a [expr {$x0 + $w / 2.0 + $slot}]
        set b [expr {$x0 + $w - $slot}]
    } else {
        set a [expr {$x0 + $slot}]
        set b [expr {$x0 + $w / 2.0 - $slot}]
    }
    set half [expr {min($width, $b - $a) / 2.0}]
    set xc [expr {($a + $b) / 2.0}]
    return [list [mosarray::to_grid [expr {$xc - $half}]] [mosarray::to_grid [expr {$xc + $half}]]]
}

# met4 from a top-plate pad, depth inside the capm edge, to a via3 on a track
proc mim_array::stub {x0 x1 edge side depth entry {via 1}} {
    lassign $entry net t0 t1
    set yc [expr {($t0 + $t1) / 2.0}]
    set inner [expr {$edge - $side * $depth}]
    set outer [expr {$yc + $side * 0.16}]
    mosarray::rect m4 $x0 [expr {min($inner, $outer)}] $x1 [expr {max($inner, $outer)}]
    if {$via} {
        mosarray::via via3 [expr {$x0 + 0.05}] [expr {$yc - 0.16}] [expr {$x1 - 0.05}] [expr {$yc + 0.16}]
    }
}

# Top-plate contact between x0 and x1 at the capm edge, side 1 for the top
# edge and -1 for the bottom. The met4 over it comes with the stub or strap
# and overlaps it by 0.005 (met4.3 less via3.4).
proc mim_array::contact {x0 x1 edge side} {
    variable rules
    dict with rules {}
    lassign [span $edge $side [expr {-$contact_inset}] [expr {-($contact_inset + $contact_depth)}]] y0 y1
    mosarray::rect mimcc [expr {$x0 + 0.005}] $y0 [expr {$x1 - 0.005}] $y1
}

# y span of the DIV ledge of a row, on its channel side
proc mim_array::ledge_span {plan r} {
    variable wiring
    set side [lindex [dict get $plan access] $r 0]
    set y0 [lindex [dict get $plan bottoms] $r]
    set edge [expr {$side > 0 ? $y0 + [dict get $plan l] : $y0}]
    return [span $edge $side {*}[dict get $wiring ledge]]
}

# Column gap, 1 right or -1 left, for the DIV run from a C2 unit to the one
# above it: the side with fewer C1a neighbours, right on a tie.
proc mim_array::run_side {sites site columns} {
    lassign $site c r
    set best {}
    foreach toward {1 -1} {
        set next [expr {$c + $toward}]
        if {$next < 0 || $next >= $columns} continue
        set count 0
        foreach row [list $r [expr {$r + 1}]] {
            if {[dict get $sites [list $next $row]] eq "C1a"} {
                incr count
            }
        }
        if {$best eq {} || $count < [lindex $best 1]} {
            set best [list $toward $count]
        }
    }
    return [lindex $best 0]
}

# Track that a MID stub lands on: the OUT track, which MID runs over in
# met4, or the MID track where the channel has no OUT track.
proc mim_array::mid_landing {tracks} {
    foreach entry $tracks {
        if {[lindex $entry 0] eq "OUT"} {
            return [list [screen $tracks] 0]
        }
    }
    return [list [track $tracks MID] 1]
}

# Band from the OUT track across the MID lane, which the OUT screen fills
# wherever no MID jumper runs in the lane.
proc mim_array::screen {tracks} {
    set out [track $tracks OUT]
    set mid [track $tracks MID]
    return [list OUT [expr {min([lindex $out 1], [lindex $mid 1])}] \
                     [expr {max([lindex $out 2], [lindex $mid 2])}]]
}

# met3 x spans, per channel, of the MID jumpers under the DIV bridges: the
# bridge, the via3 landings beside it and their met3 enclosure
proc mim_array::jumpers {bridges lefts w slot crossing} {
    set spans [dict create]
    foreach bridge $bridges {
        lassign $bridge c key
        lassign [crossing [lindex $lefts $c] $w $slot $crossing] b0 b1
        dict lappend spans $key [list [expr {$b0 - 0.64 - 0.05}] [expr {$b1 + 0.64 + 0.05}]]
    }
    return $spans
}

# First x of a channel's MID run, at the first C1 unit that it serves.
proc mim_array::run_start {sites lefts access key slot limit} {
    set xs $limit
    dict for {site group} $sites {
        lassign $site c r
        if {$group in {C1a C1b} && [lindex $access $r 1] eq $key} {
            set xs [expr {min($xs, [lindex $lefts $c] + $slot)}]
        }
    }
    return $xs
}

# A C1b bottom plate reaches the C2 top plate beside it, on side toward 1
# right or -1 left, through a pad and via3 at the outer end of a slot and a
# met4 tab along the channel edge, which meets the C2 unit's ledge.
proc mim_array::tab {x0 x1 edge side toward gap} {
    variable rules
    variable wiring
    dict with rules {}
    dict with wiring {}
    if {$toward > 0} {
        set xb [expr {$x1 - $slot}]
        set xa [expr {$xb - 0.4}]
        set e0 [expr {$x1 + $gap + $top_inset}]
        set e1 [expr {$e0 + $lead_width}]
    } else {
        set xa [expr {$x0 + $slot}]
        set xb [expr {$xa + 0.4}]
        set e1 [expr {$x0 - $gap - $top_inset}]
        set e0 [expr {$e1 - $lead_width}]
    }
    set near [expr {$via_gap + 0.105}]
    set far  [expr {$near + 0.33}]
    lassign [span $edge $side 0 [expr {$far + 0.05}]] p0 p1
    mosarray::rect m3 [expr {$xa - 0.05}] $p0 [expr {$xb + 0.05}] $p1
    lassign [span $edge $side [expr {$near + 0.005}] [expr {$far - 0.005}]] v0 v1
    mosarray::via via3 $xa $v0 $xb $v1
    lassign [span $edge $side $near $far] t0 t1
    mosarray::rect m4 [expr {min($xa, $e0)}] $t0 [expr {max($xb, $e1)}] $t1
}

# ------------------------------------------------------------------ views
# The met2 shield lies under the whole array on VSS, so the met3 bottom
# plates see VSS below them. Blocks wired only in li1 and met1 may sit under
# the array; met2 and up are taken. With shield 0 met2 runs only under the
# channels and outer sides and joins at both ends.
proc mim_array::draw {cell params} {
    variable groups
    variable rules
    variable wiring
    set plan [plan $params]
    dict with rules {}
    dict with wiring {}
    dict with plan {}
    set shield [dict get $params shield]
    set hold [dict get $params hold_units]

    cellname create $cell
    load $cell
    units internal
    snap internal
    box values 0 0 0 0

    # ------------------------------------------------------------------ units
    # An active unit's top plate is contacted only by a pad at its channel
    # edge, and its met4 leaves the capm area there. The kit's Magic deck
    # extracts met4 over capm as met4-to-met3 capacitance, which the plate
    # screens in silicon, so a full-area strap would be counted but absent.
    # Dummies are on VSS throughout and keep the kit's full contact.
    set depth [expr {$contact_inset + $contact_depth + 0.005}]
    dict for {site group} $sites {
        lassign $site c r
        set x0 [lindex $lefts $c]
        set x1 [expr {$x0 + $w}]
        set y0 [lindex $bottoms $r]
        set y1 [expr {$y0 + $l}]
        mosarray::rect mimcap $x0 $y0 $x1 $y1
        mosarray::rect m3 [expr {$x0 - $enclosure}] [expr {$y0 - $enclosure}] \
                          [expr {$x1 + $enclosure}] [expr {$y1 + $enclosure}]
        if {$group eq "x"} {
            mosarray::rect mimcc [expr {$x0 + $contact_inset}] [expr {$y0 + $contact_inset}] \
                                 [expr {$x1 - $contact_inset}] [expr {$y1 - $contact_inset}]
            mosarray::rect m4 [expr {$x0 + $top_inset}] [expr {$y0 + $top_inset}] \
                              [expr {$x1 - $top_inset}] [expr {$y1 - $top_inset}]
        }
    }

    # ------------------------------------------------------------------ pads and straps
    dict for {site group} $sites {
        lassign $site c r
        set entry [lindex $access $r]
        if {[llength $entry] == 0} continue
        lassign $entry side key
        set list [expr {$key ne "" && [dict exists $tracks $key] ? [dict get $tracks $key] : {}}]
        set x0 [lindex $lefts $c]
        set x1 [expr {$x0 + $w}]
        set xc [expr {$x0 + $w / 2.0}]
        set left  [list [expr {$x0 + $slot}] [expr {$xc - $slot}]]
        set right [list [expr {$xc + $slot}] [expr {$x1 - $slot}]]
        set edge [expr {$side > 0 ? [lindex $bottoms $r] + $l : [lindex $bottoms $r]}]
        set bottom_net [dict get $groups $group bottom]

        if {$bottom_net in {OUT MID}} {
            set near [adjacent $list $side]
            if {[lindex $near 0] ne $bottom_net} {
                error "mim_array: $group at $site has no $bottom_net track beside it"
            }
            strap {*}$left $edge $side $near
        } elseif {$bottom_net eq "DIV"} {
            foreach toward [dict get $tabs $site] {
                tab $x0 $x1 $edge $side $toward $gap
            }
        } else {
            lassign [span $edge $side 0 $pad] p0 p1
            set pad_end [expr {$group eq "x" ? [lindex $right 1] : [lindex $left 1]}]
            mosarray::rect m3 [lindex $left 0] $p0 $pad_end $p1
            lassign [span $edge $side [expr {$via_gap + 0.02}] [expr {$via_gap + 0.30}]] v0 v1
            mosarray::via via2 [expr {[lindex $left 0] + 0.05}] $v0 [expr {[lindex $left 1] - 0.05}] $v1
        }

        if {$group eq "x"} {
            lassign [span $edge $side $via_gap [expr {$via_gap + 0.32}]] v0 v1
            lassign [span $edge $side [expr {-($top_inset + 0.3)}] 0] m0 m1
            mosarray::rect m4 [lindex $right 0] [expr {min($m0, $v0)}] \
                              [lindex $right 1] [expr {max($m1, $v1)}]
            mosarray::via via3 [expr {[lindex $right 0] + 0.05}] $v0 [expr {[lindex $right 1] - 0.05}] $v1
        }
        if {$group eq "C1a"} {
            set span [crossing $x0 $w $slot $crossing]
            contact {*}$span $edge $side
            stub {*}$span $edge $side $depth {*}[mid_landing $list]
        }
        if {$group eq "C1b"} {
            set which [expr {[dict get $tabs $site] eq "1" ? "left" : "right"}]
            set span [crossing $x0 $w $slot $crossing $which]
            contact {*}$span $edge $side
            stub {*}$span $edge $side $depth {*}[mid_landing $list]
        }

        # C2 pad in the right slot, where bridges land, and a ledge along
        # the whole edge for merges and C1b tabs
        if {$group eq "C2"} {
            lassign [crossing $x0 $w $slot $crossing] a b
            contact $a $b $edge $side
            lassign [span $edge $side [expr {-$depth}] [lindex $ledge 1]] p0 p1
            mosarray::rect m4 $a $p0 $b $p1
            lassign [span $edge $side {*}$ledge] e0 e1
            mosarray::rect m4 $x0 $e0 $x1 $e1
        }
    }

    # hold stubs up into the hold channel
    if {$hold > 0} {
        set entry [track [dict get $tracks $centre] HOLD]
        dict for {site group} $sites {
            if {$group ne "hold"} continue
            lassign $site c r
            set x0 [lindex $lefts $c]
            set span [crossing $x0 $w $slot $crossing]
            set edge [expr {[lindex $bottoms $r] + $l}]
            contact {*}$span $edge 1
            stub {*}$span $edge 1 $depth $entry
        }
    }

    # ------------------------------------------------------------------ merges
    # Dummies share met3 and met4 with dummy neighbours, which ties the inner
    # ring rows, which have no channel, to the rest. DIV top plates merge
    # along their ledges in a row, and across a plain gap by a met4 run up
    # the column gap, on the side away from C1a bottom plates where it can
    # be. The DIV lead's column gap stays open below its start.
    lassign $lead_start lead_column lead_row lead_gap
    dict for {site group} $sites {
        lassign $site c r
        if {$group ni {x C2}} continue
        set class [expr {$group eq "x" ? "x" : "div"}]
        set x0 [lindex $lefts $c]
        set x1 [expr {$x0 + $w}]
        set y0 [lindex $bottoms $r]
        set y1 [expr {$y0 + $l}]

        set right [list [expr {$c + 1}] $r]
        if {[dict exists $sites $right] && [merge_class [dict get $sites $right]] eq $class} {
            set x2 [lindex $lefts [expr {$c + 1}]]
            if {$class eq "x"} {
                mosarray::rect m3 $x1 [expr {$y0 - $enclosure}] $x2 [expr {$y1 + $enclosure}]
            }
            if {$class eq "div"} {
                lassign [ledge_span $plan $r] e0 e1
                mosarray::rect m4 $x1 $e0 $x2 $e1
            } elseif {$c != $lead_gap || $r >= $lead_row} {
                mosarray::rect m4 [expr {$x1 - $top_inset}] [expr {$y0 + $top_inset}] \
                                  [expr {$x2 + $top_inset}] [expr {$y1 - $top_inset}]
            }
        }

        set up [list $c [expr {$r + 1}]]
        if {[dict exists $sites $up] && [merge_class [dict get $sites $up]] eq $class &&
            [llength [lindex $channels $r]] == 0} {
            set y2 [lindex $bottoms [expr {$r + 1}]]
            if {$class eq "x"} {
                mosarray::rect m3 [expr {$x0 - $enclosure}] $y1 [expr {$x1 + $enclosure}] $y2
            }
            if {$class eq "div"} {
                set toward [run_side $sites $site $columns]
                set g [expr {$toward > 0 ? $x1 + $gap / 2.0 : $x0 - $gap / 2.0}]
                set ends {}
                foreach row [list $r [expr {$r + 1}]] {
                    lassign [ledge_span $plan $row] e0 e1
                    mosarray::rect m4 [expr {min($g, $toward > 0 ? $x1 : $x0)}] $e0 \
                                      [expr {max($g, $toward > 0 ? $x1 : $x0)}] $e1
                    lappend ends $e0 $e1
                }
                mosarray::rect m4 [expr {$g - $lead_width / 2.0}] [tcl::mathfunc::min {*}$ends] \
                                  [expr {$g + $lead_width / 2.0}] [tcl::mathfunc::max {*}$ends]
            } else {
                mosarray::rect m4 [expr {$x0 + $top_inset}] [expr {$y1 - $top_inset}] \
                                  [expr {$x1 - $top_inset}] [expr {$y2 + $top_inset}]
            }
        }
    }

    # ------------------------------------------------------------------ bridges
    # A bridge over the hold channel meets a centre-row unit at the edge
    # away from its channel, which then takes a second pad there.
    foreach bridge $bridges {
        lassign $bridge c r
        lassign [crossing [lindex $lefts $c] $w $slot $crossing] x0 x1
        set y1 [expr {[lindex $bottoms $r] + $l}]
        set y2 [lindex $bottoms [expr {$r + 1}]]
        contact $x0 $x1 $y1 1
        contact $x0 $x1 $y2 -1
        mosarray::rect m4 $x0 [expr {$y1 - $depth}] $x1 [expr {$y2 + $depth}]
    }

    # ------------------------------------------------------------------ tracks and spines
    set out_low {}
    set out_high {}
    set mid_low {}
    set mid_high {}
    lassign $mid_spine s0 s1
    set screen_end [expr {$s0 + $track}]
    set jumpers [jumpers $bridges $lefts $w $slot $crossing]
    set spine_start [expr {$s0 + ($track - $mid_track) / 2.0}]
    set spine_end [expr {$spine_start + $mid_track}]
    set cuts {}
    set x_first [lindex $lefts 0]
    set x_last [expr {[lindex $lefts end] + $w}]
    dict for {key list} $tracks {
        foreach entry $list {
            lassign $entry net t0 t1
            switch $net {
                OUT {
                    mosarray::rect m3 0 $t0 $screen_end $t1
                    lappend out_low $t0
                    lappend out_high $t1

                    # screen under the MID run, kept a space from each jumper
                    lassign [screen $list] - b0 b1
                    set x0 [run_start $sites $lefts $access $key $slot $s0]
                    set cuts_x [expr {[dict exists $jumpers $key] ? [dict get $jumpers $key] : {}}]
                    foreach cut [lsort -real -index 0 $cuts_x] {
                        lassign $cut c0 c1
                        if {$c0 - $space > $x0} {
                            mosarray::rect m3 $x0 $b0 [expr {$c0 - $space}] $b1
                        }
                        set x0 [expr {max($x0, $c1 + $space)}]
                    }
                    mosarray::rect m3 $x0 $b0 $screen_end $b1
                }
                MID {
                    set xs [run_start $sites $lefts $access $key $slot $s0]
                    set half [expr {$mid_track / 2.0}]
                    set yc [expr {($t0 + $t1) / 2.0}]
                    lappend mid_low $t0
                    lappend mid_high $t1
                    lassign [mid_landing $list] landing plain
                    if {$plain} {
                        mosarray::rect m3 $xs [expr {$yc - $half}] $spine_end [expr {$yc + $half}]
                        mosarray::via via3 [expr {$spine_start + 0.01}] [expr {$yc - 0.16}] [expr {$spine_end - 0.01}] [expr {$yc + 0.16}]
                        lappend cuts [list [expr {$yc - $half}] [expr {$yc + $half}]]
                        continue
                    }

                    # MID runs in met4 over the OUT screen, which keeps it
                    # from the shield, and drops into its own lane in met3
                    # under each DIV bridge.
                    set yo [expr {([lindex $landing 1] + [lindex $landing 2]) / 2.0}]
                    lappend mid_low [lindex $landing 1]
                    lappend mid_high [lindex $landing 2]
                    set start $xs
                    foreach bridge [lsort -real -index 0 [lmap b $bridges {
                            if {[lindex $b 1] != $key} continue
                            crossing [lindex $lefts [lindex $b 0]] $w $slot $crossing }]] {
                        lassign $bridge b0 b1
                        if {$b1 < $xs} continue
                        set j0 [expr {$b0 - 0.64}]
                        set j1 [expr {$b1 + 0.64}]
                        mosarray::rect m4 $start [expr {$yo - $half}] [expr {$b0 - 0.3}] [expr {$yo + $half}]
                        foreach {a b} [list $j0 [expr {$b0 - 0.3}] [expr {$b1 + 0.3}] $j1] {
                            mosarray::rect m4 $a [expr {min($yo, $yc) - $half}] $b [expr {max($yo, $yc) + $half}]
                            mosarray::via via3 [expr {$a + 0.005}] [expr {$yc - 0.16}] [expr {$b - 0.005}] [expr {$yc + 0.16}]
                        }
                        mosarray::rect m3 [expr {$j0 - 0.05}] [expr {$yc - $half}] [expr {$j1 + 0.05}] [expr {$yc + $half}]
                        set start [expr {$b1 + 0.3}]
                    }
                    mosarray::rect m4 $start [expr {$yo - $half}] $spine_end [expr {$yo + $half}]
                }
                VSS {
                    # The VSS tracks beside HOLD run on under the MID spine,
                    # so HOLD crosses it fenced from the OUT screen.
                    mosarray::rect m3 $x_first $t0 $width $t1
                    lappend cuts [list $t0 $t1]
                    set yc [expr {($t0 + $t1) / 2.0}]
                    foreach x0 $lefts {
                        set xc [expr {$x0 + $w / 2.0}]
                        mosarray::via via2 [expr {$xc - 0.14}] [expr {$yc - 0.14}] \
                                           [expr {$xc + 0.14}] [expr {$yc + 0.14}]
                    }
                }
                HOLD {
                    set xs [expr {[lindex $lefts $hold_start] + $w / 2.0 + $slot}]
                    mosarray::rect m3 $xs $t0 $width $t1
                    lappend cuts [list $t0 $t1]
                    set hold_pad [list [expr {$s1 + $space}] $t0 $width $t1]
                }
            }
        }
    }
    set out_box [list 0 [tcl::mathfunc::min {*}$out_low] $spine [tcl::mathfunc::max {*}$out_high]]
    set mid_box [list $spine_start [tcl::mathfunc::min {*}$mid_low] $spine_end [tcl::mathfunc::max {*}$mid_high]]
    mosarray::rect m3 {*}$out_box
    mosarray::rect m4 {*}$mid_box

    # OUT screen under the MID spine, open where met3 crosses it
    set y0 [lindex $mid_box 1]
    foreach cut [lsort -real -index 0 $cuts] {
        lassign $cut c0 c1
        if {$c0 - $space > $y0} {
            mosarray::rect m3 $s0 $y0 $screen_end [expr {$c0 - $space}]
        }
        set y0 [expr {$c1 + $space}]
    }
    if {[lindex $mid_box 3] > $y0} {
        mosarray::rect m3 $s0 $y0 $screen_end [lindex $mid_box 3]
    }

    # ------------------------------------------------------------------ DIV lead
    set x0 [lindex $lefts $lead_gap]
    set g [expr {$x0 + $w + $gap / 2.0}]
    set half_lead [expr {$lead_width / 2.0}]
    set xc [expr {[lindex $lefts $lead_column] + $w / 2.0}]
    lassign [ledge_span $plan $lead_row] e0 e1
    mosarray::rect m4 [expr {min($g, $xc)}] $e0 [expr {max($g, $xc)}] $e1
    set div_box [list [expr {$g - $half_lead}] 0 [expr {$g + $half_lead}] $e1]
    mosarray::rect m4 {*}$div_box

    # ------------------------------------------------------------------ shield
    if {$shield} {
        mosarray::rect m2 0 0 $width $height
    } else {
        mosarray::rect m2 0 0 $spine $height
        mosarray::rect m2 [expr {$width - $spine}] 0 $width $height
        mosarray::rect m2 0 0 $width [lindex $bottoms 0]
        mosarray::rect m2 0 [expr {[lindex $bottoms end] + $l}] $width $height
        for {set r 0} {$r < $count - 1} {incr r} {
            if {[llength [lindex $channels $r]] == 0} continue
            mosarray::rect m2 0 [expr {[lindex $bottoms $r] + $l}] $width [lindex $bottoms [expr {$r + 1}]]
        }
    }

    # ------------------------------------------------------------------ ports
    set boxes [dict create \
        OUT  [list $out_box metal3] \
        MID  [list $mid_box metal4] \
        DIV  [list [lreplace $div_box 3 3 $lead_width] metal4]]
    if {$hold > 0} {
        dict set boxes HOLD [list $hold_pad metal3]
    }
    dict set boxes VSS [list [list 0 0 $spine $spine] metal2]
    set index 1
    foreach port [ports $params] {
        lassign [dict get $boxes $port] box layer
        mosarray::at {*}$box
        label $port c $layer
        port make $index
        incr index
    }
    box values 0 0 0 0
}

proc mim_array::merge_class {group} {
    if {$group eq "x"} {
        return x
    }
    if {$group eq "C2"} {
        return div
    }
    return {}
}

proc mim_array::ports {params} {
    if {[dict get $params hold_units] > 0} {
        return {OUT MID DIV HOLD VSS}
    }
    return {OUT MID DIV VSS}
}

# One instance per unit, dummies included, top plate first as the kit's
# Magic extraction and LVS order them.
proc mim_array::spice {cell params {path {}}} {
    variable groups
    set grid [grid $params]
    set w [prim::format_value [dict get $params unit_w]]
    set l [prim::format_value [dict get $params unit_l]]
    set lines {}
    foreach group {C1a C1b C2 hold x} {
        set info [dict get $groups $group]
        set k 0
        foreach row $grid {
            foreach name $row {
                if {$name ne $group} continue
                incr k
                lappend lines [format "X%s%d %s %s sky130_fd_pr__cap_mim_m3_1 w=%s l=%s" \
                    [dict get $info prefix] $k [dict get $info top] [dict get $info bottom] $w $l]
            }
        }
    }
    set text [prim::subckt $cell [ports $params] $lines]
    if {$path ne {}} {
        prim::write_text $path $text
    }
    return $text
}
