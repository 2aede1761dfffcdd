# ==============================================================================
# ringcheck.test  Guard-ring check on drawn rings and the built layouts
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases_dir [file join $root tests cases ringcheck]
set work [file join $root build tests ringcheck]
file delete -force $work
file mkdir $work

source [file join $root layout check ringcheck.tcl]
source [file join $cases_dir writer.tcl]
namespace eval :: [list source [file join $root layout prim guard_ring.tcl]]

configure -verbose {error}

# ------------------------------------------------------------------ construction
# Rule values come from the primitive. A licon is 0.17 um square (licon.1),
# so a contact pitch of gap + 0.17 leaves exactly the gap between cuts.
set rule_width [dict get $guard_ring::rules width]
set rule_gap   [dict get $guard_ring::rules gap]
set cut        0.17
set step       0.005
set relaxed    0.68
set at_gap     [expr {$rule_gap + $cut}]

proc on_grid {x} {
    return [expr {round($x * 200.0) / 200.0}]
}

proc um {x} {
    return [format %.3f $x]
}

proc figure {x} {
    if {$x eq {}} {
        return -
    }
    return [um $x]
}

# Half the ring width on the grid, as the primitive places its centre line.
proc half {width} {
    return [expr {floor($width / 0.01 + 1e-6) * 0.005}]
}

# Inner box side for a ring whose sides hold their contacts at exactly the
# pitch. The primitive puts a side's first contact 0.06 past its corner of
# the centre line and its last one 0.34 short of the next corner, and keeps
# the pitch where the stretch between is a whole number of pitches.
proc side {width pitch count} {
    return [on_grid [expr {$count * $pitch + 0.40 - 2 * [half $width]}]]
}

proc box_around {x y side} {
    set h [expr {$side / 2.0}]
    return [lmap v [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]] { on_grid $v }]
}

# Magic steps: a ring, and a device with its gate centre at x y.
proc ring {device box width pitch args} {
    set params [dict create device $device well 10 box $box width $width pitch $pitch \
        outer 0 net VSS metal 1]
    foreach {key value} $args { dict set params $key $value }
    return [list case::ring $params]
}

proc device {kind x y} {
    return [list case::device $kind $x $y]
}

# Box over contacts first to last of the bottom side of a ring; the margin
# stays inside the space between neighbouring cuts.
proc bottom_contacts {box width pitch first last} {
    global cut
    lassign $box x0 y0
    set h [half $width]
    set margin [expr {($pitch - $cut) / 4.0}]
    set a [expr {$x0 - $h + 0.06 + $first * $pitch - $cut / 2 - $margin}]
    set b [expr {$x0 - $h + 0.06 + $last * $pitch + $cut / 2 + $margin}]
    set y [expr {$y0 - $h}]
    return [lmap v [list $a [expr {$y - $cut / 2}] $b [expr {$y + $cut / 2}]] { on_grid $v }]
}

# ------------------------------------------------------------------ cases
# name, Magic steps. Single devices sit at (2.5, 2.5), pairs at (2.5, 2.5)
# and (10.5, 2.5).
set n nfet_g5v0d10v5
set p pfet_g5v0d10v5
set cases {}

# widths
set box [box_around 2.5 2.5 [side $rule_width $at_gap 4]]
dict set cases at_rule [list [ring $n $box $rule_width $at_gap] [device $n 2.5 2.5]]

set narrow [expr {$rule_width - $step}]
set box_narrow [box_around 2.5 2.5 [side $narrow $relaxed 6]]
dict set cases narrow [list [ring $n $box_narrow $narrow $relaxed] [device $n 2.5 2.5]]

# A notch one grid step deep cut into the outer edge of the left side.
set box_notch [box_around 2.5 2.5 [side $rule_width $relaxed 6]]
lassign $box_notch x0
set notch [list [expr {$x0 - $rule_width}] 2.0 [expr {$x0 - $rule_width + $step}] 3.0]
dict set cases notch [list [ring $n $box_notch $rule_width $relaxed] [device $n 2.5 2.5] \
    [list case::cut mvpsd {*}$notch]]

