# ==============================================================================
# mosarray.tcl  Magic drawing of finger rows, rings and wiring
# ==============================================================================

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

    # guard ring layers by tap polarity and oxide
    variable rings {
        p0  {plus_diff_type psd    plus_contact_type psc    sub_type psub}
        n0  {plus_diff_type nsd    plus_contact_type nsc    sub_type nwell}
        p1  {plus_diff_type mvpsd  plus_contact_type mvpsc  sub_type psub}
        n1  {plus_diff_type mvnsd  plus_contact_type mvnsc  sub_type nwell  guard_sub_surround 0.33}
    }

    # ------------------------------------------------------------------ metal sizes
    # Trunk widths and the least OUT bus height, low and high voltage.
    variable metal {
        0  {in 1.0  out 1.0  rail 1.0  bus 1.0}
        1  {in 1.0  out 4.0  rail 4.0  bus 2.5}
    }

    variable clear      1.5
    variable row_space  1.0
    variable ring_space 1.0
    variable outer_step 1.5
    variable made       {}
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
# One subcell per finger count and gate side, drawn by the kit generator at
# its origin. Active fingers carry their gate contact below the diffusion,
# dummies above it.
proc mosarray::device_cell {top device w l nf role} {
    variable kit
    variable made
    set name "${top}_[expr {$role eq "active" ? "a" : "x"}]$nf"
    if {[dict exists $made $name]} {
        return $name
    }

    set info [dict get $kit $device]
    set gen  [dict get $info gen]
    set params [dict merge [sky130::${gen}_defaults] [dict create \
        w $w  l $l  nf $nf  m 1  guard 0 \
        topc [expr {$role eq "active" ? 0 : 1}] \
        botc [expr {$role eq "active" ? 1 : 0}] \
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
proc mosarray::ring {polarity hv x0 y0 x1 y1} {
    variable rings
    set params [dict merge $sky130::ruleset [dict get $rings $polarity$hv] {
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
# spec keys: device w l rows dummies guard rail ports
proc mosarray::draw {top spec} {
    variable kit
    variable metal
    variable clear
    variable row_space
    variable ring_space
    variable outer_step
    variable made
    set made {}

    dict with spec {}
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
    set bus_min  [dict get $sizes bus]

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
    # offsets from the diffusion centre of a row
    set hw       [expr {$w / 2.0}]
    set y_pad    [expr {-($hw + $gtp)}]
    set y_top    [expr {$hw + $gtp}]
    set y_tap    [expr {$y_pad - 0.165 - $dgs - $tapsv - 0.085}]
    set y_strip0 [expr {$y_tap + 0.255}]
    set y_strip1 [expr {$y_pad + 0.085}]
    set y_bot    [expr {$y_tap - 1.0}]
    set y_out    [expr {max($y_top + 0.465, $hw + $bus_min)}]
    set y_dvia   [expr {max($hw, 0.55)}]
    set pitch_y  [expr {$y_out - $y_bot + $row_space}]

    # The rail bus stays under 3 um tall, so the 0.14 um spacing of narrow
    # metal2 holds around the diode via holes cut into it.
    set y_rail   [expr {min(-0.6, $y_bot + 2.9)}]
    if {$y_rail - ($y_pad + 0.34) < 0.3} {
        set y_rail [expr {$y_pad - 0.34}]
    }
    set y_svia   [expr {min(-$hw, $y_rail - 0.05)}]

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

    set nrows   [llength $plans]
    set y_first [expr {-$y_bot}]
    set y_last  [expr {$y_first + ($nrows - 1) * $pitch_y}]
    set y_ring0 [expr {-$ring_space}]
    set y_ring1 [expr {$y_last + $y_out + $ring_space}]

    # ring sides must straddle the 5 nm grid evenly
    if {[iu [expr {$x_ring1 - $x_ring0}]] % 2} { set x_ring1 [expr {$x_ring1 + 0.005}] }
    if {[iu [expr {$y_ring1 - $y_ring0}]] % 2} { set y_ring1 [expr {$y_ring1 + 0.005}] }

    # ------------------------------------------------------------------ rings
    # The outer substrate ring goes first: its substrate fill would otherwise
    # erase the n-well painted inside it.
    set tap_type [expr {$type eq "n" ? "p" : "n"}]
    set bound [list $x_ring0 $y_ring0 $x_ring1 $y_ring1]
    if {$guard && $type eq "p"} {
        set bound [list [expr {$x_ring0 - $outer_step}] [expr {$y_ring0 - $outer_step}] \
                        [expr {$x_ring1 + $outer_step}] [expr {$y_ring1 + $outer_step}]]
        ring p $hv {*}$bound
    }
    if {$guard} {
        ring $tap_type $hv $x_ring0 $y_ring0 $x_ring1 $y_ring1
    } elseif {$type eq "p"} {
        rect nwell [expr {$x_left - 1.0}] [expr {$y_first + $y_tap - 0.6}] \
                   [expr {$x_right + 1.0}] [expr {$y_last + $y_top + 0.6}]
    }

    # ------------------------------------------------------------------ rows
    set in_low  {}
    set out_low {}
    set out_high {}
    for {set r 0} {$r < $nrows} {incr r} {
        lassign [lindex $plans $r] runs contacts width
        set yc [expr {$y_first + $r * $pitch_y}]
        set ox [expr {round(($widest - $width) / 0.02) * 0.01}]

        # device instances
        set index 0
        set fingers {}
        foreach run $runs {
            set labels [dict get $run fingers]
            set start $index
            set k 0
            while {$k < [llength $labels]} {
                set role [expr {[lindex $labels $k] eq "x" ? "dummy" : "active"}]
                set n 0
                while {$k + $n < [llength $labels] &&
                       ([lindex $labels [expr {$k + $n}]] eq "x") == ($role eq "dummy")} {
                    incr n
                }
                set x0 [lindex $contacts [expr {$start + $k}] 0]
                set x1 [lindex $contacts [expr {$start + $k + $n}] 0]
                set xc [expr {$ox + ($x0 + $x1) / 2.0}]
                set name [device_cell $top $device $w $l $n $role]
                if {$role eq "active"} {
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

        # body tap strip under the row
        box values [iu [expr {($xa + $xb) / 2.0}]] [iu [expr {$yc + $y_tap}]] \
                   [iu [expr {($xa + $xb) / 2.0}]] [iu [expr {$yc + $y_tap}]]
        sky130::draw_contact [expr {$xb - $xa}] 0 [expr {$hv ? 0.06 : 0.12}] 0.08 0.17 \
            $tap_diff $tap_contact li horz
        rect $tap_diff [expr {$xa - 0.12}] [expr {$yc + $y_tap - 0.085 - $tapsv}] \
                       [expr {$xb + 0.12}] [expr {$yc + $y_tap + 0.085 + $tapsv}]
        mcon $xa [expr {$yc + $y_tap - 0.085}] $xb [expr {$yc + $y_tap + 0.085}] horz

        # gate strip and its tap to the IN trunk
        rect li [expr {$x_in - 0.3}] [expr {$yc + $y_strip0}] $xb [expr {$yc + $y_strip1}]
        rect li [expr {$x_in - 0.3}] [expr {$yc + $y_strip0}] [expr {$x_in + 0.3}] [expr {$yc + 0.3}]
        mcon [expr {$x_in - 0.085}] [expr {$yc - 0.1}] [expr {$x_in + 0.085}] [expr {$yc + 0.1}] vert
        rect m1 [expr {$x_in - 0.2}] [expr {$yc - 0.2}] [expr {$x_in + 0.2}] [expr {$yc + 0.2}]
        via via1 [expr {$x_in - 0.13}] [expr {$yc - 0.13}] [expr {$x_in + 0.13}] [expr {$yc + 0.13}]
        rect m2 [expr {$x_in - 0.25}] [expr {$yc - 0.25}] [expr {$x_in + 0.25}] [expr {$yc + 0.25}]
        via via2 [expr {$x_in - 0.15}] [expr {$yc - 0.15}] [expr {$x_in + 0.15}] [expr {$yc + 0.15}]
        lappend in_low [expr {$yc - 0.5}]

        # dummy gates tied to the source at each row end
        set lead [lindex $fingers 0]
        if {[lindex $lead 0] eq "x"} {
            set j 0
            while {[lindex $fingers $j 0] eq "x"} { incr j }
            set inner [lindex $fingers [expr {$j - 1}] 1]
            rect li [expr {$xa - 0.085}] [expr {$yc + $y_top - 0.085}] \
                    [expr {$inner + $pad}] [expr {$yc + $y_top + 0.085}]
            rect li [expr {$xa - 0.085}] [expr {$yc + $hw - 0.1}] \
                    [expr {$xa + 0.085}] [expr {$yc + $y_top + 0.085}]
        }
        set tail [lindex $fingers end]
        if {[lindex $tail 0] eq "x"} {
            set j [expr {[llength $fingers] - 1}]
            while {[lindex $fingers $j 0] eq "x"} { incr j -1 }
            set inner [lindex $fingers [expr {$j + 1}] 1]
            rect li [expr {$inner - $pad}] [expr {$yc + $y_top - 0.085}] \
                    [expr {$xb + 0.085}] [expr {$yc + $y_top + 0.085}]
            rect li [expr {$xb - 0.085}] [expr {$yc + $hw - 0.1}] \
                    [expr {$xb + 0.085}] [expr {$yc + $y_top + 0.085}]
        }

        # source and drain straps
        set y_span [dict create \
            S  [list [expr {$yc + $y_bot + 0.05}] [expr {$yc - 0.07}]] \
            DO [list [expr {$yc + 0.07}] [expr {$yc + $y_out}]]]
        set count [llength $xs]
        for {set i 0} {$i < $count} {incr i} {
            set x [lindex $xs $i]
            set net [lindex $nets $i]
            if {$net eq "DI"} {
                rect m1 [expr {$x - 0.18}] [expr {$yc + $y_pad - 0.17}] \
                        [expr {$x + 0.18}] [expr {$yc - $hw + 0.1}]
                continue
            }
            lassign [dict get $y_span $net] y0 y1
            rect m1 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
            if {$i + 1 < $count && [lindex $nets [expr {$i + 1}]] eq $net} {
                rect m1 $x $y0 [lindex $xs [expr {$i + 1}]] $y1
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
        set rail0 [expr {$yc + $y_bot}]
        set rail1 [expr {$yc + $y_rail}]
        rect m2 $x_bus0 $rail0 $x_bus1 $rail1
        foreach span [dict get $spans S] {
            via via1 [lindex $span 0] [expr {$rail0 + 0.05}] [lindex $span 1] [expr {$yc + $y_svia - 0.05}]
        }
        via via2 [expr {$x_rail - $w_rail / 2.0 + 0.05}] [expr {$rail0 + 0.05}] \
                 [expr {$x_rail + $w_rail / 2.0 - 0.05}] [expr {$rail1 - 0.05}]
        if {$guard} {
            foreach xr [list $x_ring0 $x_ring1] {
                via via1 [expr {$xr - 0.13}] [expr {$rail0 + 0.05}] [expr {$xr + 0.13}] [expr {$rail1 - 0.05}]
            }
        }
        if {$r == 0} { set rail_low $rail0 }
        set rail_high $rail1

        # OUT bus
        set drains [dict get $spans DO]
        if {[llength $drains] > 0} {
            set out0 [expr {$yc + 0.5}]
            set out1 [expr {$yc + $y_out}]
            rect m2 [expr {[lindex $drains 0 0] - 0.05}] $out0 [expr {$x_out + $w_out / 2.0}] $out1
            foreach span $drains {
                via via1 [lindex $span 0] [expr {$yc + $y_dvia}] [lindex $span 1] [expr {$out1 - 0.05}]
            }
            via via2 [expr {$x_out - $w_out / 2.0 + 0.05}] [expr {$out0 + 0.05}] \
                     [expr {$x_out + $w_out / 2.0 - 0.05}] [expr {$out1 - 0.05}]
            lappend out_low $out0
            lappend out_high $out1
        }

        # diode drains to the IN strap
        set diode {}
        for {set i 0} {$i < $count} {incr i} {
            if {[lindex $nets $i] eq "DI"} { lappend diode [lindex $xs $i] }
        }
        if {[llength $diode] > 0} {
            set yp [expr {$yc + $y_pad}]
            foreach x $diode {
                hole m2 [expr {$x - 0.34}] [expr {$yp - 0.34}] [expr {$x + 0.34}] [expr {$yp + 0.34}]
            }
            foreach x $diode {
                mcon [expr {$x - 0.085}] [expr {$yp - 0.085}] [expr {$x + 0.085}] [expr {$yp + 0.085}] vert
                via via1 [expr {$x - 0.13}] [expr {$yp - 0.13}] [expr {$x + 0.13}] [expr {$yp + 0.13}]
                rect m2 [expr {$x - 0.2}] [expr {$yp - 0.2}] [expr {$x + 0.2}] [expr {$yp + 0.2}]
                via via2 [expr {$x - 0.14}] [expr {$yp - 0.14}] [expr {$x + 0.14}] [expr {$yp + 0.14}]
            }
            rect m3 [expr {$x_in - $w_in / 2.0}] [expr {$yp - 0.3}] \
                    [expr {[lindex $diode end] + 0.3}] [expr {$yp + 0.3}]
            lappend in_low [expr {$yp - 0.3}]
        }
    }

    # ------------------------------------------------------------------ trunks
    set in0 [tcl::mathfunc::min {*}$in_low]
    set in1 [expr {$y_last + 0.5}]
    set trunks [dict create]
    dict set trunks IN  [list [expr {$x_in - $w_in / 2.0}] $in0 [expr {$x_in + $w_in / 2.0}] $in1]
    dict set trunks OUT [list [expr {$x_out - $w_out / 2.0}] [tcl::mathfunc::min {*}$out_low] \
                              [expr {$x_out + $w_out / 2.0}] [tcl::mathfunc::max {*}$out_high]]
    dict set trunks $rail [list [expr {$x_rail - $w_rail / 2.0}] $rail_low \
                                [expr {$x_rail + $w_rail / 2.0}] $rail_high]
    dict for {net box} $trunks {
        rect m3 {*}$box
    }

    # ------------------------------------------------------------------ thick oxide
    # Magic grows the marker around thick-oxide diffusion only, so its edge
    # would cross the gate contacts; one hint rectangle covers the whole cell.
    if {$hv} {
        lassign $bound b0 b1 b2 b3
        set margin 0.8
        property MASKHINTS_HVI [join [list [iu [expr {$b0 - $margin}]] [iu [expr {$b1 - $margin}]] \
                                          [iu [expr {$b2 + $margin}]] [iu [expr {$b3 + $margin}]]]]
    }

    # ------------------------------------------------------------------ ports
    if {$guard && $type eq "p"} {
        lassign $bound b0 b1 b2 b3
        set xc [expr {($b0 + $b2) / 2.0}]
        dict set trunks VSS [list [expr {$xc - 1.0}] [expr {$b1 - 0.1}] [expr {$xc + 1.0}] [expr {$b1 + 0.1}]]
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
