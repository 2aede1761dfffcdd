# ==============================================================================
# hand.tcl  Hand model of the current-mode output stage
# ==============================================================================

namespace eval hand {
    variable caps
}

# ------------------------------------------------------------------ helpers
proc hand::fail {message} {
    return -code error -errorcode {SIZING} $message
}

# Tcl takes NaN and Inf as doubles; neither is a measured value.
proc hand::is_number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

proc hand::require_number {name value} {
    if {![hand::is_number $value]} {
        hand::fail "$name is not a number: '$value'"
    }
    return $value
}

# Index and weight of x on an ascending grid, clamped to its ends.
proc hand::locate {grid x} {
    set n [llength $grid]
    if {$x <= [lindex $grid 0]} { return [list 0 0.0] }
    if {$x >= [lindex $grid end]} { return [list [expr {$n - 2}] 1.0] }
    for {set i 0} {$i < $n - 1} {incr i} {
        set a [lindex $grid $i]
        set b [lindex $grid [expr {$i + 1}]]
        if {$x <= $b} { return [list $i [expr {($x - $a) / ($b - $a)}]] }
    }
}

# Largest and smallest value of a list
proc hand::largest {values} {
    if {[llength $values] == 0} { hand::fail "largest of an empty list" }
    set best [lindex $values 0]
    foreach v $values { if {$v > $best} { set best $v } }
    return $best
}

proc hand::smallest {values} {
    if {[llength $values] == 0} { hand::fail "smallest of an empty list" }
    set best [lindex $values 0]
    foreach v $values { if {$v < $best} { set best $v } }
    return $best
}

# ------------------------------------------------------------------ ideal source
# Constant net current that takes the RC load from v0 to v1 in time t.
proc hand::ideal_current {v0 v1 t c r} {
    set a [expr {exp(-$t / ($r * $c))}]
    return [expr {($v1 - $v0 * $a) / ($r * (1.0 - $a))}]
}

proc hand::step_time {spec step} {
    upvar 1 $spec s
    set clocks [dict get $s(step_clocks) $step]
    return [expr {$clocks / ($s(f0) * $s(clocks_per_f0))}]
}

proc hand::levels_of {spec k} {
    upvar 1 $spec s
    set amplitude [expr {$s(level_step) * $k}]
    return [list [expr {$s(vmid) + $amplitude / 2.0}] [expr {$s(vmid) - $amplitude / 2.0}]]
}

# Ideal step currents of level k: P0, P1, N2, P2, N1 in amperes. P0 stays on
# through the falling steps, so the N codes are the sink beyond P0.
proc hand::ideal_steps {spec k} {
    upvar 1 $spec s
    lassign [hand::levels_of s $k] vh vl
    set c $s(c_load)
    set r $s(r_load)
    set p0 [hand::ideal_current 0.0 $s(vmid) [hand::step_time s P0] $c $r]
    set t [hand::step_time s P1]
    set p1 [hand::ideal_current $s(vmid) $vh $t $c $r]
    set n2 [expr {$p0 - [hand::ideal_current $vh $vl $t $c $r]}]
    set p2 [hand::ideal_current $vl $vh $t $c $r]
    set n1 [expr {$p0 - [hand::ideal_current $s(vmid) $vl $t $c $r]}]
    return [dict create P0 $p0 P1 $p1 N2 $n2 P2 $p2 N1 $n1]
}

# ------------------------------------------------------------------ device table
# Current density in A/um at |Vgs|, |Vds|. Rows are interpolated in the square
# root of the current, which keeps the square law between grid points. Below
# the first |Vds| point the current falls linearly to zero, and below the
# first |Vgs| row its square root does.
proc hand::density {table device corner length vgs vds} {
    upvar 1 $table tb
    set key id,$device,$corner,$length
    if {![info exists tb($key)]} { hand::fail "device table has no entry $key" }
    set rows $tb($key)
    set below 1.0
    set vgs_lo [lindex $tb(vgs) 0]
    if {$vgs < $vgs_lo} {
        set below [expr {$vgs > 0 ? $vgs / $vgs_lo : 0.0}]
        set vgs $vgs_lo
    }
    lassign [hand::locate $tb(vgs) $vgs] gi gw
    set vds_lo [lindex $tb(vds) 0]
    set scale 1.0
    set x $vds
    if {$vds < $vds_lo} {
        set scale [expr {$vds > 0 ? $vds / $vds_lo : 0.0}]
        set x $vds_lo
    }
    lassign [hand::locate $tb(vds) $x] di dw
    set values {}
    foreach g [list $gi [expr {$gi + 1}]] {
        set row [lindex $rows $g]
        set a [lindex $row $di]
        set b [lindex $row [expr {$di + 1}]]
        lappend values [expr {$a + $dw * ($b - $a)}]
    }
    lassign $values lo hi
    if {$lo < 0 || $hi < 0} { hand::fail "negative current in the device table at $key" }
    set root [expr {$below * (sqrt($lo) + $gw * (sqrt($hi) - sqrt($lo)))}]
    return [expr {$scale * $root * $root * 1e-6}]
}

