#!/usr/bin/env tclsh
# ==============================================================================
# ringcheck.tcl  Guard-ring check of the g5v0d10v5 devices
# ==============================================================================

namespace eval ringcheck {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]

    # ------------------------------------------------------------------ layers
    variable layers {
        nwell  64/20  diff  65/20  tap   65/44  poly  66/20  licon 66/44
        li     67/20  mcon  67/44  met1  68/20  via   68/44  met2  69/20
        via2   69/44  met3  70/20  via3  70/44  met4  71/20  hvi   75/20
        nsdm   93/44  psdm  94/20  capm  89/44
    }

    # conductors, and the two layers each cut joins
    variable conductors {tap li met1 met2 met3 met4}
    variable cuts {
        licon  {tap li}
        mcon   {li met1}
        via    {met1 met2}
        via2   {met2 met3}
        via3   {met3 met4}
    }

    # label layer -> conductor, for the text and pin datatypes
    variable label_layers {67 li  68 met1  69 met2  70 met3  71 met4}
    variable label_types  {5 16}

    # n-tap ring net -> well voltage
    variable rails {VHV 10  VDD5 5}

    # bin side of the spatial index, and the tolerance of the rule
    # comparisons, in um
    variable bin        2.0
    variable tolerance  0.001

    # A tap piece that hides three quarters of the turn around a device
    # without closing is reported as an open ring rather than a missing one.
    variable nearly     0.75
}

source [file join $ringcheck::here gds.tcl]

# ------------------------------------------------------------------ rules
# The ring rules live in the guard-ring primitive. It is sourced in a child
# interpreter, because the rest of the file may need Magic; the rules
# variable is set before any of that runs.
proc ringcheck::primitive {} {
    variable root
    return [file join $root layout prim guard_ring.tcl]
}

proc ringcheck::rules {} {
    set path [primitive]
    if {![file readable $path]} {
        error "ringcheck: cannot read the ring rules: no file $path"
    }
    set child [interp create]
    set status [catch {$child eval [list source $path]} message]
    set found [$child eval {info exists ::guard_ring::rules}]
    if {$found} {
        set rules [$child eval {set ::guard_ring::rules}]
    }
    # hv.nwell.1, the spacing of a 10 V well to a well of any class
    if {$found && [catch {$child eval {guard_ring::keepout_space 10}} half]} {
        set half {}
    }
    interp delete $child
    if {!$found} {
        error "ringcheck: $path sets no guard_ring::rules[expr {$status ? " ($message)" : {}}]"
    }
    if {![string is double -strict $half] || $half <= 0} {
        error "ringcheck: $path gives no spacing for a 10 V well"
    }
    dict set rules hv_well_space [expr {2 * $half}]
    foreach key {width gap} {
        if {[catch {dict get $rules $key} value] || ![string is double -strict $value] || $value <= 0} {
            error "ringcheck: guard_ring::rules in $path has no positive $key"
        }
    }
    return $rules
}

# ------------------------------------------------------------------ formatting
proc ringcheck::um {value} {
    if {$value eq {}} {
        return -
    }
    return [format %.3f $value]
}

proc ringcheck::dash {text} {
    return [expr {$text eq {} ? "-" : $text}]
}

proc ringcheck::position {x y} {
    set text {}
    foreach value [list $x $y] {
        set digits [expr {abs(round($value * 1000) % 10) ? "%.3f" : "%.2f"}]
        lappend text [format $digits $value]
    }
    return "([join $text {, }])"
}

# ------------------------------------------------------------------ boxes
proc ringcheck::boxes {layout name} {
    variable layers
    set key [dict get $layers $name]
    set boxes {}
    if {[dict exists $layout layers $key]} {
        foreach {x0 y0 x1 y1} [dict get $layout layers $key] {
            lappend boxes [list $x0 $y0 $x1 $y1]
        }
    }
    return $boxes
}

proc ringcheck::centre {box} {
    lassign $box x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

proc ringcheck::bounds {boxes} {
    lassign [lindex $boxes 0] bx0 by0 bx1 by1
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        if {$x0 < $bx0} { set bx0 $x0 }
        if {$y0 < $by0} { set by0 $y0 }
        if {$x1 > $bx1} { set bx1 $x1 }
        if {$y1 > $by1} { set by1 $y1 }
    }
    return [list $bx0 $by0 $bx1 $by1]
}

# Shapes on one layer join when they overlap or share a piece of edge;
# cuts join the layers above and below only where they overlap.
proc ringcheck::touch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set ox [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set oy [expr {min($ay1, $by1) - max($ay0, $by0)}]
    return [expr {$ox >= 0 && $oy >= 0 && ($ox > 0 || $oy > 0)}]
}

proc ringcheck::overlap {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [expr {min($ax1, $bx1) > max($ax0, $bx0) && min($ay1, $by1) > max($ay0, $by0)}]
}

# Euclidean distance between two boxes, 0 where they touch or overlap.
proc ringcheck::distance {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    set dx [expr {max(0.0, $bx0 - $ax1, $ax0 - $bx1)}]
    set dy [expr {max(0.0, $by0 - $ay1, $ay0 - $by1)}]
    return [expr {hypot($dx, $dy)}]
}

# ------------------------------------------------------------------ bin index
proc ringcheck::index {boxes} {
    variable bin
    set index [dict create]
    set i 0
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        for {set bx [expr {int(floor($x0 / $bin))}]} {$bx <= int(floor($x1 / $bin))} {incr bx} {
            for {set by [expr {int(floor($y0 / $bin))}]} {$by <= int(floor($y1 / $bin))} {incr by} {
                dict lappend index $bx,$by $i
            }
        }
        incr i
    }
    return $index
}

