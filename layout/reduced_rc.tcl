# ==============================================================================
# reduced_rc.tcl  Wire-resistance extraction of pu_mirror, rings left out
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval reduced_rc {
    variable cell     pu_mirror
    variable gds      [file join $::root build gds pu_mirror.gds]
    variable work     [file join $::root build pex work]
    variable out      [file join $::root build pex pu_mirror.spice]

    # Resistors under this value are joined after the exact eliminations,
    # as later Magic releases do by default (extresist minres).
    variable floor    1.0

    # Nets that feed no device terminal, and tap contact types. The tap
    # contacts are left out of the resistance network, so the guard rings
    # and body tap strips drop out of it.
    variable ignored  {VSS}
    variable skipped  {mvnsc}

    variable units    {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1.0}
}

# ------------------------------------------------------------------ Magic
# Magic 8.3.629 writes every piece of every net that it extracts:
# 'extresist tolerance' and 'extresist simplify' leave the network as it is,
# and 'extresist threshold' only selects whole nets.
proc reduced_rc::run_magic {} {
    variable cell
    variable gds
    variable work
    variable ignored
    variable skipped

    file delete -force $work
    file mkdir $work
    cd $work

    crashbackups stop
    drc off
    gds read $gds
    if {[cellname list exists $cell] eq 0} { error "$gds holds no cell $cell" }
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    port makeall

    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract all

    foreach net $ignored { extresist ignore $net }
    foreach type $skipped { extresist skip $type }
    extresist all
    ext2spice extresist on
    ext2spice -o magic.spice
    return [file join $work magic.spice]
}

# ------------------------------------------------------------------ reading
proc reduced_rc::farads {text} {
    variable units
    if {![regexp {^([-+0-9.eE]+)([a-zA-Z]?)$} $text -> number unit] || ![string is double -strict $number]} {
        error "cannot read the capacitance '$text'"
    }
    set unit [string tolower $unit]
    if {![dict exists $units $unit]} { error "cannot read the unit of '$text'" }
    return [expr {$number * [dict get $units $unit]}]
}

proc reduced_rc::net_of {node} {
    return [lindex [split $node .] 0]
}

# Devices, resistors, the capacitors between whole nets, and the share of
# each net piece in its net's capacitance.
proc reduced_rc::read_magic {path} {
    set f [open $path r]
    set text [string map [list "\n+" " "] [read $f]]
    close $f

    set circuit [dict create ports {} devices {} resistors {} lumped {}]
    set weights {}
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} { continue }
        set first [string toupper [string index [lindex $words 0] 0]]
        if {[string match -nocase .subckt [lindex $words 0]]} {
            dict set circuit ports [lrange $words 2 end]
        } elseif {$first eq "X"} {
            if {[llength $words] < 6} { error "short device line '$line'" }
            dict lappend circuit devices $words
        } elseif {$first eq "R"} {
            lassign $words name a b ohms
            if {![string is double -strict $ohms]} { error "cannot read the resistance in '$line'" }
            dict lappend circuit resistors [list $a $b $ohms]
        } elseif {$first eq "C"} {
            lassign $words name a b value
            set value [farads $value]
            set pieces [lsearch -all -inline -glob [list $a $b] *.*]
            if {[llength $pieces] == 0} {
                dict lappend circuit lumped [list $a $b $value]
            }
            foreach piece $pieces {
                set old [expr {[dict exists $weights $piece] ? [dict get $weights $piece] : 0.0}]
                dict set weights $piece [expr {$old + $value}]
            }
        } elseif {![string match .* [lindex $words 0]]} {
            error "cannot read the line '$line'"
        }
    }
    dict set circuit weights $weights
    if {[llength [dict get $circuit ports]] == 0} { error "$path holds no subcircuit" }
    if {[llength [dict get $circuit devices]] == 0} { error "$path holds no device" }
    if {[llength [dict get $circuit resistors]] == 0} { error "Magic wrote no resistor" }
    if {[llength [dict get $circuit lumped]] == 0} { error "Magic wrote no capacitor between nets" }
    return $circuit
}

# The body of every device is put on its source, since the tap strips
# under the source straps tie the well to them and no current flows in it;
# the bodies would otherwise hang on the tap diffusion left out of the
# network.
proc reduced_rc::bodies_on_sources {circuit} {
    set devices {}
    foreach device [dict get $circuit devices] {
        set net [net_of [lindex $device 4]]
        set source $net
        foreach node [list [lindex $device 3] [lindex $device 1]] {
            if {[net_of $node] eq $net} { set source $node }
        }
        lappend devices [lreplace $device 4 4 $source]
    }
    dict set circuit devices $devices
    return $circuit
}

