#!/usr/bin/env tclsh
# ==============================================================================
# sizing.tcl  Sizes the pulser channel from the device table
# ==============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here spec.tcl]
source [file join $here sizing_lib.tcl]

# ------------------------------------------------------------------ arguments
set options [dict create -design [file join $here design.tcl] \
                         -table  [file join $here device_table.tcl] \
                         -units  [file join $here unit_table.tcl] \
                         -out    build/sizing]
if {[llength $argv] % 2 != 0} {
    puts stderr "usage: sizing.tcl ?-design FILE? ?-table FILE? ?-units FILE? ?-out FOLDER?"
    exit 2
}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        puts stderr "sizing: unknown option $key"
        exit 2
    }
    dict set options $key $value
}

proc read_input {path what} {
    if {![file readable $path]} { hand::fail "$what file $path is missing" }
    return $path
}

proc format_current {i} { return [format %.4f [expr {$i * 1e3}]] }

proc prim_value {x} {
    set text [format %.3f $x]
    return [string trimright [string trimright $text 0] .]
}

# ------------------------------------------------------------------ sizing
proc size_channel {options} {
    set design {}
    if {[catch {namespace eval :: [list source [read_input [dict get $options -design] design]]} message]} {
        hand::fail "design file cannot be read: $message"
    }
    if {![info exists ::design_bounds]} { hand::fail "design file has no design_bounds table" }
    set design [sizing::check_design $::design $::design_bounds]
    array set tb {}
    if {[catch {namespace eval :: [list source [read_input [dict get $options -table] "device table"]]} message]} {
        hand::fail "device table cannot be read: $message"
    }
    array set tb [array get ::devtable]
    sizing::check_table tb
    if {abs($tb(finger_w) - [dict get $design finger_w]) > 1e-9} {
        hand::fail "device table was made at finger width $tb(finger_w) um, design asks [dict get $design finger_w] um"
    }
    if {"tt" ni $tb(corners)} { hand::fail "device table has no tt corner" }
    array set ut {}
    if {[catch {namespace eval :: [list source [read_input [dict get $options -units] "unit table"]]} message]} {
        hand::fail "unit table cannot be read: $message"
    }
    array set ut [array get ::unittable]
    sizing::check_unit_table ut $design

    # ideal step currents
    set steps {}
    for {set k 1} {$k <= $::spec(levels)} {incr k} {
        dict set steps $k [hand::ideal_steps ::spec $k]
    }
    set ups {}
    set downs {}
    set smallest_up {}
    set smallest_down {}
    dict for {k currents} $steps {
        lappend ups [dict get $currents P1] [dict get $currents P2]
        lappend downs [dict get $currents N2] [dict get $currents N1]
    }
    set p0 [dict get $steps 1 P0]
    set full_up [expr {[hand::largest [concat $ups $p0]] * (1.0 + [dict get $design fullscale_margin_up])}]
    set full_down [expr {[hand::largest $downs] * (1.0 + [dict get $design fullscale_margin_down])}]
    set small_up [hand::smallest [concat $ups $p0]]
    set small_down [hand::smallest $downs]

    # output devices
    set wf [dict get $design finger_w]
    set sat [dict get $design sat_ratio_min]
    set tolerance [dict get $design rise_tolerance]
    set edge [dict get $design bin_edge_limit]
    set length_up [sizing::pick_length tb pfet $tolerance $sat $edge]
    set length_down [sizing::pick_length tb nfet $tolerance $sat $edge]
    set w_up [sizing::output_width tb pfet $length_up $full_up $sat]
    set w_down [sizing::output_width tb nfet $length_down $full_down $sat]

    # DAC scale
    set codes [expr {2 ** $::spec(dac_bits) - 1}]
    set lsb_up [expr {$full_up / $codes}]
    set lsb_down [expr {$full_down / $codes}]
    set t4 [hand::step_time ::spec P1]
    set lsb_v_up [expr {$lsb_up * $::spec(r_load) * (1.0 - exp(-$t4 / ($::spec(r_load) * $::spec(c_load))))}]
    set lsb_v_down [expr {$lsb_down * $::spec(r_load) * (1.0 - exp(-$t4 / ($::spec(r_load) * $::spec(c_load))))}]

    # divider
    set divider [sizing::divider $design [dict create typical $ut(mim,typical) high $ut(mim,high) low $ut(mim,low)]]
    sizing::check_divider $divider

    # mirror gain: the largest that meets the pole, full-scale and replay limits
    set target [dict get $design mirror_pole_target]
    set target_replay [dict get $design replay_target]
    set wire_up [lmap key {wire_io_up wire_in_up wire_out_up} {dict get $design $key}]
    set wire_down [lmap key {wire_io_down wire_in_down wire_out_down} {dict get $design $key}]
    set reasons {}
    set found 0
    for {set gain $::spec(gain_max)} {$gain >= $::spec(gain_min)} {incr gain -1} {
        set up [sizing::mirror pfet $length_up $wf $gain $w_up $wire_up]
        set down [sizing::mirror nfet $length_down $wf $gain $w_down $wire_down]
        set poles {}
        foreach corner $tb(corners) {
            dict set poles $corner [list \
                [hand::mirror_pole tb $up $corner [expr {$small_up / $gain}]] \
                [hand::mirror_pole tb $down $corner [expr {$small_down / $gain}]]]
        }
        if {[hand::largest [concat {*}[dict values $poles]]] > $target} {
            dict set reasons $gain "mirror pole above [format %.3g [expr {$target * 1e9}]] ns"
            continue
        }
        set stage [dict create c_load [expr {$::spec(c_load) + [dict get $divider load]}] \
                       r_load $::spec(r_load) vhv $::spec(vhv) up $up down $down]
        if {[catch {sizing::evaluate tb $stage $gain $lsb_up $lsb_down [dict get $design max_code]} evaluation]} {
            dict set reasons $gain $evaluation
            continue
        }
        set worst [hand::largest [lmap x [concat {*}[lmap c [dict values [dict get $evaluation context]] {dict values $c}]] {expr {abs($x)}}]]
        if {$worst > $target_replay} {
            dict set reasons $gain "replay error [format %.4f $worst] V above the [format %.3f $target_replay] V target"
            continue
        }
        set found 1
        break
    }
    if {!$found} {
        hand::fail "no mirror gain from $::spec(gain_min) to $::spec(gain_max) serves: G=$::spec(gain_min) [dict get $reasons $::spec(gain_min)]"
    }
    sizing::check_gain $gain
    set budget [sizing::budget $design [dict get $evaluation points] $divider]
    set model [dict get $evaluation model]
    set context [dict get $evaluation context]

    set worst_level [dict get $evaluation worst_level]
    set dac_up [expr {$lsb_up / $gain}]
    set dac_down [expr {$lsb_down / $gain}]

    # DAC units
    set dnl_factor [sizing::dnl_factor $::spec(dac_bits) [dict get $design dnl_samples] [dict get $design dnl_seed]]
    set sigma_target [sizing::unit_sigma_target [dict get $design dnl_budget_lsb] $dnl_factor]
    set sigma_design [expr {$sigma_target * [dict get $design unit_sigma_margin]}]
    set units [dict create]
    foreach side {up down} current [list $dac_up $dac_down] {
        dict set units $side [sizing::unit ut $current $sigma_design \
            [dict get $design unit_sat_min] [dict get $design unit_fingers]]
    }

    # bias mirror of the DACs: unit current from the bias input
    set bias [dict create device nfet_01v8 w [dict get $design bias_w] l [dict get $design bias_l] \
                  fingers [dict get $design bias_fingers] ratio 1 dummies 1]

    return [dict create design $design tb [array get tb] steps $steps \
                full_up $full_up full_down $full_down small_up $small_up small_down $small_down \
                length_up $length_up length_down $length_down w_up $w_up w_down $w_down \
                gain $gain reasons $reasons up $up down $down poles $poles \
                lsb_up $lsb_up lsb_down $lsb_down lsb_v_up $lsb_v_up lsb_v_down $lsb_v_down \
                dac_up $dac_up dac_down $dac_down divider $divider budget $budget model $model context $context \
                points [dict get $evaluation points] \
                worst_level $worst_level \
                units $units dnl_factor $dnl_factor sigma_target $sigma_target sigma_design $sigma_design \
                bias $bias]
}