# Indices of the boxes that share a bin with box.
proc ringcheck::near {index box} {
    variable bin
    lassign $box x0 y0 x1 y1
    set found {}
    for {set bx [expr {int(floor($x0 / $bin))}]} {$bx <= int(floor($x1 / $bin))} {incr bx} {
        for {set by [expr {int(floor($y0 / $bin))}]} {$by <= int(floor($y1 / $bin))} {incr by} {
            if {[dict exists $index $bx,$by]} {
                lappend found {*}[dict get $index $bx,$by]
            }
        }
    }
    return [lsort -integer -unique $found]
}

# Indices of the boxes that hold the point, edges included.
proc ringcheck::holding {index boxes x y} {
    variable bin
    set key [expr {int(floor($x / $bin))}],[expr {int(floor($y / $bin))}]
    set found {}
    if {[dict exists $index $key]} {
        foreach i [dict get $index $key] {
            lassign [lindex $boxes $i] x0 y0 x1 y1
            if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {
                lappend found $i
            }
        }
    }
    return $found
}

# ------------------------------------------------------------------ union-find
proc ringcheck::find {parents i} {
    upvar 1 $parents parent
    while {$parent($i) != $i} {
        set parent($i) $parent($parent($i))
        set i $parent($i)
    }
    return $i
}

proc ringcheck::join_sets {parents a b} {
    upvar 1 $parents parent
    set ra [find parent $a]
    set rb [find parent $b]
    if {$ra != $rb} {
        if {$ra < $rb} { set parent($rb) $ra } else { set parent($ra) $rb }
    }
}

# Connected pieces of one layer: a list of index lists.
proc ringcheck::pieces {boxes} {
    set count [llength $boxes]
    for {set i 0} {$i < $count} {incr i} { set parent($i) $i }
    set index [index $boxes]
    for {set i 0} {$i < $count} {incr i} {
        set box [lindex $boxes $i]
        foreach j [near $index $box] {
            if {$j > $i && [touch $box [lindex $boxes $j]]} {
                join_sets parent $i $j
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [find parent $i] $i
    }
    return [dict values $groups]
}

# ------------------------------------------------------------------ bands
# Cuts the union of boxes into horizontal bands {ya yb spans}, each span
# {xa xb} a covered stretch; neighbouring bands with equal spans are joined.
# With swap the boxes are read with x and y exchanged.
proc ringcheck::bands {boxes {swap 0}} {
    set list {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        if {$swap} {
            lappend list [list $y0 $x0 $y1 $x1]
        } else {
            lappend list $box
        }
    }
    set list [lsort -real -index 1 $list]
    set ys {}
    foreach box $list {
        lappend ys [lindex $box 1] [lindex $box 3]
    }
    set ys [lsort -real -unique $ys]

    set bands {}
    set active {}
    set next 0
    set count [llength $list]
    for {set j 0} {$j < [llength $ys] - 1} {incr j} {
        set ya [lindex $ys $j]
        set yb [lindex $ys $j+1]
        while {$next < $count && [lindex $list $next 1] <= $ya} {
            lappend active [lindex $list $next]
            incr next
        }
        set kept {}
        set spans {}
        foreach box $active {
            if {[lindex $box 3] <= $ya} { continue }
            lappend kept $box
            lappend spans [list [lindex $box 0] [lindex $box 2]]
        }
        set active $kept
        set merged {}
        foreach span [lsort -real -index 0 $spans] {
            lassign $span xa xb
            if {[llength $merged] && $xa <= [lindex $merged end 1]} {
                if {$xb > [lindex $merged end 1]} { lset merged end 1 $xb }
            } else {
                lappend merged $span
            }
        }
        if {[llength $merged] == 0} {
            lappend bands [list $ya $yb {}]
        } elseif {[llength $bands] && [lindex $bands end 1] == $ya && [lindex $bands end 2] eq $merged} {
            lset bands end 1 $yb
        } else {
            lappend bands [list $ya $yb $merged]
        }
    }
    return $bands
}

# Least covered stretch over the bands: {length x y}, in unswapped axes.
proc ringcheck::narrowest {bands swap} {
    set best {}
    foreach band $bands {
        lassign $band ya yb spans
        foreach span $spans {
            lassign $span xa xb
            set length [expr {$xb - $xa}]
            if {$best eq {} || $length < [lindex $best 0]} {
                set u [expr {($xa + $xb) / 2.0}]
                set v [expr {($ya + $yb) / 2.0}]
                set best [expr {$swap ? [list $length $v $u] : [list $length $u $v]}]
            }
        }
    }
    return $best
}

# ------------------------------------------------------------------ loops
# Flood fill of the plane around a tap piece on its compressed grid. The
# free stretches of every band are the nodes; stretches that reach past the
# piece are outside, and the rest fall into holes. Returns a dict: bands,
# nodes ({band xa xb hole} with hole -1 outside), holes (id -> area and box).
proc ringcheck::holes {boxes} {
    set bands [bands $boxes]
    set nodes {}
    set last [expr {[llength $bands] - 1}]
    set j 0
    foreach band $bands {
        lassign $band ya yb spans
        set left -Inf
        foreach span $spans {
            lappend nodes [list $j $left [lindex $span 0]]
            set left [lindex $span 1]
        }
        lappend nodes [list $j $left Inf]
        incr j
    }

    # free stretches that meet across a band edge join
    set count [llength $nodes]
    for {set i 0} {$i < $count} {incr i} { set parent($i) $i }
    set outside $count
    set parent($outside) $outside
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $nodes $i] band xa xb
        if {$xa == -Inf || $xb == Inf || $band == 0 || $band == $last} {
            join_sets parent $i $outside
        }
    }
    set start {}
    for {set i 0} {$i < $count} {incr i} {
        set band [lindex $nodes $i 0]
        if {![dict exists $start $band]} { dict set start $band $i }
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $nodes $i] band xa xb
        if {$band == $last} { continue }
        for {set k [dict get $start [expr {$band + 1}]]} {$k < $count && [lindex $nodes $k 0] == $band + 1} {incr k} {
            lassign [lindex $nodes $k] - ka kb
            if {min($xb, $kb) > max($xa, $ka)} {
                join_sets parent $i $k
            }
        }
    }

    # holes with their area and box
    set holes [dict create]
    set out {}
    set outer [find parent $outside]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $nodes $i] band xa xb
        set root [find parent $i]
        if {$root == $outer} {
            lappend out [list $band $xa $xb -1]
            continue
        }
        lappend out [list $band $xa $xb $root]
        lassign [lindex $bands $band] ya yb
        set area [expr {($xb - $xa) * ($yb - $ya)}]
        if {[dict exists $holes $root]} {
            lassign [dict get $holes $root box] hx0 hy0 hx1 hy1
            dict set holes $root box [list [expr {min($hx0, $xa)}] [expr {min($hy0, $ya)}] \
                                           [expr {max($hx1, $xb)}] [expr {max($hy1, $yb)}]]
            dict set holes $root area [expr {[dict get $holes $root area] + $area}]
        } else {
            dict set holes $root [dict create area $area box [list $xa $ya $xb $yb]]
        }
    }
    return [dict create bands $bands nodes $out holes $holes]
}

