# ==============================================================================
# sizing_lib.tcl  Sizing procedures of the pulser channel
# ==============================================================================

source [file join [file dirname [info script]] hand.tcl]

namespace eval sizing {
    # The step that each step follows in its calibration trial, and the bursts.
    variable calibrated_after {P1 P0 N2 P1 P2 N2 N1 P0}
    variable bursts {
        normal    {P0 P1 N2 P2 N2 P2 N2}
        inverted  {P0 N1 P2 N2 P2 N2 P2}
    }
}

# ------------------------------------------------------------------ input checks
# A design input against the bounds that the design file gives with it, in
# rows of key, kind (number, integer or list), low and high.
proc sizing::check_design {design bounds} {
    if {[catch {dict size $design}]} { hand::fail "design input is not a dictionary" }
    if {[catch {llength $bounds} count] || $count == 0 || $count % 4 != 0} {
        hand::fail "design bounds are not rows of key, kind, low and high"
    }
    set known {}
    foreach {key kind low high} $bounds {
        if {$kind ni {number integer list}} { hand::fail "design bounds of $key have an unknown kind '$kind'" }
        hand::require_number "design low bound of $key" $low
        hand::require_number "design high bound of $key" $high
        if {$low > $high} { hand::fail "design bounds of $key run from $low down to $high" }
        if {$key in $known} { hand::fail "design bounds give $key twice" }
        lappend known $key
    }
    foreach {key kind low high} $bounds {
        if {![dict exists $design $key]} { hand::fail "design input has no $key" }
        set value [dict get $design $key]
        if {$kind eq "list"} {
            if {[catch {llength $value} count] || $count == 0} { hand::fail "design $key is not a list of numbers: '$value'" }
            foreach x $value {
                hand::require_number "design $key" $x
                if {$x < $low || $x > $high} { hand::fail "design $key holds $x, outside $low to $high" }
            }
            continue
        } elseif {$kind eq "integer"} {
            if {![string is integer -strict $value]} { hand::fail "design $key is not an integer: '$value'" }
        } else {
            hand::require_number "design $key" $value
        }
        if {$value < $low || $value > $high} {
            hand::fail "design $key = $value is outside $low to $high"
        }
    }
    foreach key [dict keys $design] {
        if {$key ni $known} { hand::fail "design input has an unknown key $key" }
    }
    return $design
}

proc sizing::check_table {table} {
    upvar 1 $table tb
    foreach key {corners lengths vds vgs cvds cvgs} {
        if {![info exists tb($key)]} { hand::fail "device table has no $key" }
        if {[llength $tb($key)] < 2 && $key ni {corners lengths}} { hand::fail "device table $key has fewer than two points" }
        if {[llength $tb($key)] < 1} { hand::fail "device table $key is empty" }
    }
    foreach grid {vds vgs cvds cvgs} {
        set prev ""
        foreach x $tb($grid) {
            hand::require_number "device table $grid" $x
            if {$prev ne "" && $x <= $prev} { hand::fail "device table $grid is not ascending" }
            set prev $x
        }
    }
    foreach device {nfet pfet} {
        foreach corner $tb(corners) {
            foreach length $tb(lengths) {
                foreach {name rows columns} {id vgs vds cgg cvgs cvds cdg cvgs cvds cgd cvgs cvds cdd cvgs cvds} {
                    set key $name,$device,$corner,$length
                    if {![info exists tb($key)]} { hand::fail "device table has no $key" }
                    if {[llength $tb($key)] != [llength $tb($rows)]} {
                        hand::fail "device table $key has [llength $tb($key)] rows, not [llength $tb($rows)]"
                    }
                    foreach row $tb($key) {
                        if {[llength $row] != [llength $tb($columns)]} {
                            hand::fail "device table $key has a row of [llength $row] points"
                        }
                        foreach x $row { hand::require_number "device table $key" $x }
                    }
                }
                if {![info exists tb(edge,$device,$corner,$length)]} {
                    hand::fail "device table has no edge,$device,$corner,$length"
                }
                hand::require_number "device table edge" $tb(edge,$device,$corner,$length)
            }
        }
    }
}

proc sizing::check_ratio {ratio} {
    hand::require_number ratio $ratio
    if {$ratio < $::spec(ratio_min) || $ratio > $::spec(ratio_max)} {
        hand::fail "divider ratio [format %.4f $ratio] is outside $::spec(ratio_min) to $::spec(ratio_max)"
    }
    return $ratio
}

