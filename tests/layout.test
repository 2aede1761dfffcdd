# ==============================================================================
# layout.test  Layout primitive checks and plans, without Magic
# ==============================================================================

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root layout prim mirror.tcl]
source [file join $root layout prim mim_array.tcl]
source [file join $root layout prim hv_mirror.tcl]
source [file join $root layout prim unit_array.tcl]

configure -verbose {error}

# ------------------------------------------------------------------ helpers
# Replaces or removes keys of a parameter dictionary.
proc with {params args} {
    foreach {key value} $args {
        if {$value eq "-"} {
            dict unset params $key
        } else {
            dict set params $key $value
        }
    }
    return $params
}

# Active finger counts of a plan, by label.
proc plan_counts {rows} {
    set counts [dict create d 0 o 0]
    foreach row $rows {
        foreach block $row {
            dict incr counts [lindex $block 0] [lindex $block 1]
        }
    }
    return $counts
}

# Empty when every finger of the runs is wired as its role needs, otherwise
# the first fault found.
proc run_faults {runs dummies} {
    set drain [dict create d DI o DO]
    set labels {}
    foreach run $runs {
        set fingers [dict get $run fingers]
        set nets [dict get $run nets]
        if {[llength $nets] != [llength $fingers] + 1} {
            return "run has [llength $fingers] fingers and [llength $nets] contacts"
        }
        for {set k 0} {$k < [llength $fingers]} {incr k} {
            set label [lindex $fingers $k]
            set pair [lsort [lrange $nets $k [expr {$k + 1}]]]
            if {$label eq "x"} {
                if {$pair ne {S S}} { return "dummy $k between $pair" }
            } elseif {$pair ne [lsort [list S [dict get $drain $label]]]} {
                return "finger $label $k between $pair"
            }
            lappend labels $label
        }
    }
    set ends [lrepeat $dummies x]
    if {$dummies > 0 && ([lrange $labels 0 $dummies-1] ne $ends ||
                         [lrange $labels end-[expr {$dummies - 1}] end] ne $ends)} {
        return "row does not end in $dummies dummies"
    }
    return {}
}

# ------------------------------------------------------------------ tests
set status 0
foreach file [lsort [glob -directory [file join $here layout] *.tcl]] {
    if {[catch {source $file} message]} {
        puts stderr "[file tail $file]: $message"
        set status 1
    }
}

# ------------------------------------------------------------------ summary
# A part file that fails to load counts as one more failed test.
if {$status} {
    test layout-parts {every part file loads} -body { return $status } -result 0
}
cleanupTests