# Hole that holds a point: an id, -1 outside, or {} on the tap itself.
proc ringcheck::hole_at {loop x y} {
    set bands [dict get $loop bands]
    set band -1
    set j 0
    foreach b $bands {
        if {$y >= [lindex $b 0] && $y < [lindex $b 1]} {
            set band $j
            break
        }
        incr j
    }
    if {$band < 0} { return -1 }
    foreach node [dict get $loop nodes] {
        lassign $node b xa xb hole
        if {$b == $band && $x > $xa && $x < $xb} {
            return $hole
        }
    }
    return {}
}

# Hole that holds every box, or -1.
proc ringcheck::hole_of {loop boxes} {
    set found {}
    foreach box $boxes {
        set hole [hole_at $loop {*}[centre $box]]
        if {$hole eq {} || $hole < 0 || ($found ne {} && $hole != $found)} {
            return -1
        }
        set found $hole
    }
    return $found
}

# ------------------------------------------------------------------ open pieces
# Share of the full turn around a point that the boxes hide.
proc ringcheck::coverage {boxes x y} {
    set pi [expr {acos(-1)}]
    set spans {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {
            return 1.0
        }
        set mid [expr {atan2(($y0 + $y1) / 2.0 - $y, ($x0 + $x1) / 2.0 - $x)}]
        set low 0.0
        set high 0.0
        foreach {u v} [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1] {
            set a [expr {atan2($v - $y, $u - $x) - $mid}]
            if {$a > $pi} { set a [expr {$a - 2 * $pi}] }
            if {$a < -$pi} { set a [expr {$a + 2 * $pi}] }
            set low [expr {min($low, $a)}]
            set high [expr {max($high, $a)}]
        }
        set a [expr {fmod($mid + $low + 4 * $pi, 2 * $pi)}]
        set b [expr {$a + $high - $low}]
        if {$b > 2 * $pi} {
            lappend spans [list $a [expr {2 * $pi}]] [list 0.0 [expr {$b - 2 * $pi}]]
        } else {
            lappend spans [list $a $b]
        }
    }
    set total 0.0
    set end -1.0
    foreach span [lsort -real -index 0 $spans] {
        lassign $span a b
        if {$b <= $end} { continue }
        set total [expr {$total + $b - max($a, $end)}]
        set end $b
    }
    return [expr {$total / (2 * $pi)}]
}

# ------------------------------------------------------------------ contacts
# Widths of the ring's two sides that face each other across the hole, read
# from the band through the hole's centre: bands run along one axis at
# across, and the hole spans low to high along the other about centre.
proc ringcheck::side_widths {bands across centre low high width} {
    set before $width
    set after $width
    foreach band $bands {
        lassign $band a b spans
        if {$across < $a || $across >= $b} { continue }
        foreach span $spans {
            lassign $span sa sb
            if {$sb <= $centre && $sb >= $low - 1e-9} { set before [expr {$sb - $sa}] }
            if {$sa >= $centre && $sa <= $high + 1e-9 && $after == $width} { set after [expr {$sb - $sa}] }
        }
    }
    return [list $before $after]
}

