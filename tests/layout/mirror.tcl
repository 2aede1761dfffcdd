# ==============================================================================
# mirror.tcl  Parameter checks and plan of the unit mirror
# ==============================================================================

set base [mirror::defaults]

# ------------------------------------------------------------------ accepted
test mirror-1.1 {defaults pass} -body {
    mirror::check $base
} -result $base

test mirror-1.2 {every device at its least size passes} -body {
    foreach {device w l} {
        nfet_01v8       0.42  0.26
        pfet_01v8       0.42  0.26
        nfet_g5v0d10v5  0.42  0.50
        pfet_g5v0d10v5  0.42  0.50
    } {
        mirror::check [with $base device $device w $w l $l]
    }
    return ok
} -result ok

test mirror-1.3 {upper limits pass} -body {
    mirror::check [with $base w 20 l 10 fingers 64 ratio 64 dummies 4]
    return ok
} -result ok

test mirror-1.4 {no dummies pass} -body {
    mirror::check [with $base dummies 0]
    return ok
} -result ok

# ------------------------------------------------------------------ sizes
test mirror-2.1 {w just under the 1.8 V minimum} -body {
    mirror::check [with $base w 0.41]
} -returnCodes error -result {mirror: w 0.41 is below the nfet_01v8 minimum of 0.42 um}

test mirror-2.2 {w just under the 5 V minimum} -body {
    mirror::check [with $base device pfet_g5v0d10v5 w 0.41 l 0.5]
} -returnCodes error -result {mirror: w 0.41 is below the pfet_g5v0d10v5 minimum of 0.42 um}

test mirror-2.3 {l just under the 1.8 V kit minimum} -body {
    mirror::check [with $base l 0.14]
} -returnCodes error -result {mirror: l 0.14 is below the nfet_01v8 minimum of 0.15 um}

test mirror-2.4 {l just under the 5 V kit minimum} -body {
    mirror::check [with $base device nfet_g5v0d10v5 l 0.49]
} -returnCodes error -result {mirror: l 0.49 is below the nfet_g5v0d10v5 minimum of 0.50 um}

test mirror-2.5 {l just under the shortest row gate} -body {
    mirror::check [with $base device pfet_01v8 l 0.25]
} -returnCodes error -match glob -result {mirror: l 0.25 is below 0.26 um*}

test mirror-2.6 {w just over the widest finger} -body {
    mirror::check [with $base w 20.01]
} -returnCodes error -match glob -result {mirror: w 20.01 is above 20.0 um*}

test mirror-2.7 {l just over the longest gate} -body {
    mirror::check [with $base l 10.01]
} -returnCodes error -result {mirror: l 10.01 is above 10.0 um}

test mirror-2.8 {w off the 10 nm grid} -body {
    mirror::check [with $base w 2.005]
} -returnCodes error -result {mirror: w 2.005 is not a multiple of 0.01 um}

# ------------------------------------------------------------------ counts
test mirror-3.1 {fingers 0} -body {
    mirror::check [with $base fingers 0]
} -returnCodes error -result {mirror: fingers 0 is outside 1 to 64}

test mirror-3.2 {fingers 65} -body {
    mirror::check [with $base fingers 65]
} -returnCodes error -result {mirror: fingers 65 is outside 1 to 64}

test mirror-3.3 {ratio 0} -body {
    mirror::check [with $base ratio 0]
} -returnCodes error -result {mirror: ratio 0 is outside 1 to 64}

test mirror-3.4 {ratio 65} -body {
    mirror::check [with $base ratio 65]
} -returnCodes error -result {mirror: ratio 65 is outside 1 to 64}

test mirror-3.5 {dummies 5} -body {
    mirror::check [with $base dummies 5]
} -returnCodes error -result {mirror: dummies 5 is outside 0 to 4}

test mirror-3.6 {fractional fingers} -body {
    mirror::check [with $base fingers 2.0]
} -returnCodes error -result {mirror: fingers '2.0' is not a whole number}

test mirror-3.7 {negative dummies} -body {
    mirror::check [with $base dummies -1]
} -returnCodes error -result {mirror: dummies '-1' is not a whole number}

# ------------------------------------------------------------------ keys and values
foreach key {device w l fingers ratio dummies} {
    test mirror-4.$key "missing $key" -body {
        mirror::check [with $base $key -]
    } -returnCodes error -result "mirror: missing parameter '$key'"
}

test mirror-4.1 {unknown key} -body {
    mirror::check [with $base row_fingers 8]
} -returnCodes error -result {mirror: unknown parameter 'row_fingers'}

test mirror-4.2 {not a dictionary} -body {
    mirror::check {device nfet_01v8 w}
} -returnCodes error -result {mirror: parameters are not a key-value list}

test mirror-4.3 {unknown device} -body {
    mirror::check [with $base device nfet_03v3_nvt]
} -returnCodes error -match glob -result {mirror: device 'nfet_03v3_nvt' is not one of: *}

test mirror-4.4 {kit model name instead of device} -body {
    mirror::check [with $base device sky130_fd_pr__nfet_01v8]
} -returnCodes error -match glob -result {mirror: device 'sky130_fd_pr__nfet_01v8' *}

test mirror-4.5 {w abc} -body {
    mirror::check [with $base w abc]
} -returnCodes error -result {mirror: w 'abc' is not a positive decimal number}

test mirror-4.6 {l 1.0.0} -body {
    mirror::check [with $base l 1.0.0]
} -returnCodes error -result {mirror: l '1.0.0' is not a positive decimal number}

test mirror-4.7 {empty w} -body {
    mirror::check [with $base w {}]
} -returnCodes error -result {mirror: w '' is not a positive decimal number}

test mirror-4.8 {ratio abc} -body {
    mirror::check [with $base ratio abc]
} -returnCodes error -result {mirror: ratio 'abc' is not a whole number}

test mirror-4.9 {exponent form} -body {
    mirror::check [with $base w 2e0]
} -returnCodes error -result {mirror: w '2e0' is not a positive decimal number}

# ------------------------------------------------------------------ plan and netlist
test mirror-5.1 {one row with the diode between output halves} -body {
    mirror::plan [with $base fingers 2 ratio 3]
} -result {{{o 3} {d 2} {o 3}}}

test mirror-5.2 {runs wire every finger by role} -body {
    set faults {}
    foreach fingers {1 2 3 4} {
        foreach ratio {1 2 3 5} {
            foreach dummies {0 1 2} {
                set params [with $base fingers $fingers ratio $ratio dummies $dummies]
                set row [lindex [mirror::plan $params] 0]
                set fault [run_faults [prim::runs $row $dummies] $dummies]
                if {$fault ne {}} { lappend faults "$fingers/$ratio/$dummies: $fault" }
            }
        }
    }
    set faults
} -result {}

test mirror-5.3 {netlist of the bias mirror} -body {
    mirror::spice bias_mirror $base
} -result {.subckt bias_mirror IN OUT VSS
XD1 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XD2 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XO1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
XO2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
.ends bias_mirror
}

test mirror-5.4 {a p-type mirror adds its supply and substrate ports} -body {
    lindex [split [mirror::spice top [with $base device pfet_01v8]] \n] 0
} -result {.subckt top VDD IN OUT VSS}

test mirror-5.5 {netlist refuses bad parameters} -body {
    mirror::spice top [with $base fingers 0]
} -returnCodes error -result {mirror: fingers 0 is outside 1 to 64}
