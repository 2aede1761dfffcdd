# ==============================================================================
# unit_array.tcl  Binary-weighted current source unit array
# ==============================================================================

namespace eval unit_array {
    variable here     [file dirname [file normalize [info script]]]
    variable keys     {device w l fingers bits ring}
    variable optional {placement}

    # ------------------------------------------------------------------ drawing values
    # Spacings in um. A drain gap holds, from each row's diffusion edge, a
    # jog zone and a margin, then the tracks; the fan-out outside the ring
    # turns its tracks at a pitch, lands them on li1 bridges of a landing
    # length and brings them to risers between the widest and the least
    # width, the widest for the most significant bit.
    variable bus_clear    0.15
    variable ring_offset  0.95
    variable ring_right   1.10
    variable track_narrow 0.30
    variable track_wide   0.50
    variable track_space  0.16
    variable jog_zone     0.45
    variable track_margin 0.20
    variable top_gap      0.60
    variable rail_space   0.40
    variable rail_width   4.00
    variable fan_pitch    0.80
    variable land         0.60
    variable riser_space  0.30
    variable riser_widest 2.00
    variable riser_least  0.40

    # Limit of the placement search, in passes over every couple of pairs.
    variable passes       8
}

source [file join $unit_array::here common.tcl]
source [file join $unit_array::here mosarray.tcl]

# ------------------------------------------------------------------ parameters
proc unit_array::defaults {} {
    return {device nfet_01v8 w 8.0 l 4.0 fingers 2 bits 6 ring 1}
}

proc unit_array::check {params} {
    variable keys
    variable optional
    prim::require_dict unit_array $params $keys $optional
    prim::device unit_array $params {nfet_01v8}
    prim::size unit_array $params
    set fingers [prim::integer unit_array $params fingers 2 8]
    set bits    [prim::integer unit_array $params bits    2 8]
    # Rows pair up across drain gaps, and every grid has an odd count of
    # rows, so a dummy row must take the last one.
    prim::integer unit_array $params ring 1 2
    if {$fingers % 2} {
        prim::fail unit_array "fingers $fingers is odd; a unit must end on source contacts"
    }

    # finger width
    set w [expr {[dict get $params w] / $fingers}]
    set wmin [dict get $prim::devices [dict get $params device] wmin]
    if {$w < $wmin - 1e-9} {
        prim::fail unit_array "finger width [prim::format_value $w] is below the minimum of $wmin um"
    }
    prim::on_grid unit_array "finger width" $w

    if {[dict exists $params placement]} {
        check_placement [dict get $params placement] $bits
    }
    return $params
}

# Counts of every bit and centroids on the array centre. Coordinates are
# doubled so that the centre of an odd grid is a whole number.
proc unit_array::check_placement {placement bits} {
    set rows [llength $placement]
    if {$rows == 0 || $rows > 63} {
        prim::fail unit_array "placement has $rows rows, not 1 to 63"
    }
    set columns [llength [lindex $placement 0]]
    if {$columns == 0 || $columns > 63} {
        prim::fail unit_array "placement has $columns columns, not 1 to 63"
    }

    set counts [dict create]
    set sums   [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        set row [lindex $placement $r]
        if {[llength $row] != $columns} {
            prim::fail unit_array "placement row [expr {$r + 1}] has [llength $row] sites, not $columns"
        }
        for {set c 0} {$c < $columns} {incr c} {
            set site [lindex $row $c]
            if {$site eq "x"} continue
            if {![regexp {^(0|[1-9][0-9]*)$} $site] || $site >= $bits} {
                prim::fail unit_array "placement site '$site' is neither a bit below $bits nor x"
            }
            dict incr counts $site
            dict incr sums "$site row" [expr {2 * $r - ($rows - 1)}]
            dict incr sums "$site column" [expr {2 * $c - ($columns - 1)}]
        }
    }

    for {set bit 0} {$bit < $bits} {incr bit} {
        set count [expr {[dict exists $counts $bit] ? [dict get $counts $bit] : 0}]
        if {$count != (1 << $bit)} {
            prim::fail unit_array "placement has $count units of bit $bit, not [expr {1 << $bit}]"
        }
        if {[dict get $sums "$bit row"] != 0 || [dict get $sums "$bit column"] != 0} {
            prim::fail unit_array "bit $bit has its centroid off the array centre"
        }
    }
}

