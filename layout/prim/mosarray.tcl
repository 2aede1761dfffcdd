# ==============================================================================
# mosarray.tcl  Magic drawing of finger rows, rings and wiring
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] guard_ring.tcl]

namespace eval mosarray {

    # ------------------------------------------------------------------ kit values
    # gtp is the gate to poly contact centre distance and dgs the gate to tap
    # spacing the kit generator uses for each device. The generator centres a
    # one-sided device by half of (gtp + 0.165 - gate extension); a gate
    # extension of 0.135 on the 0.32 devices keeps that shift on the 5 nm grid.
    variable kit {
        nfet_01v8       {gen sky130_fd_pr__nfet_01v8       gtp 0.275  ext 0.13   dgs 0.20  tap {psd psc}      tapsv 0.00}
        pfet_01v8       {gen sky130_fd_pr__pfet_01v8       gtp 0.32   ext 0.135  dgs 0.20  tap {nsd nsc}      tapsv 0.00}
        nfet_g5v0d10v5  {gen sky130_fd_pr__nfet_g5v0d10v5  gtp 0.275  ext 0.13   dgs 0.38  tap {mvpsd mvpsc}  tapsv 0.06}
        pfet_g5v0d10v5  {gen sky130_fd_pr__pfet_g5v0d10v5  gtp 0.32   ext 0.135  dgs 0.38  tap {mvnsd mvnsc}  tapsv 0.06}
    }

    # kit ring layers of the 1.8 V arrays, by tap polarity
    variable rings {
        p  {plus_diff_type psd  plus_contact_type psc  sub_type psub}
        n  {plus_diff_type nsd  plus_contact_type nsc  sub_type nwell}
    }

    # ------------------------------------------------------------------ metal sizes
    # Trunk widths, low and high voltage.
    variable metal {
        0  {in 1.0  out 1.0  rail 1.0}
        1  {in 1.0  out 4.0  rail 4.0}
    }

    variable clear        1.5
    variable ring_space   0.6
    variable strip_pitch  1.02
    variable ring_pitch   0.85
    variable outer_step   1.5
    variable made         {}
}

# ------------------------------------------------------------------ box helpers
proc mosarray::iu {x} {
    return [expr {int(round($x * 200.0))}]
}

proc mosarray::to_grid {x} {
    return [expr {round($x * 200.0) / 200.0}]
}

proc mosarray::at {x0 y0 x1 y1} {
    box values [iu $x0] [iu $y0] [iu $x1] [iu $y1]
}

proc mosarray::rect {layer x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    paint $layer
}

proc mosarray::hole {layer x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    erase $layer
}

proc mosarray::via {kind x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    sky130::${kind}_draw
}

proc mosarray::mcon {x0 y0 x1 y1 direction} {
    at $x0 $y0 $x1 $y1
    sky130::mcon_draw $direction
}

# ------------------------------------------------------------------ device cells
# One subcell per finger count and gate contact side, drawn by the kit
# generator at its origin. A row's active fingers carry their gate contact
# on the side of its tap strip, its dummies on the other side.
proc mosarray::device_cell {top device w l nf side} {
    variable kit
    variable made
    set name "${top}_[expr {$side eq "below" ? "b" : "t"}]$nf"
    if {[dict exists $made $name]} {
        return $name
    }

    set info [dict get $kit $device]
    set gen  [dict get $info gen]
    set params [dict merge [sky130::${gen}_defaults] [dict create \
        w $w  l $l  nf $nf  m 1  guard 0 \
        topc [expr {$side eq "below" ? 0 : 1}] \
        botc [expr {$side eq "below" ? 1 : 0}] \
        viagate 0  viasrc 100  viadrn 100 \
        gate_extension [dict get $info ext]]]

    cellname create $name
    load $name
    box values 0 0 0 0
    sky130::${gen}_draw $params
    load $top
    dict set made $name 1
    return $name
}

proc mosarray::place {name x y} {
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    getcell $name child 0 0 parent [iu $x] [iu $y]
}

