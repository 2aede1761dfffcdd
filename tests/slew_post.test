# ==============================================================================
# slew_post.test  Slew bench post-processing
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set cases [file join $root tests cases slew]
set here [file join $root sizing]
source [file join $root sizing slew_post.tcl]
namespace eval :: [list source [file join $root sizing device_table.tcl]]
array set tb [array get ::devtable]
set sizing [slew::read_sizing [file join $cases sizing.tcl]]

# A log in which every step starts from the hand model's own chain, with
# currents given by a proc of the step's prediction.
proc make_values {scale {context 0.0}} {
    global tb sizing
    set values {}
    foreach level {1 16} {
        set codes [dict get $sizing codes $level]
        set v 0.0
        for {set b 1} {$b <= 5} {incr b} {
            dict set values out_${level}_$b [expr {1.0 + $b}]
            dict set values gup_${level}_$b 1.8
            dict set values gdn_${level}_$b [expr {$b == 3 || $b == 5 ? 1.2 : 0.0}]
        }
        for {set s 0} {$s <= 4} {incr s} {
            dict set values iup_${level}_$s 1e-3
            dict set values idn_${level}_$s 1e-3
        }
        # equal N2 starts, end levels apart by the context
        dict set values out_${level}_4 [dict get $values out_${level}_2]
        dict set values out_${level}_5 [expr {[dict get $values out_${level}_3] + $context}]
    }
    set first [slew::compare tb $sizing $values tt]
    foreach level {1 16} {
        foreach {name boundary up down side} $slew::steps {
            set column [expr {$side eq "up" ? "iup" : "idn"}]
            dict set values ${column}_${level}_$boundary \
                [expr {$scale * [dict get $first $level $name predicted]}]
        }
    }
    return $values
}

proc judged_errors {results} {
    set errors {}
    dict for {level entry} $results {
        foreach name $slew::judged { lappend errors [format %.4f [dict get $entry $name error]] }
    }
    return [lsort -unique $errors]
}

# ------------------------------------------------------------------ comparison
test equal-currents {a log equal to the hand model gives zero error} -body {
    judged_errors [slew::compare tb $sizing [make_values 1.0] tt]
} -result {0.0000}

test higher-simulation {a simulation 5 % above the hand model reads +0.05} -body {
    judged_errors [slew::compare tb $sizing [make_values 1.05] tt]
} -result {0.0500}

test lower-simulation {a simulation 11 % below the hand model reads -0.11} -body {
    judged_errors [slew::compare tb $sizing [make_values 0.89] tt]
} -result {-0.1100}

test context-positive {N2 after P2 ending 20 mV higher reads +0.020} -body {
    set results [slew::compare tb $sizing [make_values 1.0 0.02] tt]
    format %.3f [dict get $results 16 context]
} -result 0.020

test context-negative {N2 after P2 ending 20 mV lower reads -0.020} -body {
    set results [slew::compare tb $sizing [make_values 1.0 -0.02] tt]
    format %.3f [dict get $results 1 context]
} -result -0.020

test report-lines {the report judges four steps and one context a level} -body {
    set text [slew::report [slew::compare tb $sizing [make_values 1.0] tt]]
    list [regexp -all -line {^hand_error = } $text] [regexp -all -line {^context_v = } $text]
} -result {8 2}

test unknown-corner {a corner the table lacks is an error} -body {
    slew::compare tb $sizing [make_values 1.0] nokit_corner
} -returnCodes error -match glob -result "*no entry*"

# ------------------------------------------------------------------ log reader
test log-missing {a missing run log is an error} -body {
    slew::read_log [file join $cases no_such.log] [slew::log_names]
} -returnCodes error -match glob -result "*missing*"

test log-short {a run log without every measure is an error} -body {
    slew::read_log [file join $cases short_run.txt] [slew::log_names]
} -returnCodes error -match glob -result "*has no *"

test log-garbled {a garbled value is an error} -body {
    slew::read_log [file join $cases garbled_run.txt] {out_1_1}
} -returnCodes error -match glob -result "*not a number*"

test log-nan {a value printed as nan is an error} -body {
    slew::read_log [makeFile "out_1_1 = nan" nan.log] {out_1_1}
} -returnCodes error -match glob -result "*not a number*"

test log-twice {a measure printed twice is an error} -body {
    slew::read_log [makeFile "out_1_1 = 1.0\nout_1_1 = 2.0" twice.log] {out_1_1}
} -returnCodes error -match glob -result "*twice*"

test log-good {a complete log reads back its values} -body {
    set text [join [lmap name [slew::log_names] {string cat $name " = 1.5e-3 from= 0 to= 1"}] "\n"]
    dict get [slew::read_log [makeFile $text good.log] [slew::log_names]] iup_16_4
} -result 1.5e-3

test sizing-missing-key {a sizing output without codes is an error} -body {
    slew::read_sizing [makeFile "dict set sizing pu_mirror {w 5 l 4 fingers 1 ratio 3}" sizing_short.tcl]
} -returnCodes error -match glob -result "*has no pd_mirror*"

test main-without-env {the post fails when sign-off's folder is not named} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    set code [catch {slew::main} message]
    array set ::env $saved
    list $code $message
} -match glob -result {1 *SIGNOFF_DIR*}

cleanupTests