proc sizing::check_gain {gain} {
    if {![string is integer -strict $gain]} { hand::fail "mirror gain is not an integer: '$gain'" }
    if {$gain < $::spec(gain_min) || $gain > $::spec(gain_max)} {
        hand::fail "mirror gain $gain is outside $::spec(gain_min) to $::spec(gain_max)"
    }
    return $gain
}

proc sizing::check_code {name current lsb {limit ""}} {
    set full [expr {(2 ** $::spec(dac_bits) - 1) * $lsb}]
    if {$current > $full} {
        hand::fail "$name needs [format %.4g $current] A, above the full scale [format %.4g $full] A"
    }
    if {$limit ne "" && $current > $limit * $lsb} {
        hand::fail "$name needs code [format %.2f [expr {$current / $lsb}]], above the headroom limit $limit"
    }
    if {$current < 0} { hand::fail "$name needs a negative current" }
    return [expr {$current / $lsb}]
}

# ------------------------------------------------------------------ device choice
# Largest grid |Vgs| at which the current at 1 V is within sat_ratio_min of
# the saturation line drawn back from 2 V and 3 V, at one corner. The line
# takes out the output slope, which at some corners is steep from 1 V on.
proc sizing::saturated_vgs {table device corner length sat_ratio_min} {
    upvar 1 $table tb
    set best ""
    foreach vgs $tb(vgs) {
        set at1 [hand::density tb $device $corner $length $vgs 1.0]
        set at2 [hand::density tb $device $corner $length $vgs 2.0]
        set at3 [hand::density tb $device $corner $length $vgs 3.0]
        set line [expr {2.0 * $at2 - $at3}]
        if {$line > 0 && $at1 / $line >= $sat_ratio_min} { set best $vgs }
    }
    if {$best eq ""} { hand::fail "$device L=$length is never saturated at 1 V at $corner" }
    return $best
}

# Current rise from 1 V to 9 V across the device at its full-scale bias.
proc sizing::rise {table device corner length sat_ratio_min} {
    upvar 1 $table tb
    set vgs [sizing::saturated_vgs tb $device $corner $length $sat_ratio_min]
    return [expr {[hand::density tb $device $corner $length $vgs 9.0] / \
                  [hand::density tb $device $corner $length $vgs 1.0]}]
}

# A length whose current rise from 1 V to 9 V changes by more than edge_limit
# between 2.5 % shorter and longer devices, at some corner, sits at a model
# bin edge or on a steep part of a bin, and is never used.
proc sizing::at_bin_edge {table device length edge_limit} {
    upvar 1 $table tb
    foreach corner $tb(corners) {
        set key edge,$device,$corner,$length
        if {![info exists tb($key)]} { hand::fail "device table has no $key" }
        if {$tb($key) > $edge_limit} { return 1 }
    }
    return 0
}

# Shortest length whose rise at tt is within the tolerance of the flattest.
# A length at a bin edge, or never saturated at 1 V, is passed over.
proc sizing::pick_length {table device tolerance sat_ratio_min edge_limit} {
    upvar 1 $table tb
    set usable {}
    foreach length [lsort -real $tb(lengths)] {
        if {[sizing::at_bin_edge tb $device $length $edge_limit]} { continue }
        if {![catch {sizing::rise tb $device tt $length $sat_ratio_min} r]} {
            lappend usable $length $r
        }
    }
    if {[llength $usable] == 0} { hand::fail "no length of $device is usable" }
    set flattest [hand::smallest [dict values $usable]]
    foreach {length r} $usable {
        if {$r <= $tolerance * $flattest} { return $length }
    }
}

# Output width that carries the full scale at 1 V at every corner.
proc sizing::output_width {table device length full_scale sat_ratio_min} {
    upvar 1 $table tb
    set widths {}
    foreach corner $tb(corners) {
        set vgs [sizing::saturated_vgs tb $device $corner $length $sat_ratio_min]
        lappend widths [expr {$full_scale / [hand::density tb $device $corner $length $vgs 1.0]}]
    }
    return [hand::largest $widths]
}

