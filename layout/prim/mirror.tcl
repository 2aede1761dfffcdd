# ==============================================================================
# mirror.tcl  Unit current mirror primitive
# ==============================================================================

namespace eval mirror {
    variable here [file dirname [file normalize [info script]]]
    variable keys {device w l fingers ratio dummies}
}

source [file join $mirror::here common.tcl]
source [file join $mirror::here mosarray.tcl]

# ------------------------------------------------------------------ parameters
proc mirror::defaults {} {
    return {device nfet_01v8 w 2.0 l 1.0 fingers 2 ratio 1 dummies 1}
}

proc mirror::check {params} {
    variable keys
    prim::require_dict mirror $params $keys {}
    prim::size mirror $params
    prim::integer mirror $params fingers 1 64
    prim::integer mirror $params ratio   1 64
    prim::integer mirror $params dummies 0 4
    return $params
}

# One row: output fingers on both sides of the diode fingers.
proc mirror::plan {params} {
    check $params
    set fingers [dict get $params fingers]
    set outputs [expr {$fingers * [dict get $params ratio]}]
    return [list [prim::middle_row $fingers $outputs]]
}

# ------------------------------------------------------------------ views
proc mirror::draw {cell params} {
    set rows [plan $params]
    set device [dict get $params device]
    mosarray::draw $cell [dict create \
        device  $device \
        w       [dict get $params w] \
        l       [dict get $params l] \
        rows    $rows \
        dummies [dict get $params dummies] \
        guard   1 \
        rail    [prim::rail $device] \
        ports   [prim::ports $device 1]]
}

proc mirror::spice {cell params {path {}}} {
    check $params
    set fingers [dict get $params fingers]
    set text [prim::netlist $cell [dict get $params device] \
        [dict get $params w] [dict get $params l] \
        $fingers [expr {$fingers * [dict get $params ratio]}] 1]
    if {$path ne {}} {
        prim::write_text $path $text
    }
    return $text
}