# Largest edge-to-edge distance between neighbouring cuts along the centre
# line of the ring around a hole, the way round the corners included.
# Returns {gap x y}, or {} without cuts.
proc ringcheck::largest_gap {loop hole cuts width} {
    lassign [dict get $loop holes $hole box] hx0 hy0 hx1 hy1
    set hx [expr {($hx0 + $hx1) / 2.0}]
    set hy [expr {($hy0 + $hy1) / 2.0}]

    # side widths next to the hole, for the centre line
    lassign [side_widths [dict get $loop bands] $hy $hx $hx0 $hx1 $width] left right
    lassign [side_widths [dict get $loop columns] $hx $hy $hy0 $hy1 $width] bottom top
    set cx0 [expr {$hx0 - $left / 2.0}]
    set cy0 [expr {$hy0 - $bottom / 2.0}]
    set cx1 [expr {$hx1 + $right / 2.0}]
    set cy1 [expr {$hy1 + $top / 2.0}]
    set w [expr {$cx1 - $cx0}]
    set h [expr {$cy1 - $cy0}]
    set perimeter [expr {2 * ($w + $h)}]

    # each cut as a stretch of the centre line, counter-clockwise from the
    # lower left corner
    set stretches {}
    foreach cut $cuts {
        lassign $cut x0 y0 x1 y1
        lassign [centre $cut] x y
        set sides [list \
            [list [expr {abs($y - $cy0)}] [expr {min(max($x, $cx0), $cx1) - $cx0}] [expr {($x1 - $x0) / 2.0}]] \
            [list [expr {abs($x - $cx1)}] [expr {$w + min(max($y, $cy0), $cy1) - $cy0}] [expr {($y1 - $y0) / 2.0}]] \
            [list [expr {abs($y - $cy1)}] [expr {$w + $h + $cx1 - min(max($x, $cx0), $cx1)}] [expr {($x1 - $x0) / 2.0}]] \
            [list [expr {abs($x - $cx0)}] [expr {2 * $w + $h + $cy1 - min(max($y, $cy0), $cy1)}] [expr {($y1 - $y0) / 2.0}]]]
        lassign [lindex [lsort -real -index 0 $sides] 0] - s half
        lappend stretches [list [expr {$s - $half}] [expr {$s + $half}]]
    }
    if {[llength $stretches] == 0} {
        return {}
    }
    set stretches [lsort -real -index 0 $stretches]

    set best {}
    set count [llength $stretches]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $stretches $i] -  end
        if {$i == $count - 1} {
            set next [expr {[lindex $stretches 0 0] + $perimeter}]
        } else {
            set next [lindex $stretches $i+1 0]
        }
        set gap [expr {$next - $end}]
        if {$best eq {} || $gap > [lindex $best 0]} {
            set best [list $gap [expr {fmod($end + $gap / 2.0, $perimeter)}]]
        }
    }

    # back from the line to a point, for the message
    lassign $best gap s
    if {$s < $w} {
        set point [list [expr {$cx0 + $s}] $cy0]
    } elseif {$s < $w + $h} {
        set point [list $cx1 [expr {$cy0 + $s - $w}]]
    } elseif {$s < 2 * $w + $h} {
        set point [list [expr {$cx1 - ($s - $w - $h)}] $cy1]
    } else {
        set point [list $cx0 [expr {$cy1 - ($s - 2 * $w - $h)}]]
    }
    return [list $gap {*}$point]
}

# ------------------------------------------------------------------ nets
# Union-find over every conductor and cut, with the label texts put on the
# conductor under them. Returns tap box index -> sorted net names.
proc ringcheck::tap_nets {layout} {
    variable conductors
    variable cuts
    variable label_layers
    variable label_types

    set all {}
    set first [dict create]
    set indexes [dict create]
    foreach layer [concat $conductors [dict keys $cuts]] {
        set list [boxes $layout $layer]
        dict set first $layer [llength $all]
        dict set indexes $layer [index $list]
        dict set shapes $layer $list
        lappend all {*}$list
    }
    set count [llength $all]
    for {set i 0} {$i < $count} {incr i} { set parent($i) $i }

    # shapes of one conductor
    foreach layer $conductors {
        set list [dict get $shapes $layer]
        set index [dict get $indexes $layer]
        set base [dict get $first $layer]
        set i 0
        foreach box $list {
            foreach j [near $index $box] {
                if {$j > $i && [touch $box [lindex $list $j]]} {
                    join_sets parent [expr {$base + $i}] [expr {$base + $j}]
                }
            }
            incr i
        }
    }

    # cuts to the layers above and below
    dict for {cut pair} $cuts {
        set base [dict get $first $cut]
        set i 0
        foreach box [dict get $shapes $cut] {
            foreach layer $pair {
                set list [dict get $shapes $layer]
                set other [dict get $first $layer]
                foreach j [near [dict get $indexes $layer] $box] {
                    if {[overlap $box [lindex $list $j]]} {
                        join_sets parent [expr {$base + $i}] [expr {$other + $j}]
                    }
                }
            }
            incr i
        }
    }

    # labels
    set names [dict create]
    foreach text [dict get $layout texts] {
        lassign $text string layer type x y
        if {![dict exists $label_layers $layer] || $type ni $label_types} { continue }
        set conductor [dict get $label_layers $layer]
        set base [dict get $first $conductor]
        foreach j [holding [dict get $indexes $conductor] [dict get $shapes $conductor] $x $y] {
            dict lappend names [find parent [expr {$base + $j}]] $string
        }
    }

    set nets [dict create]
    set base [dict get $first tap]
    set taps [llength [dict get $shapes tap]]
    for {set i 0} {$i < $taps} {incr i} {
        set root [find parent [expr {$base + $i}]]
        dict set nets $i [expr {[dict exists $names $root] ? [lsort -unique [dict get $names $root]] : {}}]
    }
    return $nets
}