# A mirror of gain G from finger width wf: integer diode fingers, G times as
# many output fingers, at least w_min of output width. Its wiring grows with
# the number of fingers, by the per-finger figures of wire (io in out).
proc sizing::mirror {device length wf gain w_min wire} {
    set fingers [expr {int(ceil($w_min / ($wf * $gain) - 1e-9))}]
    if {$fingers < 1} { set fingers 1 }
    set all [expr {$fingers * (1 + $gain)}]
    lassign $wire io in out
    return [dict create device $device length $length fingers $fingers gain $gain \
                w_diode [expr {$fingers * $wf}] w_out [expr {$fingers * $gain * $wf}] \
                c_io [expr {$all * $io}] c_in [expr {$all * $in}] c_out [expr {$all * $out}]]
}

# ------------------------------------------------------------------ divider
# The hold capacitor is a MIM unit and follows the MIM corners with C1 and
# C2. The comparator gate and the wiring do not, and the gate also changes
# with the compared level, which one fixed ratio cannot follow.

# Divider output over the output step, for C1's halves a (to OUT) and b (to
# the divider node), the middle node's capacitance m to ground, everything
# on the divider node to ground, and the coupling from OUT straight to the
# divider node. Both inner nodes start at 0 V.
proc sizing::divider_ratio {a b m bottom {coupling 0.0}} {
    foreach {name value} [list a $a b $b m $m bottom $bottom coupling $coupling] {
        hand::require_number "divider $name" $value
        if {$value < 0} { hand::fail "divider $name is negative: $value" }
    }
    if {$a <= 0 || $b <= 0} { hand::fail "divider C1 halves must be positive" }
    set mid [expr {$a + $b + $m}]
    return [expr {($a * $b + $coupling * $mid) / (($b + $bottom + $coupling) * $mid - $b * $b)}]
}

# units: the unit capacitor at the typical, high and low MIM corners.
proc sizing::divider {design units} {
    foreach corner {typical high low} {
        if {![dict exists $units $corner]} { hand::fail "MIM unit has no $corner corner" }
        hand::require_number "MIM unit $corner" [dict get $units $corner]
    }
    set unit [dict get $units typical]
    set n1 [dict get $design c1_units]
    set n2 [dict get $design c2_units]
    set nh [dict get $design c_hold_units]
    set c_par [dict get $design c_par_div]
    set c_mid [dict get $design c_par_mid]
    set c_c1a [dict get $design c_par_c1a]
    set c_c1b [dict get $design c_par_c1b]
    set c_od  [dict get $design c_par_out_div]
    set c_fixed [expr {[dict get $design c_gate] + $c_par}]

    set ratios {}
    foreach corner {typical high low} {
        set u [dict get $units $corner]
        dict set ratios $corner [divider_ratio [expr {$n1 * $u + $c_c1a}] [expr {$n1 * $u + $c_c1b}] $c_mid \
            [expr {($n2 + $nh) * $u + $c_fixed}] $c_od]
    }
    set ratio [dict get $ratios typical]
    set shifts {}
    foreach corner {high low} {
        lappend shifts [expr {abs([dict get $ratios $corner] / $ratio - 1.0)}]
    }
    set corner_error [hand::largest $shifts]

    set c1 [expr {$n1 * $unit / 2.0}]
    set c2 [expr {$n2 * $unit}]
    set c_hold [expr {$nh * $unit}]
    set total [expr {$c1 + $c2 + $c_hold + $c_fixed}]
    set level_error [expr {[dict get $design c_gate_swing] / $total}]
    set a [expr {$n1 * $unit + $c_c1a}]
    set b [expr {$n1 * $unit + $c_c1b}]
    set load [expr {$a * (1.0 - ($a + $b * $ratio) / ($a + $b + $c_mid)) + $c_od * (1.0 - $ratio)
                    + [dict get $design c_par_out]}]
    return [dict create unit $unit units $units c1 $c1 c2 $c2 c_hold $c_hold c_gate [dict get $design c_gate] \
                c_par $c_par c_mid $c_mid c_c1a $c_c1a c_c1b $c_c1b c_out_div $c_od total $total ratio $ratio ratios $ratios corner_error $corner_error \
                level_error $level_error ratio_error [expr {$corner_error + $level_error}] load $load]
}

proc sizing::check_divider {divider} {
    sizing::check_ratio [dict get $divider ratio]
    if {[dict get $divider total] < $::spec(divider_total_min)} {
        hand::fail "divider total [format %.3g [dict get $divider total]] F is below $::spec(divider_total_min) F"
    }
}

