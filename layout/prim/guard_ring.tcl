# ==============================================================================
# guard_ring.tcl  Tap rings around 1.8 V, 5 V and 10 V devices
# ==============================================================================

namespace eval guard_ring {
    variable here [file dirname [file normalize [info script]]]
    variable keys {device well box width pitch outer net outer_net metal label}

    # ------------------------------------------------------------------ kit rules
    # SkyWater SKY130 PDK design rules, periphery rules. Values in um.
    #   width       ring tap width, a 0.17 licon (licon.1) with 0.06 of tap each
    #               side across the ring; along the ring the tap holds every
    #               contact by 0.12 or more, the tap's own enclosure rule (licon.7)
    #   pitch       least contact pitch, licon.1 plus licon.2
    #   gap         largest space between neighbouring ring contacts, a project
    #               rule that allows a pitch of up to three least pitches
    #               (1.02 um), well inside the 15 um latch-up distance of the
    #               kit's Magic deck (LU.2, LU.3)
    #   enclosure   nwell over the n tap ring (hvdifftap.19)
    #   ptap_well   p tap ring to the HV nwell (hvdifftap.20)
    #   ndiff_ptap  HV n+ diffusion to a p tap ring (hvdifftap.15b)
    #   pdiff_ntap  HV diffusion to a tap that it does not butt (difftap.3)
    variable rules {
        width       0.29
        pitch       0.34
        gap         0.85
        enclosure   0.33
        ptap_well   0.43
        ndiff_ptap  0.37
        pdiff_ntap  0.27
    }

    # The same keys for the 1.8 V devices, each value as the kit's Magic
    # tech file sky130A.tech (its DRC section) and the KLayout deck
    # sky130A.lydrc under $PDK_ROOT/sky130A/libs.tech state it.
    #   width       a 0.17 licon (licon.1) with 0.06 of tap each side and 0.12
    #               along the ring (licon.7), as the HV ring; a bare 0.15 tap
    #               (difftap.1) cannot hold a contact
    #   pitch       licon.1 plus licon.2, 0.17 each
    #   gap         the project rule above, well inside LU.2 and LU.3
    #   enclosure   nwell over the n tap ring, 0.18 (difftap.10)
    #   ptap_well   p tap to nwell, 0.13 (difftap.11)
    #   ndiff_ptap  n+ diffusion to a p tap that it does not butt, the
    #               difftap spacing 0.27 (difftap.3)
    #   pdiff_ntap  p+ diffusion to an n tap that it does not butt, 0.27
    #               (difftap.3)
    variable lv_rules {
        width       0.29
        pitch       0.34
        gap         0.85
        enclosure   0.18
        ptap_well   0.13
        ndiff_ptap  0.27
        pdiff_ntap  0.27
    }

    # Per well voltage. The 10 V well of a PMOS gets an outer p ring on VSS.
    variable wells {
        1.8  {outer 0  devices {nfet_01v8 pfet_01v8}}
        5    {outer 0  devices {nfet_g5v0d10v5 pfet_g5v0d10v5}}
        10   {outer 1  devices {nfet_g5v0d10v5 pfet_g5v0d10v5}}
    }

    # Least spacing between nwells of two voltage classes on different nets.
    #   10 V to any well             2.50  hv.nwell.1, a well biased at 7.2 V or more
    #   5 V to a 5 V or 1.8 V well   2.00  hvnwell.8
    #   1.8 V to 1.8 V               1.27  nwell.2a
    # No DRC deck on this machine checks hv.nwell.1 (README, guard rings), so
    # layout/check/ringcheck.tcl checks it.
    variable well_spacing {
        10,10    2.50
        10,5     2.50
        10,1.8   2.50
        5,5      2.00
        5,1.8    2.00
        1.8,1.8  1.27
    }

    # Magic layers by oxide and tap polarity
    variable layers {
        hv  {n {tap mvnsd  contact mvnsc}  p {tap mvpsd  contact mvpsc}}
        lv  {n {tap nsd    contact nsc}    p {tap psd    contact psc}}
    }

    # polarity and oxide of each device a ring may hold
    variable devices {
        nfet_g5v0d10v5  {type n  oxide hv}
        pfet_g5v0d10v5  {type p  oxide hv}
        nfet_01v8       {type n  oxide lv}
        pfet_01v8       {type p  oxide lv}
    }
}

# ------------------------------------------------------------------ parameters
proc guard_ring::defaults {} {
    return {device pfet_g5v0d10v5 well 10 box {0 0 10 10} width 0.29 pitch 0.68
            outer 1 net VHV outer_net VSS metal 1 label 1}
}

