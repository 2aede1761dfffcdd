# ==============================================================================
# unit_array.tcl  Binary-weighted current source unit array
# ==============================================================================

namespace eval unit_array {
    variable here     [file dirname [file normalize [info script]]]
    variable keys     {device w l fingers bits ring}
    variable optional {placement}

    # ------------------------------------------------------------------ drawing values
    # Offsets in um from a row's diffusion edge, on its drain side (jog) or
    # tap side (bus), and spacings of the wiring around the array.
    variable jog_low      0.15
    variable jog_high     0.47
    variable bus_clear    0.15
    variable pad_offset   0.50
    variable ring_offset  0.95
    variable track_pitch  0.50
    variable track_space  0.16
    variable track_widest 2.00
    variable gate_width   0.60
    variable gate_space   0.60
    variable rail_space   0.40
    variable rail_width   3.00
    variable bus_space    0.30
    variable ring_pitch   0.85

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
    variable track_pitch
    prim::require_dict unit_array $params $keys $optional
    prim::device unit_array $params {nfet_01v8}
    prim::size unit_array $params
    set fingers [prim::integer unit_array $params fingers 2 8]
    set bits    [prim::integer unit_array $params bits    2 8]
    prim::integer unit_array $params ring 0 2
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

    # Every unit column carries one drain track of each bit.
    set unit [expr {$fingers * ([dict get $params l] + 0.29)}]
    set need [expr {$bits * $track_pitch}]
    if {$unit < $need - 1e-9} {
        prim::fail unit_array "a unit [prim::format_value $unit] um wide cannot carry $bits drain tracks; it needs [prim::format_value $need] um"
    }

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
# Active fingers by bit, then every dummy finger with all four terminals
# on VSS.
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
        $device VSS VSS VSS VSS $w $l]

    set text [prim::subckt $cell $ports $lines]
    if {$path ne {}} {
        prim::write_text $path $text
    }
    return $text
}