# ------------------------------------------------------------------ budget
# Worst end error of any step of either burst from the codes' quantization.
# Each code leaves its step's end within a quantization interval of the
# target when the step starts as it did in calibration: -(0.5 + dnl) to 0.5
# codes for a rising step and -0.5 to 0.5 + dnl for a falling one, since the
# reference sits half a code past the target. A step replayed from another
# start adds its carry times the start's difference from its calibration
# start, so every end error is a sum of the five steps' quantization errors.
# moves gives each step's end move for one code (V), carries each step's
# change of end level per change of start level.
proc sizing::quantization {moves carries dnl} {
    variable calibrated_after
    variable bursts
    set worst {}
    foreach {burst steps} $bursts {
        set previous {}
        set index 0
        foreach step $steps {
            incr index
            set error [dict create $step 1.0]
            if {$previous ne {}} {
                # start against the calibration start, where the step before ended at its own error
                set carry [dict get $carries $step]
                set before [dict get $calibrated_after $step]
                set difference $previous
                dict set difference $before [expr {([dict exists $previous $before] ? [dict get $previous $before] : 0.0) - 1.0}]
                dict for {name weight} $difference {
                    set sum [expr {[dict exists $error $name] ? [dict get $error $name] : 0.0}]
                    dict set error $name [expr {$sum + $carry * $weight}]
                }
            }
            set high 0.0
            set low 0.0
            dict for {name weight} $error {
                set move [dict get $moves $name]
                if {[string index $name 0] eq "P"} {
                    set range [list [expr {-(0.5 + $dnl)}] 0.5]
                } else {
                    set range [list -0.5 [expr {0.5 + $dnl}]]
                }
                lassign $range bottom top
                if {$weight >= 0} {
                    set high [expr {$high + $weight * $top * $move}]
                    set low [expr {$low + $weight * $bottom * $move}]
                } else {
                    set high [expr {$high + $weight * $bottom * $move}]
                    set low [expr {$low + $weight * $top * $move}]
                }
            }
            set size [expr {max($high, -$low)}]
            if {$worst eq {} || $size > [dict get $worst size]} {
                set worst [dict create size $size step "$burst $step, step $index"]
            }
            set previous $error
        }
    }
    return $worst
}

# Output-referred amplitude budget at every evaluated level and corner. The
# level with the least room for the comparator sets its target. points
# holds, per corner and level, the steps' moves and carries.
proc sizing::budget {design points divider} {
    set replay [dict get $design replay_share]
    set best {}
    dict for {corner levels} $points {
        dict for {k point} $levels {
            dict for {name carry} [dict get $point carries] {
                if {$carry >= 1.0} { hand::fail "carry $carry of $name at level $k, $corner does not decay" }
            }
            set worst [sizing::quantization [dict get $point moves] [dict get $point carries] \
                           [dict get $design dnl_budget_lsb]]
            set quantization [dict get $worst size]
            lassign [hand::levels_of ::spec $k] vh vl
            set ratio_term [expr {[dict get $divider ratio_error] * $vh}]
            set without [expr {$quantization + $ratio_term + $replay}]
            set share [expr {$::spec(amplitude_error_max) - $without}]
            if {$best eq {} || $share < [dict get $best offset_share]} {
                set best [dict create corner $corner level $k step [dict get $worst step] \
                              quantization $quantization ratio_term $ratio_term replay $replay \
                              without $without offset_share $share]
            }
        }
    }
    if {$best eq {}} { hand::fail "amplitude budget has no level" }
    if {[dict get $best offset_share] <= 0} {
        hand::fail "amplitude budget does not close: [format %.3f [dict get $best without]] V before comparator offset at level [dict get $best level], [dict get $best corner]"
    }
    set offset_mv [expr {1000.0 * [dict get $best offset_share] * [dict get $divider ratio]}]
    dict set best offset_mv $offset_mv
    dict set best offset_target_mv [hand::smallest [list $offset_mv $::spec(offset_budget_mv)]]
    return $best
}

