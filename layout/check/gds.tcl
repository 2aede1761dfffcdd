# ==============================================================================
# gds.tcl  GDSII reader that flattens a layout into rectangles
# ==============================================================================

namespace eval gds {

    # ------------------------------------------------------------------ record types
    variable records {
        0x00 HEADER    0x01 BGNLIB    0x02 LIBNAME   0x03 UNITS     0x04 ENDLIB
        0x05 BGNSTR    0x06 STRNAME   0x07 ENDSTR    0x08 BOUNDARY  0x09 PATH
        0x0A SREF      0x0B AREF      0x0C TEXT      0x0D LAYER     0x0E DATATYPE
        0x0F WIDTH     0x10 XY        0x11 ENDEL     0x12 SNAME     0x13 COLROW
        0x16 TEXTTYPE  0x19 STRING    0x1A STRANS    0x1B MAG       0x1C ANGLE
        0x21 PATHTYPE  0x2D BOX       0x2E BOXTYPE   0x30 BGNEXTN   0x31 ENDEXTN
    }
    variable names {}
    foreach {code name} $records {
        dict set names [expr {$code}] $name
    }
    unset code name
}

proc gds::fail {path message} {
    error "gds: [file tail $path]: $message"
}

# ------------------------------------------------------------------ numbers
# Eight-byte excess-64 real with a base-16 exponent.
proc gds::real8 {bytes} {
    binary scan $bytes cu8 b
    set exponent [expr {([lindex $b 0] & 0x7f) - 64}]
    set mantissa 0
    foreach byte [lrange $b 1 end] {
        set mantissa [expr {$mantissa * 256 + $byte}]
    }
    set value [expr {$mantissa / 72057594037927936.0 * pow(16.0, $exponent)}]
    return [expr {[lindex $b 0] & 0x80 ? -$value : $value}]
}

# ------------------------------------------------------------------ polygons
# Cuts a closed polygon into rectangles, band by band between vertex heights,
# with the even-odd rule. Bands with equal spans are joined. A sloped edge is
# taken at the middle of each band, so such polygons come out as steps.
proc gds::cut_polygon {points} {
    if {[lrange $points 0 1] ne [lrange $points end-1 end]} {
        lappend points {*}[lrange $points 0 1]
    }
    set n [expr {[llength $points] / 2}]
    set xs {}
    set ys {}
    foreach {x y} $points {
        lappend xs $x
        lappend ys $y
    }

    # rectangle fast path
    set ux [lsort -integer -unique $xs]
    set uy [lsort -integer -unique $ys]
    if {[llength $ux] == 2 && [llength $uy] == 2 && $n <= 5} {
        return [list [lindex $ux 0] [lindex $uy 0] [lindex $ux 1] [lindex $uy 1]]
    }

    # edges by lower end
    set edges {}
    for {set i 0} {$i < $n - 1} {incr i} {
        set x0 [lindex $xs $i]
        set y0 [lindex $ys $i]
        set x1 [lindex $xs $i+1]
        set y1 [lindex $ys $i+1]
        if {$y0 == $y1} { continue }
        if {$y0 > $y1} {
            lassign [list $x1 $y1 $x0 $y0] x0 y0 x1 y1
        }
        lappend edges [list $y0 $y1 $x0 $x1]
    }
    set edges [lsort -integer -index 0 $edges]

    # sweep
    set rects {}
    set open {}
    set active {}
    set next 0
    set count [llength $edges]
    for {set j 0} {$j < [llength $uy] - 1} {incr j} {
        set ya [lindex $uy $j]
        set yb [lindex $uy $j+1]
        set ym [expr {($ya + $yb) / 2.0}]
        while {$next < $count && [lindex $edges $next 0] <= $ya} {
            lappend active [lindex $edges $next]
            incr next
        }
        set kept {}
        set cross {}
        foreach edge $active {
            lassign $edge e0 e1 ex0 ex1
            if {$e1 <= $ya} { continue }
            lappend kept $edge
            if {$ex0 == $ex1} {
                lappend cross $ex0
            } else {
                lappend cross [expr {round($ex0 + ($ex1 - $ex0) * ($ym - $e0) / double($e1 - $e0))}]
            }
        }
        set active $kept
        set spans {}
        foreach {xa xb} [lsort -integer $cross] {
            if {$xb > $xa} { lappend spans "$xa $xb" }
        }

        # close spans that do not go on into this band
        set still {}
        dict for {span start} $open {
            if {$span in $spans} {
                dict set still $span $start
            } else {
                lappend rects [lindex $span 0] $start [lindex $span 1] $ya
            }
        }
        foreach span $spans {
            if {![dict exists $still $span]} { dict set still $span $ya }
        }
        set open $still
    }
    set top [lindex $uy end]
    dict for {span start} $open {
        lappend rects [lindex $span 0] $start [lindex $span 1] $top
    }
    return $rects
}