# ------------------------------------------------------------------ devices
# Every gate (poly over diffusion) as a dict: name, type (n, p or {}), hv,
# x, y and diffusion (index of its diffusion piece).
proc ringcheck::devices {layout diff_pieces} {
    set diff [boxes $layout diff]
    set poly [boxes $layout poly]
    set poly_index [index $poly]

    set owner [dict create]
    set p 0
    foreach piece $diff_pieces {
        foreach i $piece { dict set owner $i $p }
        incr p
    }

    set gates {}
    set sources {}
    set i 0
    foreach box $diff {
        lassign $box x0 y0 x1 y1
        foreach j [near $poly_index $box] {
            lassign [lindex $poly $j] u0 v0 u1 v1
            set a0 [expr {max($x0, $u0)}]
            set b0 [expr {max($y0, $v0)}]
            set a1 [expr {min($x1, $u1)}]
            set b1 [expr {min($y1, $v1)}]
            if {$a1 > $a0 && $b1 > $b0} {
                lappend gates [list $a0 $b0 $a1 $b1]
                lappend sources [dict get $owner $i]
            }
        }
        incr i
    }

    set indexes [dict create]
    foreach layer {hvi nsdm psdm} {
        set list [boxes $layout $layer]
        dict set indexes $layer [list [index $list] $list]
    }
    set found {}
    foreach piece [pieces $gates] {
        set boxes {}
        foreach i $piece { lappend boxes [lindex $gates $i] }
        lassign [centre [bounds $boxes]] x y
        set marks {}
        foreach layer {hvi nsdm psdm} {
            lassign [dict get $indexes $layer] index list
            dict set marks $layer [expr {[llength [holding $index $list $x $y]] > 0}]
        }
        set type {}
        if {[dict get $marks nsdm] && ![dict get $marks psdm]} { set type n }
        if {[dict get $marks psdm] && ![dict get $marks nsdm]} { set type p }
        set name [expr {$type eq {} ? "fet_g5v0d10v5" : "${type}fet_g5v0d10v5"}]
        lappend found [list $x $y [dict create name "$name at [position $x $y]" type $type \
            hv [dict get $marks hvi] x $x y $y diffusion [lindex $sources [lindex $piece 0]]]]
    }
    return [lmap entry [lsort -real -index 1 [lsort -real -index 0 $found]] { lindex $entry 2 }]
}

# ------------------------------------------------------------------ taps
# Every tap piece as a dict: boxes, type (p, n or mixed), loop (from holes),
# width {length x y}, and ids of its tap boxes.
proc ringcheck::taps {layout} {
    set tap [boxes $layout tap]
    set licon [boxes $layout licon]
    set licon_index [index $licon]
    set indexes [dict create]
    foreach layer {nsdm psdm} {
        set list [boxes $layout $layer]
        dict set indexes $layer [list [index $list] $list]
    }
    set found {}
    foreach piece [pieces $tap] {
        set boxes {}
        set marks {n 0 p 0}
        foreach i $piece {
            set box [lindex $tap $i]
            lappend boxes $box
            foreach {layer mark} {nsdm n psdm p} {
                lassign [dict get $indexes $layer] index list
                if {[llength [holding $index $list {*}[centre $box]]]} { dict incr marks $mark }
            }
        }
        if {[dict get $marks p] && ![dict get $marks n]} {
            set type p
        } elseif {[dict get $marks n] && ![dict get $marks p]} {
            set type n
        } else {
            set type mixed
        }
        set loop [holes $boxes]
        set columns [bands $boxes 1]
        dict set loop columns $columns
        set width [narrowest [dict get $loop bands] 0]
        set other [narrowest $columns 1]
        if {[lindex $other 0] < [lindex $width 0]} { set width $other }

        # cuts on the piece, and the largest gap around each hole
        set cuts {}
        foreach box $boxes {
            foreach j [near $licon_index $box] {
                if {[overlap $box [lindex $licon $j]]} { lappend cuts $j }
            }
        }
        set cuts [lmap j [lsort -integer -unique $cuts] { lindex $licon $j }]
        set gaps [dict create]
        foreach hole [dict keys [dict get $loop holes]] {
            dict set gaps $hole [largest_gap $loop $hole $cuts [lindex $width 0]]
        }
        lappend found [dict create boxes $boxes ids $piece type $type loop $loop width $width gaps $gaps]
    }
    return $found
}

