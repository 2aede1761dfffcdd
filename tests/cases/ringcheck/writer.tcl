# ==============================================================================
# writer.tcl  Small GDSII writer for the reader's test layouts
# ==============================================================================

# Coordinates are database units of 1 nm.
namespace eval gdsw {}

# ------------------------------------------------------------------ records
proc gdsw::real8 {value} {
    if {$value == 0} {
        return [binary format c8 {0 0 0 0 0 0 0 0}]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs(double($value))}]
    set exponent 0
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {entier(round($value * 72057594037927936.0))}]
    set bytes [list [expr {$sign | ($exponent + 64)}]]
    for {set shift 48} {$shift >= 0} {incr shift -8} {
        lappend bytes [expr {($mantissa >> $shift) & 0xff}]
    }
    return [binary format cu8 $bytes]
}

proc gdsw::record {type kind {data {}}} {
    return "[binary format SuSu [expr {4 + [string length $data]}] [expr {$type * 256 + $kind}]]$data"
}

proc gdsw::text_data {text} {
    if {[string length $text] % 2} {
        append text "\0"
    }
    return $text
}

proc gdsw::shorts {args} { return [binary format S* $args] }
proc gdsw::longs {args}  { return [binary format I* $args] }

# ------------------------------------------------------------------ elements
proc gdsw::boundary {layer type points} {
    return "[record 0x08 0][record 0x0D 2 [shorts $layer]][record 0x0E 2 [shorts $type]][record 0x10 3 [longs {*}$points]][record 0x11 0]"
}

proc gdsw::rect {layer type x0 y0 x1 y1} {
    return [boundary $layer $type [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]]
}

proc gdsw::path {layer type pathtype width points} {
    return "[record 0x09 0][record 0x0D 2 [shorts $layer]][record 0x0E 2 [shorts $type]][record 0x21 2 [shorts $pathtype]][record 0x0F 3 [longs $width]][record 0x10 3 [longs {*}$points]][record 0x11 0]"
}

proc gdsw::label {layer type x y text} {
    return "[record 0x0C 0][record 0x0D 2 [shorts $layer]][record 0x16 2 [shorts $type]][record 0x10 3 [longs $x $y]][record 0x19 6 [text_data $text]][record 0x11 0]"
}

proc gdsw::transform {reflect angle} {
    set data [record 0x1A 1 [binary format Su [expr {$reflect ? 0x8000 : 0}]]]
    if {$angle != 0} {
        append data [record 0x1C 5 [real8 $angle]]
    }
    return $data
}

proc gdsw::sref {name x y {reflect 0} {angle 0}} {
    return "[record 0x0A 0][record 0x12 6 [text_data $name]][transform $reflect $angle][record 0x10 3 [longs $x $y]][record 0x11 0]"
}

proc gdsw::aref {name columns rows x y dx dy {reflect 0} {angle 0}} {
    set points [list $x $y [expr {$x + $columns * $dx}] $y $x [expr {$y + $rows * $dy}]]
    return [lattice $name $columns $rows $points $reflect $angle]
}

# An array by its three lattice points: origin, the end of the columns and
# the end of the rows, which need not lie along the axes.
proc gdsw::lattice {name columns rows points {reflect 0} {angle 0}} {
    return "[record 0x0B 0][record 0x12 6 [text_data $name]][transform $reflect $angle][record 0x13 2 [shorts $columns $rows]][record 0x10 3 [longs {*}$points]][record 0x11 0]"
}

# ------------------------------------------------------------------ library
# cells: name and elements, in the order written.
proc gdsw::library {cells} {
    set stamp [shorts 126 1 1 0 0 0 126 1 1 0 0 0]
    set data "[record 0x00 2 [shorts 600]][record 0x01 2 $stamp][record 0x02 6 [text_data test]]"
    append data [record 0x03 5 "[real8 0.001][real8 1e-9]"]
    foreach {name elements} $cells {
        append data "[record 0x05 2 $stamp][record 0x06 6 [text_data $name]]"
        append data [join $elements {}]
        append data [record 0x07 0]
    }
    append data [record 0x04 0]
    return $data
}

proc gdsw::write {path data} {
    set f [open $path wb]
    puts -nonewline $f $data
    close $f
    return $path
}