# ------------------------------------------------------------------ drawing
# Rows of units share their diffusion, unit to unit, through the source
# contacts at unit boundaries. Rows alternate in orientation, so that two
# rows face each other across either a p tap strip, under a met1 VSS bus, or
# a drain gap, where an li1 gate band joins the gates of both rows and each
# unit's drain jogs on met1 to its bit's met2 track above its own column.
# Dummies have their gate contacts on the tap side, tied down to the strip.
proc unit_array::draw {cell params} {
    variable jog_low
    variable jog_high
    variable bus_clear
    variable pad_offset
    variable ring_offset
    variable track_space
    variable track_widest
    variable gate_width
    variable gate_space
    variable rail_space
    variable rail_width
    variable bus_space
    variable ring_pitch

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

    # ------------------------------------------------------------------ pitches
    # A drain gap holds the poly heads of both rows 0.21 apart (poly.2) and
    # both rows' jogs; a tap gap holds the strip at the kit generator's
    # spacing from the dummy gate heads, as in mosarray.tcl.
    set hw        [expr {$w / 2.0}]
    set pitch     [expr {$l + 0.29}]
    set unit      [expr {$fingers * $pitch}]
    set head      [expr {$gtp + 0.165}]
    set drain_gap [expr {ceil(max(2 * $head + 0.21, 2 * $jog_high + 0.14) * 20 - 1e-6) / 20.0}]
    set tap_at    [expr {$head + $dgs + 0.085}]
    set tap_gap   [expr {2 * $tap_at}]
    set bus_half  [expr {$tap_at - $bus_clear}]
    set shift     [expr {($gtp + 0.165 - $ext) / 2.0}]
    set nrows     [llength $sites]
    set ncolumns  [llength [lindex $sites 0]]
    set last      [expr {$ncolumns * $fingers * $pitch}]

    # ------------------------------------------------------------------ rows
    # Even rows have their drain side up, odd rows down.
    set centres {0.0}
    for {set r 1} {$r < $nrows} {incr r} {
        set step [expr {$r % 2 ? $w + $drain_gap : $w + $tap_gap}]
        lappend centres [expr {[lindex $centres end] + $step}]
    }
    set active_rows {}
    for {set r 0} {$r < $nrows} {incr r} {
        if {[llength [lsearch -all -not [lindex $sites $r] x]] > 0} {
            lappend active_rows $r
        }
    }

    # ------------------------------------------------------------------ columns
    set x_ring0  [expr {-$ring_offset}]
    set x_ring1  [expr {$last + $ring_offset}]
    set y_ring0  [expr {[lindex $centres 0] - $hw - $tap_gap}]
    set y_ring1  [expr {[lindex $centres end] + $hw + $drain_gap}]
    set x_gate0  [list [expr {$x_ring0 - $gate_space - $gate_width}] [expr {$x_ring0 - $gate_space}]]
    set x_gate1  [list [expr {$x_ring1 + $gate_space}] [expr {$x_ring1 + $gate_space + $gate_width}]]
    set x_rail0  [list [expr {[lindex $x_gate0 0] - $rail_space - $rail_width}] [expr {[lindex $x_gate0 0] - $rail_space}]]
    set x_rail1  [list [expr {[lindex $x_gate1 1] + $rail_space}] [expr {[lindex $x_gate1 1] + $rail_space + $rail_width}]]
    set x_pad0   [expr {-$pad_offset}]
    set x_pad1   [expr {$last + $pad_offset}]

    # drain tracks, one per bit over every active column
    set track_step  [expr {$unit / $bits}]
    set track_width [expr {min($track_widest, floor(($track_step - $track_space) * 100 + 1e-6) / 100.0)}]
    set tracks {}
    for {set column $ring} {$column < $ncolumns - $ring} {incr column} {
        set line {}
        for {set bit 0} {$bit < $bits} {incr bit} {
            lappend line [mosarray::to_grid [expr {$column * $unit + ($bit + 0.5) * $track_step}]]
        }
        lappend tracks $line
    }

    # ------------------------------------------------------------------ ring
    guard_ring::draw $cell [dict create device $device well 1.8 \
        box [list $x_ring0 $y_ring0 $x_ring1 $y_ring1] \
        width [dict get $guard_ring::lv_rules width] pitch $ring_pitch \
        outer 0 net VSS outer_net VSS metal 1 label 0]

    # ------------------------------------------------------------------ devices and straps
    set jogs {}
    set pads {}
    for {set r 0} {$r < $nrows} {incr r} {
        set row [lindex $sites $r]
        set yc  [lindex $centres $r]
        set s   [expr {$r % 2 ? -1 : 1}]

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
            set on_drain_side [expr {!$dummy}]
            set side [expr {($s > 0) == $on_drain_side ? "above" : "below"}]
            set name [mosarray::device_cell $cell $device $w $l [expr {($end - $c) * $fingers}] $side]
            set y [expr {$side eq "above" ? $yc + $shift : $yc - $shift}]
            mosarray::place $name [expr {($x0 + $x1) / 2.0}] $y

            # dummy gates down to the tap strip
            if {$dummy} {
                mosarray::orect $yc $s li [expr {$x0 + 0.145}] [expr {-($hw + $tap_at - 0.085)}] \
                                [expr {$x1 - 0.145}] [expr {-($hw + $gtp - 0.085)}]
            }
            set c $end
        }

        # sources and dummy drains down to the VSS bus
        for {set j 0} {$j <= $ncolumns * $fingers} {incr j} {
            set x [expr {$j * $pitch}]
            set owner [expr {min($j / $fingers, $ncolumns - 1)}]
            if {$j % 2 == 0 || [lindex $row $owner] eq "x"} {
                mosarray::orect $yc $s m1 [expr {$x - 0.18}] [expr {-($hw + $bus_clear + 0.05)}] \
                                [expr {$x + 0.18}] [expr {-$hw + 0.1}]
            }
        }

        # drains of active units up to their jog and track
        for {set c 0} {$c < $ncolumns} {incr c} {
            set bit [lindex $row $c]
            if {$bit eq "x"} continue
            set xt [lindex $tracks [expr {$c - $ring}] $bit]
            set left  [expr {$xt - 0.13}]
            set right [expr {$xt + 0.13}]
            for {set j 1} {$j < $fingers} {incr j 2} {
                set x [expr {($c * $fingers + $j) * $pitch}]
                mosarray::orect $yc $s m1 [expr {$x - 0.115}] [expr {$hw - 0.1}] [expr {$x + 0.115}] [expr {$hw + $jog_high}]
                set left  [expr {min($left, $x - 0.115)}]
                set right [expr {max($right, $x + 0.115)}]
            }
            mosarray::orect $yc $s m1 $left [expr {$hw + $jog_low}] $right [expr {$hw + $jog_high}]
            set yv [expr {$yc + $s * ($hw + ($jog_low + $jog_high) / 2.0)}]
            mosarray::rect via1 [expr {$xt - 0.13}] [expr {$yv - 0.13}] [expr {$xt + 0.13}] [expr {$yv + 0.13}]
            lappend jogs [expr {$yv - 0.16}]
        }

        # Gate band across the drain gap, fed at both row ends. The band is
        # drawn once for the two rows that share a gap.
        if {$s > 0 && ($r in $active_rows || ($r + 1 < $nrows && ($r + 1) in $active_rows))} {
            set y0 [expr {$yc + $hw + $gtp - 0.085}]
            set y1 [expr {$yc + $hw + $drain_gap - $gtp + 0.085}]
            mosarray::rect li [expr {$x_pad0 - 0.2}] $y0 [expr {$x_pad1 + 0.2}] $y1
            set yp [expr {$yc + $hw + $drain_gap / 2.0}]
            foreach x [list $x_pad0 $x_pad1] {
                mosarray::mcon [expr {$x - 0.085}] [expr {$yp - 0.085}] [expr {$x + 0.085}] [expr {$yp + 0.085}] vert
                mosarray::rect m1 [expr {$x - 0.18}] [expr {$yp - 0.16}] [expr {$x + 0.18}] [expr {$yp + 0.16}]
                mosarray::rect via1 [expr {$x - 0.13}] [expr {$yp - 0.13}] [expr {$x + 0.13}] [expr {$yp + 0.13}]
            }
            mosarray::rect m2 [lindex $x_gate0 0] [expr {$yp - 0.18}] [expr {$x_pad0 + 0.13}] [expr {$yp + 0.18}]
            mosarray::rect m2 [expr {$x_pad1 - 0.13}] [expr {$yp - 0.18}] [lindex $x_gate1 1] [expr {$yp + 0.18}]
            lappend pads $yp
        }
    }

    # ------------------------------------------------------------------ tap strips
    # One strip below the first row and one between each pair of rows that
    # face with their tap sides, contacted at every unit boundary. The
    # bottom bus reaches down into the ring's metal.
    set strips [list [expr {[lindex $centres 0] - $hw - $tap_at}]]
    for {set r 1} {$r + 1 < $nrows} {incr r 2} {
        lappend strips [expr {[lindex $centres $r] + $hw + $tap_at}]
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
        mosarray::rect m1 [lindex $x_rail0 0] $y0 [lindex $x_rail1 1] $y1
        foreach span [list $x_rail0 $x_rail1] {
            mosarray::rect via1 [expr {[lindex $span 0] + 0.1}] [expr {$yt - $bus_half + 0.05}] \
                                [expr {[lindex $span 1] - 0.1}] [expr {$y1 - 0.05}]
        }
        lappend buses $y1
    }

    # ------------------------------------------------------------------ bit buses
    # Above the ring, the most significant bit nearest, each track joined to
    # its own bus. Bus width grows with the bit's current.
    set y [expr {$y_ring1 + [dict get $guard_ring::lv_rules width] + 0.055 + $bus_space}]
    set x_bus0 [expr {[lindex $tracks 0 0] - $track_width / 2.0}]
    set x_bus1 [expr {[lindex $tracks end end] + $track_width / 2.0}]
    set bit_buses [dict create]
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set width [expr {floor((0.5 + 1.5 * (1 << $bit) / double(1 << ($bits - 1))) * 100 + 1e-6) / 100.0}]
        dict set bit_buses $bit [list $x_bus0 $y $x_bus1 [expr {$y + $width}]]
        set y [expr {$y + $width + $bus_space}]
    }
    set y_track0 [expr {[tcl::mathfunc::min {*}$jogs] - 0.05}]
    dict for {bit area} $bit_buses {
        mosarray::rect m1 {*}$area
    }
    foreach line $tracks {
        for {set bit 0} {$bit < $bits} {incr bit} {
            set xt [lindex $line $bit]
            lassign [dict get $bit_buses $bit] b0 b1 b2 b3
            set half [expr {$track_width / 2.0}]
            mosarray::rect m2 [expr {$xt - $half}] $y_track0 [expr {$xt + $half}] $b3
            mosarray::rect via1 [expr {$xt - $half + 0.03}] [expr {$b1 + 0.03}] \
                                [expr {$xt + $half - 0.03}] [expr {$b3 - 0.03}]
        }
    }

    # ------------------------------------------------------------------ trunks
    # Gate trunks outside the ring, joined above the bit buses; VSS trunks
    # outside those, joined below the ring.
    set y_gate0 [expr {$y + $bus_space}]
    set y_gate1 [expr {$y_gate0 + $gate_width}]
    set y_pad0  [expr {[tcl::mathfunc::min {*}$pads] - 0.18}]
    foreach span [list $x_gate0 $x_gate1] {
        mosarray::rect m2 [lindex $span 0] $y_pad0 [lindex $span 1] $y_gate1
    }
    set gate_bus [list [lindex $x_gate0 0] $y_gate0 [lindex $x_gate1 1] $y_gate1]
    mosarray::rect m2 {*}$gate_bus

    set y_low1 [expr {$y_ring0 - [dict get $guard_ring::lv_rules width] - 0.055 - $bus_space}]
    set y_low0 [expr {$y_low1 - $rail_width}]
    foreach span [list $x_rail0 $x_rail1] {
        mosarray::rect m2 [lindex $span 0] $y_low0 [lindex $span 1] [tcl::mathfunc::max {*}$buses]
    }
    set rail_bus [list [lindex $x_rail0 0] $y_low0 [lindex $x_rail1 1] $y_low1]
    mosarray::rect m2 {*}$rail_bus

    # ------------------------------------------------------------------ ports
    set labels [list G $gate_bus metal2]
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend labels D$bit [dict get $bit_buses $bit] metal1
    }
    lappend labels VSS $rail_bus metal2
    set index 1
    foreach {port area layer} $labels {
        lassign $area x0 y0 x1 y1
        set xc [mosarray::to_grid [expr {($x0 + $x1) / 2.0}]]
        mosarray::rect $layer [expr {$xc - 0.1}] $y0 [expr {$xc + 0.1}] $y1
        label $port c $layer
        port make $index
        incr index
    }

    catch {property FIXED_BBOX {}}
    box values 0 0 0 0
}