# ------------------------------------------------------------------ check
# Checks one flattened layout against the rules. Returns a dict: cell,
# devices (count of g5v0d10v5 devices), rings (one dict per ring: cell
# tap net devices width gap), faults (one dict per fault: rule text),
# notes and well_space (least spacing from a 10 V well to a well on another
# net, or {}).
proc ringcheck::check_layout {layout rules} {
    variable rails
    set cell [dict get $layout cell]
    set rule_width [dict get $rules width]
    set rule_gap [dict get $rules gap]
    set result [dict create cell $cell devices 0 rings {} faults {} notes {} well_space {}]

    set diff [boxes $layout diff]
    set diff_pieces [pieces $diff]
    set all [devices $layout $diff_pieces]
    # A MIM capacitor array has no diffusion, tap or poly at all; a layout
    # with any of them and no device still fails, as a misread file would.
    if {[llength $all] == 0 && [llength $diff] == 0 && [llength [boxes $layout tap]] == 0 &&
        [llength [boxes $layout poly]] == 0 && [llength [boxes $layout capm]] > 0} {
        dict lappend result notes "$cell: MIM capacitors only, no MOS device"
        return $result
    }
    if {[llength $all] == 0} {
        dict lappend result faults [dict create rule device text "$cell: no MOS device (no poly over diffusion)"]
        return $result
    }
    set hv {}
    foreach device $all {
        if {[dict get $device hv]} { lappend hv $device }
    }
    dict set result devices [llength $hv]
    if {[llength $hv] == 0} {
        set count [llength $all]
        dict lappend result notes "$cell: no g5v0d10v5 device, $count thin-oxide device[expr {$count == 1 ? {} : {s}}]"
        return $result
    }

    set taps [taps $layout]
    set nets [tap_nets $layout]
    set nwell [boxes $layout nwell]
    set nwell_index [index $nwell]
    set wells [pieces $nwell]
    set well_of [dict create]
    set w 0
    foreach piece $wells {
        foreach i $piece { dict set well_of $i $w }
        incr w
    }

    # Faults are kept by rule and text, each with the devices it concerns,
    # so that a ring fault is printed once for all the devices in the ring.
    set faults [dict create]
    set used [dict create]
    set outer_of [dict create]
    set inside_of [dict create]

    # ------------------------------------------------------------------ enclosure
    set around [dict create]
    foreach device $hv {
        set d [dict get $device diffusion]
        if {[dict exists $around $d]} { continue }
        set boxes {}
        foreach i [lindex $diff_pieces $d] { lappend boxes [lindex $diff $i] }
        dict set around $d [rings_around $taps $boxes]
    }

    foreach device $hv {
        set name [dict get $device name]
        set type [dict get $device type]
        set x [dict get $device x]
        set y [dict get $device y]
        set rings [dict get $around [dict get $device diffusion]]
        if {$type eq {}} {
            dict lappend faults [list implant "neither nsdm nor psdm covers the gate"] $name
            continue
        }

        # ------------------------------------------------------------------ NMOS
        if {$type eq "n"} {
            set ring [first_of $taps $rings p]
            if {$ring eq {}} {
                dict lappend faults [missing $taps $rings p $x $y "an NMOS" "the device" ring] $name
                continue
            }
            dict set used $ring 1
            foreach fault [ring_faults $taps $nets $ring p VSS $rule_width $rule_gap] {
                dict lappend faults $fault $name
            }
            continue
        }

        # ------------------------------------------------------------------ PMOS
        set held [holding $nwell_index $nwell $x $y]
        set well {}
        set well_boxes {}
        if {[llength $held]} {
            set well [dict get $well_of [lindex $held 0]]
            foreach i [lindex $wells $well] { lappend well_boxes [lindex $nwell $i] }
        } else {
            dict lappend faults [list well "no nwell under the gate"] $name
        }

        set ring [first_of $taps $rings n]
        if {$ring eq {}} {
            dict lappend faults [missing $taps $rings n $x $y "a PMOS" "the device" ring $well_boxes] $name
            continue
        }
        dict set used $ring 1
        lassign $ring t hole
        if {$well ne {} && ![dict exists $inside_of $t,$well]} {
            set inside 1
            foreach box [dict get [lindex $taps $t] boxes] {
                set found 0
                foreach i [holding $nwell_index $nwell {*}[centre $box]] {
                    if {[dict get $well_of $i] == $well} { set found 1 }
                }
                if {!$found} { set inside 0 }
            }
            dict set inside_of $t,$well $inside
        }
        if {$well ne {} && ![dict get $inside_of $t,$well]} {
            dict lappend faults [list well "the n-tap ring [ring_place $taps $ring] is not inside the device's nwell"] $name
        }

        set net [dict get $nets [lindex [dict get [lindex $taps $t] ids] 0]]
        set volts {}
        if {[llength $net] == 1 && [dict exists $rails $net]} {
            set volts [dict get $rails $net]
        }
        set need [expr {$volts eq {} ? [dict keys $rails] : [list $net]}]
        foreach fault [ring_faults $taps $nets $ring n $need $rule_width $rule_gap] {
            dict lappend faults $fault $name
        }

        # outer ring of a 10 V well
        if {$volts != 10 || $well eq {}} { continue }
        if {![dict exists $outer_of $well]} {
            dict set outer_of $well [first_of $taps [rings_around $taps $well_boxes] p]
        }
        set outer [dict get $outer_of $well]
        if {$outer eq {}} {
            lassign [centre [bounds $well_boxes]] wx wy
            dict lappend faults [missing $taps {} p $wx $wy "a 10 V nwell" "the 10 V nwell" "outer ring"] $name
            continue
        }
        dict set used $outer 1
        foreach fault [ring_faults $taps $nets $outer p VSS $rule_width $rule_gap "outer ring"] {
            dict lappend faults $fault $name
        }
    }

    # ------------------------------------------------------------------ 10 V wells
    lassign [well_faults $taps $nets $nwell $nwell_index $wells $well_of \
        [dict get $rules hv_well_space]] least well_list
    dict set result well_space $least
    foreach {fault name} $well_list {
        dict lappend faults $fault $name
    }

    # ------------------------------------------------------------------ table
    set rows {}
    foreach ring [dict keys $used] {
        lassign $ring t hole
        set tap [lindex $taps $t]
        set count 0
        foreach device $hv {
            foreach r [dict get $around [dict get $device diffusion]] {
                if {[lrange $r 0 1] eq $ring} { incr count }
            }
        }
        set gap [dict get $tap gaps $hole]
        lassign [dict get $tap loop holes $hole box] hx0 hy0
        lappend rows [list $hx0 $hy0 [dict create cell $cell tap [dict get $tap type]-tap \
            net [join [dict get $nets [lindex [dict get $tap ids] 0]] ,] devices $count \
            width [lindex [dict get $tap width] 0] gap [lindex $gap 0]]]
    }
    set rows [lsort -real -index 1 [lsort -real -index 0 $rows]]
    dict set result rings [lmap row $rows { lindex $row 2 }]

    dict for {fault names} $faults {
        lassign $fault rule text
        set seen {}
        foreach name $names { dict set seen $name 1 }
        set names [dict keys $seen]
        set who [lindex $names 0]
        if {[llength $names] > 1} {
            append who " and [expr {[llength $names] - 1}] more"
        }
        dict lappend result faults [dict create rule $rule text "$who: $text"]
    }
    return $result
}

