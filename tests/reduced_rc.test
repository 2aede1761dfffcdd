# ==============================================================================
# reduced_rc.test  Network reduction of pu_mirror's own extraction
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases reduced_rc]
set work [file join $root build tests reduced_rc]
file delete -force $work
file mkdir $work
source [file join $root layout reduced_rc.tcl]

configure -verbose {error}

# ------------------------------------------------------------------ helpers
proc circuit {ports resistors {devices {}} {weights {}}} {
    return [dict create ports $ports devices $devices resistors $resistors lumped {} weights $weights]
}

proc ohms {a b} {
    return [format %.4g [expr {1.0 / [dict get $reduced_rc::links $a $b]}]]
}

proc resistor_count {} {
    set count 0
    dict for {a around} $reduced_rc::links { incr count [dict size $around] }
    return [expr {$count / 2}]
}

# ------------------------------------------------------------------ reduction
# 10 + 20 + 30 ohm in series
test reduce-chain {inner nodes of a chain go, the ends keep the sum} -body {
    reduced_rc::reduce [circuit {A B} {{A n1 10} {n1 n2 20} {n2 B 30}}]
    list [resistor_count] [ohms A B]
} -result {1 60}

# Star of 10, 20 and 30 ohm: each mesh resistor is 1100 / the opposite arm.
test reduce-star {a three-arm star becomes its mesh} -body {
    reduced_rc::reduce [circuit {A B C} {{c A 10} {c B 20} {c C 30}}]
    list [resistor_count] [ohms A B] [ohms B C] [ohms A C]
} -result {3 36.67 110 55}

# 3 fF on a node between 10 and 20 ohm: 2 fF to the 10 ohm side.
test reduce-weight {an eliminated node's capacitance goes to its neighbours by conductance} -body {
    reduced_rc::reduce [circuit {A B} {{A n 10} {n B 20}} {} {n 3e-15}]
    list [format %.3g [dict get $reduced_rc::weight A]] [format %.3g [dict get $reduced_rc::weight B]]
} -result {2e-15 1e-15}

# Two device terminals on pieces of VHV, 5 ohm from the port.
foreach {name between count} {below 0.999 1  at 1.0 2} {
    test reduce-floor-$name "a resistor of $between ohm against the 1 ohm floor" -body {
        set device {X0 OUT VHV.1 VHV.2 VHV.2 model}
        reduced_rc::reduce [circuit {VHV OUT} [list {VHV VHV.1 5} [list VHV.1 VHV.2 $between]] [list $device]]
        resistor_count
    } -result $count
}

# ------------------------------------------------------------------ reading
test read-good {devices, resistors, capacitors between nets and piece weights} -body {
    set circuit [reduced_rc::read_magic [file join $cases good.spice]]
    list [dict get $circuit ports] [llength [dict get $circuit devices]] \
         [llength [dict get $circuit resistors]] [dict get $circuit lumped] \
         [dict map {piece farads} [dict get $circuit weights] { format %.3g $farads }]
} -result {{VHV IN OUT} 1 4 {{IN OUT 2e-15}} {IN.1 3e-15}}

test read-bodies {a body goes on its device's source piece} -body {
    set circuit [reduced_rc::bodies_on_sources [reduced_rc::read_magic [file join $cases good.spice]]]
    lrange [lindex [dict get $circuit devices] 0] 1 4
} -result {OUT.1 IN.1 VHV.1 VHV.1}

test read-garbled {a line that is no element fails} -body {
    reduced_rc::read_magic [file join $cases garbled.spice]
} -returnCodes error -result {cannot read the line '?? OUT OUT.1 4.0'}

test read-no-resistor {a netlist without resistors fails} -body {
    reduced_rc::read_magic [file join $cases no_resistor.spice]
} -returnCodes error -result {Magic wrote no resistor}

test read-missing {a missing netlist fails} -body {
    reduced_rc::read_magic [file join $work absent.spice]
} -returnCodes error -match glob -result {couldn't open *absent.spice*}

# ------------------------------------------------------------------ writing
# The 2 fF between IN and OUT is kept whole, split over the pieces.
test write-good {the written netlist keeps the capacitance and every terminal reaches its port} -body {
    set circuit [reduced_rc::bodies_on_sources [reduced_rc::read_magic [file join $cases good.spice]]]
    reduced_rc::reduce $circuit
    set path [file join $work good.spice]
    reduced_rc::write_netlist $circuit $path
    set f [open $path r]
    set text [read $f]
    close $f
    set total 0.0
    foreach {- value} [regexp -all -inline -line {^C\d+ \S+ \S+ (\S+)$} $text] { set total [expr {$total + $value}] }
    list [regexp -all -line {^R\d+ } $text] [format %.3g $total]
} -result {3 2e-15}

test write-unreached {a terminal cut off from its port fails} -body {
    set circuit [dict create ports {IN OUT} devices {{X0 OUT.1 IN IN IN model}} \
        resistors {{IN IN.1 5}} lumped {{IN OUT 1e-15}} weights {}]
    reduced_rc::reduce $circuit
    reduced_rc::write_netlist $circuit [file join $work unreached.spice]
} -returnCodes error -result {OUT__1 of X0 does not reach the port OUT}

cleanupTests