# ------------------------------------------------------------------ codes
# Runs the normal burst with the hand model and solves each step's input
# current: every level at tt, and at the other corners levels 1 and 16 and
# the level with the largest replay error at tt. The NMOS gate is clamped in
# the rising steps, as NCLAMP does. Also replays N2, found after P1, after
# P2 and returns its end error, and for every step the move of its end level
# for one code and for a change of its start level.
proc sizing::evaluate {table stage gain lsb_up lsb_down {limit ""}} {
    upvar 1 $table tb
    set codes [expr {2 ** $::spec(dac_bits) - 1}]
    set in_up [expr {$codes * $lsb_up / $gain}]
    set in_down [expr {$codes * $lsb_down / $gain}]
    set dac_up [expr {$lsb_up / $gain}]
    set dac_down [expr {$lsb_down / $gain}]
    set t0 [hand::step_time ::spec P0]
    set t4 [hand::step_time ::spec P1]
    set probe 0.01
    set model {}
    set context {}
    set points {}
    set corners [concat tt [lsearch -all -inline -not -exact $tb(corners) tt]]
    if {"tt" ni $tb(corners)} { hand::fail "device table has no tt corner" }
    set worst 1
    foreach corner $corners {
        if {$corner eq "tt"} {
            # from the top, where the codes run out first
            set levels {}
            for {set k $::spec(levels)} {$k >= 1} {incr k -1} { lappend levels $k }
        } else {
            set levels [lsort -integer -unique [list 1 $worst $::spec(levels)]]
        }
        foreach k $levels {
            lassign [hand::levels_of ::spec $k] vh vl
            set rest [hand::rest_state]
            set i_p0 [hand::solve_step tb $stage $corner $rest $::spec(vmid) up 0.0 $t0 $in_up down]
            set after_p0 [dict get [hand::run_step tb $stage $corner $rest $i_p0 0.0 $t0 down] state]
            set i_p1 [hand::solve_step tb $stage $corner $after_p0 $vh up 0.0 $t4 $in_up down]
            set after_p1 [dict get [hand::run_step tb $stage $corner $after_p0 $i_p1 0.0 $t4 down] state]
            set i_n2 [hand::solve_step tb $stage $corner $after_p1 $vl down $i_p0 $t4 $in_down {}]
            set after_n2 [dict get [hand::run_step tb $stage $corner $after_p1 $i_p0 $i_n2 $t4 {}] state]
            set i_p2 [hand::solve_step tb $stage $corner $after_n2 $vh up 0.0 $t4 $in_up down]
            set after_p2 [dict get [hand::run_step tb $stage $corner $after_n2 $i_p2 0.0 $t4 down] state]
            set i_n1 [hand::solve_step tb $stage $corner $after_p0 $vl down $i_p0 $t4 $in_down {}]

            set replay [dict get [hand::run_step tb $stage $corner $after_p2 $i_p0 $i_n2 $t4 {}] state v]
            dict set context $corner $k [expr {$replay - $vl}]

            # end level moved by one code, and by its start level
            set moves {}
            set carries {}
            foreach {name state i_up i_down side clamp t} [list \
                    P0 $rest $i_p0 0.0 up down $t0  P1 $after_p0 $i_p1 0.0 up down $t4 \
                    N2 $after_p1 $i_p0 $i_n2 down {} $t4  P2 $after_n2 $i_p2 0.0 up down $t4 \
                    N1 $after_p0 $i_p0 $i_n1 down {} $t4] {
                set base [hand::end_voltage tb $stage $corner $state $i_up $i_down $t $clamp]
                if {$side eq "up"} {
                    set moved [hand::end_voltage tb $stage $corner $state [expr {$i_up + $dac_up}] $i_down $t $clamp]
                } else {
                    set moved [hand::end_voltage tb $stage $corner $state $i_up [expr {$i_down + $dac_down}] $t $clamp]
                }
                dict set moves $name [expr {abs($moved - $base)}]
                if {$name eq "P0"} { continue }
                set v0 [dict get $state v]
                set high [hand::end_voltage tb $stage $corner [dict replace $state v [expr {$v0 + $probe}]] $i_up $i_down $t $clamp]
                set low [hand::end_voltage tb $stage $corner [dict replace $state v [expr {$v0 - $probe}]] $i_up $i_down $t $clamp]
                dict set carries $name [expr {($high - $low) / (2.0 * $probe)}]
            }
            dict set points $corner $k [dict create moves $moves carries $carries]

            set entry {}
            foreach {name i lsb} [list P0 $i_p0 $dac_up P1 $i_p1 $dac_up N2 $i_n2 $dac_down \
                                      P2 $i_p2 $dac_up N1 $i_n1 $dac_down] {
                dict set entry $name [list $i [sizing::check_code "$name at level $k, $corner" $i $lsb $limit]]
            }
            dict set model $corner $k $entry
        }
        if {$corner eq "tt"} { set worst [sizing::worst_level [dict get $context tt]] }
    }
    return [dict create model $model context $context points $points worst_level $worst]
}

