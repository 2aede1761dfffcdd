# ==============================================================================
# unit_array.tcl  Checks, placements and netlist of the unit array
# ==============================================================================

set array [unit_array::defaults]

# Units of each bit and the doubled offset of each bit's centroid from the
# grid centre, counted here rather than by the primitive.
proc tally {placement} {
    set rows [llength $placement]
    set columns [llength [lindex $placement 0]]
    set tally [dict create]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            set site [lindex $placement $r $c]
            dict incr tally "$site count"
            dict incr tally "$site row" [expr {2 * $r - ($rows - 1)}]
            dict incr tally "$site column" [expr {2 * $c - ($columns - 1)}]
        }
    }
    return $tally
}

# Instance lines of a netlist whose four terminals are the given nets.
proc instances {text nets} {
    set count 0
    foreach line [split $text \n] {
        if {[string match "X*" $line] && [lrange $line 1 4] eq $nets} {
            incr count
        }
    }
    return $count
}

# ------------------------------------------------------------------ accepted
test unit_array-1.1 {defaults pass} -body {
    unit_array::check $array
} -result $array

test unit_array-1.2 {upper limits pass} -body {
    unit_array::check [with $array w 20 l 10 fingers 8 bits 8 ring 2]
    return ok
} -result ok

test unit_array-1.3 {lower limits pass} -body {
    unit_array::check [with $array bits 2 ring 1]
    return ok
} -result ok

# 0.84 um over two fingers is the kit's 0.42 um a finger.
test unit_array-1.4 {least finger width passes} -body {
    unit_array::check [with $array w 0.84]
    return ok
} -result ok

# ------------------------------------------------------------------ counts
test unit_array-2.1 {bits 1} -body {
    unit_array::check [with $array bits 1]
} -returnCodes error -result {unit_array: bits 1 is outside 2 to 8}

test unit_array-2.2 {bits 9} -body {
    unit_array::check [with $array bits 9]
} -returnCodes error -result {unit_array: bits 9 is outside 2 to 8}

test unit_array-2.3 {ring 3} -body {
    unit_array::check [with $array ring 3]
} -returnCodes error -result {unit_array: ring 3 is outside 1 to 2}

test unit_array-2.3b {ring 0, which leaves the last row without a drain gap} -body {
    unit_array::check [with $array ring 0]
} -returnCodes error -result {unit_array: ring 0 is outside 1 to 2}

test unit_array-2.4 {fingers 0} -body {
    unit_array::check [with $array fingers 0]
} -returnCodes error -result {unit_array: fingers 0 is outside 2 to 8}

test unit_array-2.5 {fingers 10} -body {
    unit_array::check [with $array fingers 10]
} -returnCodes error -result {unit_array: fingers 10 is outside 2 to 8}

test unit_array-2.6 {odd fingers} -body {
    unit_array::check [with $array fingers 3 w 9.0]
} -returnCodes error -result {unit_array: fingers 3 is odd; a unit must end on source contacts}

# ------------------------------------------------------------------ sizes
test unit_array-3.1 {w just under the kit minimum} -body {
    unit_array::check [with $array w 0.41]
} -returnCodes error -result {unit_array: w 0.41 is below the nfet_01v8 minimum of 0.42 um}

test unit_array-3.2 {finger just under the kit minimum} -body {
    unit_array::check [with $array w 0.82]
} -returnCodes error -result {unit_array: finger width 0.41 is below the minimum of 0.42 um}

test unit_array-3.3 {l off the 10 nm grid} -body {
    unit_array::check [with $array l 4.005]
} -returnCodes error -result {unit_array: l 4.005 is not a multiple of 0.01 um}

test unit_array-3.4 {finger width off the 10 nm grid} -body {
    unit_array::check [with $array w 8.01]
} -returnCodes error -result {unit_array: finger width 4.005 is not a multiple of 0.01 um}

test unit_array-3.5 {l just under the kit minimum} -body {
    unit_array::check [with $array l 0.14]
} -returnCodes error -result {unit_array: l 0.14 is below the nfet_01v8 minimum of 0.15 um}

test unit_array-3.6 {w just over the widest device} -body {
    unit_array::check [with $array w 20.02]
} -returnCodes error -match glob -result {unit_array: w 20.02 is above 20.0 um*}