# contacts
set over [expr {$at_gap + $step}]
set box_sparse [box_around 2.5 2.5 [side $rule_width $over 4]]
dict set cases sparse [list [ring $n $box_sparse $rule_width $over] [device $n 2.5 2.5]]

# Two neighbouring cuts of the bottom side taken out after the primitive,
# the tap and local interconnect under them put back, which leaves three
# pitches less one cut between the cuts on either side. A third of the gap
# rule plus a cut gives a stretch exactly at the rule; one grid step more
# pitch puts it three steps over.
set stretch_at_rule [on_grid [expr {($rule_gap + $cut) / 3.0}]]
set stretch_over [expr {$stretch_at_rule + $step}]
foreach {name pitch} [list stretch_at_rule $stretch_at_rule stretch $stretch_over] {
    set box_stretch [box_around 2.5 2.5 [side $rule_width $pitch 12]]
    set hole [bottom_contacts $box_stretch $rule_width $pitch 5 6]
    dict set cases $name [list [ring $n $box_stretch $rule_width $pitch metal 0] [device $n 2.5 2.5] \
        [list case::cut mvpsc {*}$hole] [list case::fill {mvpsd li} {*}$hole]]
}

# The contact next to the lower left corner taken out of the left side.
# The primitive keeps the last contact of a side 0.34 short of the corner
# and the first 0.06 past it, so the gap around the corner is one pitch
# plus 0.40 less a cut.
set corner_at_rule [expr {$rule_gap + $cut - 0.40}]
set corner_over [expr {$corner_at_rule + $step}]
foreach {name pitch} [list corner_at_rule $corner_at_rule corner $corner_over] {
    set box_corner [box_around 2.5 2.5 [side $rule_width $pitch 6]]
    lassign $box_corner x0 y0
    set h [half $rule_width]
    set margin [expr {($pitch - $cut) / 4.0}]
    set hole [list [expr {$x0 - $h - $cut / 2}] [expr {$y0 - $h + 0.34 - $cut / 2 - $margin}] \
                   [expr {$x0 - $h + $cut / 2}] [expr {$y0 - $h + 0.34 + $cut / 2 + $margin}]]
    set hole [lmap v $hole { on_grid $v }]
    dict set cases $name [list [ring $n $box_corner $rule_width $pitch metal 0] [device $n 2.5 2.5] \
        [list case::cut mvpsc {*}$hole] [list case::fill {mvpsd li} {*}$hole]]
}

# A piece of the right side taken out, tap, contacts and metal.
set box_open [box_around 2.5 2.5 [side $rule_width $relaxed 6]]
lassign $box_open - - x1
dict set cases open [list [ring $n $box_open $rule_width $relaxed] [device $n 2.5 2.5] \
    [list case::cut {} [expr {$x1 - 0.1}] 2.0 [expr {$x1 + $rule_width + 0.1}] 3.0]]

dict set cases missing [list [device $n 2.5 2.5]]

# An n tap ring (the PMOS ring of a 5 V well, its nwell taken away) around
# an NMOS.
dict set cases wrong_type [list [ring $p $box_open $rule_width $relaxed well 5 net VSS] \
    [device $n 2.5 2.5] [list case::cut nwell -2 -2 7 7]]

dict set cases wrong_net [list [ring $n $box_open $rule_width $relaxed net OUT] [device $n 2.5 2.5]]
dict set cases unlabelled [list [ring $n $box_open $rule_width $relaxed label 0] [device $n 2.5 2.5]]

# Two rings, one narrow and one sparse, in both orders.
set box_a [box_around 2.5 2.5 [side $narrow $relaxed 6]]
set box_b [box_around 10.5 2.5 [side $rule_width $over 4]]
dict set cases pair_narrow_left [list \
    [ring $n $box_a $narrow $relaxed] [device $n 2.5 2.5] \
    [ring $n $box_b $rule_width $over] [device $n 10.5 2.5]]