# Rectangles of a path; each segment is stretched by half the width at its
# joints and at the ends that pathtype 2 extends.
proc gds::cut_path {points width pathtype begin end} {
    set half [expr {$width % 2 ? abs($width) / 2.0 : abs($width) / 2}]
    set n [expr {[llength $points] / 2}]
    set rects {}
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] x0 y0 x1 y1
        set ext0 [expr {$i > 0 ? $half : ($pathtype == 2 ? $half : ($pathtype == 4 ? $begin : 0))}]
        set ext1 [expr {$i < $n - 2 ? $half : ($pathtype == 2 ? $half : ($pathtype == 4 ? $end : 0))}]
        if {$x0 > $x1 || ($x0 == $x1 && $y0 > $y1)} {
            lassign [list $x1 $y1 $x0 $y0 $ext1 $ext0] x0 y0 x1 y1 ext0 ext1
        }
        if {$y0 == $y1} {
            lappend rects [expr {$x0 - $ext0}] [expr {$y0 - $half}] [expr {$x1 + $ext1}] [expr {$y0 + $half}]
        } elseif {$x0 == $x1} {
            lappend rects [expr {$x0 - $half}] [expr {$y0 - $ext0}] [expr {$x0 + $half}] [expr {$y1 + $ext1}]
        } else {
            lappend rects [expr {min($x0, $x1) - $half}] [expr {min($y0, $y1) - $half}] \
                          [expr {max($x0, $x1) + $half}] [expr {max($y0, $y1) + $half}]
        }
    }
    return $rects
}

# ------------------------------------------------------------------ transforms
# A placement is {a b c d tx ty}: x' = a x + b y + tx, y' = c x + d y + ty.
proc gds::placement {path cell strans angle mag x y} {
    set turn [expr {round($angle)}]
    if {abs($angle - $turn) > 1e-9 || $turn % 90} {
        fail $path "cell $cell is placed at $angle degrees; only multiples of 90 are read"
    }
    switch [expr {(($turn % 360) + 360) % 360}] {
        0   { set m {1 0 0 1} }
        90  { set m {0 -1 1 0} }
        180 { set m {-1 0 0 -1} }
        270 { set m {0 1 -1 0} }
    }
    lassign $m a b c d
    if {$strans & 0x8000} {
        set b [expr {-$b}]
        set d [expr {-$d}]
    }
    if {$mag != 1.0} {
        foreach name {a b c d} { set $name [expr {[set $name] * $mag}] }
    }
    return [list $a $b $c $d $x $y]
}

proc gds::move_rects {rects t} {
    lassign $t a b c d tx ty
    set out {}
    if {$a == 1 && $b == 0 && $c == 0 && $d == 1} {
        foreach {x0 y0 x1 y1} $rects {
            lappend out [expr {$x0 + $tx}] [expr {$y0 + $ty}] [expr {$x1 + $tx}] [expr {$y1 + $ty}]
        }
        return $out
    }
    foreach {x0 y0 x1 y1} $rects {
        set u0 [expr {$a * $x0 + $b * $y0 + $tx}]
        set v0 [expr {$c * $x0 + $d * $y0 + $ty}]
        set u1 [expr {$a * $x1 + $b * $y1 + $tx}]
        set v1 [expr {$c * $x1 + $d * $y1 + $ty}]
        if {$u0 > $u1} { lassign [list $u1 $u0] u0 u1 }
        if {$v0 > $v1} { lassign [list $v1 $v0] v0 v1 }
        lappend out $u0 $v0 $u1 $v1
    }
    return $out
}

