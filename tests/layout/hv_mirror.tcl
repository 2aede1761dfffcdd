# ==============================================================================
# hv_mirror.tcl  Parameter checks and row plans of the HV mirror
# ==============================================================================

set base [hv_mirror::defaults]

# ------------------------------------------------------------------ accepted
test hv_mirror-1.1 {defaults pass} -body {
    hv_mirror::check $base
} -result $base

test hv_mirror-1.2 {n-type at its least size passes} -body {
    hv_mirror::check [with $base device nfet_g5v0d10v5 w 0.42 l 0.5]
    return ok
} -result ok

test hv_mirror-1.3 {ratio 1 and 64 pass} -body {
    hv_mirror::check [with $base ratio 1]
    hv_mirror::check [with $base ratio 64]
    return ok
} -result ok

test hv_mirror-1.4 {guard 0 passes} -body {
    hv_mirror::check [with $base guard 0]
    return ok
} -result ok

test hv_mirror-1.6 {fingers 128 pass} -body {
    hv_mirror::check [with $base fingers 128]
    return ok
} -result ok

test hv_mirror-1.5 {diode longer than a row passes} -body {
    hv_mirror::check [with $base fingers 57 ratio 3 row_fingers 24]
    return ok
} -result ok

# ------------------------------------------------------------------ sizes
test hv_mirror-2.1 {w just under the minimum} -body {
    hv_mirror::check [with $base w 0.41]
} -returnCodes error -result {hv_mirror: w 0.41 is below the pfet_g5v0d10v5 minimum of 0.42 um}

test hv_mirror-2.2 {l just under the minimum} -body {
    hv_mirror::check [with $base device nfet_g5v0d10v5 l 0.49]
} -returnCodes error -result {hv_mirror: l 0.49 is below the nfet_g5v0d10v5 minimum of 0.50 um}

test hv_mirror-2.3 {thin-oxide device refused} -body {
    hv_mirror::check [with $base device pfet_01v8 l 0.5]
} -returnCodes error -result {hv_mirror: device 'pfet_01v8' is not one of: pfet_g5v0d10v5, nfet_g5v0d10v5}

# ------------------------------------------------------------------ counts
test hv_mirror-3.1 {ratio 0} -body {
    hv_mirror::check [with $base ratio 0]
} -returnCodes error -result {hv_mirror: ratio 0 is outside 1 to 64}

test hv_mirror-3.2 {ratio 65} -body {
    hv_mirror::check [with $base ratio 65]
} -returnCodes error -result {hv_mirror: ratio 65 is outside 1 to 64}

test hv_mirror-3.3 {fingers 0} -body {
    hv_mirror::check [with $base fingers 0]
} -returnCodes error -result {hv_mirror: fingers 0 is outside 1 to 128}

test hv_mirror-3.4 {fingers 129} -body {
    hv_mirror::check [with $base fingers 129]
} -returnCodes error -result {hv_mirror: fingers 129 is outside 1 to 128}

test hv_mirror-3.5 {row_fingers 1} -body {
    hv_mirror::check [with $base row_fingers 1]
} -returnCodes error -result {hv_mirror: row_fingers 1 is outside 2 to 200}

test hv_mirror-3.6 {row_fingers 201} -body {
    hv_mirror::check [with $base row_fingers 201]
} -returnCodes error -result {hv_mirror: row_fingers 201 is outside 2 to 200}

test hv_mirror-3.8 {guard 2} -body {
    hv_mirror::check [with $base guard 2]
} -returnCodes error -result {hv_mirror: guard 2 is outside 0 to 1}

test hv_mirror-3.10 {well 5 passes} -body {
    hv_mirror::check [with $base well 5]
    return ok
} -result ok

test hv_mirror-3.11 {well 12} -body {
    hv_mirror::check [with $base well 12]
} -returnCodes error -result {hv_mirror: well '12' is not 5 or 10}

test hv_mirror-3.9 {ratio with a decimal point} -body {
    hv_mirror::check [with $base ratio 20.0]
} -returnCodes error -result {hv_mirror: ratio '20.0' is not a whole number}

# ------------------------------------------------------------------ keys and values
foreach key {device w l fingers ratio row_fingers guard well} {
    test hv_mirror-4.$key "missing $key" -body {
        hv_mirror::check [with $base $key -]
    } -returnCodes error -result "hv_mirror: missing parameter '$key'"
}

test hv_mirror-4.1 {unknown key} -body {
    hv_mirror::check [with $base dummies 1]
} -returnCodes error -result {hv_mirror: unknown parameter 'dummies'}

test hv_mirror-4.2 {w abc} -body {
    hv_mirror::check [with $base w abc]
} -returnCodes error -result {hv_mirror: w 'abc' is not a positive decimal number}