# ------------------------------------------------------------------ placement
# Rows and columns of the grid, rows first. An exact odd by odd grid no more
# than twice as tall as wide is taken where one exists, else the smallest
# such grid that holds every unit.
proc unit_array::grid {bits} {
    set units [expr {(1 << $bits) - 1}]
    set best {}
    for {set columns 1} {$columns * $columns <= $units} {incr columns 2} {
        if {$units % $columns == 0 && $units / $columns <= 2 * $columns} {
            set best [list [expr {$units / $columns}] $columns]
        }
    }
    if {$best ne {}} {
        return $best
    }
    set area 0
    for {set columns 1} {$columns <= $units} {incr columns 2} {
        for {set rows $columns} {$rows <= 2 * $columns} {incr rows 2} {
            set size [expr {$rows * $columns}]
            if {$size >= $units && ($best eq {} || $size < $area)} {
                set best [list $rows $columns]
                set area $size
            }
        }
    }
    return $best
}

# Sites before the centre, in serpentine raster order; each stands for
# itself and its mirror through the centre.
proc unit_array::half_sites {rows columns} {
    set middle [expr {$rows / 2}]
    set half {}
    for {set r 0} {$r <= $middle} {incr r} {
        set line {}
        for {set c 0} {$c < $columns} {incr c} {
            if {$r == $middle && $c >= $columns / 2} break
            lappend line [list $r $c]
        }
        if {$r % 2} {
            set line [lreverse $line]
        }
        lappend half {*}$line
    }
    return $half
}

proc unit_array::trailing_zeros {n} {
    set count 0
    while {($n & 1) == 0} {
        incr count
        set n [expr {$n >> 1}]
    }
    return $count
}

# Bit 0 takes the centre. Spare pairs, where the grid is larger than the
# units, take the sites farthest from the centre. The other pairs are dealt
# along the serpentine, pair p to bit (bits - 1 - trailing zeros of p), so
# that each bit recurs at an even stride; then the search improves on that.
proc unit_array::compute {bits} {
    lassign [grid $bits] rows columns
    set centre_row    [expr {$rows / 2}]
    set centre_column [expr {$columns / 2}]
    set half [half_sites $rows $columns]
    set spares [expr {[llength $half] - ((1 << ($bits - 1)) - 1)}]

    # spares
    set ranked {}
    set index 0
    foreach site $half {
        lassign $site r c
        lappend ranked [list $index [expr {($r - $centre_row) ** 2 + ($c - $centre_column) ** 2}]]
        incr index
    }
    set spare [dict create]
    foreach item [lrange [lsort -integer -decreasing -index 1 $ranked] 0 [expr {$spares - 1}]] {
        dict set spare [lindex $item 0] 1
    }

    # ruler sequence
    set assign {}
    set pair 0
    for {set index 0} {$index < [llength $half]} {incr index} {
        if {[dict exists $spare $index]} {
            lappend assign x
            continue
        }
        incr pair
        lappend assign [expr {$bits - 1 - [trailing_zeros $pair]}]
    }
    set assign [improve $half $assign $bits $rows $columns]

    # grid
    set placement [lrepeat $rows [lrepeat $columns x]]
    lset placement $centre_row $centre_column 0
    foreach site $half bit $assign {
        lassign $site r c
        lset placement $r $c $bit
        lset placement [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}] $bit
    }
    return $placement
}

