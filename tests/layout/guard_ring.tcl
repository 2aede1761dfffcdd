# ==============================================================================
# guard_ring.tcl  Parameter checks, ring plans and contact spacing
# ==============================================================================

set ring [guard_ring::defaults]

# Largest distance between neighbouring contact centres along one side.
proc widest_step {centres} {
    set widest 0.0
    for {set k 1} {$k < [llength $centres]} {incr k} {
        lassign [lindex $centres [expr {$k - 1}]] x0 y0
        lassign [lindex $centres $k] x1 y1
        set widest [expr {max($widest, abs($x1 - $x0) + abs($y1 - $y0))}]
    }
    return $widest
}

# Contacts of the bottom side of a loop, in order.
proc bottom_side {loop pitch} {
    lassign $loop x0 y0
    set side {}
    foreach centre [guard_ring::contacts $loop $pitch] {
        if {abs([lindex $centre 1] - $y0) < 1e-9 && [lindex $centre 0] > $x0} {
            lappend side $centre
        }
    }
    return $side
}

# ------------------------------------------------------------------ accepted
test guard_ring-1.1 {defaults pass} -body {
    guard_ring::check $ring
} -result $ring

test guard_ring-1.2 {NMOS ring without an outer ring passes} -body {
    guard_ring::check [with $ring device nfet_g5v0d10v5 outer 0 net VSS]
    return ok
} -result ok

test guard_ring-1.3 {5 V well passes} -body {
    guard_ring::check [with $ring well 5 outer 0 net VDD5]
    return ok
} -result ok

# ------------------------------------------------------------------ refused
test guard_ring-2.1 {pitch one grid step under the least pitch} -body {
    guard_ring::check [with $ring pitch 0.335]
} -returnCodes error -result {guard_ring: pitch 0.335 is below the least contact pitch 0.34}

test guard_ring-2.2 {width off the grid} -body {
    guard_ring::check [with $ring width 0.292]
} -returnCodes error -result {guard_ring: width 0.292 is not on the 5 nm grid}

test guard_ring-2.3 {outer ring around an NMOS} -body {
    guard_ring::check [with $ring device nfet_g5v0d10v5]
} -returnCodes error -result {guard_ring: an outer ring is drawn only around a PMOS well}

test guard_ring-2.4 {well 12} -body {
    guard_ring::check [with $ring well 12]
} -returnCodes error -result {guard_ring: well '12' is not 5 or 10}

test guard_ring-2.5 {box narrower than 0.6 um} -body {
    guard_ring::check [with $ring box {0 0 0.595 10}]
} -returnCodes error -result {guard_ring: box '0 0 0.595 10' is smaller than 0.6 um on a side}

test guard_ring-2.6 {box of three numbers} -body {
    guard_ring::check [with $ring box {0 0 10}]
} -returnCodes error -result {guard_ring: box '0 0 10' is not four numbers}

test guard_ring-2.7 {net that is not a name} -body {
    guard_ring::check [with $ring net {V HV}]
} -returnCodes error -result {guard_ring: net 'V HV' is not a net name}

test guard_ring-2.8 {thin-oxide device} -body {
    guard_ring::check [with $ring device pfet_01v8]
} -returnCodes error -result {guard_ring: device 'pfet_01v8' is not nfet_g5v0d10v5 or pfet_g5v0d10v5}

test guard_ring-2.9 {unknown key} -body {
    guard_ring::check [dict merge $ring {spacing 1}]
} -returnCodes error -result {guard_ring: unknown parameter 'spacing'}

test guard_ring-2.10 {garbled parameters} -body {
    guard_ring::check {device}
} -returnCodes error -result {guard_ring: parameters are not a key-value list}

foreach key {device well box width pitch outer net outer_net metal label} {
    test guard_ring-3.$key "missing $key" -body {
        guard_ring::check [with $ring $key -]
    } -returnCodes error -result "guard_ring: missing parameter '$key'"
}