# ------------------------------------------------------------------ network
namespace eval reduced_rc {
    variable links  {}
    variable kept   {}
    variable weight {}
    variable alias  {}
}

proc reduced_rc::link {a b siemens} {
    variable links
    if {$a eq $b} { return }
    foreach {x y} [list $a $b $b $a] {
        set old [expr {[dict exists $links $x $y] ? [dict get $links $x $y] : 0.0}]
        dict set links $x $y [expr {$old + $siemens}]
    }
}

proc reduced_rc::unlink {a b} {
    variable links
    dict unset links $a $b
    dict unset links $b $a
}

proc reduced_rc::representative {node} {
    variable alias
    while {[dict exists $alias $node]} { set node [dict get $alias $node] }
    return $node
}

proc reduced_rc::add_weight {node farads} {
    variable weight
    set old [expr {[dict exists $weight $node] ? [dict get $weight $node] : 0.0}]
    dict set weight $node [expr {$old + $farads}]
}

# Star to mesh, exact: with three neighbours or fewer no resistor is added.
# The node's capacitance goes to its neighbours by conductance.
proc reduced_rc::eliminate {node} {
    variable links
    variable weight
    set around [dict get $links $node]
    set total 0.0
    dict for {other siemens} $around { set total [expr {$total + $siemens}] }
    dict unset links $node
    dict for {other siemens} $around { dict unset links $other $node }
    if {[dict exists $weight $node]} {
        set farads [dict get $weight $node]
        dict unset weight $node
        dict for {other siemens} $around { add_weight $other [expr {$farads * $siemens / $total}] }
    }
    set others [dict keys $around]
    for {set i 0} {$i < [llength $others]} {incr i} {
        for {set j [expr {$i + 1}]} {$j < [llength $others]} {incr j} {
            set a [lindex $others $i]
            set b [lindex $others $j]
            link $a $b [expr {[dict get $around $a] * [dict get $around $b] / $total}]
        }
    }
}

# Join gone into keep, shorting the resistor between them.
proc reduced_rc::join_nodes {keep gone} {
    variable links
    variable kept
    variable weight
    variable alias
    unlink $keep $gone
    dict for {other siemens} [dict get $links $gone] {
        dict unset links $other $gone
        link $keep $other $siemens
    }
    dict unset links $gone
    if {[dict exists $weight $gone]} {
        add_weight $keep [dict get $weight $gone]
        dict unset weight $gone
    }
    if {[dict exists $kept $gone]} { dict set kept $keep 1 }
    dict set alias $gone $keep
}

proc reduced_rc::reduce {circuit} {
    variable links
    variable kept
    variable weight
    variable alias
    variable floor
    set links {}
    set kept {}
    set alias {}
    set weight [dict get $circuit weights]

    foreach port [dict get $circuit ports] { dict set kept $port 1 }
    foreach device [dict get $circuit devices] {
        foreach node [lrange $device 1 4] { dict set kept $node 1 }
    }
    foreach resistor [dict get $circuit resistors] {
        lassign $resistor a b ohms
        link $a $b [expr {1.0 / max($ohms, 1e-6)}]
    }

    while 1 {
        set changed 0
        foreach node [dict keys $links] {
            if {[dict exists $links $node] && ![dict exists $kept $node] && [dict size [dict get $links $node]] <= 3} {
                eliminate $node
                set changed 1
            }
        }

        set small {}
        dict for {a around} $links {
            dict for {b siemens} $around {
                if {[string compare $a $b] < 0 && 1.0 / $siemens < $floor} { lappend small [list [expr {1.0 / $siemens}] $a $b] }
            }
        }
        foreach pair [lsort -real -index 0 $small] {
            lassign $pair ohms a b
            set a [representative $a]
            set b [representative $b]
            if {$a eq $b || ![dict exists $links $a $b] || 1.0 / [dict get $links $a $b] >= $floor} { continue }
            # a port keeps its name, and a device terminal that of its piece
            if {$b in [dict get $circuit ports] || ([dict exists $kept $b] && ![dict exists $kept $a])} {
                lassign [list $b $a] a b
            }
            join_nodes $a $b
            set changed 1
        }
        if {!$changed} { break }
    }
}

# ------------------------------------------------------------------ writing
proc reduced_rc::spice_name {node} {
    return [regsub -all {[^A-Za-z0-9_]} [string map {. __} [representative $node]] _]
}

# A net's pieces and their shares of its capacitance, or the net alone.
proc reduced_rc::shares {net} {
    variable weight
    set found {}
    dict for {node farads} $weight {
        if {$farads > 0 && [net_of $node] eq $net} { dict set found $node $farads }
    }
    if {[dict size $found] == 0} { dict set found $net 1.0 }
    return $found
}