proc guard_ring::fail {message} {
    error "guard_ring: $message"
}

proc guard_ring::check {params} {
    variable keys
    variable wells
    variable devices
    if {[catch {dict size $params}]} {
        fail "parameters are not a key-value list"
    }
    foreach key $keys {
        if {![dict exists $params $key]} {
            fail "missing parameter '$key'"
        }
    }
    foreach key [dict keys $params] {
        if {$key ni $keys} {
            fail "unknown parameter '$key'"
        }
    }

    # A known well names the devices it takes; a known device names its wells.
    set device [dict get $params device]
    set well [dict get $params well]
    if {[dict exists $wells $well]} {
        set allowed [dict get $wells $well devices]
        if {$device ni $allowed} {
            fail "device '$device' is not [join $allowed { or }]"
        }
    } elseif {[dict exists $devices $device]} {
        set known {}
        dict for {name well_info} $wells {
            if {$device in [dict get $well_info devices]} {
                lappend known $name
            }
        }
        fail "well '$well' is not [join $known { or }]"
    } else {
        fail "device '$device' is not one of [join [dict keys $devices] {, }]"
    }

    set box [dict get $params box]
    if {[llength $box] != 4} {
        fail "box '$box' is not four numbers"
    }
    foreach value $box {
        if {![string is double -strict $value]} {
            fail "box '$box' is not four numbers"
        }
        on_grid box $value
    }
    lassign $box x0 y0 x1 y1
    if {$x1 - $x0 < 0.6 || $y1 - $y0 < 0.6} {
        fail "box '$box' is smaller than 0.6 um on a side"
    }

    foreach key {width pitch} {
        set value [dict get $params $key]
        if {![string is double -strict $value] || $value <= 0} {
            fail "$key '$value' is not a positive number"
        }
        on_grid $key $value
    }
    set least [dict get [rules_of $device] pitch]
    if {[dict get $params pitch] < $least - 1e-9} {
        fail "pitch [dict get $params pitch] is below the least contact pitch $least"
    }
    if {[dict get $params width] < 0.17} {
        fail "width [dict get $params width] cannot hold a 0.17 um contact"
    }

    foreach key {outer metal label} {
        if {[dict get $params $key] ni {0 1}} {
            fail "$key '[dict get $params $key]' is not 0 or 1"
        }
    }
    if {[dict get $params outer] && [dict get $devices $device type] ne "p"} {
        fail "an outer ring is drawn only around a PMOS well"
    }
    foreach key {net outer_net} {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $params $key]]} {
            fail "$key '[dict get $params $key]' is not a net name"
        }
    }
    return $params
}

proc guard_ring::on_grid {key value} {
    set steps [expr {$value / 0.005}]
    if {abs($steps - round($steps)) > 1e-6} {
        fail "$key $value is not on the 5 nm grid"
    }
}

# Parameters for a well voltage: the kit's width and the outer ring where the
# well asks for one.
proc guard_ring::for_well {device well box net} {
    variable wells
    set outer [expr {$device eq "pfet_g5v0d10v5" ? [dict get $wells $well outer] : 0}]
    return [dict merge [defaults] [dict create device $device well $well box $box \
        width [dict get [rules_of $device] width] outer $outer net $net]]
}

# Spacing between wells of two voltage classes, in either order
proc guard_ring::well_space {a b} {
    variable well_spacing
    foreach key [list $a,$b $b,$a] {
        if {[dict exists $well_spacing $key]} {
            return [dict get $well_spacing $key]
        }
    }
    fail "no well spacing between '$a' and '$b'"
}

# Half of the largest spacing that a well of this class can face, so that
# any two wells kept apart by their keep-outs meet their rule.
proc guard_ring::keepout_space {well} {
    variable wells
    set largest 0.0
    foreach other [dict keys $wells] {
        set largest [expr {max($largest, [well_space $well $other])}]
    }
    return [expr {$largest / 2.0}]
}

# Rules of a device's oxide
proc guard_ring::rules_of {device} {
    variable devices
    if {[dict get $devices $device oxide] eq "hv"} {
        return $guard_ring::rules
    }
    return $guard_ring::lv_rules
}

# ------------------------------------------------------------------ geometry
proc guard_ring::grow {box d} {
    lassign $box x0 y0 x1 y1
    return [lmap x [list [expr {$x0 - $d}] [expr {$y0 - $d}] [expr {$x1 + $d}] [expr {$y1 + $d}]] {
        to_grid $x
    }]
}

