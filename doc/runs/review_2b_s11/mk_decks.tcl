#!/usr/bin/env tclsh
# ==============================================================================
# mk_decks.tcl  Writes the unit, mismatch and kick decks
# ==============================================================================

# ------------------------------------------------------------------ settings
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
set run_folder [file join $root build runs review_2b_s11]
if {[info exists env(PDK_ROOT)]} {
    set pdk $env(PDK_ROOT)
} else {
    set pdk /opt/pdk
}
set model_lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice

# corner, temperature, VDD
set corners {
    tt  27   1.8
    ss  -40  1.62
    ff  125  1.95
}
set supply [dict create]
foreach {corner temp vdd} $corners { dict set supply $corner [list $temp $vdd] }

# pull-up and pull-down units: reference current, length
set units {
    up  36.7u  3
    dn  30.2u  4
}
set unit_size [dict create]
foreach {unit iu lu} $units { dict set unit_size $unit [list $iu $lu] }

# ------------------------------------------------------------------ files
proc read_template {name} {
    set f [open [file join $::here $name] r]
    set text [read $f]
    close $f
    return $text
}

proc write_deck {name text} {
    set f [open [file join $::run_folder $name] w]
    puts -nonewline $f $text
    close $f
}

# ------------------------------------------------------------------ unit_iv
# The template's TEMPOPT line takes the temperature too, as in the review's
# decks, and ngspice ignores it. The .temp line above it sets the temperature.
proc unit_iv_decks {} {
    set template [read_template unit_iv.sp]
    set cases {
        tt_up      tt  up  1
        ss_up      ss  up  1
        ff_up      ff  up  1
        ff_up_sw2  ff  up  2
        ff_up_sw4  ff  up  4
        ff_up_sw8  ff  up  8
        tt_dn_sw1  tt  dn  1
        ss_dn_sw1  ss  dn  1
        ff_dn_sw1  ff  dn  1
    }
    foreach {tag corner unit wsw} $cases {
        lassign [dict get $::supply $corner] temp vdd
        lassign [dict get $::unit_size $unit] iu lu
        set text [regsub -line {^\.param .*$} $template \
            ".param iu=$iu wu=14 lu=$lu vdd=$vdd wsw=$wsw"]
        set text [string map [list CORNER $corner TEMP $temp SWW $wsw \$PDK_ROOT $::pdk] $text]
        write_deck unit_iv_$tag.sp $text
    }
}

# ------------------------------------------------------------------ unit_gm
proc unit_gm_decks {} {
    set template [read_template unit_gm.sp]
    foreach {corner temp vdd} $::corners {
        write_deck unit_gm_$corner.sp \
            [string map [list CORNER $corner TEMP $temp VDDV $vdd \$PDK_ROOT $::pdk] $template]
    }
}

# ------------------------------------------------------------------ unit_mc
proc unit_mc_decks {} {
    set count 400
    foreach {corner temp vdd} $::corners {
        foreach {unit iu lu} $::units {
            set name unit_mc_${corner}_$unit.sp
            set lines [list \
                "* $name  unit current mismatch, $count instances in one operating point" \
                ".lib $::model_lib ${corner}_mm" \
                ".option temp=$temp seed=2024" \
                "Vdd vdd 0 $vdd" \
                "* gate from an ideal-matched bias, a separate diode drives a VCVS" \
                "Iref vdd gr $iu" \
                "Xr gr gr 0 0 sky130_fd_pr__nfet_01v8 w=14 l=$lu" \
                "Eg g 0 gr 0 1" \
                "Vd d 0 0.55"]
            for {set k 0} {$k < $count} {incr k} {
                lappend lines "V$k d d$k 0" "X$k d$k g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=$lu"
            }
            lappend lines .control "set num_threads=1" op "echo GATE \$&v(g)"
            for {set k 0} {$k < $count} {incr k} {
                lappend lines "echo I \$&i(V$k)"
            }
            lappend lines .endc .end
            write_deck $name "[join $lines \n]\n"
        }
    }
}