proc reduced_rc::write_netlist {circuit path} {
    variable links
    variable cell

    set devices {}
    foreach device [dict get $circuit devices] {
        set nodes {}
        foreach node [lrange $device 1 4] { lappend nodes [spice_name $node] }
        lappend devices [list [lindex $device 0] {*}$nodes {*}[lrange $device 5 end]]
    }

    set resistors {}
    dict for {a around} $links {
        dict for {b siemens} $around {
            if {[string compare $a $b] < 0} { lappend resistors [list [spice_name $a] [spice_name $b] [expr {1.0 / $siemens}]] }
        }
    }

    # Half of each capacitor between two nets is spread over the pieces of
    # each net, by the shares that Magic's resistance extraction gives them.
    set capacitors {}
    foreach lumped [dict get $circuit lumped] {
        lassign $lumped a b farads
        foreach {here there} [list $a $b $b $a] {
            set pieces [shares $here]
            set total 0.0
            dict for {node share} $pieces { set total [expr {$total + $share}] }
            dict for {node share} $pieces {
                set key [lsort [list [spice_name $node] [spice_name $there]]]
                set old [expr {[dict exists $capacitors $key] ? [dict get $capacitors $key] : 0.0}]
                dict set capacitors $key [expr {$old + $farads / 2.0 * $share / $total}]
            }
        }
    }

    check_reach $circuit $devices $resistors

    set lines [list "* $cell, wire-resistance extraction without rings, written by layout/reduced_rc.tcl" \
                    ".subckt $cell [dict get $circuit ports]"]
    foreach device $devices { lappend lines [join $device] }
    set index 0
    foreach resistor [lsort -index 0 [lsort -index 1 $resistors]] {
        lassign $resistor a b ohms
        lappend lines [format "R%d %s %s %.6g" $index $a $b $ohms]
        incr index
    }
    set index 0
    set total 0.0
    foreach key [lsort [dict keys $capacitors]] {
        set farads [dict get $capacitors $key]
        lappend lines [format "C%d %s %s %.6g" $index {*}$key $farads]
        set total [expr {$total + $farads}]
        incr index
    }
    lappend lines ".ends $cell" ""

    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f [join $lines "\n"]
    close $f

    set nodes {}
    foreach device $devices { foreach node [lrange $device 1 4] { dict set nodes $node 1 } }
    foreach resistor $resistors { dict set nodes [lindex $resistor 0] 1; dict set nodes [lindex $resistor 1] 1 }
    set magic_nodes {}
    foreach resistor [dict get $circuit resistors] { dict set magic_nodes [lindex $resistor 0] 1; dict set magic_nodes [lindex $resistor 1] 1 }
    foreach device [dict get $circuit devices] { foreach node [lrange $device 1 4] { dict set magic_nodes $node 1 } }
    puts [format "reduced_rc: %s: %d devices, %d nodes, %d resistors, %d capacitors, %.1f fF; Magic wrote %d nodes, %d resistors" \
        $cell [llength $devices] [dict size $nodes] [llength $resistors] [dict size $capacitors] [expr {$total * 1e15}] \
        [dict size $magic_nodes] [llength [dict get $circuit resistors]]]
}

# Every device terminal must reach its net's port through the resistors.
proc reduced_rc::check_reach {circuit devices resistors} {
    set parent {}
    foreach resistor $resistors {
        lassign $resistor a b
        set a [find_root parent $a]
        set b [find_root parent $b]
        if {$a ne $b} { dict set parent $a $b }
    }
    foreach device $devices {
        foreach node [lrange $device 1 4] {
            set net [regsub {__.*$} $node {}]
            if {$net ni [dict get $circuit ports]} { error "the net of $node is not a port" }
            if {[find_root parent $node] ne [find_root parent $net]} {
                error "$node of [lindex $device 0] does not reach the port $net"
            }
        }
    }
}

proc reduced_rc::find_root {name node} {
    upvar 1 $name parent
    while {[dict exists $parent $node]} { set node [dict get $parent $node] }
    return $node
}

# ------------------------------------------------------------------ main
# Only inside Magic; tclsh sources the procedures for the tests.
if {[info commands ::magic::extresist] eq {}} { return }

if {[catch {
    set circuit [reduced_rc::read_magic [reduced_rc::run_magic]]
    set circuit [reduced_rc::bodies_on_sources $circuit]
    reduced_rc::reduce $circuit
    reduced_rc::write_netlist $circuit $reduced_rc::out
} problem]} {
    puts stderr "reduced_rc.tcl: $::errorInfo"
    file delete $reduced_rc::out
    exit 1
}
quit -noprompt
