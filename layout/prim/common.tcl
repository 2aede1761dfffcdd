# ==============================================================================
# common.tcl  Parameter checks and finger plans for MOS primitives
# ==============================================================================

namespace eval prim {

    # ------------------------------------------------------------------ device table
    # Kit minimum w and l, polarity and oxide of each device the primitives draw.
    variable devices {
        nfet_01v8       {type n  hv 0  wmin 0.42  lmin 0.15}
        pfet_01v8       {type p  hv 0  wmin 0.42  lmin 0.15}
        nfet_g5v0d10v5  {type n  hv 1  wmin 0.42  lmin 0.50}
        pfet_g5v0d10v5  {type p  hv 1  wmin 0.42  lmin 0.50}
    }

    # Below 0.26 um the kit generator staggers gate contacts between top and
    # bottom, which the row wiring does not follow.
    variable lmin_rows  0.26
    variable wmax       20.0
    variable lmax       10.0
}

# ------------------------------------------------------------------ value checks
proc prim::fail {who message} {
    error "$who: $message"
}

proc prim::require_dict {who params keys optional} {
    if {[catch {dict size $params}]} {
        fail $who "parameters are not a key-value list"
    }
    foreach key $keys {
        if {![dict exists $params $key]} {
            fail $who "missing parameter '$key'"
        }
    }
    foreach key [dict keys $params] {
        if {$key ni $keys && $key ni $optional} {
            fail $who "unknown parameter '$key'"
        }
    }
}

proc prim::number {who params key} {
    set value [dict get $params $key]
    if {![regexp {^([0-9]+(\.[0-9]*)?|\.[0-9]+)$} $value]} {
        fail $who "$key '$value' is not a positive decimal number"
    }
    return [expr {double($value)}]
}

proc prim::integer {who params key low high} {
    set value [dict get $params $key]
    if {![regexp {^(0|[1-9][0-9]*)$} $value]} {
        fail $who "$key '$value' is not a whole number"
    }
    set value [scan $value %d]
    if {$value < $low || $value > $high} {
        fail $who "$key $value is outside $low to $high"
    }
    return $value
}

# Widths and lengths sit on the 10 nm grid so that the generator's half
# dimensions land on the 5 nm manufacturing grid.
proc prim::on_grid {who key value} {
    set steps [expr {$value / 0.01}]
    if {abs($steps - round($steps)) > 1e-6} {
        fail $who "$key $value is not a multiple of 0.01 um"
    }
}

proc prim::device {who params allowed} {
    variable devices
    set device [dict get $params device]
    if {$device ni $allowed} {
        fail $who "device '$device' is not one of: [join $allowed {, }]"
    }
    return [dict get $devices $device]
}

proc prim::size {who params} {
    variable lmin_rows
    variable wmax
    variable lmax
    set info [device $who $params [dict keys $prim::devices]]
    set device [dict get $params device]
    set w [number $who $params w]
    set l [number $who $params l]
    set wmin [dict get $info wmin]
    set lmin [dict get $info lmin]

    if {$w < $wmin - 1e-9} {
        fail $who "w $w is below the $device minimum of $wmin um"
    }
    if {$l < $lmin - 1e-9} {
        fail $who "l $l is below the $device minimum of $lmin um"
    }
    if {$l < $lmin_rows - 1e-9} {
        fail $who "l $l is below $lmin_rows um, the shortest gate the finger rows draw"
    }
    if {$w > $wmax + 1e-9} {
        fail $who "w $w is above $wmax um; split the device into more fingers"
    }
    if {$l > $lmax + 1e-9} {
        fail $who "l $l is above $lmax um"
    }
    on_grid $who w $w
    on_grid $who l $l
}

# ------------------------------------------------------------------ row plans
# A row is a list of blocks {label count}: d for diode fingers, o for output
# fingers. Diode fingers sit in the middle of their row.
proc prim::middle_row {diode outputs} {
    set left  [expr {$outputs / 2}]
    set right [expr {$outputs - $left}]
    set row {}
    if {$left > 0} { lappend row [list o $left] }
    lappend row [list d $diode]
    if {$right > 0} { lappend row [list o $right] }
    return $row
}

# Spreads the fingers over rows of at most row_fingers active fingers. The
# diode takes the middle row, or the fewest middle rows that hold it, and
# sits in the middle of each. Outputs go in pairs so that each pair shares
# one drain; an odd finger left over joins the middle row, which is broken
# around the diode anyway. The row count is odd and rows mirrored about the
# middle get equal shares, so the output centroid falls on the diode.
proc prim::rows {diode outputs row_fingers} {
    set odd [expr {$outputs % 2}]
    set span 1
    while {[lindex [diode_share $span $diode] 0] + $odd > $row_fingers} {
        incr span 2
    }

    set nrows [expr {max($span, ($diode + $outputs + $row_fingers - 1) / $row_fingers)}]
    set nrows [expr {$nrows | 1}]
    while 1 {
        set first [expr {($nrows - $span) / 2}]
        set diodes [concat [lrepeat $first 0] [lrange [diode_share $span $diode] 1 end] \
                           [lrepeat $first 0]]
        set totals [share $diodes $odd [expr {$outputs / 2}] $row_fingers]
        if {[llength $totals] > 0} break
        incr nrows 2
    }

    set rows {}
    foreach total $totals count $diodes {
        if {$count > 0} {
            lappend rows [middle_row $count [expr {$total - $count}]]
        } elseif {$total > 0} {
            lappend rows [list [list o $total]]
        }
    }
    return $rows
}