# ------------------------------------------------------------------ outputs
proc write_outputs {result folder} {
    file mkdir $folder
    set up [dict get $result up]
    set down [dict get $result down]
    set design [dict get $result design]
    set wf [dict get $design finger_w]
    set model [dict get $result model]

    # layout parameters
    set f [open [file join $folder sizing.tcl] w]
    puts $f "# Generated by sizing/sizing.tcl; rerun 'make sizing', never edit."
    puts $f "dict set sizing bias_mirror {[dict get $result bias]}"
    puts $f "dict set sizing pu_mirror {device pfet_g5v0d10v5 w $wf l [dict get $up length] fingers [dict get $up fingers] ratio [dict get $up gain] row_fingers 24 guard 1}"
    puts $f "dict set sizing pd_mirror {device nfet_g5v0d10v5 w $wf l [dict get $down length] fingers [dict get $down fingers] ratio [dict get $down gain] row_fingers 24 guard 1}"
    set fingers [dict get $design unit_fingers]
    foreach side {up down} {
        set unit [dict get $result units $side chosen]
        puts $f "dict set sizing dac_${side}_array {device nfet_01v8 w [dict get $unit w] l [dict get $unit l] fingers $fingers bits $::spec(dac_bits) ring 1}"
    }
    set divider [dict get $result divider]
    puts $f "dict set sizing divider_array {unit_w [dict get $design mim_unit_w] unit_l [dict get $design mim_unit_l] c1_units [dict get $design c1_units] c2_units [dict get $design c2_units] hold_units [dict get $design c_hold_units] ring 1 shield 1}"
    puts $f "dict set sizing gain [dict get $result gain]"
    puts $f "dict set sizing dac_lsb_up [format %.6g [dict get $result dac_up]]"
    puts $f "dict set sizing dac_lsb_down [format %.6g [dict get $result dac_down]]"
    puts $f "dict set sizing ratio [format %.6g [dict get $result divider ratio]]"
    puts $f "dict set sizing divider_load [format %.6g [dict get $result divider load]]"
    puts $f "dict set sizing dac_node_v [dict get $design dac_node_v]"
    puts $f "dict set sizing unit_sigma_target [format %.6g [dict get $result sigma_target]]"
    puts $f "dict set sizing unit_sigma {up [format %.6g [dict get $result units up chosen sigma]] down [format %.6g [dict get $result units down chosen sigma]]}"
    puts $f "dict set sizing divider {[dict filter $divider key unit units c1 c2 c_hold c_gate c_par c_mid total ratio ratios corner_error level_error]}"
    puts $f "dict set sizing offset_target_mv [format %.4g [dict get $result budget offset_target_mv]]"
    puts $f "dict set sizing small_up [format %.6g [dict get $result small_up]]"
    puts $f "dict set sizing small_down [format %.6g [dict get $result small_down]]"
    dict for {corner pair} [dict get $result poles] {
        puts $f "dict set sizing pole $corner {[format %.4g [lindex $pair 0]] [format %.4g [lindex $pair 1]]}"
    }
    set codes {}
    foreach k [lsort -integer [dict keys [dict get $model tt]]] {
        set entry [dict get $model tt $k]
        set row {}
        dict for {name value} $entry { lappend row $name [expr {round([lindex $value 1])}] }
        lappend codes $k $row
    }
    puts $f "dict set sizing codes {$codes}"
    puts $f "dict set sizing worst_level [dict get $result worst_level]"
    close $f

    # reference units of the unit array bench, sizes written out as numbers
    set f [open [file join $folder unit_ref.spice] w]
    puts $f "* Generated by sizing/sizing.tcl; rerun 'make sizing', never edit."
    foreach side {up down} {
        set unit [dict get $result units $side chosen]
        set wf [prim_value [expr {[dict get $unit w] / double($fingers)}]]
        puts $f ".subckt unit_ref_$side d g s b"
        for {set k 1} {$k <= $fingers} {incr k} {
            puts $f "X$k d g s b sky130_fd_pr__nfet_01v8 w=$wf l=[dict get $unit l]"
        }
        puts $f ".ends unit_ref_$side"
    }
    close $f

    # bench parameters: DAC currents of the tt codes
    set f [open [file join $folder sizing.spice] w]
    puts $f "* Generated by sizing/sizing.tcl; rerun 'make sizing', never edit."
    puts $f ".param gain=[dict get $result gain]"
    puts $f ".param dac_lsb_up=[format %.6g [dict get $result dac_up]] dac_lsb_down=[format %.6g [dict get $result dac_down]]"
    puts $f ".param ratio=[format %.6g [dict get $result divider ratio]]"
    puts $f ".param c_divider=[format %.6g [dict get $result divider load]]"
    puts $f ".param dac_node_v=[dict get $design dac_node_v] c_gate=[format %.6g [dict get $design c_gate]]"
    puts $f ".param mim_w=[dict get $design mim_unit_w] mim_l=[dict get $design mim_unit_l]"
    foreach side {up down} lsb [list [dict get $result dac_up] [dict get $result dac_down]] {
        set unit [dict get $result units $side chosen]
        puts $f ".param unit_i_$side=[format %.6g $lsb]"
    }
    set worst [dict get $result worst_level]
    foreach k [lsort -integer [dict keys [dict get $model tt]]] {
        set entry [dict get $model tt $k]
        foreach name {P0 P1 N2 P2 N1} {
            set code [expr {round([lindex [dict get $entry $name] 1])}]
            set lsb [expr {[string index $name 0] eq "P" ? [dict get $result dac_up] : [dict get $result dac_down]}]
            set current [format %.6g [expr {$code * $lsb}]]
            puts $f ".param i_[string tolower $name]_$k=$current"
            if {$k == $worst} { lappend worst_lines ".param i_[string tolower $name]_w=$current" }
        }
    }
    puts $f "* level $worst, the worst replay level of the hand model"
    puts $f [join $worst_lines "\n"]
    close $f

    # report
    set f [open [file join $folder report.txt] w]
    puts $f [report $result]
    close $f
}