# ------------------------------------------------------------------ placement search
# Point symmetry cancels every linear gradient. What is left of a quadratic
# one (x^2, y^2 or xy across the grid) is a per-bit error, the bit's sum of
# the gradient less its share of the array's sum. The search swaps the bits
# of two pairs where that lowers the worst INL plus the worst DNL of the
# three gradients, and only where no bit's count in any row or column
# strays further from its share, so that every bit stays spread out.
proc unit_array::improve {half assign bits rows columns} {
    variable passes
    set centre_row    [expr {$rows / 2}]
    set centre_column [expr {$columns / 2}]
    set units [expr {(1 << $bits) - 1}]

    # pair weights, and the rows and columns that each pair's two sites lie on
    set weights {}
    set lines {}
    set totals {0 0 0}
    foreach site $half {
        lassign $site r c
        set u [expr {$c - $centre_column}]
        set v [expr {$r - $centre_row}]
        set weight [list [expr {2 * $u * $u}] [expr {2 * $v * $v}] [expr {2 * $u * $v}]]
        lappend weights $weight
        set totals [lmap t $totals x $weight {expr {$t + $x}}]
        set line [dict create]
        foreach key [list r$r r[expr {$rows - 1 - $r}] c$c c[expr {$columns - 1 - $c}]] {
            dict incr line $key
        }
        lappend lines $line
    }

    # shares of a row and of a column, per unit of a bit
    set shares [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        dict set shares r$r [expr {double($columns) / $units}]
    }
    for {set c 0} {$c < $columns} {incr c} {
        dict set shares c$c [expr {double($rows) / $units}]
    }

    # bit sums and counts
    set sums [dict create]
    set counts [dict create]
    for {set bit 0} {$bit < $bits} {incr bit} {
        dict set sums $bit {0 0 0}
        dict for {key share} $shares {
            dict set counts "$bit $key" 0
        }
    }
    foreach weight $weights bit $assign line $lines {
        if {$bit eq "x"} continue
        dict set sums $bit [lmap t [dict get $sums $bit] x $weight {expr {$t + $x}}]
        dict for {key count} $line {
            dict incr counts "$bit $key" $count
        }
    }

    set cost [nonlinearity $sums $totals $bits $units]
    set count [llength $assign]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set changed 0
        for {set i 0} {$i < $count} {incr i} {
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set a [lindex $assign $i]
                set b [lindex $assign $j]
                if {$a eq $b || $a eq "x" || $b eq "x"} continue

                # spread, on the rows and columns that the swap touches
                set trial_counts $counts
                dict for {key n} [lindex $lines $i] {
                    dict incr trial_counts "$a $key" [expr {-$n}]
                    dict incr trial_counts "$b $key" $n
                }
                dict for {key n} [lindex $lines $j] {
                    dict incr trial_counts "$b $key" [expr {-$n}]
                    dict incr trial_counts "$a $key" $n
                }
                set before 0.0
                set after 0.0
                foreach key [lsort -unique [concat [dict keys [lindex $lines $i]] [dict keys [lindex $lines $j]]]] {
                    foreach bit [list $a $b] {
                        set share [expr {(1 << $bit) * [dict get $shares $key]}]
                        set before [expr {$before + ([dict get $counts "$bit $key"] - $share) ** 2}]
                        set after  [expr {$after + ([dict get $trial_counts "$bit $key"] - $share) ** 2}]
                    }
                }
                if {$after > $before + 1e-9} continue

                set trial_sums $sums
                set wi [lindex $weights $i]
                set wj [lindex $weights $j]
                dict set trial_sums $a [lmap t [dict get $sums $a] x $wi y $wj {expr {$t - $x + $y}}]
                dict set trial_sums $b [lmap t [dict get $sums $b] x $wi y $wj {expr {$t + $x - $y}}]
                set trial [nonlinearity $trial_sums $totals $bits $units]
                if {$trial < $cost - 1e-9} {
                    set cost $trial
                    set sums $trial_sums
                    set counts $trial_counts
                    lset assign $i $b
                    lset assign $j $a
                    set changed 1
                }
            }
        }
        if {!$changed} break
    }
    return $assign
}

# The worst INL is the larger of the summed positive and the summed
# negative bit errors; the worst DNL is at a carry into some bit j, that
# bit's error less the errors of all bits below it.
proc unit_array::nonlinearity {sums totals bits units} {
    set cost 0.0
    foreach type {0 1 2} {
        set total [lindex $totals $type]
        set positive 0.0
        set negative 0.0
        set below 0.0
        set dnl 0.0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set error [expr {[lindex [dict get $sums $bit] $type] - double(1 << $bit) * $total / $units}]
            if {$error > 0} {
                set positive [expr {$positive + $error}]
            } else {
                set negative [expr {$negative - $error}]
            }
            set dnl [expr {max($dnl, abs($error - $below))}]
            set below [expr {$below + $error}]
        }
        set cost [expr {$cost + max($positive, $negative) + $dnl}]
    }
    return $cost
}

proc unit_array::placement {params} {
    check $params
    if {[dict exists $params placement]} {
        return [dict get $params placement]
    }
    return [compute [dict get $params bits]]
}