# Level with the largest replay error; the first of equal ones.
proc sizing::worst_level {errors} {
    set worst {}
    dict for {k error} $errors {
        if {$worst eq {} || abs($error) > abs([dict get $errors $worst])} { set worst $k }
    }
    if {$worst eq {}} { hand::fail "no replay error to pick a level from" }
    return $worst
}

# ------------------------------------------------------------------ DAC units
# The unit table must have been made for this design's candidates, DAC node
# voltage and MIM unit.
proc sizing::check_unit_table {table design} {
    upvar 1 $table ut
    foreach key {corners lengths widths currents dac_node_v mim_unit avt mim,typical mim,high mim,low} {
        if {![info exists ut($key)]} { hand::fail "unit table has no $key" }
    }
    foreach {key name} {unit_lengths lengths unit_widths widths} {
        if {[lsort -real [dict get $design $key]] ne [lsort -real $ut($name)]} {
            hand::fail "unit table was made for $name {$ut($name)}, design asks {[dict get $design $key]}; run make unitchar"
        }
    }
    if {abs($ut(dac_node_v) - [dict get $design dac_node_v]) > 1e-9} {
        hand::fail "unit table was made at a DAC node of $ut(dac_node_v) V, design asks [dict get $design dac_node_v] V; run make unitchar"
    }
    lassign $ut(mim_unit) w l
    if {abs($w - [dict get $design mim_unit_w]) > 1e-9 || abs($l - [dict get $design mim_unit_l]) > 1e-9} {
        hand::fail "unit table was made for a $w by $l um MIM unit; run make unitchar"
    }
    if {"tt" ni $ut(corners)} { hand::fail "unit table has no tt corner" }
    foreach key {avt mim,typical mim,high mim,low} {
        hand::require_number "unit table $key" $ut($key)
        if {$ut($key) <= 0} { hand::fail "unit table $key is not positive" }
    }
}

# ------------------------------------------------------------------ DAC codes
# The LSB is the full-scale current over 2^bits - 1 (end points); currents
# are the bit currents, least significant first.
proc sizing::dac_lsb {currents} {
    set n [llength $currents]
    if {$n < 1} { hand::fail "no bit currents" }
    return [expr {[tcl::mathop::+ {*}$currents] / (2 ** $n - 1.0)}]
}

proc sizing::code_current {currents code} {
    set total 0.0
    set b 0
    foreach i $currents {
        if {($code >> $b) & 1} { set total [expr {$total + $i}] }
        incr b
    }
    return $total
}

# DNL of every code step, in LSB, and the one of largest magnitude with its
# sign and code. On a tie the lower code stands.
proc sizing::dnl {currents} {
    set lsb [dac_lsb $currents]
    set codes [expr {2 ** [llength $currents]}]
    set steps {}
    set worst 0.0
    set at 0
    set previous 0.0
    for {set code 1} {$code < $codes} {incr code} {
        set now [code_current $currents $code]
        set step [expr {($now - $previous) / $lsb - 1.0}]
        lappend steps $step
        if {abs($step) > abs($worst) + 1e-15} {
            set worst $step
            set at $code
        }
        set previous $now
    }
    return [dict create steps $steps worst $worst code $at]
}