set box_a [box_around 2.5 2.5 [side $rule_width $over 4]]
set box_b [box_around 10.5 2.5 [side $narrow $relaxed 6]]
dict set cases pair_narrow_right [list \
    [ring $n $box_a $rule_width $over] [device $n 2.5 2.5] \
    [ring $n $box_b $narrow $relaxed] [device $n 10.5 2.5]]

# PMOS wells
dict set cases pmos_10v [list [ring $p $box_open $rule_width $relaxed net VHV outer 1] [device $p 2.5 2.5]]
dict set cases pmos_5v [list [ring $p $box_open $rule_width $relaxed well 5 net VDD5] [device $p 2.5 2.5]]
dict set cases pmos_10v_no_outer [list [ring $p $box_open $rule_width $relaxed net VHV] [device $p 2.5 2.5]]
dict set cases pmos_10v_outer_net [list \
    [ring $p $box_open $rule_width $relaxed net VHV outer 1 outer_net OUT] [device $p 2.5 2.5]]

# Wells beside a PMOS well. The PMOS ring's box is box_open, so its nwell
# runs 0.62 um past it (0.29 of tap and 0.33 of enclosure); a 1.8 V n ring
# on VDD round a 2 um box has its nwell 0.47 um past the box (0.29 of tap
# and 0.18 of enclosure). A 10 V well keeps 2.5 um (hv.nwell.1) from a well
# on another net, a 5 V well 2.0 um (hvnwell.8), which the kit's Magic deck
# checks and this check does not.
lassign $box_open bx0 by0 bx1 by1
set well_left  [expr {$bx0 - 0.62}]
set well_right [expr {$bx1 + 0.62}]
proc lv_well {side space} {
    global well_left well_right relaxed rule_width
    if {$side eq "right"} {
        set x0 [on_grid [expr {$well_right + $space + 0.47}]]
        set box [list $x0 1.5 [expr {$x0 + 2.0}] 3.5]
    } else {
        set x1 [on_grid [expr {$well_left - $space - 0.47}]]
        set box [list [expr {$x1 - 2.0}] 1.5 $x1 3.5]
    }
    return [ring pfet_01v8 $box $rule_width $relaxed well 1.8 net VDD]
}
set pmos_10v_steps [list [ring $p $box_open $rule_width $relaxed net VHV outer 1] [device $p 2.5 2.5]]
dict set cases well_under [concat $pmos_10v_steps [list [lv_well right 2.49]]]
dict set cases well_at [concat $pmos_10v_steps [list [lv_well right 2.50]]]
dict set cases well_5v [list [ring $p $box_open $rule_width $relaxed well 5 net VDD5] [device $p 2.5 2.5] \
    [lv_well right 2.40]]
dict set cases well_near_left [concat $pmos_10v_steps [list [lv_well left 2.60] [lv_well right 3.00]]]
dict set cases well_near_right [concat $pmos_10v_steps [list [lv_well left 3.00] [lv_well right 2.60]]]

# A second 10 V well on VHV 2.0 um to the right, its outer ring 0.56 um
# clear of the first's: wells on one net are not held to hv.nwell.1.
set second [expr {$well_right + 2.0 + 0.62}]
set box_second [list $second [lindex $box_open 1] [expr {$second + 4.19}] [lindex $box_open 3]]
dict set cases well_same_net [concat $pmos_10v_steps [list \
    [ring $p $box_second $rule_width $relaxed net VHV outer 1] [device $p [expr {$second + 2.095}] 2.5]]]

# layouts without a ring to judge
dict set cases ring_only [list [ring $n $box_open $rule_width $relaxed]]
dict set cases thin_oxide [list [device nfet_01v8 2.5 2.5]]
dict set cases mim_only [list {case::fill m3 0 0 4 4} {case::fill mimcap 0.5 0.5 3.5 3.5}]
dict set cases mim_and_tap [list {case::fill m3 0 0 4 4} {case::fill mimcap 0.5 0.5 3.5 3.5} \
    {case::fill mvpsd 6 0 7 4}]