# The whole site grid with the dummy ring, first row at the bottom; a bit
# number or x for a dummy.
proc unit_array::sites {params} {
    set placement [placement $params]
    set ring [dict get $params ring]
    set columns [expr {[llength [lindex $placement 0]] + 2 * $ring}]
    set dummies [lrepeat $ring x]
    set sites [lrepeat $ring [lrepeat $columns x]]
    foreach row $placement {
        lappend sites [concat $dummies $row $dummies]
    }
    lappend sites {*}[lrepeat $ring [lrepeat $columns x]]
    return $sites
}

# ------------------------------------------------------------------ netlist
# Active fingers by bit, then every dummy finger with its gate on G and its
# other terminals on VSS.
proc unit_array::spice {cell params {path {}}} {
    set sites   [sites $params]
    set device  [dict get $params device]
    set fingers [dict get $params fingers]
    set bits    [dict get $params bits]
    set w [expr {[dict get $params w] / $fingers}]
    set l [dict get $params l]

    set counts [dict create x 0]
    foreach row $sites {
        foreach site $row {
            dict incr counts $site
        }
    }
    set ports G
    set lines {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend ports D$bit
        lappend lines {*}[prim::fingers B${bit}_ [expr {[dict get $counts $bit] * $fingers}] \
            $device D$bit G VSS VSS $w $l]
    }
    lappend ports VSS
    lappend lines {*}[prim::fingers DUMMY [expr {[dict get $counts x] * $fingers}] \
        $device VSS G VSS VSS $w $l]

    set text [prim::subckt $cell $ports $lines]
    if {$path ne {}} {
        prim::write_text $path $text
    }
    return $text
}

