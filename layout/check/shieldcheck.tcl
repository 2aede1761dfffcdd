#!/usr/bin/env tclsh
# ==============================================================================
# shieldcheck.tcl  Cells under the MIM shield use li1 and met1 only
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] gds.tcl]

namespace eval shieldcheck {
    # SKY130 GDS layers that a cell under the divider's met2 shield must not
    # hold: via1 and everything from met2 up, with their pins and labels,
    # and the MIM layers.
    #   layer/datatype  name
    variable forbidden {
        68/44  via1
        69/*   met2
        69/44  via2
        70/*   met3
        70/44  via3
        71/*   met4
        71/44  via4
        72/*   met5
        89/44  capm
        97/44  cap2m
    }
}

# Name of a forbidden layer, or empty for an allowed one. An exact entry
# wins over a whole layer number.
proc shieldcheck::forbidden {key} {
    variable forbidden
    if {[dict exists $forbidden $key]} {
        return [dict get $forbidden $key]
    }
    set number [lindex [split $key /] 0]
    if {[dict exists $forbidden $number/*]} {
        return [dict get $forbidden $number/*]
    }
    return {}
}

# Checks one GDS file. Returns a dict: file, status (pass or fail), shapes
# (count read) and faults, one per forbidden layer with its count and the
# first shape's box or label.
proc shieldcheck::check_file {path} {
    set result [dict create file $path status fail shapes 0 faults {}]
    if {[catch {gds::read_layout $path} layout]} {
        dict lappend result faults $layout
        return $result
    }
    set found [dict create]
    dict for {key rects} [dict get $layout layers] {
        set count [expr {[llength $rects] / 4}]
        dict incr result shapes $count
        set name [forbidden $key]
        if {$name ne {}} {
            dict set found $key [list $name $count "box [lrange $rects 0 3]"]
        }
    }
    foreach text [dict get $layout texts] {
        lassign $text string layer type x y
        set name [forbidden $layer/$type]
        if {$name ne {} && ![dict exists $found $layer/$type]} {
            dict set found $layer/$type [list $name 1 "label $string at $x $y"]
        }
    }
    if {[dict get $result shapes] == 0} {
        dict lappend result faults "[file tail $path]: holds no shape"
        return $result
    }
    dict for {key entry} $found {
        lassign $entry name count where
        dict lappend result faults "[dict get $layout cell]: $count shapes on $name ($key), first $where"
    }
    if {[llength [dict get $result faults]] == 0} {
        dict set result status pass
    }
    return $result
}

proc shieldcheck::main {paths} {
    if {[llength $paths] == 0} {
        puts stderr "usage: tclsh layout/check/shieldcheck.tcl FILE.gds \[FILE.gds ...\]"
        return 1
    }
    set count 0
    foreach path $paths {
        set result [check_file $path]
        puts "shieldcheck: $path: [dict get $result shapes] shapes, [dict get $result status]"
        foreach fault [dict get $result faults] {
            puts "  FAULT $fault"
            incr count
        }
    }
    if {$count} {
        puts "shieldcheck: FAIL ($count [expr {$count == 1 ? "fault" : "faults"}])"
        return 1
    }
    puts "shieldcheck: PASS"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [shieldcheck::main $argv]
}