# ------------------------------------------------------------------ keys and values
foreach key {device w l fingers bits ring} {
    test unit_array-4.$key "missing $key" -body {
        unit_array::check [with $array $key -]
    } -returnCodes error -result "unit_array: missing parameter '$key'"
}

test unit_array-4.1 {unknown key} -body {
    unit_array::check [with $array dummies 1]
} -returnCodes error -result {unit_array: unknown parameter 'dummies'}

test unit_array-4.2 {not a dictionary} -body {
    unit_array::check {device nfet_01v8 w}
} -returnCodes error -result {unit_array: parameters are not a key-value list}

test unit_array-4.3 {bits abc} -body {
    unit_array::check [with $array bits abc]
} -returnCodes error -result {unit_array: bits 'abc' is not a whole number}

test unit_array-4.4 {fractional ring} -body {
    unit_array::check [with $array ring 1.5]
} -returnCodes error -result {unit_array: ring '1.5' is not a whole number}

test unit_array-4.5 {w 8,0} -body {
    unit_array::check [with $array w 8,0]
} -returnCodes error -result {unit_array: w '8,0' is not a positive decimal number}

test unit_array-4.6 {device the array does not draw} -body {
    unit_array::check [with $array device pfet_g5v0d10v5]
} -returnCodes error -result {unit_array: device 'pfet_g5v0d10v5' is not one of: nfet_01v8}

# ------------------------------------------------------------------ computed placements
# Rows and columns by hand: 2^b - 1 units on the squarest odd grid at most
# twice as tall as wide, exact for 15 = 5 x 3, 63 = 9 x 7 and 255 = 17 x 15;
# 3 and 7 units take 3 x 3, 31 take 7 x 5 (35 sites) and 127 take 15 x 9
# (135 sites), the rest being spares.
foreach {bits rows columns} {2 3 3  3 3 3  4 5 3  5 7 5  6 9 7  7 15 9  8 17 15} {
    test unit_array-5.$bits "computed placement of $bits bits" -body {
        set placement [unit_array::placement [with $array bits $bits]]
        set tally [tally $placement]
        set faults {}
        if {[llength $placement] != $rows || [llength [lindex $placement 0]] != $columns} {
            lappend faults "grid [llength $placement] x [llength [lindex $placement 0]]"
        }
        for {set bit 0} {$bit < $bits} {incr bit} {
            if {[dict get $tally "$bit count"] != (1 << $bit)} {
                lappend faults "bit $bit has [dict get $tally "$bit count"] units"
            }
            if {[dict get $tally "$bit row"] != 0 || [dict get $tally "$bit column"] != 0} {
                lappend faults "bit $bit centroid off centre"
            }
        }
        set spares [expr {$rows * $columns - ((1 << $bits) - 1)}]
        set counted [expr {[dict exists $tally "x count"] ? [dict get $tally "x count"] : 0}]
        if {$counted != $spares} {
            lappend faults "$counted spares, not $spares"
        }
        if {[lindex $placement [expr {$rows / 2}] [expr {$columns / 2}]] ne "0"} {
            lappend faults "bit 0 is not at the centre"
        }
        for {set r 0} {$r < $rows} {incr r} {
            for {set c 0} {$c < $columns} {incr c} {
                if {[lindex $placement $r $c] eq "x" &&
                    [lindex $placement [expr {$rows - 1 - $r}] [expr {$columns - 1 - $c}]] ne "x"} {
                    lappend faults "spare at $r $c has no mirror"
                }
            }
        }
        set faults
    } -result {}
}

# 32 units over 9 rows and 7 columns: a bit spread over the array has at
# least one unit in each.
test unit_array-5.9 {most significant bit in every row and column} -body {
    set placement [unit_array::placement $array]
    set rows {}
    set columns {}
    for {set r 0} {$r < 9} {incr r} {
        for {set c 0} {$c < 7} {incr c} {
            if {[lindex $placement $r $c] eq "5"} {
                dict set rows $r 1
                dict set columns $c 1
            }
        }
    }
    list [dict size $rows] [dict size $columns]
} -result {9 7}