# ------------------------------------------------------------------ ring
proc mosarray::ring {polarity x0 y0 x1 y1} {
    variable rings
    set params [dict merge $sky130::ruleset [dict get $rings $polarity] {
        rlcov 100  tbcov 100  grc 1  glc 1  gtc 1  gbc 1  full_metal 1
        viagl 0  viagr 0  viagt 0  viagb 0
    }]
    set xc [expr {($x0 + $x1) / 2.0}]
    set yc [expr {($y0 + $y1) / 2.0}]
    box values [iu $xc] [iu $yc] [iu $xc] [iu $yc]
    sky130::guard_ring [expr {$x1 - $x0}] [expr {$y1 - $y0}] $params

    # The kit's ring vias run into each other at the corners; stop short.
    mcon [expr {$x0 + 0.5}] [expr {$y0 - 0.085}] [expr {$x1 - 0.5}] [expr {$y0 + 0.085}] horz
    mcon [expr {$x0 + 0.5}] [expr {$y1 - 0.085}] [expr {$x1 - 0.5}] [expr {$y1 + 0.085}] horz
    mcon [expr {$x0 - 0.085}] [expr {$y0 + 0.5}] [expr {$x0 + 0.085}] [expr {$y1 - 0.5}] vert
    mcon [expr {$x1 - 0.085}] [expr {$y0 + 0.5}] [expr {$x1 + 0.085}] [expr {$y1 - 0.5}] vert
}

# ------------------------------------------------------------------ row geometry
# Contact x positions of one row, starting at 0, with a blank pitch at breaks.
proc mosarray::row_positions {runs pitch gap} {
    set contacts {}
    set x 0.0
    set first 1
    foreach run $runs {
        if {!$first} {
            set x [expr {$x + $gap}]
        }
        set first 0
        set nets [dict get $run nets]
        for {set i 0} {$i < [llength $nets]} {incr i} {
            lappend contacts [list [to_grid [expr {$x + $i * $pitch}]] [lindex $nets $i]]
        }
        set x [expr {$x + ([llength $nets] - 1) * $pitch}]
    }
    return $contacts
}