# ------------------------------------------------------------------ plans
# Box 0..10: ring tap out to 0.29, nwell 0.33 further (-0.62), outer p ring
# 0.43 past the nwell (-1.05) and 0.29 wide (-1.34).
test guard_ring-4.1 {PMOS ring, nwell and outer ring against a hand calculation} -body {
    set plan [guard_ring::plan [with $ring box {0 0 10 10}]]
    set inner [lindex [dict get $plan rings] 0]
    set outer [lindex [dict get $plan rings] 1]
    list [dict get $inner type] [dict get $inner outer] [dict get $plan nwell] \
         [dict get $outer type] [dict get $outer inner] [dict get $plan bound]
} -result {n {-0.29 -0.29 10.29 10.29} {-0.62 -0.62 10.62 10.62} p {-1.05 -1.05 11.05 11.05} {-1.34 -1.34 11.34 11.34}}

test guard_ring-4.2 {NMOS ring has no nwell and its bound is the ring} -body {
    set plan [guard_ring::plan [with $ring device nfet_g5v0d10v5 outer 0 box {0 0 10 10}]]
    list [llength [dict get $plan rings]] [dict get $plan nwell] [dict get $plan bound] [dict get $plan keepout]
} -result {1 {} {-0.29 -0.29 10.29 10.29} {-0.29 -0.29 10.29 10.29}}

# Every well can face a 10 V well, which keeps 2.5 um to any well on
# another net (hv.nwell.1), so each keeps out half of it. Past the nwell at
# -0.62: -1.87, beyond the 10 V outer ring's edge at -1.34.
test guard_ring-4.5 {keep-out of a 10 V and a 5 V well} -body {
    set ten [guard_ring::plan [with $ring box {0 0 10 10}]]
    set five [guard_ring::plan [with $ring box {0 0 10 10} well 5 outer 0 net VDD5]]
    list [dict get $ten keepout] [dict get $five keepout]
} -result {{-1.87 -1.87 11.87 11.87} {-1.87 -1.87 11.87 11.87}}

test guard_ring-4.8 {well spacing in both orders of the classes} -body {
    list [guard_ring::well_space 10 5] [guard_ring::well_space 5 10] \
         [guard_ring::well_space 1.8 5] [guard_ring::well_space 5 1.8] [guard_ring::well_space 1.8 1.8]
} -result {2.50 2.50 2.00 2.00 1.27}

test guard_ring-4.9 {a well class without a spacing is refused} -body {
    guard_ring::well_space 10 3.3
} -returnCodes error -result {guard_ring: no well spacing between '10' and '3.3'}

# Two cells abut on their keep-outs, the second to the right of the first,
# and the spacing between their nwells is held to the rule of the pair:
# 2.5 um where a 10 V well takes part (hv.nwell.1), 2.0 um between a 5 V
# and a 1.8 V well (hvnwell.8). Each keep-out is 1.25 um, so the wells
# meet at 2.5 um in every order.
proc abutted {first second} {
    set a [guard_ring::plan $first]
    set b [guard_ring::plan $second]
    set shift [expr {[lindex [dict get $a keepout] 2] - [lindex [dict get $b keepout] 0]}]
    set space [expr {[lindex [dict get $b nwell] 0] + $shift - [lindex [dict get $a nwell] 2]}]
    return [format %.3f $space]
}

set ten_cell  [with $ring box {0 0 10 10}]
set five_cell [with $ring box {0 0 6 8} well 5 outer 0 net VDD5]
set low_cell  [with $ring device pfet_01v8 well 1.8 outer 0 net VDD pitch 0.34 box {0 0 4 4}]
foreach {name first second rule} [list \
    10v-5v   $ten_cell  $five_cell 2.5 \
    5v-10v   $five_cell $ten_cell  2.5 \
    5v-1.8v  $five_cell $low_cell  2.0 \
    1.8v-5v  $low_cell  $five_cell 2.0 \
    10v-1.8v $ten_cell  $low_cell  2.5 \
    1.8v-10v $low_cell  $ten_cell  2.5] {
    test guard_ring-4.7-$name "wells at abutting keep-outs keep their spacing ($name)" -body {
        set space [abutted $first $second]
        list $space [expr {$space >= $rule - 1e-9}]
    } -result {2.500 1}
}

# NMOS diffusion 1..3: p ring 0.37 away (hvdifftap.15b); PMOS 0.27 (difftap.3).
test guard_ring-4.6 {ring inner edge around diffusion} -body {
    list [guard_ring::around nfet_g5v0d10v5 {1 1 3 2}] [guard_ring::around pfet_g5v0d10v5 {1 1 3 2}]
} -result {{0.63 0.63 3.37 2.37} {0.73 0.73 3.27 2.27}}