# ------------------------------------------------------------------ drawing
# One Magic run draws every case into its own GDS file.
set script [file join $work draw_cases.tcl]
set f [open $script w]
puts $f [list set root $root]
puts $f [list set out $work]
puts $f "drc off"
puts $f [list source [file join $cases_dir draw.tcl]]
dict for {name steps} $cases {
    puts $f "if {\[catch {"
    puts $f "    case::begin $name"
    foreach line $steps { puts $f "    $line" }
    puts $f "    case::finish"
    puts $f "}\]} { puts \"case $name: \$::errorInfo\" }"
}
puts $f "quit -noprompt"
close $f

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set cwd [pwd]
cd $work
catch {exec magic -dnull -noconsole -rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc] \
    $script < /dev/null 2>@1} magic_log
cd $cwd

# ------------------------------------------------------------------ helpers
# Without rules every check test fails on the error check_file raises.
if {[catch {ringcheck::rules} rules]} {
    puts "ringcheck.test: $rules"
    set rules {}
}

proc result_of {name} {
    global work rules magic_log
    set path [file join $work $name.gds]
    if {![file exists $path]} {
        error "no GDS for case $name; Magic printed:\n$magic_log"
    }
    return [ringcheck::check_file $path $rules]
}

# Status, least width, largest gap and fault rules of one file, printing
# the check's report when it differs from what the case expects.
proc outcome {result expected} {
    set width [dict get $result width]
    set gap [dict get $result gap]
    set rules [lsort -unique [lmap fault [dict get $result faults] { dict get $fault rule }]]
    set found [list [dict get $result status] [figure $width] [figure $gap] $rules]
    if {$found ne $expected} {
        puts "---- check report:"
        ringcheck::report $result
    }
    return $found
}

proc judge {name expected} {
    return [outcome [result_of $name] $expected]
}

# Fault texts of one rule.
proc faults_of {result rule} {
    set texts {}
    foreach fault [dict get $result faults] {
        if {[dict get $fault rule] eq $rule} { lappend texts [dict get $fault text] }
    }
    return $texts
}

# ------------------------------------------------------------------ widths
set expect [list pass [um $rule_width] [um [expr {$at_gap - $cut}]] {}]
test ringcheck-at-rule {a ring exactly at the width and gap rules passes} -body {
    judge at_rule $expect
} -result $expect

set expect [list fail [um $narrow] [um [expr {$relaxed - $cut}]] width]
test ringcheck-narrow {a ring one grid step narrower than the rule fails} -body {
    judge narrow $expect
} -result $expect

test ringcheck-notch {a notch one grid step deep in the ring fails} -body {
    judge notch $expect
} -result $expect

# ------------------------------------------------------------------ contacts
set expect [list fail [um $rule_width] [um [expr {$over - $cut}]] gap]
test ringcheck-sparse {contacts one grid step too far apart fail} -body {
    judge sparse $expect
} -result $expect

set expect [list pass [um $rule_width] [um [expr {3 * $stretch_at_rule - $cut}]] {}]
test ringcheck-stretch-at-rule {two missing contacts that leave exactly the gap rule pass} -body {
    judge stretch_at_rule $expect
} -result $expect

set expect [list fail [um $rule_width] [um [expr {3 * $stretch_over - $cut}]] gap]
test ringcheck-stretch {two missing contacts at a pitch one step over fail} -body {
    judge stretch $expect
} -result $expect

set expect [list pass [um $rule_width] [um [expr {$corner_at_rule + 0.40 - $cut}]] {}]
test ringcheck-corner-at-rule {a gap round a corner at the rule passes} -body {
    judge corner_at_rule $expect
} -result $expect

set expect [list fail [um $rule_width] [um [expr {$corner_over + 0.40 - $cut}]] gap]
test ringcheck-corner {a gap round a corner one grid step over the rule fails} -body {
    judge corner $expect
} -result $expect