# Gate voltage of a diode-connected device of width w carrying current i.
proc hand::diode_vgs {table device corner length w i} {
    upvar 1 $table tb
    set lo [lindex $tb(vgs) 0]
    set hi [lindex $tb(vgs) end]
    if {$i <= 0} { return 0.0 }
    if {$w * [hand::density tb $device $corner $length $hi $hi] < $i} {
        hand::fail "diode of $w um cannot carry [format %.3g $i] A within the table"
    }
    if {$w * [hand::density tb $device $corner $length $lo $lo] > $i} { return $lo }
    for {set n 0} {$n < 60} {incr n} {
        set mid [expr {0.5 * ($lo + $hi)}]
        if {$w * [hand::density tb $device $corner $length $mid $mid] < $i} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    return [expr {0.5 * ($lo + $hi)}]
}

# Small-signal transconductance of that diode, from the table.
proc hand::diode_gm {table device corner length w i} {
    upvar 1 $table tb
    set vgs [hand::diode_vgs tb $device $corner $length $w $i]
    set dv 0.01
    set up [expr {$w * [hand::density tb $device $corner $length [expr {$vgs + $dv}] [expr {$vgs + $dv}]]}]
    set down [expr {$w * [hand::density tb $device $corner $length [expr {$vgs - $dv}] [expr {$vgs - $dv}]]}]
    return [expr {($up - $down) / (2.0 * $dv)}]
}

# ------------------------------------------------------------------ capacitance
# Capacitance matrix of one device per um of width at |Vgs|, |Vds|: cgg cdg
# cgd cdd in F/um, interpolated on the coarse grid and clamped to its ends.
proc hand::cap_matrix {table device corner length vgs vds} {
    upvar 1 $table tb
    variable caps
    set base $device,$corner,$length
    if {![info exists caps($base)]} {
        set rows {}
        foreach name {cgg cdg cgd cdd} {
            if {![info exists tb($name,$base)]} { hand::fail "device table has no entry $name,$base" }
        }
        foreach gg $tb(cgg,$base) dg $tb(cdg,$base) gd $tb(cgd,$base) dd $tb(cdd,$base) {
            set row {}
            foreach a $gg b $dg c $gd d $dd { lappend row [list $a $b $c $d] }
            lappend rows $row
        }
        set caps($base) $rows
    }
    lassign [hand::locate $tb(cvgs) $vgs] gi gw
    lassign [hand::locate $tb(cvds) $vds] di dw
    set lo [lindex $caps($base) $gi]
    set hi [lindex $caps($base) [expr {$gi + 1}]]
    set result {}
    foreach a [lindex $lo $di] b [lindex $lo [expr {$di + 1}]] c [lindex $hi $di] d [lindex $hi [expr {$di + 1}]] {
        set near [expr {$a + $dw * ($b - $a)}]
        set far [expr {$c + $dw * ($d - $c)}]
        lappend result [expr {($near + $gw * ($far - $near)) * 1e-15}]
    }
    return $result
}

# ------------------------------------------------------------------ mirror
# A mirror is a dict: device length w_diode w_out, and the wiring of its
# cell, c_io from gate to output, c_in from gate to the rails and c_out from
# output to the rails, in F. The gate node is charged by the input current
# less the diode current, so the output lags a change of input.

# Capacitance of the diode, whose gate and drain are one node.
proc hand::diode_cap {table mirror corner vgs} {
    upvar 1 $table tb
    lassign [hand::cap_matrix tb [dict get $mirror device] $corner [dict get $mirror length] $vgs $vgs] gg dg gd dd
    return [expr {[dict get $mirror w_diode] * ($gg + $dd - $gd - $dg)}]
}

# Gate node to ground with the output held at vds.
proc hand::gate_cap {table mirror corner vgs {vds 5.0}} {
    upvar 1 $table tb
    lassign [hand::cap_matrix tb [dict get $mirror device] $corner [dict get $mirror length] $vgs $vds] gg
    return [expr {[hand::diode_cap tb $mirror $corner $vgs] + [dict get $mirror w_out] * $gg \
                      + [dict get $mirror c_in] + [dict get $mirror c_io]}]
}

proc hand::diode_current {table mirror corner vgs} {
    upvar 1 $table tb
    if {$vgs <= 0} { return 0.0 }
    return [expr {[dict get $mirror w_diode] * [hand::density tb [dict get $mirror device] $corner \
                      [dict get $mirror length] $vgs $vgs]}]
}

proc hand::mirror_out {table mirror corner vgs vds} {
    upvar 1 $table tb
    if {$vgs <= 0} { return 0.0 }
    return [expr {[dict get $mirror w_out] * [hand::density tb [dict get $mirror device] $corner \
                      [dict get $mirror length] $vgs $vds]}]
}

# Settled gate voltage for an input current.
proc hand::mirror_vgs {table mirror corner i_in} {
    upvar 1 $table tb
    if {$i_in <= 0} { return 0.0 }
    return [hand::diode_vgs tb [dict get $mirror device] $corner [dict get $mirror length] \
                [dict get $mirror w_diode] $i_in]
}

# Small-signal mirror pole at input current i_in, output held 5 V from its
# source: gate node capacitance over diode gm.
proc hand::mirror_pole {table mirror corner i_in} {
    upvar 1 $table tb
    set gm [hand::diode_gm tb [dict get $mirror device] $corner [dict get $mirror length] \
                [dict get $mirror w_diode] $i_in]
    set vgs [hand::mirror_vgs tb $mirror $corner $i_in]
    return [expr {[hand::gate_cap tb $mirror $corner $vgs] / $gm}]
}

# ------------------------------------------------------------------ step model
# A state is a dict: v (output), up and down (gate drives |Vgs|). One step
# integrates, with RK4, the charge balance of three nodes: the output with
# the load, and the gate node of each mirror. The output devices' gate and
# drain capacitances and the cells' wiring couple the three, so each
# evaluation solves
#   Cout dV/dt - Mu dA/dt - Md dB/dt = I_up - I_down - V/R
#   Cu   dA/dt - Au dV/dt            = I_diode_up - I_in_up
#   Cd   dB/dt - Ad dV/dt            = I_in_down - I_diode_down
# where A and B are the gate voltages (A = VHV - drive of the pull-up). A
# clamped gate (clamp holds up or down) stays at zero drive.
# Returns the end state and the mean output current of each mirror.
proc hand::rest_state {} {
    return [dict create v 0.0 up 0.0 down 0.0]
}

proc hand::derivatives {table stage corner x i_up i_down clamp} {
    upvar 1 $table tb
    lassign $x v gu gd
    set up [dict get $stage up]
    set down [dict get $stage down]
    set vds_up [expr {[dict get $stage vhv] - $v}]
    set a [hand::mirror_out tb $up $corner $gu $vds_up]
    set b [hand::mirror_out tb $down $corner $gd $v]

    # coupling of the output devices and the wiring
    lassign [hand::cap_matrix tb [dict get $up device] $corner [dict get $up length] $gu $vds_up] ggu dgu gdu ddu
    lassign [hand::cap_matrix tb [dict get $down device] $corner [dict get $down length] $gd $v] ggd dgd gdd ddd
    set wu [dict get $up w_out]
    set wd [dict get $down w_out]
    set m0 [expr {[dict get $stage c_load] + [dict get $up c_out] + [dict get $down c_out] \
                  + $wu * $ddu + $wd * $ddd + [dict get $up c_io] + [dict get $down c_io]}]
    set rhs [expr {$a - $b - $v / [dict get $stage r_load]}]
    set solved {}
    foreach side {up down} mirror [list $up $down] gate [list $gu $gd] w [list $wu $wd] \
            gg [list $ggu $ggd] dg [list $dgu $dgd] gd [list $gdu $gdd] input [list $i_up $i_down] {
        if {$side in $clamp} {
            lappend solved {}
            continue
        }
        set node [expr {[hand::diode_cap tb $mirror $corner $gate] + $w * $gg \
                        + [dict get $mirror c_in] + [dict get $mirror c_io]}]
        set from_out [expr {$w * $gd + [dict get $mirror c_io]}]
        set to_out [expr {$w * $dg + [dict get $mirror c_io]}]
        set diode [hand::diode_current tb $mirror $corner $gate]
        set drive [expr {$side eq "up" ? $diode - $input : $input - $diode}]
        lappend solved [list $node $from_out $drive]
        set m0 [expr {$m0 - $to_out * $from_out / $node}]
        set rhs [expr {$rhs + $to_out * $drive / $node}]
    }
    set dv [expr {$rhs / $m0}]
    set rates {}
    foreach entry $solved {
        if {$entry eq {}} {
            lappend rates 0.0
        } else {
            lassign $entry node from_out drive
            lappend rates [expr {($drive + $from_out * $dv) / $node}]
        }
    }
    lassign $rates rate_up rate_down
    return [list [list $dv [expr {-$rate_up}] $rate_down] $a $b]
}

proc hand::run_step {table stage corner state i_up i_down t clamp {points 100}} {
    upvar 1 $table tb
    set h [expr {double($t) / $points}]
    foreach side {up down} {
        if {$side ni $clamp} { continue }
        if {$side eq "up" && $i_up > 0 || $side eq "down" && $i_down > 0} {
            hand::fail "the $side mirror is clamped but has input current"
        }
        dict set state $side 0.0
    }
    set x [list [dict get $state v] [dict get $state up] [dict get $state down]]
    set q_up 0.0
    set q_down 0.0
    for {set n 0} {$n < $points} {incr n} {
        lassign [hand::derivatives tb $stage $corner $x $i_up $i_down $clamp] k1 a1 b1
        set x2 {}
        foreach xi $x ki $k1 { lappend x2 [expr {$xi + 0.5 * $h * $ki}] }
        lassign [hand::derivatives tb $stage $corner $x2 $i_up $i_down $clamp] k2 a2 b2
        set x3 {}
        foreach xi $x ki $k2 { lappend x3 [expr {$xi + 0.5 * $h * $ki}] }
        lassign [hand::derivatives tb $stage $corner $x3 $i_up $i_down $clamp] k3 a3 b3
        set x4 {}
        foreach xi $x ki $k3 { lappend x4 [expr {$xi + $h * $ki}] }
        lassign [hand::derivatives tb $stage $corner $x4 $i_up $i_down $clamp] k4 a4 b4
        set next {}
        foreach xi $x c1 $k1 c2 $k2 c3 $k3 c4 $k4 {
            lappend next [expr {$xi + $h * ($c1 + 2 * $c2 + 2 * $c3 + $c4) / 6.0}]
        }
        set x $next
        set q_up [expr {$q_up + $h * ($a1 + 2 * $a2 + 2 * $a3 + $a4) / 6.0}]
        set q_down [expr {$q_down + $h * ($b1 + 2 * $b2 + 2 * $b3 + $b4) / 6.0}]
    }
    lassign $x v gu gd
    return [dict create state [dict create v $v up $gu down $gd] \
                i_up_mean [expr {$q_up / $t}] i_down_mean [expr {$q_down / $t}]]
}

proc hand::end_voltage {table stage corner state i_up i_down t clamp} {
    upvar 1 $table tb
    return [dict get [hand::run_step tb $stage $corner $state $i_up $i_down $t $clamp] state v]
}

# Input current of the active mirror that ends a step at v1, by regula falsi
# (Illinois). The other mirror carries i_other; side is up or down, and
# clamp names a mirror held off.
proc hand::solve_step {table stage corner state v1 side i_other t i_max clamp} {
    upvar 1 $table tb
    set sign [expr {$side eq "up" ? 1.0 : -1.0}]
    set v0 [dict get $state v]
    set ends {}
    foreach i [list 0.0 $i_max] {
        if {$side eq "up"} {
            set v [hand::end_voltage tb $stage $corner $state $i $i_other $t $clamp]
        } else {
            set v [hand::end_voltage tb $stage $corner $state $i_other $i $t $clamp]
        }
        lappend ends [expr {$sign * ($v - $v1)}]
    }
    lassign $ends f_lo f_hi
    if {$f_hi < 0} {
        hand::fail "step from [format %.3f $v0] V to [format %.3f $v1] V needs more than the full-scale input [format %.4g $i_max] A"
    }
    if {$f_lo > 0} {
        hand::fail "step from [format %.3f $v0] V to [format %.3f $v1] V overshoots with no $side current"
    }
    set lo 0.0
    set hi $i_max
    set last 0
    for {set n 0} {$n < 60} {incr n} {
        set i [expr {$lo - $f_lo * ($hi - $lo) / ($f_hi - $f_lo)}]
        if {$side eq "up"} {
            set v [hand::end_voltage tb $stage $corner $state $i $i_other $t $clamp]
        } else {
            set v [hand::end_voltage tb $stage $corner $state $i_other $i $t $clamp]
        }
        set f [expr {$sign * ($v - $v1)}]
        if {abs($f) < 1e-5} { return $i }
        if {$f < 0} {
            set lo $i
            set f_lo $f
            if {$last == -1} { set f_hi [expr {$f_hi / 2.0}] }
            set last -1
        } else {
            set hi $i
            set f_hi $f
            if {$last == 1} { set f_lo [expr {$f_lo / 2.0}] }
            set last 1
        }
    }
    hand::fail "step from $v0 V to $v1 V did not converge"
}
