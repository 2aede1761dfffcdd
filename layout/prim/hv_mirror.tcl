# ==============================================================================
# hv_mirror.tcl  Ratioed HV current mirror primitive
# ==============================================================================

namespace eval hv_mirror {
    variable here [file dirname [file normalize [info script]]]
    variable keys {device w l fingers ratio row_fingers guard well}
}

source [file join $hv_mirror::here common.tcl]
source [file join $hv_mirror::here mosarray.tcl]

# ------------------------------------------------------------------ parameters
proc hv_mirror::defaults {} {
    return {device pfet_g5v0d10v5 w 5.0 l 2.0 fingers 4 ratio 20 row_fingers 24 guard 1 well 10}
}

proc hv_mirror::check {params} {
    variable keys
    prim::require_dict hv_mirror $params $keys {}
    prim::device hv_mirror $params {pfet_g5v0d10v5 nfet_g5v0d10v5}
    prim::size hv_mirror $params
    prim::integer hv_mirror $params fingers     1 128
    prim::integer hv_mirror $params ratio       1 64
    prim::integer hv_mirror $params row_fingers 2 200
    prim::integer hv_mirror $params guard       0 1
    if {[dict get $params well] ni {5 10}} {
        prim::fail hv_mirror "well '[dict get $params well]' is not 5 or 10"
    }
    return $params
}

# Rows of output fingers around the middle rows that hold the diode.
proc hv_mirror::plan {params} {
    check $params
    set fingers [dict get $params fingers]
    set outputs [expr {$fingers * [dict get $params ratio]}]
    return [prim::rows $fingers $outputs [dict get $params row_fingers]]
}

# ------------------------------------------------------------------ views
proc hv_mirror::draw {cell params} {
    set rows [plan $params]
    set device [dict get $params device]
    set guard [dict get $params guard]
    mosarray::draw $cell [dict create \
        device  $device \
        w       [dict get $params w] \
        l       [dict get $params l] \
        rows    $rows \
        dummies 1 \
        guard   $guard \
        well    [dict get $params well] \
        rail    [prim::rail $device] \
        ports   [prim::ports $device $guard]]
}

proc hv_mirror::spice {cell params {path {}}} {
    check $params
    set fingers [dict get $params fingers]
    set text [prim::netlist $cell [dict get $params device] \
        [dict get $params w] [dict get $params l] \
        $fingers [expr {$fingers * [dict get $params ratio]}] \
        [dict get $params guard]]
    if {$path ne {}} {
        prim::write_text $path $text
    }
    return $text
}