test hv_mirror-4.3 {l 1.0.0} -body {
    hv_mirror::check [with $base l 1.0.0]
} -returnCodes error -result {hv_mirror: l '1.0.0' is not a positive decimal number}

test hv_mirror-4.4 {row_fingers abc} -body {
    hv_mirror::check [with $base row_fingers abc]
} -returnCodes error -result {hv_mirror: row_fingers 'abc' is not a whole number}

test hv_mirror-4.5 {negative w} -body {
    hv_mirror::check [with $base w -5.0]
} -returnCodes error -result {hv_mirror: w '-5.0' is not a positive decimal number}

# ------------------------------------------------------------------ plans
test hv_mirror-5.1 {default plan} -body {
    hv_mirror::plan $base
} -result {{{o 16}} {{o 18}} {{o 6} {d 4} {o 6}} {{o 18}} {{o 16}}}

# Sweeps the sizes the sizing script may pick; returns the faults found.
proc sweep {device} {
    set faults {}
    foreach fingers {1 2 3 4 5 7 8 19 57} {
        foreach ratio {1 3 5 11 20 40} {
            foreach row_fingers {2 8 13 24 40} {
                set params [with [hv_mirror::defaults] device $device \
                    fingers $fingers ratio $ratio row_fingers $row_fingers]
                set rows [hv_mirror::plan $params]
                set tag "$fingers/$ratio/$row_fingers"
                set counts [plan_counts $rows]
                if {[dict get $counts d] != $fingers ||
                    [dict get $counts o] != $fingers * $ratio} {
                    lappend faults "$tag: counts $counts"
                }
                set diode_rows {}
                for {set r 0} {$r < [llength $rows]} {incr r} {
                    set row [lindex $rows $r]
                    set labels [lmap block $row { lindex $block 0 }]
                    set total 0
                    foreach block $row { incr total [lindex $block 1] }
                    if {$total > $row_fingers} {
                        lappend faults "$tag: row $r holds $total"
                    }
                    if {"d" in $labels} {
                        lappend diode_rows $r
                        set count [lindex $row [lsearch $labels d] 1]
                        if {$total - $count > 1 && $labels ne {o d o}} {
                            lappend faults "$tag: diode row $labels"
                        }
                    }
                    set fault [run_faults [prim::runs $row 1] 1]
                    if {$fault ne {}} { lappend faults "$tag: row $r $fault" }
                }
                set low [lindex $diode_rows 0]
                set high [lindex $diode_rows end]
                if {abs($low + $high - [llength $rows] + 1) > 1 ||
                    [llength $diode_rows] != $high - $low + 1} {
                    lappend faults "$tag: diode rows $diode_rows of [llength $rows]"
                }
            }
        }
    }
    return $faults
}

test hv_mirror-5.2 {p-type plans over the sizing range} -body {
    sweep pfet_g5v0d10v5
} -result {}

test hv_mirror-5.3 {n-type plans over the sizing range} -body {
    sweep nfet_g5v0d10v5
} -result {}

test hv_mirror-5.4 {mirrored rows hold equal output} -body {
    set rows [hv_mirror::plan [with $base fingers 2 ratio 30 row_fingers 12]]
    set totals [lmap row $rows { tcl::mathop::+ {*}[lmap block $row { lindex $block 1 }] }]
    expr {$totals eq [lreverse $totals]}
} -result 1

test hv_mirror-5.5 {a long diode spreads over the middle rows} -body {
    lrange [hv_mirror::plan [with $base fingers 57 ratio 3 row_fingers 24]] 4 6
} -result {{{o 1} {d 19} {o 1}} {{o 1} {d 19} {o 2}} {{o 1} {d 19} {o 1}}}

# ------------------------------------------------------------------ netlists
test hv_mirror-6.1 {pu_mirror ports and finger count} -body {
    set lines [split [string trim [hv_mirror::spice pu_mirror $base]] \n]
    list [lindex $lines 0] [llength [lsearch -all $lines X*]] [lindex $lines end]
} -result {{.subckt pu_mirror VHV IN OUT VSS} 84 {.ends pu_mirror}}

test hv_mirror-6.2 {pd_mirror ports and output line} -body {
    set params [with $base device nfet_g5v0d10v5 fingers 2]
    set lines [split [hv_mirror::spice pd_mirror $params] \n]
    list [lindex $lines 0] [lindex $lines 3]
} -result {{.subckt pd_mirror IN OUT VSS} {XO1 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2}}

test hv_mirror-6.3 {no substrate port without the guard rings} -body {
    lindex [split [hv_mirror::spice top [with $base guard 0]] \n] 0
} -result {.subckt top VHV IN OUT}
