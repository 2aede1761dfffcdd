v {xschem version=3.4.7 file_version=1.2
* ===============================================================================
* slew_tb.sch  HV mirrors slewing the transducer load
* ===============================================================================
}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -400 -200 0 0 {name=vhv value=\{vhv\} savecurrent=false}
C {lab_pin.sym} -400 -230 0 0 {name=p1 sig_type=std_logic lab=vhv}
C {gnd.sym} -400 -170 0 0 {name=l0 lab=0}
C {vsource.sym} -400 0 0 0 {name=vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=p2 sig_type=std_logic lab=vdd}
C {gnd.sym} -400 30 0 0 {name=l0 lab=0}
C {vsource.sym} -400 200 0 0 {name=vclamp value="pwl(0 \{vdd\} \{12*tc\} \{vdd\} \{12*tc+tr\} 0 \{16*tc\} 0 \{16*tc+tr\} \{vdd\} \{20*tc\} \{vdd\} \{20*tc+tr\} 0 \{24*tc\} 0 \{24*tc+tr\} \{vdd\})" savecurrent=false}
C {lab_pin.sym} -400 170 0 0 {name=p3 sig_type=std_logic lab=clamp}
C {gnd.sym} -400 230 0 0 {name=l0 lab=0}
C {pu_mirror.sym} 200 -200 0 0 {name=xup1}
C {lab_pin.sym} 200 -260 0 0 {name=p4 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 140 -200 0 0 {name=p5 sig_type=std_logic lab=in_up1}
C {lab_pin.sym} 260 -200 0 0 {name=p6 sig_type=std_logic lab=drain_up1}
C {gnd.sym} 200 -140 0 0 {name=l0 lab=0}
C {isource.sym} 60 -100 0 0 {name=iup1 value="pwl(0 0 \{tr\} \{i_p0_1\} \{8*tc\} \{i_p0_1\} \{8*tc+tr\} \{i_p1_1\} \{12*tc\} \{i_p1_1\} \{12*tc+tr\} \{i_p0_1\} \{16*tc\} \{i_p0_1\} \{16*tc+tr\} \{i_p2_1\} \{20*tc\} \{i_p2_1\} \{20*tc+tr\} \{i_p0_1\})"}
C {lab_pin.sym} 60 -130 0 0 {name=p7 sig_type=std_logic lab=in_up1}
C {gnd.sym} 60 -70 0 0 {name=l0 lab=0}
C {ammeter.sym} 300 -100 0 0 {name=vmu1 savecurrent=false}
C {lab_pin.sym} 300 -130 0 0 {name=p8 sig_type=std_logic lab=drain_up1}
C {lab_pin.sym} 300 -70 0 0 {name=p9 sig_type=std_logic lab=out1}
C {pd_mirror.sym} 200 200 0 0 {name=xdn1}
C {lab_pin.sym} 140 200 0 0 {name=p10 sig_type=std_logic lab=in_dn1}
C {lab_pin.sym} 260 200 0 0 {name=p11 sig_type=std_logic lab=drain_dn1}
C {gnd.sym} 200 260 0 0 {name=l0 lab=0}
C {isource.sym} 60 100 0 0 {name=idn1 value="pwl(0 0 \{12*tc\} 0 \{12*tc+tr\} \{i_n2_1\} \{16*tc\} \{i_n2_1\} \{16*tc+tr\} 0 \{20*tc\} 0 \{20*tc+tr\} \{i_n2_1\} \{24*tc\} \{i_n2_1\} \{24*tc+tr\} 0)"}
C {lab_pin.sym} 60 70 0 0 {name=p12 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 60 130 0 0 {name=p13 sig_type=std_logic lab=in_dn1}
C {ammeter.sym} 300 100 0 0 {name=vmd1 savecurrent=false}
C {lab_pin.sym} 300 70 0 0 {name=p14 sig_type=std_logic lab=out1}
C {lab_pin.sym} 300 130 0 0 {name=p15 sig_type=std_logic lab=drain_dn1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 340 0 0 {name=mclamp1 L=0.5 W=10 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 60 310 0 0 {name=p16 sig_type=std_logic lab=in_dn1}
C {lab_pin.sym} 20 340 0 0 {name=p17 sig_type=std_logic lab=clamp}
C {gnd.sym} 60 370 0 0 {name=l0 lab=0}
C {lab_pin.sym} 60 340 0 0 {name=p18 sig_type=std_logic lab=0}
C {res.sym} 440 0 0 0 {name=rload1 value=4k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 440 -30 0 0 {name=p19 sig_type=std_logic lab=out1}
C {gnd.sym} 440 30 0 0 {name=l0 lab=0}
C {capa.sym} 520 0 0 0 {name=cload1 value=18.29p footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 520 -30 0 0 {name=p20 sig_type=std_logic lab=out1}
C {gnd.sym} 520 30 0 0 {name=l0 lab=0}
C {pu_mirror.sym} 800 -200 0 0 {name=xup16}
C {lab_pin.sym} 800 -260 0 0 {name=p21 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 740 -200 0 0 {name=p22 sig_type=std_logic lab=in_up16}
C {lab_pin.sym} 860 -200 0 0 {name=p23 sig_type=std_logic lab=drain_up16}
C {gnd.sym} 800 -140 0 0 {name=l0 lab=0}
C {isource.sym} 660 -100 0 0 {name=iup16 value="pwl(0 0 \{tr\} \{i_p0_16\} \{8*tc\} \{i_p0_16\} \{8*tc+tr\} \{i_p1_16\} \{12*tc\} \{i_p1_16\} \{12*tc+tr\} \{i_p0_16\} \{16*tc\} \{i_p0_16\} \{16*tc+tr\} \{i_p2_16\} \{20*tc\} \{i_p2_16\} \{20*tc+tr\} \{i_p0_16\})"}
C {lab_pin.sym} 660 -130 0 0 {name=p24 sig_type=std_logic lab=in_up16}
C {gnd.sym} 660 -70 0 0 {name=l0 lab=0}
C {ammeter.sym} 900 -100 0 0 {name=vmu16 savecurrent=false}
C {lab_pin.sym} 900 -130 0 0 {name=p25 sig_type=std_logic lab=drain_up16}
C {lab_pin.sym} 900 -70 0 0 {name=p26 sig_type=std_logic lab=out16}
C {pd_mirror.sym} 800 200 0 0 {name=xdn16}
C {lab_pin.sym} 740 200 0 0 {name=p27 sig_type=std_logic lab=in_dn16}
C {lab_pin.sym} 860 200 0 0 {name=p28 sig_type=std_logic lab=drain_dn16}
C {gnd.sym} 800 260 0 0 {name=l0 lab=0}
C {isource.sym} 660 100 0 0 {name=idn16 value="pwl(0 0 \{12*tc\} 0 \{12*tc+tr\} \{i_n2_16\} \{16*tc\} \{i_n2_16\} \{16*tc+tr\} 0 \{20*tc\} 0 \{20*tc+tr\} \{i_n2_16\} \{24*tc\} \{i_n2_16\} \{24*tc+tr\} 0)"}
C {lab_pin.sym} 660 70 0 0 {name=p29 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 660 130 0 0 {name=p30 sig_type=std_logic lab=in_dn16}
C {ammeter.sym} 900 100 0 0 {name=vmd16 savecurrent=false}
C {lab_pin.sym} 900 70 0 0 {name=p31 sig_type=std_logic lab=out16}
C {lab_pin.sym} 900 130 0 0 {name=p32 sig_type=std_logic lab=drain_dn16}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 340 0 0 {name=mclamp16 L=0.5 W=10 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 660 310 0 0 {name=p33 sig_type=std_logic lab=in_dn16}
C {lab_pin.sym} 620 340 0 0 {name=p34 sig_type=std_logic lab=clamp}
C {gnd.sym} 660 370 0 0 {name=l0 lab=0}
C {lab_pin.sym} 660 340 0 0 {name=p35 sig_type=std_logic lab=0}
C {res.sym} 1040 0 0 0 {name=rload16 value=4k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1040 -30 0 0 {name=p36 sig_type=std_logic lab=out16}
C {gnd.sym} 1040 30 0 0 {name=l0 lab=0}
C {capa.sym} 1120 0 0 0 {name=cload16 value=18.29p footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1120 -30 0 0 {name=p37 sig_type=std_logic lab=out16}
C {gnd.sym} 1120 30 0 0 {name=l0 lab=0}
C {code_shown.sym} -400 400 0 0 {name=control only_toplevel=false value=".include build/sizing/sizing.spice
.param tc=\{1/(8*7.89e6)\} tr=0.3e-9
.control
let tc = 1/(8*7.89e6)
tran 0.1n 381n 0 0.1n
foreach level 1 16
  let gate_up = v(vhv) - v(in_up\{$level\})
  let b = 1
  while b <= 5
    let tb = (4 * b + 4) * tc
    meas tran out_\{$level\}_$&b find v(out\{$level\}) at=$&tb
    meas tran gup_\{$level\}_$&b find gate_up at=$&tb
    meas tran gdn_\{$level\}_$&b find v(in_dn\{$level\}) at=$&tb
    let b = b + 1
  end
  let s = 0
  while s <= 4
    let t0 = 0
    if s > 0
      let t0 = (4 * s + 4) * tc
    end
    let t1 = (4 * s + 8) * tc
    meas tran iup_\{$level\}_$&s avg i(vmu\{$level\}) from=$&t0 to=$&t1
    meas tran idn_\{$level\}_$&s avg i(vmd\{$level\}) from=$&t0 to=$&t1
    let s = s + 1
  end
end
.endc"}