# ------------------------------------------------------------------ parsing
# Returns a library dict: path, unit (um per database unit), order (cell
# names as read) and cells (name -> dict of shapes, texts and refs). Shapes
# map layer/datatype to a flat list of rectangles x0 y0 x1 y1 in database
# units; refs hold one {name placement} per instance.
proc gds::parse {path} {
    variable names
    if {![file exists $path]} {
        fail $path "no such file"
    }
    if {[catch {open $path rb} f]} {
        fail $path "cannot be opened: $f"
    }
    set data [read $f]
    close $f
    set size [string length $data]
    if {$size < 4} {
        fail $path "is not a GDSII file ($size bytes)"
    }
    binary scan $data SuSu length code
    if {$length != 6 || $code != 0x0002} {
        fail $path "is not a GDSII file (no HEADER record at byte 0)"
    }

    set unit {}
    set order {}
    set cell {}
    set kind {}
    set ended 0
    set pos 0
    while {$pos < $size} {
        if {$pos + 4 > $size} {
            fail $path "is truncated at byte $pos"
        }
        binary scan $data @${pos}Sucu length code
        if {$length < 4 || $length % 2} {
            fail $path "has a bad record length $length at byte $pos"
        }
        if {$pos + $length > $size} {
            fail $path "is truncated at byte $pos (record of $length bytes, file of $size)"
        }
        set body [expr {$pos + 4}]
        set count [expr {$length - 4}]
        set last [expr {$pos + $length - 1}]
        set record [expr {[dict exists $names $code] ? [dict get $names $code] : {}}]

        switch -- $record {
            UNITS {
                if {$count != 16} { fail $path "has a bad UNITS record" }
                set meters [real8 [string range $data [expr {$body + 8}] $last]]
                if {$meters <= 0} { fail $path "has a database unit of $meters m" }
                set unit [expr {$meters * 1e6}]
            }
            BGNSTR - ENDSTR {
                set cell {}
            }
            STRNAME {
                set cell [string trimright [string range $data $body $last] "\0"]
                if {[info exists shapes($cell)]} { fail $path "defines cell $cell twice" }
                set shapes($cell) {}
                set texts($cell) {}
                set refs($cell) {}
                lappend order $cell
            }
            BOUNDARY - BOX - PATH - TEXT - SREF - AREF {
                if {$cell eq {}} { fail $path "has an element outside a cell at byte $pos" }
                set kind $record
                set layer 0
                set type 0
                set strans 0
                set angle 0.0
                set mag 1.0
                set width 0
                set pathtype 0
                set begin 0
                set end 0
                set xy {}
                set string {}
                set sname {}
                set colrow {1 1}
            }
            LAYER {
                binary scan $data @${body}S layer
            }
            DATATYPE - TEXTTYPE - BOXTYPE {
                binary scan $data @${body}S type
            }
            WIDTH {
                binary scan $data @${body}I width
            }
            PATHTYPE {
                binary scan $data @${body}S pathtype
            }
            BGNEXTN {
                binary scan $data @${body}I begin
            }
            ENDEXTN {
                binary scan $data @${body}I end
            }
            XY {
                binary scan $data @${body}I[expr {$count / 4}] xy
            }
            STRING {
                set string [string trimright [string range $data $body $last] "\0"]
            }
            SNAME {
                set sname [string trimright [string range $data $body $last] "\0"]
            }
            STRANS {
                binary scan $data @${body}Su strans
            }
            MAG {
                set mag [real8 [string range $data $body $last]]
            }
            ANGLE {
                set angle [real8 [string range $data $body $last]]
            }
            COLROW {
                binary scan $data @${body}SS columns rows
                set colrow [list $columns $rows]
            }
            ENDEL {
                set n [llength $xy]
                switch -- $kind {
                    BOUNDARY - BOX {
                        if {$n < 8} { fail $path "cell $cell has a polygon of [expr {$n / 2}] points" }
                        dict lappend shapes($cell) $layer/$type {*}[cut_polygon $xy]
                    }
                    PATH {
                        if {$n < 4} { fail $path "cell $cell has a path of [expr {$n / 2}] points" }
                        dict lappend shapes($cell) $layer/$type {*}[cut_path $xy $width $pathtype $begin $end]
                    }
                    TEXT {
                        if {$n < 2} { fail $path "cell $cell has a text without a position" }
                        lappend texts($cell) [list $string $layer $type {*}[lrange $xy 0 1]]
                    }
                    SREF {
                        if {$n < 2} { fail $path "cell $cell places $sname without a position" }
                        lappend refs($cell) [list $sname [placement $path $cell $strans $angle $mag {*}[lrange $xy 0 1]]]
                    }
                    AREF {
                        lassign $colrow columns rows
                        if {$n < 6 || $columns < 1 || $rows < 1} {
                            fail $path "cell $cell has a bad array of $sname"
                        }
                        lassign $xy x0 y0 xc yc xr yr
                        for {set r 0} {$r < $rows} {incr r} {
                            for {set c 0} {$c < $columns} {incr c} {
                                set x [expr {$x0 + ($c * ($xc - $x0)) / $columns + ($r * ($xr - $x0)) / $rows}]
                                set y [expr {$y0 + ($c * ($yc - $y0)) / $columns + ($r * ($yr - $y0)) / $rows}]
                                lappend refs($cell) [list $sname [placement $path $cell $strans $angle $mag $x $y]]
                            }
                        }
                    }
                }
                set kind {}
            }
            ENDLIB {
                set ended 1
                break
            }
        }
        incr pos $length
    }

    if {!$ended} {
        fail $path "is truncated: no ENDLIB record in $size bytes"
    }
    if {$unit eq {}} {
        fail $path "has no UNITS record"
    }
    set cells [dict create]
    foreach name $order {
        dict set cells $name [dict create shapes $shapes($name) texts $texts($name) refs $refs($name)]
    }
    return [dict create path $path unit $unit order $order cells $cells]
}