proc guard_ring::to_grid {x} {
    return [expr {round($x * 200.0) / 200.0}]
}

# Contact centres along a loop, side by side. A side's first contact sits
# 0.06 past its corner, so that the tap holds it by 0.12 in that direction
# (licon.7), and its last one 0.34 short of the next corner, clear of the
# next side's first. Between them the contacts are spread evenly on the
# 5 nm grid, never more than one pitch apart, so a side whose span is a
# whole number of pitches gets exactly that pitch.
proc guard_ring::contacts {loop pitch} {
    lassign $loop x0 y0 x1 y1
    set corners [list [list $x0 $y0] [list $x1 $y0] [list $x1 $y1] [list $x0 $y1]]
    set least [dict get $guard_ring::rules pitch]
    set centres {}
    for {set i 0} {$i < 4} {incr i} {
        lassign [lindex $corners $i] ax ay
        lassign [lindex $corners [expr {($i + 1) % 4}]] bx by
        set length [expr {abs($bx - $ax) + abs($by - $ay)}]
        set dx [expr {$bx > $ax ? 1 : ($bx < $ax ? -1 : 0)}]
        set dy [expr {$by > $ay ? 1 : ($by < $ay ? -1 : 0)}]
        set span [expr {round(($length - 0.40) * 200)}]
        set step [expr {round($pitch * 200)}]
        set count [expr {($span + $step - 1) / $step}]
        while {$count > 1 && $span / $count < round($least * 200)} {
            incr count -1
        }
        for {set k 0} {$k <= $count} {incr k} {
            set t [expr {0.06 + ($count ? ($k * $span / $count) : 0) / 200.0}]
            lappend centres [list [to_grid [expr {$ax + $dx * $t}]] \
                                  [to_grid [expr {$ay + $dy * $t}]]]
        }
    }
    return $centres
}

# Inner edge of a ring around a box of diffusion, at the kit's spacing from
# diffusion to the ring's tap, on the 5 nm grid.
proc guard_ring::around {device diffusion} {
    variable devices
    set rules [rules_of $device]
    set space [dict get $rules [expr {[dict get $devices $device type] eq "n" ? "ndiff_ptap" : "pdiff_ntap"}]]
    lassign $diffusion x0 y0 x1 y1
    return [list [expr {floor(($x0 - $space) * 200 + 1e-6) / 200.0}] \
                 [expr {floor(($y0 - $space) * 200 + 1e-6) / 200.0}] \
                 [expr {ceil(($x1 + $space) * 200 - 1e-6) / 200.0}] \
                 [expr {ceil(($y1 + $space) * 200 - 1e-6) / 200.0}]]
}

# Inner edge, tap loop and outer edge of each ring, the nwell, the bound of
# what is drawn, and the keep-out, in um. Wells of other nets stay outside
# the keep-out, half of the largest spacing that the well can face past the
# nwell, so that cells of any voltage class may abut on their keep-outs.
proc guard_ring::plan {params} {
    variable devices
    variable layers
    check $params
    set device [dict get $params device]
    set rules  [rules_of $device]
    set oxide  [dict get $devices $device oxide]
    set width  [dict get $params width]
    set half   [expr {floor($width / 0.01 + 1e-6) * 0.005}]
    set inner  [dict get $params box]
    set type   [expr {[dict get $devices $device type] eq "p" ? "n" : "p"}]

    set rings [list [dict merge [dict get $layers $oxide $type] [dict create \
        type $type net [dict get $params net] \
        inner $inner outer [grow $inner $width] \
        loop [grow $inner [to_grid $half]]]]]
    set nwell {}
    set bound [grow $inner $width]
    if {$type eq "n"} {
        set nwell [grow $bound [dict get $rules enclosure]]
        set bound $nwell
    }
    if {[dict get $params outer]} {
        set start [grow $nwell [dict get $rules ptap_well]]
        lappend rings [dict merge [dict get $layers $oxide p] [dict create \
            type p net [dict get $params outer_net] \
            inner $start outer [grow $start $width] \
            loop [grow $start [to_grid $half]]]]
        set bound [grow $start $width]
    }
    set keepout $bound
    if {$nwell ne {}} {
        set keepout [grow $nwell [keepout_space [dict get $params well]]]
        lassign $keepout k0 k1 k2 k3
        lassign $bound b0 b1 b2 b3
        set keepout [list [expr {min($k0, $b0)}] [expr {min($k1, $b1)}] \
                          [expr {max($k2, $b2)}] [expr {max($k3, $b3)}]]
    }
    return [dict create rings $rings nwell $nwell bound $bound keepout $keepout]
}