# Nets of each nwell piece, from the n taps that lie in it: well -> sorted
# net names. A well with no labelled tap has none.
proc ringcheck::well_nets {taps nets nwell nwell_index well_of} {
    set found [dict create]
    foreach tap $taps {
        if {[dict get $tap type] ne "n"} { continue }
        set names [dict get $nets [lindex [dict get $tap ids] 0]]
        foreach box [dict get $tap boxes] {
            foreach i [holding $nwell_index $nwell {*}[centre $box]] {
                dict lappend found [dict get $well_of $i] {*}$names
            }
        }
    }
    dict for {well names} $found {
        dict set found $well [lsort -unique $names]
    }
    return $found
}

# hv.nwell.1: every 10 V well, a well with an n tap on a 10 V rail, keeps
# space from each nwell on another net. Two wells on the one same net are
# exempt; a well on no labelled net counts as another net. Returns the
# least such spacing ({} without a 10 V well or a neighbour) and a list of
# fault and name pairs.
proc ringcheck::well_faults {taps nets nwell nwell_index wells well_of rule} {
    variable rails
    variable tolerance
    set names [well_nets $taps $nets $nwell $nwell_index $well_of]
    set least {}
    set faults {}
    set count [llength $wells]
    for {set w 0} {$w < $count} {incr w} {
        set own [expr {[dict exists $names $w] ? [dict get $names $w] : {}}]
        set ten 0
        foreach net $own {
            if {[dict exists $rails $net] && [dict get $rails $net] == 10} { set ten 1 }
        }
        if {!$ten} { continue }
        set boxes [lmap i [lindex $wells $w] { lindex $nwell $i }]
        lassign [bounds $boxes] x0 y0 x1 y1
        set who "10 V nwell on [join $own ,] around [position $x0 $y0] to [position $x1 $y1]"
        for {set v 0} {$v < $count} {incr v} {
            if {$v == $w} { continue }
            set other [expr {[dict exists $names $v] ? [dict get $names $v] : {}}]
            if {[llength $own] == 1 && $other eq $own} { continue }
            set space {}
            foreach i [lindex $wells $v] {
                set box [lindex $nwell $i]
                foreach mine $boxes {
                    set d [distance $mine $box]
                    if {$space eq {} || $d < [lindex $space 0]} {
                        set space [list $d {*}[centre $box]]
                    }
                }
            }
            lassign $space d x y
            if {$least eq {} || $d < $least} { set least $d }
            if {$d < $rule - $tolerance - 1e-9} {
                set net [expr {[llength $other] ? "on [join $other ,]" : "on no labelled net"}]
                lappend faults [list spacing "nwell $net near [position $x $y] is [um $d] um away, below [um $rule] um (hv.nwell.1)"] $who
            }
        }
    }
    return [list $least $faults]
}

# Rings {tap hole area} whose holes hold every box, innermost first.
proc ringcheck::rings_around {taps boxes} {
    set found {}
    set t 0
    foreach tap $taps {
        set loop [dict get $tap loop]
        if {[dict size [dict get $loop holes]]} {
            set hole [hole_of $loop $boxes]
            if {$hole >= 0} {
                lappend found [list $t $hole [dict get $loop holes $hole area]]
            }
        }
        incr t
    }
    return [lsort -real -index 2 $found]
}

# First ring of a tap type: {tap hole}, or {}.
proc ringcheck::first_of {taps rings type} {
    foreach ring $rings {
        if {[dict get [lindex $taps [lindex $ring 0]] type] eq $type} {
            return [lrange $ring 0 1]
        }
    }
    return {}
}

proc ringcheck::ring_place {taps ring} {
    lassign $ring t hole
    lassign [dict get [lindex $taps $t] loop holes $hole box] x0 y0 x1 y1
    return "around [position $x0 $y0] to [position $x1 $y1]"
}

# Fault of a device without a ring of its tap type: a ring of the other
# type, a piece of the right type that nearly closes around it, or none.
proc ringcheck::missing {taps rings type x y what subject role {well {}}} {
    variable nearly
    foreach ring $rings {
        lassign $ring t hole
        set other [dict get [lindex $taps $t] type]
        if {$other eq $type} { continue }
        # a p ring outside the whole nwell is the outer ring of a PMOS
        if {$type eq "n" && $well ne {} && [hole_of [dict get [lindex $taps $t] loop] $well] == $hole} {
            continue
        }
        return [list type "wrong tap type, the $role [ring_place $taps [lrange $ring 0 1]] is $other-tap, $what needs $type-tap"]
    }
    set best 0.0
    foreach tap $taps {
        if {[dict get $tap type] ne $type} { continue }
        set share [coverage [dict get $tap boxes] $x $y]
        if {$share > $best} { set best $share }
    }
    if {$best >= $nearly} {
        return [list open "$role open, a $type-tap piece covers [format %.0f [expr {100 * $best}]] % of the way round but does not close"]
    }
    return [list missing "$role missing, no $type-tap ring encloses $subject"]
}