# ------------------------------------------------------------------ drawing
# The array is wired in li1 and met1 only, so that the floorplan can place it
# under the MIM array's met2 shield.
#
# Rows of units share their diffusion, unit to unit, through the source
# contacts at unit boundaries. Rows alternate in orientation, so that two
# rows face each other across either a tap gap or a drain gap. A tap gap
# holds both rows' gate contacts, each row's li1 gate band over them, and
# between the bands a p tap strip under a met1 VSS bus that every source
# reaches on met1. A drain gap holds one met1 track for each bit present in
# its two rows; each drain leaves its diffusion on li1, steps aside on an
# li1 jog (left for the lower row, right for the upper, so the two rows
# never meet) and rises under the tracks to its own bit's track.
#
# Off the right end of the rows, inside the ring, an li1 gate trunk joins
# every gate band; it leaves the ring on met1 below the first row. The
# ring's met1 runs on its left, top and bottom sides only, so that the
# tracks and the gate cross its right side over li1. Outside the ring each
# gap's tracks fan out over the height of its two rows and run to one met1
# riser per bit, the most significant bit nearest; a track that passes the
# risers of higher bits does so under them on a wide li1 bridge. The VSS
# buses run left, through the ring's met1, to a met1 trunk.
#
# Dummy units have their drains on the VSS bus and their gates on the gate
# band, like the active ones.
proc unit_array::draw {cell params} {
    variable bus_clear
    variable ring_offset
    variable ring_right
    variable track_space
    variable track_narrow
    variable track_wide
    variable jog_zone
    variable track_margin
    variable top_gap
    variable rail_space
    variable rail_width
    variable fan_pitch
    variable land
    variable riser_space
    variable riser_widest
    variable riser_least

    set sites   [sites $params]
    set device  [dict get $params device]
    set fingers [dict get $params fingers]
    set bits    [dict get $params bits]
    set ring    [dict get $params ring]
    set l       [dict get $params l]
    set w       [mosarray::to_grid [expr {[dict get $params w] / $fingers}]]

    set info [dict get $mosarray::kit $device]
    set gtp  [dict get $info gtp]
    set ext  [dict get $info ext]
    set dgs  [dict get $info dgs]
    lassign [dict get $info tap] tap_diff tap_contact

    cellname create $cell
    load $cell
    units internal
    snap internal
    box values 0 0 0 0
    set mosarray::made {}

    # ------------------------------------------------------------------ tracks
    # Bottom to top in every drain gap, the most significant bit first.
    set track_order {}
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        lappend track_order $bit
    }
    set widths [dict create]
    foreach bit $track_order {
        dict set widths $bit [expr {$bit >= $bits - 2 ? $track_wide : $track_narrow}]
    }
    set offsets [dict create]
    set y [expr {$jog_zone + $track_margin}]
    foreach bit $track_order {
        dict set offsets $bit [expr {$y + [dict get $widths $bit] / 2.0}]
        set y [expr {$y + [dict get $widths $bit] + $track_space}]
    }
    set drain_gap [expr {ceil(($y - $track_space + $track_margin + $jog_zone) * 20 - 1e-6) / 20.0}]

    # ------------------------------------------------------------------ pitches
    # A tap gap holds the poly heads and gate bands of both rows and the
    # strip at the kit generator's spacing from the gate heads, as in
    # mosarray.tcl.
    set hw        [expr {$w / 2.0}]
    set pitch     [expr {$l + 0.29}]
    set unit      [expr {$fingers * $pitch}]
    set head      [expr {$gtp + 0.165}]
    set tap_at    [expr {$head + $dgs + 0.085}]
    set tap_gap   [expr {2 * $tap_at}]
    set bus_half  [expr {$tap_at - $bus_clear}]
    set shift     [expr {($gtp + 0.165 - $ext) / 2.0}]
    set nrows     [llength $sites]
    set ncolumns  [llength [lindex $sites 0]]
    set last      [expr {$ncolumns * $fingers * $pitch}]
    set dx        [mosarray::to_grid [expr {$pitch / 2.0}]]

    # ------------------------------------------------------------------ rows
    # Even rows have their drain side up, odd rows down.
    set centres {0.0}
    for {set r 1} {$r < $nrows} {incr r} {
        set step [expr {$r % 2 ? $w + $drain_gap : $w + $tap_gap}]
        lappend centres [expr {[lindex $centres end] + $step}]
    }

    # drain gaps that hold an active row: lower row, present bits
    set gaps {}
    for {set r 0} {$r + 1 < $nrows} {incr r 2} {
        set present {}
        foreach site [concat [lindex $sites $r] [lindex $sites [expr {$r + 1}]]] {
            if {$site ne "x" && $site ni $present} {
                lappend present $site
            }
        }
        if {$present ne {}} {
            lappend gaps [list $r [lsort -integer $present]]
        }
    }
    if {$nrows % 2 && [llength [lsearch -all -not [lindex $sites end] x]] > 0} {
        prim::fail unit_array "the last of an odd count of rows holds active units and has no drain gap"
    }
    set top_edge [expr {[lindex $centres end] + $hw + $top_gap}]
    if {$nrows % 2 == 0} {
        set top_edge [expr {[lindex $centres end] + $hw + $tap_gap}]
    }

    # ------------------------------------------------------------------ columns
    set x_ring0  [expr {-$ring_offset}]
    set x_ring1  [expr {$last + $ring_right}]
    set y_ring0  [expr {[lindex $centres 0] - $hw - $tap_gap}]
    set y_ring1  $top_edge
    set ring_w   [dict get $guard_ring::lv_rules width]
    set x_gt0    [expr {$last + 0.45}]
    set x_gt1    [expr {$last + 0.75}]
    set x_rail0  [list [expr {$x_ring0 - $ring_w - $rail_space - $rail_width}] [expr {$x_ring0 - $ring_w - $rail_space}]]

    # ------------------------------------------------------------------ ring
    # li1 only from the primitive; met1 and its contacts on three sides here.
    set plan [guard_ring::draw $cell [dict create device $device well 1.8 \
        box [list $x_ring0 $y_ring0 $x_ring1 $y_ring1] \
        width $ring_w pitch [dict get $guard_ring::lv_rules pitch] \
        outer 0 net VSS outer_net VSS metal 0 label 0]]
    set loop [dict get [lindex [dict get $plan rings] 0] loop]
    lassign $loop cx0 cy0 cx1 cy1
    set m 0.2
    mosarray::rect m1 [expr {$cx0 - $m}] [expr {$cy0 - $m}] [expr {$cx1 + $m}] [expr {$cy0 + $m}]
    mosarray::rect m1 [expr {$cx0 - $m}] [expr {$cy1 - $m}] [expr {$cx1 + $m}] [expr {$cy1 + $m}]
    mosarray::rect m1 [expr {$cx0 - $m}] [expr {$cy0 - $m}] [expr {$cx0 + $m}] [expr {$cy1 + $m}]
    set k 0
    foreach centre [guard_ring::contacts $loop [dict get $guard_ring::lv_rules pitch]] {
        lassign $centre x y
        if {$x < $cx1 - 0.5 && $k % 2 == 0} {
            mosarray::rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
        incr k
    }

    # ------------------------------------------------------------------ devices and straps
    set bands {}
    for {set r 0} {$r < $nrows} {incr r} {
        set row  [lindex $sites $r]
        set yc   [lindex $centres $r]
        set s    [expr {$r % 2 ? -1 : 1}]
        set side [expr {$s > 0 ? "below" : "above"}]

        # blocks of active and of dummy units
        set c 0
        while {$c < $ncolumns} {
            set dummy [expr {[lindex $row $c] eq "x"}]
            set end $c
            while {$end < $ncolumns && ([lindex $row $end] eq "x") == $dummy} {
                incr end
            }
            set x0 [expr {$c * $unit}]
            set x1 [expr {$end * $unit}]
            set name [mosarray::device_cell $cell $device $w $l [expr {($end - $c) * $fingers}] $side]
            set y [expr {$side eq "above" ? $yc + $shift : $yc - $shift}]
            mosarray::place $name [expr {($x0 + $x1) / 2.0}] $y
            set c $end
        }

        # gate band over the gate contacts, out to the gate trunk
        mosarray::orect $yc $s li 0.145 [expr {-($hw + $gtp + 0.085)}] $x_gt1 [expr {-($hw + $gtp - 0.085)}]
        lappend bands [expr {$yc - $s * ($hw + $gtp)}]

        # sources and dummy drains down to the VSS bus
        for {set j 0} {$j <= $ncolumns * $fingers} {incr j} {
            set x [expr {$j * $pitch}]
            set owner [expr {min($j / $fingers, $ncolumns - 1)}]
            if {$j % 2 == 0 || [lindex $row $owner] eq "x"} {
                mosarray::orect $yc $s m1 [expr {$x - 0.18}] [expr {-($hw + $bus_clear + 0.05)}] \
                                [expr {$x + 0.18}] [expr {-$hw + 0.1}]
            }
        }
    }

    # ------------------------------------------------------------------ drains
    # Each active drain: li1 out of the diffusion, a jog aside, a rise to its
    # bit's track and a contact.
    set track_right [expr {$x_ring1 + $ring_w + 0.3}]
    foreach gap $gaps {
        lassign $gap r present
        set e0 [expr {[lindex $centres $r] + $hw}]
        set e1 [expr {$e0 + $drain_gap}]
        foreach bit $present {
            set yt [expr {$e0 + [dict get $offsets $bit]}]
            set half [expr {[dict get $widths $bit] / 2.0}]
            mosarray::rect m1 0.0 [expr {$yt - $half}] $track_right [expr {$yt + $half}]
        }
        foreach rr [list $r [expr {$r + 1}]] lower {1 0} {
            set row [lindex $sites $rr]
            for {set c 0} {$c < $ncolumns} {incr c} {
                set bit [lindex $row $c]
                if {$bit eq "x"} continue
                set yt [expr {$e0 + [dict get $offsets $bit]}]
                set xs {}
                for {set j 1} {$j < $fingers} {incr j 2} {
                    lappend xs [expr {($c * $fingers + $j) * $pitch}]
                }
                if {$lower} {
                    set xr [expr {[lindex $xs 0] - $dx}]
                    set ya [expr {$e0 - 0.3}]
                    set yj0 [expr {$e0 + $jog_zone - 0.2}]
                    set yj1 [expr {$e0 + $jog_zone}]
                    foreach x $xs {
                        mosarray::rect li [expr {$x - 0.085}] $ya [expr {$x + 0.085}] $yj1
                    }
                    mosarray::rect li [expr {$xr - 0.085}] $yj0 [expr {[lindex $xs end] + 0.085}] $yj1
                    mosarray::rect li [expr {$xr - 0.085}] $yj0 [expr {$xr + 0.085}] [expr {$yt + 0.085}]
                } else {
                    set xr [expr {[lindex $xs end] + $dx}]
                    set ya [expr {$e1 + 0.3}]
                    set yj0 [expr {$e1 - $jog_zone}]
                    set yj1 [expr {$e1 - $jog_zone + 0.2}]
                    foreach x $xs {
                        mosarray::rect li [expr {$x - 0.085}] $yj0 [expr {$x + 0.085}] $ya
                    }
                    mosarray::rect li [expr {[lindex $xs 0] - 0.085}] $yj0 [expr {$xr + 0.085}] $yj1
                    mosarray::rect li [expr {$xr - 0.085}] [expr {$yt - 0.085}] [expr {$xr + 0.085}] $yj1
                }
                mosarray::mcon [expr {$xr - 0.085}] [expr {$yt - 0.085}] [expr {$xr + 0.085}] [expr {$yt + 0.085}] vert
            }
        }
    }

    # ------------------------------------------------------------------ tap strips
    # One strip below the first row and one between each pair of rows that
    # face with their tap sides, contacted at every unit boundary. The
    # bottom bus reaches down into the ring's metal; every bus runs left to
    # the VSS trunk.
    set strips [list [expr {[lindex $centres 0] - $hw - $tap_at}]]
    for {set r 1} {$r + 1 < $nrows} {incr r 2} {
        lappend strips [expr {[lindex $centres $r] + $hw + $tap_at}]
    }
    if {$nrows % 2 == 0} {
        lappend strips [expr {[lindex $centres end] + $hw + $tap_at}]
    }
    set buses {}
    set first 1
    foreach yt $strips {
        mosarray::rect $tap_diff -0.25 [expr {$yt - 0.085}] [expr {$last + 0.25}] [expr {$yt + 0.085}]
        mosarray::rect li        -0.25 [expr {$yt - 0.085}] [expr {$last + 0.25}] [expr {$yt + 0.085}]
        for {set c 0} {$c <= $ncolumns} {incr c} {
            set x [expr {$c * $unit}]
            mosarray::rect $tap_contact [expr {$x - 0.085}] [expr {$yt - 0.085}] [expr {$x + 0.085}] [expr {$yt + 0.085}]
            mosarray::mcon [expr {$x - 0.085}] [expr {$yt - 0.085}] [expr {$x + 0.085}] [expr {$yt + 0.085}] vert
        }
        set y0 [expr {$yt - $bus_half}]
        set y1 [expr {$yt + $bus_half}]
        if {$first} {
            set y0 $y_ring0
            set first 0
        }
        mosarray::rect m1 [lindex $x_rail0 0] $y0 [expr {$last + 0.25}] $y1
        lappend buses $y1
    }
    set y_low0 [expr {$y_ring0 - $ring_w - $rail_space - $rail_width}]
    mosarray::rect m1 [lindex $x_rail0 0] $y_low0 [lindex $x_rail0 1] [expr {$y_ring1 + $ring_w}]
    set rail_bus [list [lindex $x_rail0 0] $y_low0 [lindex $x_rail0 1] [expr {$y_ring1 + $ring_w}]]

    # ------------------------------------------------------------------ gate trunk
    set y_g0 [tcl::mathfunc::min {*}$bands]
    set y_g1 [tcl::mathfunc::max {*}$bands]
    mosarray::rect li $x_gt0 [expr {$y_g0 - 0.085}] $x_gt1 [expr {$y_g1 + 0.085}]
    set xg [expr {($x_gt0 + $x_gt1) / 2.0}]
    mosarray::mcon [expr {$xg - 0.085}] [expr {$y_g0 - 0.085}] [expr {$xg + 0.085}] [expr {$y_g0 + 0.085}] horiz

    # ------------------------------------------------------------------ fan-out
    # Every gap's tracks spread over the height of its two rows, one slot a
    # bit in the tracks' order; those below the gap's centre turn down first
    # from the bottom, those above turn up first from the top.
    set x_fan [expr {$track_right}]
    set nslot [llength $track_order]
    set region_half [expr {($drain_gap + 3 * $hw) / 2.0}]
    set slot_h [expr {2 * $region_half / $nslot}]
    set band_h [expr {floor(($slot_h - $riser_space) * 20 + 1e-6) / 20.0}]
    set x_wide [expr {$x_fan + ($nslot / 2 + 1) * $fan_pitch + 0.3}]
    set slots [dict create]
    foreach gap $gaps {
        lassign $gap r present
        set e0 [expr {[lindex $centres $r] + $hw}]
        set ym [expr {$e0 + $drain_gap / 2.0}]
        set index 0
        foreach bit $track_order {
            set ys [mosarray::to_grid [expr {$ym - $region_half + ($index + 0.5) * $slot_h}]]
            set yt [expr {$e0 + [dict get $offsets $bit]}]
            set half [expr {[dict get $widths $bit] / 2.0}]
            if {$index < $nslot / 2} {
                set k $index
            } else {
                set k [expr {$nslot - 1 - $index}]
            }
            set xj [expr {$x_fan + $k * $fan_pitch}]
            if {$bit in $present} {
                mosarray::rect m1 [expr {$x_fan - 0.1}] [expr {$yt - $half}] [expr {$xj + $half}] [expr {$yt + $half}]
                mosarray::rect m1 [expr {$xj - $half}] [expr {min($yt, $ys) - $half}] [expr {$xj + $half}] [expr {max($yt, $ys) + $half}]
                mosarray::rect m1 [expr {$xj - $half}] [expr {$ys - $half}] $x_wide [expr {$ys + $half}]
                dict lappend slots $bit $ys
            }
            incr index
        }
    }

    # ------------------------------------------------------------------ risers and bridges
    set x [expr {$x_wide + $land + $riser_space}]
    set risers [dict create]
    foreach bit $track_order {
        set width [expr {max($riser_least, floor($riser_widest * (1 << $bit) / double(1 << ($bits - 1)) * 20 + 1e-6) / 20.0)}]
        dict set risers $bit [list $x [expr {$x + $width}]]
        set x [expr {$x + $width + $riser_space + $land + $riser_space}]
    }
    set x_end [expr {[lindex [dict get $risers 0] 1]}]
    set ports [dict create]
    set top_bit [lindex $track_order 0]
    foreach bit $track_order {
        if {![dict exists $slots $bit]} continue
        lassign [dict get $risers $bit] r0 r1
        set hb [expr {$band_h / 2.0}]
        foreach ys [dict get $slots $bit] {
            if {$bit == $top_bit} {
                mosarray::rect m1 $x_wide [expr {$ys - $hb}] $r1 [expr {$ys + $hb}]
                continue
            }
            # wide band to the left landing, li1 under the higher risers,
            # right landing and band on to its own riser
            set l0 $x_wide
            set l1 [expr {$x_wide + $land}]
            lassign [dict get $risers [expr {$bit + 1}]] q0 q1
            set m0 [expr {$q1 + $riser_space}]
            set m1x [expr {$m0 + $land}]
            mosarray::rect m1 [expr {$x_wide - 0.1}] [expr {$ys - $hb}] $l1 [expr {$ys + $hb}]
            mosarray::rect li $l0 [expr {$ys - $hb}] $m1x [expr {$ys + $hb}]
            mosarray::rect mcon [expr {$l0 + 0.06}] [expr {$ys - $hb + 0.06}] [expr {$l1 - 0.06}] [expr {$ys + $hb - 0.06}]
            mosarray::rect mcon [expr {$m0 + 0.06}] [expr {$ys - $hb + 0.06}] [expr {$m1x - 0.06}] [expr {$ys + $hb - 0.06}]
            mosarray::rect m1 $m0 [expr {$ys - $hb}] $r1 [expr {$ys + $hb}]
        }
        set ylo [tcl::mathfunc::min {*}[dict get $slots $bit]]
        set yhi [tcl::mathfunc::max {*}[dict get $slots $bit]]
        mosarray::rect m1 $r0 [expr {$ylo - $hb}] $r1 [expr {$yhi + $hb}]
        dict set ports $bit [list $r0 [expr {$ylo - $hb}] $r1 [expr {$yhi + $hb}]]
    }

    # gate out through the ring below the first row, to the right edge
    set gate_bus [list [expr {$xg - 0.145}] [expr {$y_g0 - 0.2}] $x_end [expr {$y_g0 + 0.2}]]
    mosarray::rect m1 {*}$gate_bus

    # ------------------------------------------------------------------ ports
    set labels [list G $gate_bus metal1]
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {[dict exists $ports $bit]} {
            lappend labels D$bit [dict get $ports $bit] metal1
        }
    }
    lappend labels VSS $rail_bus metal1
    set index 1
    foreach {port area layer} $labels {
        lassign $area x0 y0 x1 y1
        set yc [mosarray::to_grid [expr {($y0 + $y1) / 2.0}]]
        set xc [mosarray::to_grid [expr {($x0 + $x1) / 2.0}]]
        if {$port eq "G"} {
            set xc [mosarray::to_grid [expr {$x1 - 0.3}]]
        }
        mosarray::rect $layer [expr {$xc - 0.1}] [expr {max($y0, $yc - 0.1)}] [expr {$xc + 0.1}] [expr {min($y1, $yc + 0.1)}]
        label $port c $layer
        port make $index
        incr index
    }

    catch {property FIXED_BBOX {}}
    box values 0 0 0 0
}