# Spread of the DNL figure that the unit array bench takes, the signed step
# error of largest magnitude over all codes with the LSB from the end points,
# in units of the unit mismatch. At mid-scale alone every unit changes sides,
# sqrt(2^bits - 1); the worst over all codes spreads wider. A fixed-seed
# Monte Carlo of small independent unit errors, each bit the sum of its
# units, gives the figure's standard deviation over sigma_u.
proc sizing::dnl_factor {bits samples seed} {
    foreach {name value low} [list bits $bits 2 samples $samples 100 seed $seed 1] {
        if {![string is integer -strict $value] || $value < $low} {
            hand::fail "dnl_factor $name '$value' is not a whole number of at least $low"
        }
    }
    set su 1e-3
    expr {srand($seed)}
    set sum 0.0
    set sum2 0.0
    for {set n 0} {$n < $samples} {incr n} {
        # bit currents, unit weight 1 with Box-Muller errors
        set currents {}
        for {set b 0} {$b < $bits} {incr b} {
            set i [expr {double(1 << $b)}]
            for {set k 0} {$k < (1 << $b)} {incr k} {
                set i [expr {$i + $su * sqrt(-2.0 * log(1.0 - rand())) * cos(6.283185307179586 * rand())}]
            }
            lappend currents $i
        }
        set worst [dict get [dnl $currents] worst]
        set sum [expr {$sum + $worst}]
        set sum2 [expr {$sum2 + $worst * $worst}]
    }
    set mean [expr {$sum / $samples}]
    return [expr {sqrt(max(0.0, $sum2 / $samples - $mean * $mean)) / $su}]
}

# Largest unit mismatch the DNL allowance leaves: 3 times the DNL figure's
# spread, factor sigma_u, within the allowance.
proc sizing::unit_sigma_target {dnl factor} {
    hand::require_number "DNL allowance" $dnl
    hand::require_number "DNL factor" $factor
    if {$dnl <= 0 || $factor <= 0} { hand::fail "DNL allowance and factor must be positive" }
    return [expr {$dnl / (3.0 * $factor)}]
}

# Unit current mismatch, relative, from the kit's threshold constant (V um)
# and the unit's gm/id.
proc sizing::unit_sigma {avt gm_id w l} {
    return [expr {$gm_id * $avt / sqrt($w * $l)}]
}

# Linear interpolation of a unit table entry over the table currents.
proc sizing::unit_point {table corner l w current key} {
    upvar 1 $table ut
    set grid $ut(currents)
    set x [expr {$current * 1e6}]
    if {$x < [lindex $grid 0] - 1e-9 || $x > [lindex $grid end] + 1e-9} {
        hand::fail "unit current [format %.4g $x] uA is outside the unit table's [lindex $grid 0] to [lindex $grid end] uA"
    }
    lassign [hand::locate $grid $x] k fraction
    set x0 [lindex $grid $k]
    set x1 [lindex $grid [expr {$k + 1}]]
    foreach name {y0 y1} point [list $x0 $x1] {
        set index "$corner,$l,$w,$point"
        if {![info exists ut($index)] || ![dict exists $ut($index) $key]} {
            hand::fail "unit table has no $key at $index"
        }
        set $name [dict get $ut($index) $key]
    }
    return [expr {$y0 + ($y1 - $y0) * $fraction}]
}

# Every candidate of the table at the unit current, and the chosen one: the
# least gate area whose mismatch meets the target at the corner of largest
# gm/id (the slow and cold one, where the same threshold spread moves the
# current most) and which stays a current source at the DAC node voltage at
# every corner.
proc sizing::unit {table current target sat_min fingers} {
    upvar 1 $table ut
    set candidates {}
    set best {}
    foreach l $ut(lengths) {
        foreach w $ut(widths) {
            set gm_id 0.0
            foreach corner $ut(corners) {
                set gm_id [expr {max($gm_id, [unit_point ut $corner $l $w $current gm_id])}]
            }
            set sigma [unit_sigma $ut(avt) $gm_id $w $l]
            set sat 1.0
            foreach corner $ut(corners) {
                set sat [expr {min($sat, [unit_point ut $corner $l $w $current sat])}]
            }
            set finger [expr {$w / $fingers}]
            set fits [expr {$sigma <= $target && $sat >= $sat_min &&
                            $finger >= 0.42 - 1e-9 && abs($finger * 100 - round($finger * 100)) < 1e-6}]
            set entry [dict create l $l w $w area [expr {$w * $l}] gm_id $gm_id sigma $sigma sat $sat fits $fits]
            lappend candidates $entry
            if {$fits && ($best eq {} || [dict get $entry area] < [dict get $best area] - 1e-9 ||
                          (abs([dict get $entry area] - [dict get $best area]) < 1e-9 && $sigma < [dict get $best sigma]))} {
                set best $entry
            }
        }
    }
    if {$best eq {}} {
        hand::fail "no unit of the table meets [format %.3f [expr {$target * 100}]] % mismatch and saturation $sat_min at [format %.4g [expr {$current * 1e6}]] uA"
    }
    return [dict create chosen $best candidates $candidates target $target current $current]
}