# ------------------------------------------------------------------ dac_kick
# Level-16 burst of the pull-up DAC at tt. Phase lengths are in steps of
# 63.36 ns. Each code change takes 0.1 ns, and each end value is read 0.2 ns
# before its phase ends.
proc dac_kick_decks {} {
    set step 63.36e-9
    set phases {
        pre  1.5  0
        P0   2    21
        P1   1    41
        N2a  1    21
        P2a  1    51
        N2b  1    21
        P2b  1    51
        N2c  1    21
        Ret  2    0
    }
    set names {}
    set codes {}
    set starts {}
    set ends {}
    set time 0.0
    foreach {phase steps code} $phases {
        lappend names $phase
        lappend codes $code
        lappend starts $time
        set time [expr {$time + $steps * $step}]
        lappend ends $time
    }

    # bit sources
    set sources {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set levels {}
        foreach code $codes {
            lappend levels [expr {($code >> $bit) & 1 ? "1.8" : "0.0"}]
        }
        set points [list 0 [lindex $levels 0]]
        for {set k 0} {$k < [llength $codes] - 1} {incr k} {
            set edge [lindex $ends $k]
            lappend points [format %.4e $edge] [lindex $levels $k] \
                [format %.4e [expr {$edge + 0.1e-9}]] [lindex $levels $k+1]
        }
        lappend sources "V$bit b$bit 0 PWL([join $points])"
    }

    # unit array, bit i of 2^i units
    set array {}
    for {set bit 0} {$bit < 6} {incr bit} {
        for {set k 0} {$k < (1 << $bit)} {incr k} {
            lappend array "XU${bit}_$k node gref b$bit unit"
        }
    }

    set cases {
        d1     dac_kick.sp      1  1f   0
        d1c20  dac_kick.sp      1  20p  0
        d8     dac_kick.sp      8  1f   0
        d8x    dac_kick_d8x.sp  8  1f   1
    }
    foreach {tag title diodes hold extremes} $cases {
        set lines [list \
            "* $title  DAC gate-line kick from series unit switches, pull-up DAC at tt" \
            ".param iu=36.7u wu=14 lu=3 wsw=1 wc=160 ndio=$diodes" \
            ".lib $::model_lib tt" \
            ".option temp=27" \
            "Vdd vdd_n 0 1.8" \
            "Iref vdd_n gref {iu*ndio}" \
            "* bias diode of ndio repeated units"]
        for {set k 0} {$k < $diodes} {incr k} {
            lappend lines "XD$k gref gref 0 0 sky130_fd_pr__nfet_01v8 w={wu} l={lu}"
        }
        lappend lines \
            "Chold gref 0 $hold" \
            ".subckt unit node g en" \
            "Xu s g 0 0 sky130_fd_pr__nfet_01v8 w={wu} l={lu}" \
            "Xs node en s 0 sky130_fd_pr__nfet_01v8 w={wsw} l=0.15" \
            ".ends"
        lappend lines {*}$array {*}$sources
        lappend lines \
            "Xc cd vdd_n node 0 sky130_fd_pr__nfet_g5v0d10v5 w={wc} l=0.5" \
            "Vcd vcd_n cd 0" \
            "Vcdsrc vcd_n 0 3.0" \
            .control \
            "set num_threads=1" \
            "tran 20p [format %.4e [lindex $ends end]]" \
            "let id = i(Vcd)"
        foreach phase $names start $starts end $ends {
            set from [format %.4e $start]
            set to [format %.4e $end]
            set read [format %.4e [expr {$end - 0.2e-9}]]
            lappend lines \
                "meas tran q_$phase integ id from=$from to=$to" \
                "meas tran iend_$phase find id at=$read" \
                "meas tran vg_$phase find v(gref) at=$read"
        }
        lappend lines "meas tran vg0 find v(gref) at=1e-9"
        if {$extremes} {
            foreach phase $names start $starts end $ends {
                set from [format %.4e $start]
                set to [format %.4e $end]
                lappend lines \
                    "meas tran vgmin_$phase min v(gref) from=$from to=$to" \
                    "meas tran vgmax_$phase max v(gref) from=$from to=$to"
            }
        }
        lappend lines .endc .end
        write_deck dac_kick_$tag.sp "[join $lines \n]\n"
    }
}

# ------------------------------------------------------------------ main
file mkdir $run_folder
set f [open [file join $run_folder .spiceinit] w]
puts $f "set ngbehavior=hsa"
puts $f "set num_threads=1"
close $f

unit_iv_decks
unit_gm_decks
unit_mc_decks
dac_kick_decks
puts "decks written to $run_folder"