test unit_array-5.10 {computed placement passes its own check} -body {
    unit_array::check [with $array placement [unit_array::placement $array]]
    return ok
} -result ok

# ------------------------------------------------------------------ given placements
test unit_array-6.1 {given placement of two bits passes} -body {
    unit_array::placement [with $array bits 2 placement {{x 1 x} {x 0 x} {x 1 x}}]
} -result {{x 1 x} {x 0 x} {x 1 x}}

test unit_array-6.2 {a bit with one unit too many} -body {
    unit_array::check [with $array bits 2 placement {{x 1 x} {x 0 x} {x 1 1}}]
} -returnCodes error -result {unit_array: placement has 3 units of bit 1, not 2}

test unit_array-6.3 {a bit with a unit missing} -body {
    unit_array::check [with $array bits 2 placement {{x 1 x} {x 0 x} {x x x}}]
} -returnCodes error -result {unit_array: placement has 1 units of bit 1, not 2}

test unit_array-6.4 {a bit off the centre} -body {
    unit_array::check [with $array bits 2 placement {{1 1 x} {x 0 x} {x x x}}]
} -returnCodes error -result {unit_array: bit 1 has its centroid off the array centre}

test unit_array-6.5 {bit 0 off the centre} -body {
    unit_array::check [with $array bits 2 placement {{x 1 x} {0 x x} {x 1 x}}]
} -returnCodes error -result {unit_array: bit 0 has its centroid off the array centre}

test unit_array-6.6 {rows of unequal length} -body {
    unit_array::check [with $array bits 2 placement {{x 1 x} {0} {x 1 x}}]
} -returnCodes error -result {unit_array: placement row 2 has 1 sites, not 3}

test unit_array-6.7 {a site that is no bit} -body {
    unit_array::check [with $array bits 2 placement {{x 2 x} {x 0 x} {x 1 x}}]
} -returnCodes error -result {unit_array: placement site '2' is neither a bit below 2 nor x}

test unit_array-6.8 {empty placement} -body {
    unit_array::check [with $array placement {}]
} -returnCodes error -result {unit_array: placement has 0 rows, not 1 to 63}

# ------------------------------------------------------------------ netlist
# Six bits, ring 1, two fingers: 2^i x 2 fingers on D<i>, 63 x 2 = 126
# active fingers, and (9 x 11 - 63) x 2 = 72 dummy fingers with their
# gates on G.
test unit_array-7.1 {instances per net of the default array} -body {
    set text [unit_array::spice dac $array]
    set counts {}
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend counts [instances $text [list D$bit G VSS VSS]]
    }
    lappend counts [instances $text {VSS G VSS VSS}]
    lappend counts [llength [regexp -all -inline -line {^X} $text]]
} -result {2 4 8 16 32 64 72 198}

test unit_array-7.2 {ports and sizes of the default array} -body {
    set lines [split [unit_array::spice dac $array] \n]
    set sizes [lsort -unique [lmap line $lines {
        if {![string match X* $line]} continue
        lrange $line 5 end
    }]]
    list [lindex $lines 0] $sizes
} -result {{.subckt dac G D0 D1 D2 D3 D4 D5 VSS} {{sky130_fd_pr__nfet_01v8 w=4 l=4}}}

# Five bits on 7 x 5 with ring 1: 9 x 7 = 63 sites, 31 active, so 32 dummy
# units of four 2 um fingers each, 128 dummy fingers, 124 active.
test unit_array-7.3 {spares count as dummies} -body {
    set text [unit_array::spice dac [with $array bits 5 fingers 4]]
    list [instances $text {VSS G VSS VSS}] [expr {[llength [regexp -all -inline -line {^X} $text]] - 128}] \
         [lsort -unique [regexp -all -inline {w=\S+} $text]]
} -result {128 124 w=2}

# Ring 2 around the 9 x 7 grid of six bits: 13 x 11 = 143 sites, 80 dummy
# units of two fingers.
test unit_array-7.4 {a ring two units wide} -body {
    instances [unit_array::spice dac [with $array ring 2]] {VSS G VSS VSS}
} -result 160

test unit_array-7.5 {netlist refuses bad parameters} -body {
    unit_array::spice dac [with $array bits 9]
} -returnCodes error -result {unit_array: bits 9 is outside 2 to 8}