# ------------------------------------------------------------------ rings
set expect {fail - - open}
test ringcheck-open {a ring with a piece of tap taken out is open} -body {
    judge open $expect
} -result $expect

set expect {fail - - missing}
test ringcheck-missing {a device without a ring fails} -body {
    judge missing $expect
} -result $expect

set expect {fail - - type}
test ringcheck-wrong-type {an n tap ring around an NMOS fails} -body {
    judge wrong_type $expect
} -result $expect

set expect [list fail [um $rule_width] [um [expr {$relaxed - $cut}]] net]
test ringcheck-wrong-net {an NMOS ring on OUT fails} -body {
    judge wrong_net $expect
} -result $expect

test ringcheck-wrong-net-name {the fault names the device and the net} -body {
    faults_of [result_of wrong_net] net
} -match glob -result {{nfet_g5v0d10v5 at (2.50, 2.50): ring * is on OUT, needs VSS}}

set expect [list fail [um $rule_width] [um [expr {$relaxed - $cut}]] net]
test ringcheck-unlabelled {a ring on no labelled net fails} -body {
    judge unlabelled $expect
} -result $expect

# ------------------------------------------------------------------ two rings
# The file's figures are the least width and the largest gap over its rings,
# whichever ring comes first.
set expect [list fail [um $narrow] [um [expr {$over - $cut}]] {gap width}]
foreach {name narrow_at sparse_at} {
    pair_narrow_left   {(2.50, 2.50)}   {(10.50, 2.50)}
    pair_narrow_right  {(10.50, 2.50)}  {(2.50, 2.50)}
} {
    test ringcheck-[string map {_ -} $name] "two rings, least width and largest gap ($name)" -body {
        judge $name $expect
    } -result $expect

    test ringcheck-[string map {_ -} $name]-devices "each fault names the device in its ring ($name)" -body {
        set result [result_of $name]
        set found [list [llength [dict get $result rings]] \
            [string match "nfet_g5v0d10v5 at $narrow_at: *" [join [faults_of $result width] \n]] \
            [string match "nfet_g5v0d10v5 at $sparse_at: *" [join [faults_of $result gap] \n]]]
        if {$found ne {2 1 1}} { ringcheck::report $result }
        return $found
    } -result {2 1 1}
}

# ------------------------------------------------------------------ PMOS wells
set expect [list pass [um $rule_width] [um [expr {$relaxed - $cut}]] {}]
test ringcheck-pmos-10v {a 10 V PMOS in an n ring on VHV and an outer p ring on VSS passes} -body {
    set result [result_of pmos_10v]
    list [outcome $result $expect] [lmap ring [dict get $result rings] { list [dict get $ring tap] [dict get $ring net] }]
} -result [list $expect {{p-tap VSS} {n-tap VHV}}]

test ringcheck-pmos-5v {a 5 V PMOS in an n ring on VDD5 passes without an outer ring} -body {
    judge pmos_5v $expect
} -result $expect

set expect [list fail [um $rule_width] [um [expr {$relaxed - $cut}]] missing]
test ringcheck-pmos-10v-no-outer {a 10 V well without the outer p ring fails} -body {
    judge pmos_10v_no_outer $expect
} -result $expect

set expect [list fail [um $rule_width] [um [expr {$relaxed - $cut}]] net]
test ringcheck-pmos-10v-outer-net {an outer p ring on OUT fails} -body {
    judge pmos_10v_outer_net $expect
} -result $expect

# ------------------------------------------------------------------ well spacing
proc well_outcome {name expected} {
    set result [result_of $name]
    return [list [outcome $result [lindex $expected 0]] [figure [dict get $result well_space]]]
}

set ring_figures [list [um $rule_width] [um [expr {$relaxed - $cut}]]]
set expect [list [list fail {*}$ring_figures spacing] 2.490]
test ringcheck-well-under {a well 0.01 um nearer than 2.5 um to a 10 V well fails} -body {
    well_outcome well_under $expect
} -result $expect