test guard_ring-4.3 {5 V PMOS well gets no outer ring by default} -body {
    set params [guard_ring::for_well pfet_g5v0d10v5 5 {0 0 10 10} VDD5]
    llength [dict get [guard_ring::plan $params] rings]
} -result 1

test guard_ring-4.4 {10 V PMOS well gets the outer ring} -body {
    set params [guard_ring::for_well pfet_g5v0d10v5 10 {0 0 10 10} VHV]
    llength [dict get [guard_ring::plan $params] rings]
} -result 2

# ------------------------------------------------------------------ contacts
# Loop side 0..4.48: first contact 0.06 past the corner, last 0.34 short of
# the next one, a span of 4.08 = 6 x 0.68, so every step is exactly 0.68.
test guard_ring-5.1 {span of whole pitches gives the pitch} -body {
    set side [bottom_side {0 0 4.48 4.48} 0.68]
    list [llength $side] [lindex $side 0 0] [lindex $side end 0] [format %.3f [widest_step $side]]
} -result {7 0.06 4.14 0.680}

# Span 4.09 over 0.68: seven steps of 0.585 or 0.58, never more than the pitch.
test guard_ring-5.2 {uneven span stays within the pitch} -body {
    set side [bottom_side {0 0 4.49 4.49} 0.68]
    list [llength $side] [format %.3f [widest_step $side]]
} -result {8 0.585}

# Span 4.08 at the largest pitch that the gap rule allows: 4 steps of 1.02.
test guard_ring-5.3 {pitch of the gap rule} -body {
    set side [bottom_side {0 0 4.48 4.48} 1.02]
    format %.3f [widest_step $side]
} -result 1.020

test guard_ring-5.4 {no two contacts closer than the least pitch} -body {
    set centres [guard_ring::contacts {0 0 0.89 0.89} 0.34]
    set least 1e9
    foreach a $centres {
        foreach b $centres {
            if {$a eq $b} continue
            set d [expr {max(abs([lindex $a 0] - [lindex $b 0]), abs([lindex $a 1] - [lindex $b 1]))}]
            set least [expr {min($least, $d)}]
        }
    }
    expr {$least >= 0.34 - 1e-9}
} -result 1

# ------------------------------------------------------------------ netlist
test guard_ring-6.1 {view of a PMOS ring with its outer ring} -body {
    guard_ring::spice ring_test $ring
} -result ".subckt ring_test VHV VSS\n.ends ring_test\n"

test guard_ring-6.2 {view of an NMOS ring} -body {
    guard_ring::spice ring_test [with $ring device nfet_g5v0d10v5 outer 0 net VSS]
} -result ".subckt ring_test VSS\n.ends ring_test\n"

# ------------------------------------------------------------------ 1.8 V rings
set lv_ring [with $ring device nfet_01v8 well 1.8 outer 0 net VSS]

test guard_ring-7.1 {1.8 V NMOS ring passes} -body {
    guard_ring::check $lv_ring
} -result $lv_ring

test guard_ring-7.2 {1.8 V PMOS ring passes} -body {
    guard_ring::check [with $lv_ring device pfet_01v8 net VDD]
    return ok
} -result ok

test guard_ring-7.3 {1.8 V PMOS ring with an outer ring passes} -body {
    guard_ring::check [with $lv_ring device pfet_01v8 net VDD outer 1]
    return ok
} -result ok

test guard_ring-7.4 {1.8 V ring at the least pitch passes} -body {
    guard_ring::check [with $lv_ring pitch 0.34 width 0.17]
    return ok
} -result ok

test guard_ring-8.1 {1.8 V pitch one grid step under the least pitch} -body {
    guard_ring::check [with $lv_ring pitch 0.335]
} -returnCodes error -result {guard_ring: pitch 0.335 is below the least contact pitch 0.34}

test guard_ring-8.2 {1.8 V width one grid step under a contact} -body {
    guard_ring::check [with $lv_ring width 0.165]
} -returnCodes error -result {guard_ring: width 0.165 cannot hold a 0.17 um contact}