# ------------------------------------------------------------------ main
# spec keys: device w l rows dummies guard rail ports, and well for HV rings.
# Rows alternate in orientation: even rows have their tap strip and rail bus
# below, odd rows above, so neighbours share a tap strip or an OUT bus.
proc mosarray::draw {top spec} {
    variable kit
    variable metal
    variable clear
    variable ring_space
    variable strip_pitch
    variable ring_pitch
    variable outer_step
    variable made
    set made {}

    dict with spec {}
    if {![info exists well]} { set well 10 }
    set info     [dict get $kit $device]
    set hv       [dict get $prim::devices $device hv]
    set type     [dict get $prim::devices $device type]
    set sizes    [dict get $metal $hv]
    set gtp      [dict get $info gtp]
    set ext      [dict get $info ext]
    set dgs      [dict get $info dgs]
    set tapsv    [dict get $info tapsv]
    lassign [dict get $info tap] tap_diff tap_contact
    set w_in     [dict get $sizes in]
    set w_out    [dict get $sizes out]
    set w_rail   [dict get $sizes rail]

    cellname create $top
    load $top
    units internal
    snap internal
    box values 0 0 0 0

    # ------------------------------------------------------------------ pitches
    # Source and drain straps take what a 0.36 um diode strap one pitch away
    # leaves at 0.14 um spacing.
    set pitch  [expr {$l + 0.29}]
    set gap    [expr {max($pitch, 0.6)}]
    set strap  [expr {min(1.2, max(0.36, floor((2 * $pitch - 0.64) * 100 + 1e-6) / 100.0))}]
    set half   [expr {$strap / 2.0}]
    set pad    [expr {max($l, 0.33) / 2.0}]
    set shift  [expr {($gtp + 0.165 - $ext) / 2.0}]

    # ------------------------------------------------------------------ row heights
    # Offsets from the diffusion centre of a row, on its tap strip side
    # negative. The rail bus ends 0.07 short of the tap strip centre, so the
    # buses of two rows that share a strip stay apart and under 3 um tall,
    # which keeps the 0.14 um spacing of narrow metal2 around the diode vias.
    set hw       [expr {$w / 2.0}]
    set y_pad    [expr {-($hw + $gtp)}]
    set y_top    [expr {$hw + $gtp}]
    set y_tap    [expr {$y_pad - 0.165 - $dgs - $tapsv - 0.085}]
    set y_strip0 [expr {$y_tap + 0.255}]
    set y_strip1 [expr {$y_pad + 0.085}]
    set y_out    [expr {$y_top + 0.465}]
    set y_dvia   [expr {max($hw, 0.55)}]
    set y_rail   [expr {min(-0.6, $y_tap + 2.0)}]
    if {$y_rail - ($y_pad + 0.34) < 0.3} {
        set y_rail [expr {$y_pad - 0.34}]
    }
    set y_gtap   [to_grid [expr {min($y_pad, ($y_strip0 + $y_strip1) / 2.0)}]]
    # A via hole whose bottom lies less than 0.14 um above the bus edge
    # would leave a sliver, so the bus starts at that hole's bottom.
    set y_bus    [expr {$y_tap + 0.07}]
    foreach bottom [lsort -real [list [expr {$y_gtap - 0.34}] [expr {$y_pad - 0.34}]]] {
        if {$bottom > $y_bus && $bottom - $y_bus < 0.14} {
            set y_bus $bottom
        }
    }
    set y_svia   [expr {min(-$hw, $y_rail - 0.05)}]
    set y_edge   [expr {$y_tap - 0.085 - $tapsv - 0.12}]

    # ------------------------------------------------------------------ row plans
    set plans {}
    set widest 0.0
    foreach row $rows {
        set runs [prim::runs $row $dummies]
        set contacts [row_positions $runs $pitch $gap]
        set width [lindex $contacts end 0]
        set widest [expr {max($widest, $width)}]
        lappend plans [list $runs $contacts $width]
    }

    # ------------------------------------------------------------------ columns
    set edge     [expr {max(0.145, $half)}]
    set x_left   [expr {-$edge}]
    set x_right  [expr {$widest + $edge}]
    set x_in     [to_grid [expr {$x_left - $clear - 0.3}]]
    set x_rail   [to_grid [expr {$x_in - $w_in / 2.0 - 1.0 - $w_rail / 2.0}]]
    set x_out    [to_grid [expr {$x_right + $clear + $w_out / 2.0}]]
    set x_ring0  [to_grid [expr {$x_rail - $w_rail / 2.0 - $ring_space}]]
    set x_ring1  [to_grid [expr {$x_out + $w_out / 2.0 + $ring_space}]]
    if {$guard} {
        set x_bus0 [expr {$x_ring0 - 0.18}]
        set x_bus1 [expr {$x_ring1 + 0.18}]
    } else {
        set x_bus0 [expr {$x_rail - $w_rail / 2.0}]
        set x_bus1 [expr {$x_out + $w_out / 2.0}]
    }

    # ------------------------------------------------------------------ row centres
    # Even rows face the next row with their OUT bus, odd rows with their
    # tap strip.
    set nrows [llength $plans]
    set centres [list [expr {-$y_edge}]]
    for {set r 1} {$r < $nrows} {incr r} {
        set step [expr {($r - 1) % 2 == 0 ? 2 * $y_out : -2 * $y_tap}]
        lappend centres [expr {[lindex $centres end] + $step}]
    }
    set y_last  [lindex $centres end]
    set sign_last [expr {($nrows - 1) % 2 == 0 ? 1 : -1}]
    set top_edge [expr {$sign_last > 0 ? $y_last + $y_out : $y_last - $y_edge}]
    set y_ring0 [expr {-$ring_space}]
    set y_ring1 [expr {$top_edge + $ring_space}]

    # ring sides must straddle the 5 nm grid evenly
    if {[iu [expr {$x_ring1 - $x_ring0}]] % 2} { set x_ring1 [expr {$x_ring1 + 0.005}] }
    if {[iu [expr {$y_ring1 - $y_ring0}]] % 2} { set y_ring1 [expr {$y_ring1 + 0.005}] }

    # ------------------------------------------------------------------ rings
    # HV arrays take the project's ring primitive, whose loop runs on the ring
    # centre lines found above; 1.8 V arrays keep the kit's ring.
    set tap_type [expr {$type eq "n" ? "p" : "n"}]
    set bound [list $x_ring0 $y_ring0 $x_ring1 $y_ring1]
    set outer_ring {}
    if {$guard && $hv} {
        set half_ring [expr {[dict get $guard_ring::rules width] / 2.0}]
        set inner [list [expr {$x_ring0 + $half_ring}] [expr {$y_ring0 + $half_ring}] \
                        [expr {$x_ring1 - $half_ring}] [expr {$y_ring1 - $half_ring}]]
        set ring_params [guard_ring::for_well $device $well $inner $rail]
        dict set ring_params label 0
        dict set ring_params pitch $ring_pitch
        set ring_plan [guard_ring::draw $top $ring_params]
        set bound [dict get $ring_plan bound]
        if {[llength [dict get $ring_plan rings]] > 1} {
            set outer_ring [lindex [dict get $ring_plan rings] 1]
        }
    } elseif {$guard} {
        if {$type eq "p"} {
            set bound [list [expr {$x_ring0 - $outer_step}] [expr {$y_ring0 - $outer_step}] \
                            [expr {$x_ring1 + $outer_step}] [expr {$y_ring1 + $outer_step}]]
            ring p {*}$bound
        }
        ring $tap_type $x_ring0 $y_ring0 $x_ring1 $y_ring1
    } elseif {$type eq "p"} {
        rect nwell [expr {$x_left - 1.0}] [expr {$y_ring0 + 0.2}] \
                   [expr {$x_right + 1.0}] [expr {$y_ring1 - 0.2}]
    }

    # ------------------------------------------------------------------ rows
    set in_low  {}
    set in_high {}
    set out_low {}
    set out_high {}
    set rail_low {}
    set rail_high {}
    for {set r 0} {$r < $nrows} {incr r} {
        lassign [lindex $plans $r] runs contacts width
        set yc [lindex $centres $r]
        set s  [expr {$r % 2 == 0 ? 1 : -1}]
        set ox [expr {round(($widest - $width) / 0.02) * 0.01}]
        set active_side [expr {$s > 0 ? "below" : "above"}]
        set dummy_side  [expr {$s > 0 ? "above" : "below"}]

        # device instances
        set index 0
        set fingers {}
        foreach run $runs {
            set labels [dict get $run fingers]
            set start $index
            set k 0
            while {$k < [llength $labels]} {
                set dummy [expr {[lindex $labels $k] eq "x"}]
                set n 0
                while {$k + $n < [llength $labels] &&
                       ([lindex $labels [expr {$k + $n}]] eq "x") == $dummy} {
                    incr n
                }
                set x0 [lindex $contacts [expr {$start + $k}] 0]
                set x1 [lindex $contacts [expr {$start + $k + $n}] 0]
                set xc [expr {$ox + ($x0 + $x1) / 2.0}]
                set side [expr {$dummy ? $dummy_side : $active_side}]
                set name [device_cell $top $device $w $l $n $side]
                if {$side eq "below"} {
                    place $name $xc [expr {$yc - $shift}]
                } else {
                    place $name $xc [expr {$yc + $shift}]
                }
                for {set j 0} {$j < $n} {incr j} {
                    lappend fingers [list [lindex $labels [expr {$k + $j}]] \
                        [expr {$ox + ([lindex $contacts [expr {$start + $k + $j}] 0] + \
                                      [lindex $contacts [expr {$start + $k + $j + 1}] 0]) / 2.0}]]
                }
                incr k $n
            }
            incr index [llength [dict get $run nets]]
        }

        set xs {}
        set nets {}
        foreach contact $contacts {
            lappend xs [expr {$ox + [lindex $contact 0]}]
            lappend nets [lindex $contact 1]
        }
        set xa [lindex $xs 0]
        set xb [lindex $xs end]

        # Body tap strip, contacted every strip_pitch and tied to metal1 only
        # under the source straps. A strip contacted at the least pitch gave
        # Magic's wire-resistance extraction about a thousand nodes a row.
        set yt [expr {$yc + $s * $y_tap}]
        rect $tap_diff [expr {$xa - 0.12}] [expr {$yt - 0.085 - $tapsv}] \
                       [expr {$xb + 0.12}] [expr {$yt + 0.085 + $tapsv}]
        rect li [expr {$xa - 0.12}] [expr {$yt - 0.085}] [expr {$xb + 0.12}] [expr {$yt + 0.085}]
        # contacts on one grid for every row, since two rows share a strip
        set first [expr {int(ceil(($xa + 0.085) / $strip_pitch - 1e-9))}]
        set last  [expr {int(floor(($xb - 0.085) / $strip_pitch + 1e-9))}]
        for {set k $first} {$k <= $last} {incr k} {
            set x [to_grid [expr {$k * $strip_pitch}]]
            rect $tap_contact [expr {$x - 0.085}] [expr {$yt - 0.085}] [expr {$x + 0.085}] [expr {$yt + 0.085}]
        }

        # gate strip and its tap to the IN trunk
        orect $yc $s li [expr {$x_in - 0.3}] $y_strip0 $xb $y_strip1
        orect $yc $s li [expr {$x_in - 0.3}] $y_strip0 [expr {$x_in + 0.3}] 0.3
        mcon [expr {$x_in - 0.085}] [expr {$yc - 0.1}] [expr {$x_in + 0.085}] [expr {$yc + 0.1}] vert
        rect m1 [expr {$x_in - 0.2}] [expr {$yc - 0.2}] [expr {$x_in + 0.2}] [expr {$yc + 0.2}]
        via via1 [expr {$x_in - 0.13}] [expr {$yc - 0.13}] [expr {$x_in + 0.13}] [expr {$yc + 0.13}]
        rect m2 [expr {$x_in - 0.25}] [expr {$yc - 0.25}] [expr {$x_in + 0.25}] [expr {$yc + 0.25}]
        via via2 [expr {$x_in - 0.15}] [expr {$yc - 0.15}] [expr {$x_in + 0.15}] [expr {$yc + 0.15}]
        lappend in_low [expr {$yc - 0.5}]
        lappend in_high [expr {$yc + 0.5}]

        # dummy gates tied to the source at each row end
        set lead [lindex $fingers 0]
        if {[lindex $lead 0] eq "x"} {
            set j 0
            while {[lindex $fingers $j 0] eq "x"} { incr j }
            set inner [lindex $fingers [expr {$j - 1}] 1]
            orect $yc $s li [expr {$xa - 0.085}] [expr {$y_top - 0.085}] \
                            [expr {$inner + $pad}] [expr {$y_top + 0.085}]
            orect $yc $s li [expr {$xa - 0.085}] [expr {$hw - 0.1}] \
                            [expr {$xa + 0.085}] [expr {$y_top + 0.085}]
        }
        set tail [lindex $fingers end]
        if {[lindex $tail 0] eq "x"} {
            set j [expr {[llength $fingers] - 1}]
            while {[lindex $fingers $j 0] eq "x"} { incr j -1 }
            set inner [lindex $fingers [expr {$j + 1}] 1]
            orect $yc $s li [expr {$inner - $pad}] [expr {$y_top - 0.085}] \
                            [expr {$xb + 0.085}] [expr {$y_top + 0.085}]
            orect $yc $s li [expr {$xb - 0.085}] [expr {$hw - 0.1}] \
                            [expr {$xb + 0.085}] [expr {$y_top + 0.085}]
        }

        # source and drain straps, sources down onto the tap strip's metal1
        set y_span [dict create \
            S  [list [expr {$y_tap - 0.115}] -0.07] \
            DO [list 0.07 $y_out]]
        set count [llength $xs]
        for {set i 0} {$i < $count} {incr i} {
            set x [lindex $xs $i]
            set net [lindex $nets $i]
            if {$net eq "DI"} {
                orect $yc $s m1 [expr {$x - 0.18}] [expr {$y_pad - 0.17}] \
                                [expr {$x + 0.18}] [expr {-$hw + 0.1}]
                continue
            }
            lassign [dict get $y_span $net] y0 y1
            orect $yc $s m1 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
            if {$net eq "S"} {
                orect $yc $s mcon [expr {$x - 0.085}] [expr {$y_tap - 0.085}] \
                                  [expr {$x + 0.085}] [expr {$y_tap + 0.085}]
            }
            # A join of two straps that would be over 3 um both ways is wide
            # metal1, which keeps 0.28 from other nets (met1.3b); it then
            # stops 2.9 um from its far end, where the vias sit.
            if {$i + 1 < $count && [lindex $nets [expr {$i + 1}]] eq $net} {
                set x1 [lindex $xs [expr {$i + 1}]]
                set b0 $y0
                set b1 $y1
                if {$x1 - $x + 2 * $half > 2.9 && $y1 - $y0 > 2.9} {
                    if {$net eq "S"} {
                        set b1 [expr {$y0 + 2.9}]
                    } else {
                        set b0 [expr {$y1 - 2.9}]
                    }
                }
                orect $yc $s m1 $x $b0 $x1 $b1
            }
        }

        # via spans, merged over neighbours on the same net
        set spans [dict create S {} DO {}]
        for {set i 0} {$i < $count} {incr i} {
            set net [lindex $nets $i]
            if {$net eq "DI"} continue
            set x [lindex $xs $i]
            set lo [expr {$x - $half + 0.05}]
            set hi [expr {$x + $half - 0.05}]
            set list [dict get $spans $net]
            if {$i > 0 && [lindex $nets [expr {$i - 1}]] eq $net} {
                lset list end 1 $hi
            } else {
                lappend list [list $lo $hi]
            }
            dict set spans $net $list
        }

        # rail bus
        orect $yc $s m2 $x_bus0 $y_bus $x_bus1 $y_rail
        foreach span [dict get $spans S] {
            ovia $yc $s via1 [lindex $span 0] [expr {$y_bus + 0.05}] [lindex $span 1] [expr {$y_svia - 0.05}]
        }
        ovia $yc $s via2 [expr {$x_rail - $w_rail / 2.0 + 0.05}] [expr {$y_bus + 0.05}] \
                         [expr {$x_rail + $w_rail / 2.0 - 0.05}] [expr {$y_rail - 0.05}]
        if {$guard} {
            foreach xr [list $x_ring0 $x_ring1] {
                ovia $yc $s via1 [expr {$xr - 0.13}] [expr {$y_bus + 0.05}] \
                                 [expr {$xr + 0.13}] [expr {$y_rail - 0.05}]
            }
        }
        lappend rail_low  [expr {min($yc + $s * $y_bus, $yc + $s * $y_rail)}]
        lappend rail_high [expr {max($yc + $s * $y_bus, $yc + $s * $y_rail)}]

        # OUT bus, its vias up to the bus edge, so that the via areas of two
        # rows that share the bus merge into one array
        set drains [dict get $spans DO]
        if {[llength $drains] > 0} {
            orect $yc $s m2 [expr {[lindex $drains 0 0] - 0.05}] 0.5 [expr {$x_out + $w_out / 2.0}] $y_out
            foreach span $drains {
                ovia $yc $s via1 [lindex $span 0] $y_dvia [lindex $span 1] $y_out
            }
            ovia $yc $s via2 [expr {$x_out - $w_out / 2.0 + 0.05}] 0.55 \
                             [expr {$x_out + $w_out / 2.0 - 0.05}] $y_out
            lappend out_low  [expr {min($yc + $s * 0.5, $yc + $s * $y_out)}]
            lappend out_high [expr {max($yc + $s * 0.5, $yc + $s * $y_out)}]
        }

        # Gate taps. The li gate strip of a long row is some kilohms end to
        # end, which slowed the extracted mirror by 7 % at 30 MHz, so every
        # drain column also ties the strip up to an m3 gate strap that runs
        # to the IN trunk. Diode drains join the same strap.
        set taps {}
        for {set i 0} {$i < $count} {incr i} {
            if {[lindex $nets $i] in {DI DO}} { lappend taps [lindex $xs $i] [lindex $nets $i] }
        }
        if {[llength $taps] > 0} {
            # diode stacks sit on their drain pads, output-column stacks on the
            # middle of the gate strip, clear of the wide source metal
            set level [dict create DI [expr {$yc + $s * $y_pad}] DO [expr {$yc + $s * $y_gtap}]]
            foreach {x net} $taps {
                set yp [dict get $level $net]
                hole m2 [expr {$x - 0.34}] [expr {$yp - 0.34}] [expr {$x + 0.34}] [expr {$yp + 0.34}]
            }
            foreach {x net} $taps {
                set yp [dict get $level $net]
                if {$net eq "DO"} {
                    rect m1 [expr {$x - 0.18}] [expr {$yp - 0.17}] [expr {$x + 0.18}] [expr {$yp + 0.17}]
                }
                mcon [expr {$x - 0.085}] [expr {$yp - 0.085}] [expr {$x + 0.085}] [expr {$yp + 0.085}] vert
                via via1 [expr {$x - 0.13}] [expr {$yp - 0.13}] [expr {$x + 0.13}] [expr {$yp + 0.13}]
                rect m2 [expr {$x - 0.2}] [expr {$yp - 0.2}] [expr {$x + 0.2}] [expr {$yp + 0.2}]
                via via2 [expr {$x - 0.14}] [expr {$yp - 0.14}] [expr {$x + 0.14}] [expr {$yp + 0.14}]
            }
            set y0 [expr {min([dict get $level DI], [dict get $level DO]) - 0.3}]
            set y1 [expr {max([dict get $level DI], [dict get $level DO]) + 0.3}]
            rect m3 [expr {$x_in - $w_in / 2.0}] $y0 [expr {[lindex $taps end-1] + 0.3}] $y1
            lappend in_low $y0
            lappend in_high $y1
        }
    }

    # ------------------------------------------------------------------ trunks
    set trunks [dict create]
    dict set trunks IN  [list [expr {$x_in - $w_in / 2.0}] [tcl::mathfunc::min {*}$in_low] \
                              [expr {$x_in + $w_in / 2.0}] [tcl::mathfunc::max {*}$in_high]]
    dict set trunks OUT [list [expr {$x_out - $w_out / 2.0}] [tcl::mathfunc::min {*}$out_low] \
                              [expr {$x_out + $w_out / 2.0}] [tcl::mathfunc::max {*}$out_high]]
    dict set trunks $rail [list [expr {$x_rail - $w_rail / 2.0}] [tcl::mathfunc::min {*}$rail_low] \
                                [expr {$x_rail + $w_rail / 2.0}] [tcl::mathfunc::max {*}$rail_high]]
    dict for {net box} $trunks {
        rect m3 {*}$box
    }

    # ------------------------------------------------------------------ thick oxide
    # Magic grows the marker around thick-oxide diffusion only, so its edge
    # would cross the gate contacts; one hint rectangle covers the whole cell,
    # 0.18 um past its outermost tap (hvdifftap.22).
    if {$hv} {
        lassign $bound b0 b1 b2 b3
        set margin [expr {$guard ? 0.18 : 0.8}]
        property MASKHINTS_HVI [join [list [iu [expr {$b0 - $margin}]] [iu [expr {$b1 - $margin}]] \
                                          [iu [expr {$b2 + $margin}]] [iu [expr {$b3 + $margin}]]]]
    }

    # ------------------------------------------------------------------ ports
    if {$guard && $type eq "p"} {
        if {$outer_ring ne {}} {
            lassign [dict get $outer_ring loop] l0 l1 l2 l3
        } else {
            lassign $bound l0 l1 l2 l3
        }
        set xc [to_grid [expr {($l0 + $l2) / 2.0}]]
        dict set trunks VSS [list [expr {$xc - 1.0}] [expr {$l1 - 0.1}] [expr {$xc + 1.0}] [expr {$l1 + 0.1}]]
    }
    set index 1
    foreach port $ports {
        set box [dict get $trunks $port]
        at {*}$box
        if {$port eq "VSS" && $type eq "p"} {
            label $port c metal1
        } else {
            label $port c metal3
        }
        port make $index
        incr index
    }

    catch {property FIXED_BBOX {}}
    box values 0 0 0 0
}

# ------------------------------------------------------------------ oriented boxes
# Boxes given as offsets from a row centre yc, mirrored for rows of sign -1.
proc mosarray::oriented {yc s y0 y1} {
    set a [expr {$yc + $s * $y0}]
    set b [expr {$yc + $s * $y1}]
    return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]
}

proc mosarray::orect {yc s layer x0 y0 x1 y1} {
    lassign [oriented $yc $s $y0 $y1] y0 y1
    rect $layer $x0 $y0 $x1 $y1
}

proc mosarray::ovia {yc s kind x0 y0 x1 y1} {
    lassign [oriented $yc $s $y0 $y1] y0 y1
    via $kind $x0 $y0 $x1 $y1
}