test ringcheck-well-under-text {the fault names the 10 V well, the other net and hv.nwell.1} -body {
    faults_of [result_of well_under] spacing
} -match glob -result {{10 V nwell on VHV around * to *: nwell on VDD near * is 2.490 um away, below 2.500 um (hv.nwell.1)}}

set expect [list [list pass {*}$ring_figures {}] 2.500]
test ringcheck-well-at {a well 2.5 um from a 10 V well passes} -body {
    well_outcome well_at $expect
} -result $expect

set expect [list [list pass {*}$ring_figures {}] -]
test ringcheck-well-5v {a well 2.4 um from a 5 V well is not held to hv.nwell.1} -body {
    well_outcome well_5v $expect
} -result $expect

set expect [list [list pass {*}$ring_figures {}] 2.600]
foreach name {well_near_left well_near_right} {
    test ringcheck-[string map {_ -} $name] "least spacing of two neighbours, 2.6 and 3.0 um ($name)" -body {
        well_outcome $name $expect
    } -result $expect
}

set expect [list [list pass {*}$ring_figures {}] -]
test ringcheck-well-same-net {two 10 V wells on VHV 2.0 um apart pass} -body {
    set result [result_of well_same_net]
    list [outcome $result [lindex $expect 0]] [figure [dict get $result well_space]] [llength [dict get $result rings]]
} -result [list [lindex $expect 0] - 4]

# ------------------------------------------------------------------ no ring to judge
set expect {fail - - device}
test ringcheck-ring-only {a layout without any device fails} -body {
    judge ring_only $expect
} -result $expect

set expect {pass - - {}}
test ringcheck-thin-oxide {a layout with only 1.8 V devices passes with a note} -body {
    set result [result_of thin_oxide]
    set noted [string match "*no g5v0d10v5 device*" [dict get $result notes]]
    if {!$noted} { ringcheck::report $result }
    list [outcome $result $expect] $noted
} -result [list $expect 1]

set expect {pass - - {}}
test ringcheck-mim-only {a layout of MIM capacitors alone passes with a note} -body {
    set result [result_of mim_only]
    set noted [string match "*MIM capacitors only*" [dict get $result notes]]
    if {!$noted} { ringcheck::report $result }
    list [outcome $result $expect] $noted
} -result [list $expect 1]

set expect {fail - - device}
test ringcheck-mim-and-tap {a MIM capacitor beside a tap and no device fails} -body {
    judge mim_and_tap $expect
} -result $expect

# ------------------------------------------------------------------ unreadable files
proc read_fault {path} {
    global rules
    set result [ringcheck::check_file $path $rules]
    set texts [faults_of $result read]
    if {[dict get $result status] ne "fail" || [llength $texts] != 1} {
        ringcheck::report $result
    }
    return [lindex $texts 0]
}

test ringcheck-no-file {a missing file fails} -body {
    read_fault [file join $work absent.gds]
} -result {gds: absent.gds: no such file}

test ringcheck-random-bytes {a file of random bytes fails} -body {
    expr {srand(7)}
    set bytes {}
    for {set i 0} {$i < 4096} {incr i} { lappend bytes [expr {int(rand() * 256)}] }
    set f [open [file join $work random.gds] wb]
    puts -nonewline $f [binary format cu* $bytes]
    close $f
    read_fault [file join $work random.gds]
} -match glob -result {gds: random.gds: is not a GDSII file*}

test ringcheck-truncated {the first half of a good layout fails} -body {
    set f [open [file join $work at_rule.gds] rb]
    set data [read $f]
    close $f
    set f [open [file join $work truncated.gds] wb]
    puts -nonewline $f [string range $data 0 [expr {[string length $data] / 2}]]
    close $f
    read_fault [file join $work truncated.gds]
} -match glob -result {gds: truncated.gds: is truncated*}

# ------------------------------------------------------------------ command line
proc command {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root layout check ringcheck.tcl] {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [lindex [split [string trim $output] \n] end]]
}