# ------------------------------------------------------------------ drawing
proc guard_ring::iu {x} {
    return [expr {int(round($x * 200.0))}]
}

proc guard_ring::rect {layer x0 y0 x1 y1} {
    box values [iu $x0] [iu $y0] [iu $x1] [iu $y1]
    paint $layer
}

proc guard_ring::draw_ring {ring pitch metal label} {
    set tap [dict get $ring tap]
    set contact [dict get $ring contact]
    lassign [dict get $ring inner] ix0 iy0 ix1 iy1
    lassign [dict get $ring outer] ox0 oy0 ox1 oy1
    lassign [dict get $ring loop] cx0 cy0 cx1 cy1

    # tap sides, the corners held by the horizontal ones
    rect $tap $ox0 $oy0 $ox1 $iy0
    rect $tap $ox0 $iy1 $ox1 $oy1
    rect $tap $ox0 $iy0 $ix0 $iy1
    rect $tap $ix1 $iy0 $ox1 $iy1

    # local interconnect on the centre line, past each corner contact by 0.08
    set e 0.165
    rect li [expr {$cx0 - $e}] [expr {$cy0 - 0.085}] [expr {$cx1 + $e}] [expr {$cy0 + 0.085}]
    rect li [expr {$cx0 - $e}] [expr {$cy1 - 0.085}] [expr {$cx1 + $e}] [expr {$cy1 + 0.085}]
    rect li [expr {$cx0 - 0.085}] [expr {$cy0 - $e}] [expr {$cx0 + 0.085}] [expr {$cy1 + $e}]
    rect li [expr {$cx1 - 0.085}] [expr {$cy0 - $e}] [expr {$cx1 + 0.085}] [expr {$cy1 + $e}]

    set centres [contacts [dict get $ring loop] $pitch]
    foreach centre $centres {
        lassign $centre x y
        rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    # metal1 strap, wide enough for a via1, with an mcon on every second contact
    if {$metal} {
        set m 0.2
        rect m1 [expr {$cx0 - $m}] [expr {$cy0 - $m}] [expr {$cx1 + $m}] [expr {$cy0 + $m}]
        rect m1 [expr {$cx0 - $m}] [expr {$cy1 - $m}] [expr {$cx1 + $m}] [expr {$cy1 + $m}]
        rect m1 [expr {$cx0 - $m}] [expr {$cy0 - $m}] [expr {$cx0 + $m}] [expr {$cy1 + $m}]
        rect m1 [expr {$cx1 - $m}] [expr {$cy0 - $m}] [expr {$cx1 + $m}] [expr {$cy1 + $m}]
        set k 0
        foreach centre $centres {
            if {$k % 2 == 0} {
                lassign $centre x y
                rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
            }
            incr k
        }
    }

    if {$label} {
        set layer [expr {$metal ? "metal1" : "li"}]
        set xc [to_grid [expr {($cx0 + $cx1) / 2.0}]]
        box values [iu [expr {$xc - 0.1}]] [iu [expr {$cy0 - 0.085}]] \
                   [iu [expr {$xc + 0.1}]] [iu [expr {$cy0 + 0.085}]]
        label [dict get $ring net] c $layer
    }
}

# Draws into the cell, creating it where it does not exist, and returns the
# plan with the bound of everything drawn.
proc guard_ring::draw {cell params} {
    set plan [plan $params]
    if {[cellname list exists $cell] eq 0} {
        cellname create $cell
    }
    load $cell
    units internal
    snap internal

    set nwell [dict get $plan nwell]
    if {$nwell ne {}} {
        rect nwell {*}$nwell
    }
    foreach ring [dict get $plan rings] {
        draw_ring $ring [dict get $params pitch] [dict get $params metal] [dict get $params label]
    }
    box values 0 0 0 0
    return $plan
}

# ------------------------------------------------------------------ netlist
# A ring holds no device. LVS takes its taps as wires, so the view is the
# subcircuit with its nets as ports.
proc guard_ring::spice {cell params {path {}}} {
    check $params
    set ports [list [dict get $params net]]
    if {[dict get $params outer]} {
        lappend ports [dict get $params outer_net]
    }
    set text ".subckt $cell [join $ports { }]\n.ends $cell\n"
    if {$path ne {}} {
        file mkdir [file dirname $path]
        set f [open $path w]
        puts -nonewline $f $text
        close $f
    }
    return $text
}