# ------------------------------------------------------------------ hierarchy
# Cells that no other cell places, in the order they were read.
proc gds::tops {library} {
    set placed {}
    dict for {name cell} [dict get $library cells] {
        foreach ref [dict get $cell refs] {
            dict set placed [lindex $ref 0] 1
        }
    }
    set found {}
    foreach name [dict get $library order] {
        if {![dict exists $placed $name]} { lappend found $name }
    }
    return $found
}

# Shapes and texts of one cell with every instance below it drawn in, still
# in database units. Results are kept per cell, so that a cell placed many
# times is flattened once.
proc gds::flat_cell {library name trail} {
    variable flat
    if {[info exists flat($name)]} {
        return $flat($name)
    }
    set path [dict get $library path]
    if {$name in $trail} {
        fail $path "cell hierarchy loops through [join [concat $trail $name] { -> }]"
    }
    if {![dict exists $library cells $name]} {
        fail $path "cell [lindex $trail end] places $name, which the file does not define"
    }
    set cell [dict get $library cells $name]
    set shapes [dict get $cell shapes]
    set texts [dict get $cell texts]
    foreach ref [dict get $cell refs] {
        lassign $ref child placement
        lassign [flat_cell $library $child [concat $trail $name]] child_shapes child_texts
        dict for {layer rects} $child_shapes {
            dict lappend shapes $layer {*}[move_rects $rects $placement]
        }
        lassign $placement a b c d tx ty
        foreach text $child_texts {
            lassign $text string layer type x y
            lappend texts [list $string $layer $type [expr {$a * $x + $b * $y + $tx}] [expr {$c * $x + $d * $y + $ty}]]
        }
    }
    set flat($name) [list $shapes $texts]
    return $flat($name)
}

# Flattens one top cell: a dict with cell, layers (layer/datatype -> flat
# list of rectangles x0 y0 x1 y1 in um) and texts ({string layer type x y}
# in um).
proc gds::flatten {library top} {
    variable flat
    array unset flat
    lassign [flat_cell $library $top {}] shapes texts
    array unset flat

    # Whole database units per um are divided out, so that a coordinate
    # prints as drawn.
    set unit [dict get $library unit]
    set per [expr {1.0 / $unit}]
    if {abs($per - round($per)) < 1e-6 * $per} {
        set per [expr {double(round($per))}]
    }
    set layers [dict create]
    dict for {layer rects} $shapes {
        set scaled {}
        foreach value $rects {
            lappend scaled [expr {$value / $per}]
        }
        dict set layers $layer $scaled
    }
    set moved {}
    foreach text $texts {
        lassign $text string layer type x y
        lappend moved [list $string $layer $type [expr {$x / $per}] [expr {$y / $per}]]
    }
    return [dict create cell $top layers $layers texts $moved]
}

# Reads a file and flattens its top cell, or the cell named.
proc gds::read_layout {path {top {}}} {
    set library [parse $path]
    if {$top eq {}} {
        set found [tops $library]
        if {[llength $found] == 0} {
            fail $path "has no top cell"
        }
        if {[llength $found] > 1} {
            fail $path "has [llength $found] top cells ([join $found {, }]); name one"
        }
        set top [lindex $found 0]
    } elseif {![dict exists $library cells $top]} {
        fail $path "has no cell $top"
    }
    return [flatten $library $top]
}