test ringcheck-command-pass {the command passes a good layout} -body {
    command [file join $work at_rule.gds]
} -result {0 {ringcheck: PASS}}

test ringcheck-command-fail {the command counts the faults of every file} -body {
    command [file join $work sparse.gds] [file join $work absent.gds] [file join $work thin_oxide.gds]
} -result {1 {ringcheck: FAIL (2 faults)}}

test ringcheck-command-usage {the command needs a file} -body {
    lindex [command] 0
} -result 1

# ------------------------------------------------------------------ rules
# The rules read from another primitive file; the real one is put back.
proc rules_from {path} {
    rename ringcheck::primitive saved_primitive
    proc ringcheck::primitive {} [list return $path]
    set status [catch {ringcheck::rules} message]
    rename ringcheck::primitive {}
    rename saved_primitive ringcheck::primitive
    return [list $status $message]
}

test ringcheck-rules-well-space {the 10 V well spacing is twice the 10 V keep-out, 2.5 um} -body {
    dict get $rules hv_well_space
} -result 2.5

test ringcheck-rules-no-file {a missing primitive fails} -body {
    rules_from [file join $work absent.tcl]
} -match glob -result {1 {ringcheck: cannot read the ring rules: no file *absent.tcl}}

test ringcheck-rules-no-well-space {a primitive without a well spacing fails} -body {
    rules_from [file join $cases_dir no_well_spacing.tcl]
} -match glob -result {1 {ringcheck: *no_well_spacing.tcl gives no spacing for a 10 V well}}

test ringcheck-rules-garbled-well-space {a well spacing that is no number fails} -body {
    rules_from [file join $cases_dir garbled_well_spacing.tcl]
} -match glob -result {1 {ringcheck: *garbled_well_spacing.tcl gives no spacing for a 10 V well}}

# ------------------------------------------------------------------ boxes
# Each extreme comes from a box other than the first.
test ringcheck-bounds {bounds of boxes whose least left edge is not first} -body {
    ringcheck::bounds {{2 1 4 3} {0 2 1 5} {3 -1 6 2}}
} -result {0 -1 6 5}

# ------------------------------------------------------------------ reader
# Layouts written by the test's own writer, in 1 nm units. The child cell
# holds one box from (1, 2) to (3, 3) um and a label at its lower left.
proc child_cell {} {
    return [list child [list [gdsw::rect 1 0 1000 2000 3000 3000] [gdsw::label 68 5 1000 2000 A]]]
}

proc read_written {name cells} {
    global work
    return [gds::read_layout [gdsw::write [file join $work $name.gds] [gdsw::library $cells]]]
}

# Placed at (10, 20) um: reflection about x first, then the turn.
foreach {reflect angle box label} {
    0  0    {11.0 22.0 13.0 23.0}  {11.0 22.0}
    0  90   {7.0 21.0 8.0 23.0}    {8.0 21.0}
    0  180  {7.0 17.0 9.0 18.0}    {9.0 18.0}
    0  270  {12.0 17.0 13.0 19.0}  {12.0 19.0}
    1  0    {11.0 17.0 13.0 18.0}  {11.0 18.0}
    1  90   {12.0 21.0 13.0 23.0}  {12.0 21.0}
    1  180  {7.0 22.0 9.0 23.0}    {9.0 22.0}
    1  270  {7.0 17.0 8.0 19.0}    {8.0 19.0}
} {
    test gds-place-$reflect-$angle "instance reflected $reflect and turned $angle degrees" -body {
        set layout [read_written place [concat [child_cell] [list top [list [gdsw::sref child 10000 20000 $reflect $angle]]]]]
        list [dict get $layout cell] [dict get $layout layers 1/0] [lrange [lindex [dict get $layout texts] 0] 3 4]
    } -result [list top $box $label]
}