proc report {result} {
    set lines {}
    set design [dict get $result design]
    set up [dict get $result up]
    set down [dict get $result down]
    set divider [dict get $result divider]
    set budget [dict get $result budget]
    lappend lines "Sizing report of the pulser channel"
    lappend lines ""
    lappend lines "Generated by sizing/sizing.tcl from sizing/design.tcl and sizing/device_table.tcl."
    lappend lines "Rerun 'make sizing' to renew it; it is never edited."
    lappend lines ""
    lappend lines "1. Ideal step currents (mA), constant source into 18.29 pF // 4 kOhm"
    lappend lines ""
    lappend lines [format "%-6s %8s %8s %8s %8s %8s" level P0 P1 N2 P2 N1]
    dict for {k currents} [dict get $result steps] {
        set row [format "%-6s" $k]
        foreach name {P0 P1 N2 P2 N1} { append row [format " %8s" [format_current [dict get $currents $name]]] }
        lappend lines $row
    }
    lappend lines ""
    lappend lines "2. Output stage"
    lappend lines ""
    lappend lines [format "%-34s %12s %12s" item pull-up pull-down]
    lappend lines [format "%-34s %12s %12s" "full scale (mA)" [format_current [dict get $result full_up]] [format_current [dict get $result full_down]]]
    lappend lines [format "%-34s %12s %12s" "output LSB (uA)" [format %.2f [expr {[dict get $result lsb_up] * 1e6}]] [format %.2f [expr {[dict get $result lsb_down] * 1e6}]]]
    lappend lines [format "%-34s %12s %12s" "LSB at the end of a step (V)" [format %.4f [dict get $result lsb_v_up]] [format %.4f [dict get $result lsb_v_down]]]
    lappend lines [format "%-34s %12s %12s" "channel length (um)" [dict get $up length] [dict get $down length]]
    lappend lines [format "%-34s %12s %12s" "output width needed (um)" [format %.1f [dict get $result w_up]] [format %.1f [dict get $result w_down]]]
    lappend lines [format "%-34s %12s %12s" "diode fingers" [dict get $up fingers] [dict get $down fingers]]
    lappend lines [format "%-34s %12s %12s" "output fingers" [expr {[dict get $up fingers] * [dict get $up gain]}] [expr {[dict get $down fingers] * [dict get $down gain]}]]
    lappend lines [format "%-34s %12s %12s" "DAC LSB (uA)" [format %.3f [expr {[dict get $result dac_up] * 1e6}]] [format %.3f [expr {[dict get $result dac_down] * 1e6}]]]
    lappend lines ""
    lappend lines "Mirror gain G = [dict get $result gain], the largest that meets every limit. Larger gains fail as follows:"
    lappend lines ""
    set runs {}
    dict for {g why} [dict get $result reasons] {
        if {[llength $runs] && [lindex $runs end 2] eq $why} {
            lset runs end 1 $g
        } else {
            lappend runs [list $g $g $why]
        }
    }
    foreach run $runs {
        lassign $run high low why
        set span [expr {$high == $low ? "G = $high" : "G = $low to $high"}]
        lappend lines [format "  %-14s %s" $span $why]
    }
    lappend lines ""
    lappend lines "Mirror pole at the smallest used step (ns):"
    lappend lines ""
    lappend lines [format "%-10s %10s %10s" corner pull-up pull-down]
    dict for {corner pair} [dict get $result poles] {
        lappend lines [format "%-10s %10.2f %10.2f" $corner [expr {[lindex $pair 0] * 1e9}] [expr {[lindex $pair 1] * 1e9}]]
    }
    lappend lines ""
    lappend lines "3. Codes from the hand model with mirror lag"
    lappend lines ""
    lappend lines "Every level is run at tt, and at the other corners levels 1 and 16 and level"
    lappend lines "[dict get $result worst_level], the worst replay level at tt, which the slew bench also runs."
    lappend lines ""
    lappend lines [format "%-10s %-6s %7s %7s %7s %7s %7s" corner level P0 P1 N2 P2 N1]
    dict for {corner levels} [dict get $result model] {
        foreach k [lsort -integer [dict keys $levels]] {
            set entry [dict get $levels $k]
            set row [format "%-10s %-6s" $corner $k]
            foreach name {P0 P1 N2 P2 N1} { append row [format " %7.2f" [lindex [dict get $entry $name] 1]] }
            lappend lines $row
        }
    }
    lappend lines ""
    lappend lines "N2 replayed after P2 with the code found after P1, end level against VL (V):"
    lappend lines ""
    lappend lines [format "%-10s %-6s %9s" corner level error]
    dict for {corner levels} [dict get $result context] {
        foreach k [lsort -integer [dict keys $levels]] {
            lappend lines [format "%-10s %-6s %9.4f" $corner $k [dict get $levels $k]]
        }
    }
    lappend lines ""
    lappend lines "4. Divider"
    lappend lines ""
    lappend lines [format "%-34s %12s" "unit capacitor, typical (fF)" [format %.1f [expr {[dict get $divider unit] * 1e15}]]]
    lappend lines [format "%-34s %12s" "unit capacitor, MIM high (fF)" [format %.1f [expr {[dict get $divider units high] * 1e15}]]]
    lappend lines [format "%-34s %12s" "unit capacitor, MIM low (fF)" [format %.1f [expr {[dict get $divider units low] * 1e15}]]]
    lappend lines [format "%-34s %12s" "C1, two strings in series (pF)" [format %.3f [expr {[dict get $divider c1] * 1e12}]]]
    lappend lines [format "%-34s %12s" "C2 (pF)" [format %.3f [expr {[dict get $divider c2] * 1e12}]]]
    lappend lines [format "%-34s %12s" "hold capacitor (pF)" [format %.3f [expr {[dict get $divider c_hold] * 1e12}]]]
    lappend lines [format "%-34s %12s" "comparator gate (pF)" [format %.3f [expr {[dict get $divider c_gate] * 1e12}]]]
    lappend lines [format "%-34s %12s" "C_par, divider node (pF)" [format %.3f [expr {[dict get $divider c_par] * 1e12}]]]
    lappend lines [format "%-34s %12s" "C_par, C1 middle node (pF)" [format %.3f [expr {[dict get $divider c_mid] * 1e12}]]]
    lappend lines [format "%-34s %12s" "C_par, across C1 upper half (pF)" [format %.3f [expr {[dict get $divider c_c1a] * 1e12}]]]
    lappend lines [format "%-34s %12s" "C_par, across C1 lower half (pF)" [format %.3f [expr {[dict get $divider c_c1b] * 1e12}]]]
    lappend lines [format "%-34s %12s" "C_par, output to divider (pF)" [format %.3f [expr {[dict get $divider c_out_div] * 1e12}]]]
    lappend lines [format "%-34s %12s" "C_par, output (pF)" [format %.3f [expr {[dict get $design c_par_out] * 1e12}]]]
    lappend lines [format "%-34s %12s" "total (pF)" [format %.3f [expr {[dict get $divider total] * 1e12}]]]
    lappend lines [format "%-34s %12s" "ratio" [format %.4f [dict get $divider ratio]]]
    lappend lines [format "%-34s %12s" "10 V maps to (V)" [format %.3f [expr {10.0 * [dict get $divider ratio]}]]]
    lappend lines [format "%-34s %12s" "ratio shift at MIM corners (%)" [format %.2f [expr {100 * [dict get $divider corner_error]}]]]
    lappend lines [format "%-34s %12s" "ratio shift over levels (%)" [format %.2f [expr {100 * [dict get $divider level_error]}]]]
    lappend lines [format "%-34s %12s" "load on the output (pF)" [format %.3f [expr {[dict get $divider load] * 1e12}]]]
    lappend lines ""
    lappend lines "The unit capacitors come from sizing/unit_table.tcl, the kit's model at the"
    lappend lines "typical, high and low MIM corners. The C_par figures are the divider array's"
    lappend lines "extracted wiring (design inputs c_par_*); the output's wiring to ground"
    lappend lines "joins the load on the output."
    lappend lines ""
    lappend lines "5. Amplitude budget (V, output referred)"
    lappend lines ""
    lappend lines "The budget is worked at every evaluated level and corner. The level below"
    lappend lines "leaves the least room for the comparator offset and sets its target."
    lappend lines ""
    lappend lines [format "%-44s %8s" "level, corner" "[dict get $budget level], [dict get $budget corner]"]
    lappend lines [format "%-44s %8s" "step with the largest quantization error" [dict get $budget step]]
    lappend lines [format "%-44s %8s" "quantization with DNL, propagated" [format %.3f [dict get $budget quantization]]]
    lappend lines [format "%-44s %8s" "divider ratio, MIM corners and levels" [format %.3f [dict get $budget ratio_term]]]
    lappend lines [format "%-44s %8s" "replay against calibration context" [format %.3f [dict get $budget replay]]]
    lappend lines [format "%-44s %8s" "total without comparator offset" [format %.3f [dict get $budget without]]]
    lappend lines [format "%-44s %8s" "left for comparator offset" [format %.3f [dict get $budget offset_share]]]
    lappend lines [format "%-44s %8s" "comparator offset at 3 sigma (mV)" [format %.2f [dict get $budget offset_mv]]]
    lappend lines [format "%-44s %8s" "comparator offset design target (mV)" [format %.2f [dict get $budget offset_target_mv]]]
    lappend lines ""
    lappend lines "DNL allowance [dict get $design dnl_budget_lsb] LSB. Each code ends its step within -0.5 - DNL to"
    lappend lines "+0.5 codes of its target, mirrored for falling steps, when the step starts as"
    lappend lines "in calibration. A replayed step adds its carry, the change of its end level"
    lappend lines "per change of its start level, times its start's difference from"
    lappend lines "calibration. The worst sum over both bursts is the quantization term."
    lappend lines ""
    lappend lines "Moves of the end level for one code (V), carries, and budget terms at each"
    lappend lines "evaluated level:"
    lappend lines ""
    lappend lines [format "%-8s %-5s %6s %6s %6s %6s %6s  %5s %5s %5s %5s  %6s %6s" \
        corner level P0 P1 N2 P2 N1 cP1 cN2 cP2 cN1 quant left]
    dict for {corner levels} [dict get $result points] {
        foreach k [lsort -integer [dict keys $levels]] {
            set point [dict get $levels $k]
            set one [dict create $corner [dict create $k $point]]
            set row [sizing::budget $design $one $divider]
            set line [format "%-8s %-5s" $corner $k]
            foreach name {P0 P1 N2 P2 N1} { append line [format " %6.4f" [dict get $point moves $name]] }
            append line " "
            foreach name {P1 N2 P2 N1} { append line [format " %5.3f" [dict get $point carries $name]] }
            append line [format "  %6.3f %6.3f" [dict get $row quantization] [dict get $row offset_share]]
            lappend lines $line
        }
    }
    lappend lines ""
    lappend lines "6. DAC units"
    lappend lines ""
    lappend lines "The unit array bench takes, in each mismatch run, the signed step error of"
    lappend lines "largest magnitude over all codes. A Monte Carlo of [dict get $design dnl_samples] draws of small unit"
    lappend lines "errors (seed [dict get $design dnl_seed]) gives its spread as [format %.3f [dict get $result dnl_factor]] unit mismatches, where the"
    lappend lines "mid-scale step alone gives sqrt(63) = 7.937. The unit mismatch may be at most"
    lappend lines "the DNL allowance over 3 times that: [format %.3f [expr {100 * [dict get $result sigma_target]}]] %. The sizing holds the hand figure"
    lappend lines "to [dict get $design unit_sigma_margin] of that, [format %.3f [expr {100 * [dict get $result sigma_design]}]] %. The hand figure is gm/id times the kit's"
    lappend lines "threshold constant of nfet_01v8 over sqrt(W L), with the unit's largest"
    lappend lines "gm/id over the corners (ss_cold) from sizing/unit_table.tcl. Saturation is"
    lappend lines "the unit's current at the DAC node of [dict get $design dac_node_v] V over its current 0.2 V"
    lappend lines "higher, least over the corners, at least [dict get $design unit_sat_min]. The chosen unit has"
    lappend lines "the least gate area of those that pass."
    lappend lines ""
    lappend lines [format "%-10s %6s %6s %8s %7s %9s %7s %5s" DAC "L (um)" "W (um)" "WL (um2)" gm/id "sigma (%)" sat pass]
    foreach side {up down} name {pull-up pull-down} {
        set entry [dict get $result units $side]
        foreach c [dict get $entry candidates] {
            lappend lines [format "%-10s %6s %6s %8.1f %7.2f %9.3f %7.4f %5s" $name [dict get $c l] [dict get $c w] \
                [dict get $c area] [dict get $c gm_id] [expr {100 * [dict get $c sigma]}] [dict get $c sat] \
                [expr {[dict get $c fits] ? "yes" : "no"}]]
        }
    }
    lappend lines ""
    foreach side {up down} name {pull-up pull-down} {
        set unit [dict get $result units $side chosen]
        lappend lines [format "%s unit: W %s um, L %s um, %s fingers, %.3f %% at [format %.2f [expr {[dict get $result units $side current] * 1e6}]] uA" \
            $name [dict get $unit w] [dict get $unit l] [dict get $design unit_fingers] [expr {100 * [dict get $unit sigma]}]]
    }
    return [join $lines "\n"]
}

# ------------------------------------------------------------------ main
if {[catch {size_channel $options} result]} {
    puts stderr "sizing: $result"
    exit 1
}
write_outputs $result [dict get $options -out]
puts "sizing: gain [dict get $result gain], ratio [format %.4f [dict get $result divider ratio]], report in [file join [dict get $options -out] report.txt]"