# Diode fingers of span middle rows, symmetric about the centre one; the
# first element is the largest row count.
proc prim::diode_share {span diode} {
    set counts [lrepeat $span [expr {$diode / $span}]]
    set rest [expr {$diode % $span}]
    set middle [expr {$span / 2}]
    if {$rest % 2} {
        lset counts $middle [expr {[lindex $counts $middle] + 1}]
        incr rest -1
    }
    for {set k 1} {$rest > 0} {incr k} {
        foreach r [list [expr {$middle - $k}] [expr {$middle + $k}]] {
            lset counts $r [expr {[lindex $counts $r] + 1}]
        }
        incr rest -2
    }
    return [concat [tcl::mathfunc::max {*}$counts] $counts]
}

# Active fingers per row, starting from the diode fingers, or an empty list
# when the rows cannot hold the output pairs.
proc prim::share {diodes odd pairs row_fingers} {
    set nrows [llength $diodes]
    set middle [expr {$nrows / 2}]
    set totals $diodes
    lset totals $middle [expr {[lindex $totals $middle] + $odd}]

    # candidate groups, middle row first, then mirrored couples outwards
    set groups [list [list $middle]]
    for {set k 1} {$k <= $middle} {incr k} {
        lappend groups [list [expr {$middle - $k}] [expr {$middle + $k}]]
    }

    while {$pairs > 0} {
        set best {}
        foreach single {0 1} {
            foreach group $groups {
                set members [expr {$single ? [lrange $group 0 0] : $group}]
                if {!$single && [llength $members] > $pairs} continue
                set fits 1
                foreach r $members {
                    if {[lindex $totals $r] + 2 > $row_fingers} { set fits 0 }
                }
                if {!$fits} continue
                # on equal load a couple goes first, leaving odd pairs to the middle
                set load [lindex $totals [lindex $members 0]]
                if {$best eq {} || $load < [lindex $best 0] ||
                    ($load == [lindex $best 0] && [llength $members] > [llength [lindex $best 1]])} {
                    set best [list $load $members]
                }
            }
            if {$best ne {}} break
        }
        if {$best eq {}} {
            return {}
        }
        foreach r [lindex $best 1] {
            lset totals $r [expr {[lindex $totals $r] + 2}]
            incr pairs -1
        }
    }
    return $totals
}

# ------------------------------------------------------------------ diffusion runs
# Turns a row of blocks into runs of shared diffusion. Each run is a dict with
# fingers (x, d or o per finger) and nets (S, DI or DO per contact, one more
# than the fingers). Dummies x sit at both ends with every contact on S. Two
# blocks share a contact only when it is a source; otherwise the row breaks.
proc prim::runs {row dummies} {
    set drain [dict create d DI o DO]
    set blocks {}
    if {$dummies > 0} { lappend blocks [list x $dummies S S] }
    set last [expr {[llength $row] - 1}]
    set previous S

    set index 0
    foreach block $row {
        lassign $block label count
        if {$count % 2 == 0} {
            set ends {S S}
        } elseif {$index == $last} {
            set ends {D S}
        } elseif {$index == 0 || $previous ne "D"} {
            set ends {S D}
        } else {
            set ends {D S}
        }
        lappend blocks [list $label $count {*}$ends]
        set previous [lindex $ends 1]
        incr index
    }
    if {$dummies > 0} { lappend blocks [list x $dummies S S] }

    set runs {}
    set fingers {}
    set nets {}
    foreach block $blocks {
        lassign $block label count left
        set net [expr {$left eq "S" ? "S" : [dict get $drain $label]}]
        if {[llength $nets] > 0} {
            if {[lindex $nets end] eq "S" && $net eq "S"} {
                set nets [lrange $nets 0 end-1]
            } else {
                lappend runs [dict create fingers $fingers nets $nets]
                set fingers {}
                set nets {}
            }
        }
        lappend nets $net
        for {set k 0} {$k < $count} {incr k} {
            lappend fingers $label
            if {$label eq "x"} {
                set net S
            } elseif {$net eq "S"} {
                set net [dict get $drain $label]
            } else {
                set net S
            }
            lappend nets $net
        }
    }
    lappend runs [dict create fingers $fingers nets $nets]
    return $runs
}

# ------------------------------------------------------------------ netlists
proc prim::format_value {value} {
    set text [format %.3f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

proc prim::subckt {cell ports lines} {
    set text ".subckt $cell [join $ports { }]\n"
    foreach line $lines {
        append text "$line\n"
    }
    append text ".ends $cell\n"
    return $text
}

# One instance per finger, in the form Magic extracts, so that sign-off only
# has to merge parallel fingers on both sides.
proc prim::fingers {prefix count model drain gate source body w l} {
    set lines {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend lines [format "X%s%d %s %s %s %s sky130_fd_pr__%s w=%s l=%s" \
            $prefix $k $drain $gate $source $body $model \
            [format_value $w] [format_value $l]]
    }
    return $lines
}

proc prim::write_text {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# ------------------------------------------------------------------ ports
proc prim::rail {device} {
    variable devices
    set info [dict get $devices $device]
    if {[dict get $info type] eq "n"} {
        return VSS
    }
    return [expr {[dict get $info hv] ? "VHV" : "VDD"}]
}

# A p-type array sits in an n-well at its rail; a substrate ring outside the
# well, drawn with the guard ring, adds the VSS port.
proc prim::ports {device guard} {
    variable devices
    set rail [rail $device]
    if {[dict get $devices $device type] eq "n"} {
        return {IN OUT VSS}
    }
    if {$guard} {
        return [list $rail IN OUT VSS]
    }
    return [list $rail IN OUT]
}

proc prim::netlist {cell device w l diode outputs guard} {
    set rail [rail $device]
    set lines [concat \
        [fingers D $diode   $device IN  IN $rail $rail $w $l] \
        [fingers O $outputs $device OUT IN $rail $rail $w $l]]
    return [subckt $cell [ports $device $guard] $lines]
}