test gds-array {a 3 x 2 array at 5 and 7 um} -body {
    set layout [read_written array [concat [child_cell] [list top [list [gdsw::aref child 3 2 0 0 5000 7000]]]]]
    set boxes {}
    foreach {x0 y0 x1 y1} [dict get $layout layers 1/0] { lappend boxes [list $x0 $y0 $x1 $y1] }
    lsort -real -index 0 [lsort -real -index 1 $boxes]
} -result {{1.0 2.0 3.0 3.0} {1.0 9.0 3.0 10.0} {6.0 2.0 8.0 3.0} {6.0 9.0 8.0 10.0} {11.0 2.0 13.0 3.0} {11.0 9.0 13.0 10.0}}

# Turned by 90 degrees the child box becomes (-3, 1) to (-2, 3). The columns
# end at (0, 10) um, so the two columns step 5 um along y, and the rows end
# at (14, 0) um, so the two rows step 7 um along x.
test gds-array-turned {a 2 x 2 array turned by 90 degrees on a lattice of 5 um by 7 um} -body {
    set array [gdsw::lattice child 2 2 {0 0 0 10000 14000 0} 0 90]
    set layout [read_written lattice [concat [child_cell] [list top [list $array]]]]
    set boxes {}
    foreach {x0 y0 x1 y1} [dict get $layout layers 1/0] { lappend boxes [list $x0 $y0 $x1 $y1] }
    lsort -real -index 0 [lsort -real -index 1 $boxes]
} -result {{-3.0 1.0 -2.0 3.0} {-3.0 6.0 -2.0 8.0} {4.0 1.0 5.0 3.0} {4.0 6.0 5.0 8.0}}

test gds-nested {an instance inside a turned instance} -body {
    set cells [concat [child_cell] [list middle [list [gdsw::sref child 1000 0]]] \
                      [list top [list [gdsw::sref middle 10000 20000 0 90]]]]
    dict get [read_written nested $cells] layers 1/0
} -result {7.0 22.0 8.0 24.0}

test gds-polygon {an L-shaped polygon is cut into two rectangles} -body {
    set layout [read_written polygon [list top [list \
        [gdsw::boundary 1 0 {0 0 4000 0 4000 1000 1000 1000 1000 3000 0 3000 0 0}]]]]
    dict get $layout layers 1/0
} -result {0.0 0.0 4.0 1.0 0.0 1.0 1.0 3.0}

test gds-path {a bent path is cut into two rectangles} -body {
    set layout [read_written path [list top [list [gdsw::path 2 0 0 200 {0 0 1000 0 1000 1000}]]]]
    dict get $layout layers 2/0
} -result {0.0 -0.1 1.1 0.1 0.9 -0.1 1.1 1.0}

test gds-no-top {a library without cells has no top cell} -body {
    read_written empty {}
} -returnCodes error -result {gds: empty.gds: has no top cell}

test gds-loop {two cells placing each other have no top cell} -body {
    read_written loop [list a [list [gdsw::sref b 0 0]] b [list [gdsw::sref a 0 0]]]
} -returnCodes error -result {gds: loop.gds: has no top cell}

test gds-undefined {an instance of a cell the file does not define} -body {
    read_written undefined [list top [list [gdsw::sref ghost 0 0]]]
} -returnCodes error -result {gds: undefined.gds: cell top places ghost, which the file does not define}

test gds-angle {an instance at 45 degrees is refused} -body {
    read_written angle [concat [child_cell] [list top [list [gdsw::sref child 0 0 0 45]]]]
} -returnCodes error -result {gds: angle.gds: cell top is placed at 45.0 degrees; only multiples of 90 are read}

# ------------------------------------------------------------------ built layouts
set built [lsort [glob -nocomplain -directory [file join $root build gds] *.gds]]
test ringcheck-build-present {make layout has written layouts} -body {
    expr {[llength $built] > 0}
} -result 1

foreach path $built {
    set name [file rootname [file tail $path]]
    test ringcheck-build-$name "built layout $name passes" -body {
        set result [ringcheck::check_file $path $rules]
        if {[dict get $result status] ne "pass"} {
            ringcheck::report $result
        }
        dict get $result status
    } -result pass
}

cleanupTests