# Width, contact and net faults of one ring, as {rule text} pairs; need is
# the list of nets the ring may be on.
proc ringcheck::ring_faults {taps nets ring type need rule_width rule_gap {role ring}} {
    variable tolerance
    lassign $ring t hole
    set tap [lindex $taps $t]
    set where [ring_place $taps $ring]
    set faults {}

    lassign [dict get $tap width] width wx wy
    if {$width < $rule_width - $tolerance - 1e-9} {
        lappend faults [list width "$role too narrow, $type-tap width [um $width] um at [position $wx $wy] is below [um $rule_width] um"]
    }

    set gap [dict get $tap gaps $hole]
    if {$gap eq {}} {
        lappend faults [list gap "$role $where has no licon"]
    } elseif {[lindex $gap 0] > $rule_gap + $tolerance + 1e-9} {
        lappend faults [list gap "$role contacts too sparse, gap of [um [lindex $gap 0]] um at [position {*}[lrange $gap 1 2]] is above [um $rule_gap] um"]
    }

    set net [dict get $nets [lindex [dict get $tap ids] 0]]
    set wanted [join $need " or "]
    if {[llength $net] == 0} {
        lappend faults [list net "$role $where is on no labelled net, needs $wanted"]
    } elseif {[llength $net] > 1} {
        lappend faults [list net "$role $where joins nets [join $net {, }], needs $wanted"]
    } elseif {$net ni $need} {
        lappend faults [list net "$role $where is on $net, needs $wanted"]
    }
    return $faults
}

# ------------------------------------------------------------------ files
# Checks one GDS file, each of its top cells. Returns a dict: file, status
# (pass or fail), devices, rings, faults and notes as check_layout gives
# them, width (least over the rings), gap (largest over the rings) and
# well_space (least over the layouts).
proc ringcheck::check_file {path {rules {}}} {
    if {$rules eq {}} {
        set rules [rules]
    }
    set result [dict create file $path status fail devices 0 rings {} faults {} notes {} width {} gap {} well_space {}]
    if {[catch {
        set library [gds::parse $path]
        set tops [gds::tops $library]
        if {[llength $tops] == 0} {
            error "gds: [file tail $path]: has no top cell"
        }
        set layouts [lmap top $tops { gds::flatten $library $top }]
    } message]} {
        dict lappend result faults [dict create rule read text $message]
        return $result
    }

    foreach layout $layouts {
        set part [check_layout $layout $rules]
        dict incr result devices [dict get $part devices]
        set space [dict get $part well_space]
        if {$space ne {} && ([dict get $result well_space] eq {} || $space < [dict get $result well_space])} {
            dict set result well_space $space
        }
        foreach key {rings faults notes} {
            dict set result $key [concat [dict get $result $key] [dict get $part $key]]
        }
    }
    foreach ring [dict get $result rings] {
        set width [dict get $ring width]
        set gap [dict get $ring gap]
        if {[dict get $result width] eq {} || $width < [dict get $result width]} {
            dict set result width $width
        }
        if {$gap ne {} && ([dict get $result gap] eq {} || $gap > [dict get $result gap])} {
            dict set result gap $gap
        }
    }
    if {[llength [dict get $result faults]] == 0} {
        dict set result status pass
    }
    return $result
}

# Prints the table and faults of one file's result.
proc ringcheck::report {result} {
    puts "ringcheck: [dict get $result file]"
    set rings [dict get $result rings]
    if {[llength $rings]} {
        set size [tcl::mathfunc::max 4 {*}[lmap ring $rings { string length [dict get $ring cell] }]]
        set format "  %-${size}s  %-6s %-10s %7s %10s %9s"
        puts [format $format cell tap net devices "width (um)" "gap (um)"]
        foreach ring $rings {
            set gap [dict get $ring gap]
            set net [dict get $ring net]
            puts [format $format [dict get $ring cell] [dict get $ring tap] \
                [dash $net] [dict get $ring devices] [um [dict get $ring width]] [um $gap]]
        }
        puts "  least width [um [dict get $result width]] um, largest gap [um [dict get $result gap]] um"
    }
    if {[dict get $result well_space] ne {}} {
        puts "  least spacing from a 10 V well to a well on another net [um [dict get $result well_space]] um"
    }
    foreach note [dict get $result notes] {
        puts "  $note"
    }
    foreach fault [dict get $result faults] {
        puts "  FAULT [dict get $fault text]"
    }
}

proc ringcheck::main {paths} {
    if {[llength $paths] == 0} {
        puts stderr "usage: tclsh layout/check/ringcheck.tcl FILE.gds \[FILE.gds ...\]"
        return 1
    }
    if {[catch {rules} rules]} {
        puts $rules
        puts "ringcheck: FAIL (no rules)"
        return 1
    }
    puts "ringcheck: rules from [primitive]: width [um [dict get $rules width]] um, gap [um [dict get $rules gap]] um, 10 V well spacing [um [dict get $rules hv_well_space]] um"
    set count 0
    foreach path $paths {
        set result [check_file $path $rules]
        report $result
        incr count [llength [dict get $result faults]]
    }
    if {$count} {
        puts "ringcheck: FAIL ($count [expr {$count == 1 ? "fault" : "faults"}])"
        return 1
    }
    puts "ringcheck: PASS"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [ringcheck::main $argv]
}