test guard_ring-8.3 {outer ring around a 1.8 V NMOS} -body {
    guard_ring::check [with $lv_ring outer 1]
} -returnCodes error -result {guard_ring: an outer ring is drawn only around a PMOS well}

test guard_ring-8.4 {1.8 V device in a 5 V well} -body {
    guard_ring::check [with $lv_ring well 5]
} -returnCodes error -result {guard_ring: device 'nfet_01v8' is not nfet_g5v0d10v5 or pfet_g5v0d10v5}

test guard_ring-8.5 {5 V device in a 1.8 V well} -body {
    guard_ring::check [with $lv_ring device nfet_g5v0d10v5]
} -returnCodes error -result {guard_ring: device 'nfet_g5v0d10v5' is not nfet_01v8 or pfet_01v8}

test guard_ring-8.6 {low-threshold device in a 1.8 V well} -body {
    guard_ring::check [with $lv_ring device nfet_01v8_lvt]
} -returnCodes error -result {guard_ring: device 'nfet_01v8_lvt' is not nfet_01v8 or pfet_01v8}

test guard_ring-8.7 {1.8 V device with well 3.3} -body {
    guard_ring::check [with $lv_ring well 3.3]
} -returnCodes error -result {guard_ring: well '3.3' is not 1.8}

test guard_ring-8.8 {unknown device and well} -body {
    guard_ring::check [with $lv_ring device nfet_01v8_lvt well 3.3]
} -returnCodes error -result {guard_ring: device 'nfet_01v8_lvt' is not one of nfet_g5v0d10v5, pfet_g5v0d10v5, nfet_01v8, pfet_01v8}

# Box 0..10: ring tap out to 0.29, nwell 0.18 further (difftap.10) at -0.47,
# keep-out half of the 2.5 um that a 10 V well asks (hv.nwell.1) past it at
# -1.72. An outer p ring starts 0.13 past the nwell (difftap.11) at -0.60
# and ends at -0.89.
test guard_ring-9.1 {1.8 V PMOS ring and nwell against a hand calculation} -body {
    set plan [guard_ring::plan [with $lv_ring device pfet_01v8 net VDD box {0 0 10 10}]]
    set inner [lindex [dict get $plan rings] 0]
    list [dict get $inner type] [dict get $inner tap] [dict get $inner outer] \
         [dict get $plan nwell] [dict get $plan keepout]
} -result {n nsd {-0.29 -0.29 10.29 10.29} {-0.47 -0.47 10.47 10.47} {-1.72 -1.72 11.72 11.72}}

test guard_ring-9.2 {1.8 V PMOS outer ring against a hand calculation} -body {
    set plan [guard_ring::plan [with $lv_ring device pfet_01v8 net VDD outer 1 box {0 0 10 10}]]
    set outer [lindex [dict get $plan rings] 1]
    list [dict get $outer type] [dict get $outer tap] [dict get $outer inner] [dict get $plan bound]
} -result {p psd {-0.6 -0.6 10.6 10.6} {-0.89 -0.89 10.89 10.89}}

test guard_ring-9.3 {1.8 V NMOS ring has no nwell and takes the 1.8 V tap} -body {
    set plan [guard_ring::plan [with $lv_ring box {0 0 10 10}]]
    set inner [lindex [dict get $plan rings] 0]
    list [dict get $inner tap] [dict get $inner contact] [dict get $plan nwell] [dict get $plan bound]
} -result {psd psc {} {-0.29 -0.29 10.29 10.29}}

test guard_ring-9.4 {HV rings keep the HV tap} -body {
    set plan [guard_ring::plan [with $ring box {0 0 10 10}]]
    lmap item [dict get $plan rings] {dict get $item tap}
} -result {mvnsd mvpsd}

# Diffusion 1..3 by 1..2, 0.27 um (difftap.3) to either ring.
test guard_ring-9.5 {1.8 V ring inner edge around diffusion} -body {
    list [guard_ring::around nfet_01v8 {1 1 3 2}] [guard_ring::around pfet_01v8 {1 1 3 2}]
} -result {{0.73 0.73 3.27 2.27} {0.73 0.73 3.27 2.27}}

test guard_ring-9.6 {view of a 1.8 V NMOS ring} -body {
    guard_ring::spice ring_test $lv_ring
} -result ".subckt ring_test VSS\n.ends ring_test\n"
