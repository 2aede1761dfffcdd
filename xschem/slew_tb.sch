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
T {The kick copies carry 0.9 pC into the output in the last nanosecond of P1,} -400 -420 0 0 0.3 0.3 {}
T {so that their N2 starts about 50 mV higher with the gates as they were.} -400 -390 0 0 0.3 0.3 {}
T {cdiv stands for the capacitive divider's series load until the divider is drawn.} -400 -360 0 0 0.3 0.3 {}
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
C {capa.sym} 600 300 0 0 {name=cdiv1 value=\{c_divider\} m=1}
C {lab_pin.sym} 600 270 0 0 {name=p21 sig_type=std_logic lab=out1}
C {gnd.sym} 600 330 0 0 {name=l0 lab=0}
C {pu_mirror.sym} 900 -200 0 0 {name=xupw}
C {lab_pin.sym} 900 -260 0 0 {name=p22 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 840 -200 0 0 {name=p23 sig_type=std_logic lab=in_upw}
C {lab_pin.sym} 960 -200 0 0 {name=p24 sig_type=std_logic lab=drain_upw}
C {gnd.sym} 900 -140 0 0 {name=l0 lab=0}
C {isource.sym} 760 -100 0 0 {name=iupw value="pwl(0 0 \{tr\} \{i_p0_w\} \{8*tc\} \{i_p0_w\} \{8*tc+tr\} \{i_p1_w\} \{12*tc\} \{i_p1_w\} \{12*tc+tr\} \{i_p0_w\} \{16*tc\} \{i_p0_w\} \{16*tc+tr\} \{i_p2_w\} \{20*tc\} \{i_p2_w\} \{20*tc+tr\} \{i_p0_w\})"}
C {lab_pin.sym} 760 -130 0 0 {name=p25 sig_type=std_logic lab=in_upw}
C {gnd.sym} 760 -70 0 0 {name=l0 lab=0}
C {ammeter.sym} 1000 -100 0 0 {name=vmuw savecurrent=false}
C {lab_pin.sym} 1000 -130 0 0 {name=p26 sig_type=std_logic lab=drain_upw}
C {lab_pin.sym} 1000 -70 0 0 {name=p27 sig_type=std_logic lab=outw}
C {pd_mirror.sym} 900 200 0 0 {name=xdnw}
C {lab_pin.sym} 840 200 0 0 {name=p28 sig_type=std_logic lab=in_dnw}
C {lab_pin.sym} 960 200 0 0 {name=p29 sig_type=std_logic lab=drain_dnw}
C {gnd.sym} 900 260 0 0 {name=l0 lab=0}
C {isource.sym} 760 100 0 0 {name=idnw value="pwl(0 0 \{12*tc\} 0 \{12*tc+tr\} \{i_n2_w\} \{16*tc\} \{i_n2_w\} \{16*tc+tr\} 0 \{20*tc\} 0 \{20*tc+tr\} \{i_n2_w\} \{24*tc\} \{i_n2_w\} \{24*tc+tr\} 0)"}
C {lab_pin.sym} 760 70 0 0 {name=p30 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 760 130 0 0 {name=p31 sig_type=std_logic lab=in_dnw}
C {ammeter.sym} 1000 100 0 0 {name=vmdw savecurrent=false}
C {lab_pin.sym} 1000 70 0 0 {name=p32 sig_type=std_logic lab=outw}
C {lab_pin.sym} 1000 130 0 0 {name=p33 sig_type=std_logic lab=drain_dnw}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 340 0 0 {name=mclampw L=0.5 W=10 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 760 310 0 0 {name=p34 sig_type=std_logic lab=in_dnw}
C {lab_pin.sym} 720 340 0 0 {name=p35 sig_type=std_logic lab=clamp}
C {gnd.sym} 760 370 0 0 {name=l0 lab=0}
C {lab_pin.sym} 760 340 0 0 {name=p36 sig_type=std_logic lab=0}
C {res.sym} 1140 0 0 0 {name=rloadw value=4k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1140 -30 0 0 {name=p37 sig_type=std_logic lab=outw}
C {gnd.sym} 1140 30 0 0 {name=l0 lab=0}
C {capa.sym} 1220 0 0 0 {name=cloadw value=18.29p footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1220 -30 0 0 {name=p38 sig_type=std_logic lab=outw}
C {gnd.sym} 1220 30 0 0 {name=l0 lab=0}
C {capa.sym} 1300 300 0 0 {name=cdivw value=\{c_divider\} m=1}
C {lab_pin.sym} 1300 270 0 0 {name=p39 sig_type=std_logic lab=outw}
C {gnd.sym} 1300 330 0 0 {name=l0 lab=0}
C {pu_mirror.sym} 1600 -200 0 0 {name=xup16}
C {lab_pin.sym} 1600 -260 0 0 {name=p40 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 1540 -200 0 0 {name=p41 sig_type=std_logic lab=in_up16}
C {lab_pin.sym} 1660 -200 0 0 {name=p42 sig_type=std_logic lab=drain_up16}
C {gnd.sym} 1600 -140 0 0 {name=l0 lab=0}
C {isource.sym} 1460 -100 0 0 {name=iup16 value="pwl(0 0 \{tr\} \{i_p0_16\} \{8*tc\} \{i_p0_16\} \{8*tc+tr\} \{i_p1_16\} \{12*tc\} \{i_p1_16\} \{12*tc+tr\} \{i_p0_16\} \{16*tc\} \{i_p0_16\} \{16*tc+tr\} \{i_p2_16\} \{20*tc\} \{i_p2_16\} \{20*tc+tr\} \{i_p0_16\})"}
C {lab_pin.sym} 1460 -130 0 0 {name=p43 sig_type=std_logic lab=in_up16}
C {gnd.sym} 1460 -70 0 0 {name=l0 lab=0}
C {ammeter.sym} 1700 -100 0 0 {name=vmu16 savecurrent=false}
C {lab_pin.sym} 1700 -130 0 0 {name=p44 sig_type=std_logic lab=drain_up16}
C {lab_pin.sym} 1700 -70 0 0 {name=p45 sig_type=std_logic lab=out16}
C {pd_mirror.sym} 1600 200 0 0 {name=xdn16}
C {lab_pin.sym} 1540 200 0 0 {name=p46 sig_type=std_logic lab=in_dn16}
C {lab_pin.sym} 1660 200 0 0 {name=p47 sig_type=std_logic lab=drain_dn16}
C {gnd.sym} 1600 260 0 0 {name=l0 lab=0}
C {isource.sym} 1460 100 0 0 {name=idn16 value="pwl(0 0 \{12*tc\} 0 \{12*tc+tr\} \{i_n2_16\} \{16*tc\} \{i_n2_16\} \{16*tc+tr\} 0 \{20*tc\} 0 \{20*tc+tr\} \{i_n2_16\} \{24*tc\} \{i_n2_16\} \{24*tc+tr\} 0)"}
C {lab_pin.sym} 1460 70 0 0 {name=p48 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 1460 130 0 0 {name=p49 sig_type=std_logic lab=in_dn16}
C {ammeter.sym} 1700 100 0 0 {name=vmd16 savecurrent=false}
C {lab_pin.sym} 1700 70 0 0 {name=p50 sig_type=std_logic lab=out16}
C {lab_pin.sym} 1700 130 0 0 {name=p51 sig_type=std_logic lab=drain_dn16}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 340 0 0 {name=mclamp16 L=0.5 W=10 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 310 0 0 {name=p52 sig_type=std_logic lab=in_dn16}
C {lab_pin.sym} 1420 340 0 0 {name=p53 sig_type=std_logic lab=clamp}
C {gnd.sym} 1460 370 0 0 {name=l0 lab=0}
C {lab_pin.sym} 1460 340 0 0 {name=p54 sig_type=std_logic lab=0}
C {res.sym} 1840 0 0 0 {name=rload16 value=4k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1840 -30 0 0 {name=p55 sig_type=std_logic lab=out16}
C {gnd.sym} 1840 30 0 0 {name=l0 lab=0}
C {capa.sym} 1920 0 0 0 {name=cload16 value=18.29p footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1920 -30 0 0 {name=p56 sig_type=std_logic lab=out16}
C {gnd.sym} 1920 30 0 0 {name=l0 lab=0}
C {capa.sym} 2000 300 0 0 {name=cdiv16 value=\{c_divider\} m=1}
C {lab_pin.sym} 2000 270 0 0 {name=p57 sig_type=std_logic lab=out16}
C {gnd.sym} 2000 330 0 0 {name=l0 lab=0}
C {pu_mirror.sym} 200 700 0 0 {name=xup1k}
C {lab_pin.sym} 200 640 0 0 {name=p58 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 140 700 0 0 {name=p59 sig_type=std_logic lab=in_up1k}
C {lab_pin.sym} 260 700 0 0 {name=p60 sig_type=std_logic lab=drain_up1k}
C {gnd.sym} 200 760 0 0 {name=l0 lab=0}
C {isource.sym} 60 800 0 0 {name=iup1k value="pwl(0 0 \{tr\} \{i_p0_1\} \{8*tc\} \{i_p0_1\} \{8*tc+tr\} \{i_p1_1\} \{12*tc\} \{i_p1_1\} \{12*tc+tr\} \{i_p0_1\} \{16*tc\} \{i_p0_1\} \{16*tc+tr\} \{i_p2_1\} \{20*tc\} \{i_p2_1\} \{20*tc+tr\} \{i_p0_1\})"}
C {lab_pin.sym} 60 770 0 0 {name=p61 sig_type=std_logic lab=in_up1k}
C {gnd.sym} 60 830 0 0 {name=l0 lab=0}
C {ammeter.sym} 300 800 0 0 {name=vmu1k savecurrent=false}
C {lab_pin.sym} 300 770 0 0 {name=p62 sig_type=std_logic lab=drain_up1k}
C {lab_pin.sym} 300 830 0 0 {name=p63 sig_type=std_logic lab=out1k}
C {pd_mirror.sym} 200 1100 0 0 {name=xdn1k}
C {lab_pin.sym} 140 1100 0 0 {name=p64 sig_type=std_logic lab=in_dn1k}
C {lab_pin.sym} 260 1100 0 0 {name=p65 sig_type=std_logic lab=drain_dn1k}
C {gnd.sym} 200 1160 0 0 {name=l0 lab=0}
C {isource.sym} 60 1000 0 0 {name=idn1k value="pwl(0 0 \{12*tc\} 0 \{12*tc+tr\} \{i_n2_1\} \{16*tc\} \{i_n2_1\} \{16*tc+tr\} 0 \{20*tc\} 0 \{20*tc+tr\} \{i_n2_1\} \{24*tc\} \{i_n2_1\} \{24*tc+tr\} 0)"}
C {lab_pin.sym} 60 970 0 0 {name=p66 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 60 1030 0 0 {name=p67 sig_type=std_logic lab=in_dn1k}
C {ammeter.sym} 300 1000 0 0 {name=vmd1k savecurrent=false}
C {lab_pin.sym} 300 970 0 0 {name=p68 sig_type=std_logic lab=out1k}
C {lab_pin.sym} 300 1030 0 0 {name=p69 sig_type=std_logic lab=drain_dn1k}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 1240 0 0 {name=mclamp1k L=0.5 W=10 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 60 1210 0 0 {name=p70 sig_type=std_logic lab=in_dn1k}
C {lab_pin.sym} 20 1240 0 0 {name=p71 sig_type=std_logic lab=clamp}
C {gnd.sym} 60 1270 0 0 {name=l0 lab=0}
C {lab_pin.sym} 60 1240 0 0 {name=p72 sig_type=std_logic lab=0}
C {res.sym} 440 900 0 0 {name=rload1k value=4k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 440 870 0 0 {name=p73 sig_type=std_logic lab=out1k}
C {gnd.sym} 440 930 0 0 {name=l0 lab=0}
C {capa.sym} 520 900 0 0 {name=cload1k value=18.29p footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 520 870 0 0 {name=p74 sig_type=std_logic lab=out1k}
C {gnd.sym} 520 930 0 0 {name=l0 lab=0}
C {capa.sym} 600 1200 0 0 {name=cdiv1k value=\{c_divider\} m=1}
C {lab_pin.sym} 600 1170 0 0 {name=p75 sig_type=std_logic lab=out1k}
C {gnd.sym} 600 1230 0 0 {name=l0 lab=0}
C {isource.sym} 600 900 0 0 {name=ikick1k value="pwl(0 0 \{12*tc-1.3n\} 0 \{12*tc-1.2n\} \{ikick\} \{12*tc-0.4n\} \{ikick\} \{12*tc-0.3n\} 0)"}
C {gnd.sym} 600 870 2 0 {name=l0 lab=0}
C {lab_pin.sym} 600 930 0 0 {name=p76 sig_type=std_logic lab=out1k}
C {pu_mirror.sym} 900 700 0 0 {name=xupwk}
C {lab_pin.sym} 900 640 0 0 {name=p77 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 840 700 0 0 {name=p78 sig_type=std_logic lab=in_upwk}
C {lab_pin.sym} 960 700 0 0 {name=p79 sig_type=std_logic lab=drain_upwk}
C {gnd.sym} 900 760 0 0 {name=l0 lab=0}
C {isource.sym} 760 800 0 0 {name=iupwk value="pwl(0 0 \{tr\} \{i_p0_w\} \{8*tc\} \{i_p0_w\} \{8*tc+tr\} \{i_p1_w\} \{12*tc\} \{i_p1_w\} \{12*tc+tr\} \{i_p0_w\} \{16*tc\} \{i_p0_w\} \{16*tc+tr\} \{i_p2_w\} \{20*tc\} \{i_p2_w\} \{20*tc+tr\} \{i_p0_w\})"}
C {lab_pin.sym} 760 770 0 0 {name=p80 sig_type=std_logic lab=in_upwk}
C {gnd.sym} 760 830 0 0 {name=l0 lab=0}
C {ammeter.sym} 1000 800 0 0 {name=vmuwk savecurrent=false}
C {lab_pin.sym} 1000 770 0 0 {name=p81 sig_type=std_logic lab=drain_upwk}
C {lab_pin.sym} 1000 830 0 0 {name=p82 sig_type=std_logic lab=outwk}
C {pd_mirror.sym} 900 1100 0 0 {name=xdnwk}
C {lab_pin.sym} 840 1100 0 0 {name=p83 sig_type=std_logic lab=in_dnwk}
C {lab_pin.sym} 960 1100 0 0 {name=p84 sig_type=std_logic lab=drain_dnwk}
C {gnd.sym} 900 1160 0 0 {name=l0 lab=0}
C {isource.sym} 760 1000 0 0 {name=idnwk value="pwl(0 0 \{12*tc\} 0 \{12*tc+tr\} \{i_n2_w\} \{16*tc\} \{i_n2_w\} \{16*tc+tr\} 0 \{20*tc\} 0 \{20*tc+tr\} \{i_n2_w\} \{24*tc\} \{i_n2_w\} \{24*tc+tr\} 0)"}
C {lab_pin.sym} 760 970 0 0 {name=p85 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 760 1030 0 0 {name=p86 sig_type=std_logic lab=in_dnwk}
C {ammeter.sym} 1000 1000 0 0 {name=vmdwk savecurrent=false}
C {lab_pin.sym} 1000 970 0 0 {name=p87 sig_type=std_logic lab=outwk}
C {lab_pin.sym} 1000 1030 0 0 {name=p88 sig_type=std_logic lab=drain_dnwk}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 1240 0 0 {name=mclampwk L=0.5 W=10 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 760 1210 0 0 {name=p89 sig_type=std_logic lab=in_dnwk}
C {lab_pin.sym} 720 1240 0 0 {name=p90 sig_type=std_logic lab=clamp}
C {gnd.sym} 760 1270 0 0 {name=l0 lab=0}
C {lab_pin.sym} 760 1240 0 0 {name=p91 sig_type=std_logic lab=0}
C {res.sym} 1140 900 0 0 {name=rloadwk value=4k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1140 870 0 0 {name=p92 sig_type=std_logic lab=outwk}
C {gnd.sym} 1140 930 0 0 {name=l0 lab=0}
C {capa.sym} 1220 900 0 0 {name=cloadwk value=18.29p footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1220 870 0 0 {name=p93 sig_type=std_logic lab=outwk}
C {gnd.sym} 1220 930 0 0 {name=l0 lab=0}
C {capa.sym} 1300 1200 0 0 {name=cdivwk value=\{c_divider\} m=1}
C {lab_pin.sym} 1300 1170 0 0 {name=p94 sig_type=std_logic lab=outwk}
C {gnd.sym} 1300 1230 0 0 {name=l0 lab=0}
C {isource.sym} 1300 900 0 0 {name=ikickwk value="pwl(0 0 \{12*tc-1.3n\} 0 \{12*tc-1.2n\} \{ikick\} \{12*tc-0.4n\} \{ikick\} \{12*tc-0.3n\} 0)"}
C {gnd.sym} 1300 870 2 0 {name=l0 lab=0}
C {lab_pin.sym} 1300 930 0 0 {name=p95 sig_type=std_logic lab=outwk}
C {pu_mirror.sym} 1600 700 0 0 {name=xup16k}
C {lab_pin.sym} 1600 640 0 0 {name=p96 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 1540 700 0 0 {name=p97 sig_type=std_logic lab=in_up16k}
C {lab_pin.sym} 1660 700 0 0 {name=p98 sig_type=std_logic lab=drain_up16k}
C {gnd.sym} 1600 760 0 0 {name=l0 lab=0}
C {isource.sym} 1460 800 0 0 {name=iup16k value="pwl(0 0 \{tr\} \{i_p0_16\} \{8*tc\} \{i_p0_16\} \{8*tc+tr\} \{i_p1_16\} \{12*tc\} \{i_p1_16\} \{12*tc+tr\} \{i_p0_16\} \{16*tc\} \{i_p0_16\} \{16*tc+tr\} \{i_p2_16\} \{20*tc\} \{i_p2_16\} \{20*tc+tr\} \{i_p0_16\})"}
C {lab_pin.sym} 1460 770 0 0 {name=p99 sig_type=std_logic lab=in_up16k}
C {gnd.sym} 1460 830 0 0 {name=l0 lab=0}
C {ammeter.sym} 1700 800 0 0 {name=vmu16k savecurrent=false}
C {lab_pin.sym} 1700 770 0 0 {name=p100 sig_type=std_logic lab=drain_up16k}
C {lab_pin.sym} 1700 830 0 0 {name=p101 sig_type=std_logic lab=out16k}
C {pd_mirror.sym} 1600 1100 0 0 {name=xdn16k}
C {lab_pin.sym} 1540 1100 0 0 {name=p102 sig_type=std_logic lab=in_dn16k}
C {lab_pin.sym} 1660 1100 0 0 {name=p103 sig_type=std_logic lab=drain_dn16k}
C {gnd.sym} 1600 1160 0 0 {name=l0 lab=0}
C {isource.sym} 1460 1000 0 0 {name=idn16k value="pwl(0 0 \{12*tc\} 0 \{12*tc+tr\} \{i_n2_16\} \{16*tc\} \{i_n2_16\} \{16*tc+tr\} 0 \{20*tc\} 0 \{20*tc+tr\} \{i_n2_16\} \{24*tc\} \{i_n2_16\} \{24*tc+tr\} 0)"}
C {lab_pin.sym} 1460 970 0 0 {name=p104 sig_type=std_logic lab=vhv}
C {lab_pin.sym} 1460 1030 0 0 {name=p105 sig_type=std_logic lab=in_dn16k}
C {ammeter.sym} 1700 1000 0 0 {name=vmd16k savecurrent=false}
C {lab_pin.sym} 1700 970 0 0 {name=p106 sig_type=std_logic lab=out16k}
C {lab_pin.sym} 1700 1030 0 0 {name=p107 sig_type=std_logic lab=drain_dn16k}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1440 1240 0 0 {name=mclamp16k L=0.5 W=10 nf=1 mult=1 ad=0 pd=0 as=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1460 1210 0 0 {name=p108 sig_type=std_logic lab=in_dn16k}
C {lab_pin.sym} 1420 1240 0 0 {name=p109 sig_type=std_logic lab=clamp}
C {gnd.sym} 1460 1270 0 0 {name=l0 lab=0}
C {lab_pin.sym} 1460 1240 0 0 {name=p110 sig_type=std_logic lab=0}
C {res.sym} 1840 900 0 0 {name=rload16k value=4k footprint=1206 device=resistor m=1}
C {lab_pin.sym} 1840 870 0 0 {name=p111 sig_type=std_logic lab=out16k}
C {gnd.sym} 1840 930 0 0 {name=l0 lab=0}
C {capa.sym} 1920 900 0 0 {name=cload16k value=18.29p footprint=1206 device="ceramic capacitor" m=1}
C {lab_pin.sym} 1920 870 0 0 {name=p112 sig_type=std_logic lab=out16k}
C {gnd.sym} 1920 930 0 0 {name=l0 lab=0}
C {capa.sym} 2000 1200 0 0 {name=cdiv16k value=\{c_divider\} m=1}
C {lab_pin.sym} 2000 1170 0 0 {name=p113 sig_type=std_logic lab=out16k}
C {gnd.sym} 2000 1230 0 0 {name=l0 lab=0}
C {isource.sym} 2000 900 0 0 {name=ikick16k value="pwl(0 0 \{12*tc-1.3n\} 0 \{12*tc-1.2n\} \{ikick\} \{12*tc-0.4n\} \{ikick\} \{12*tc-0.3n\} 0)"}
C {gnd.sym} 2000 870 2 0 {name=l0 lab=0}
C {lab_pin.sym} 2000 930 0 0 {name=p114 sig_type=std_logic lab=out16k}
C {code_shown.sym} -400 1500 0 0 {name=control only_toplevel=false value=".include build/sizing/sizing.spice
.param tc=\{1/(8*7.89e6)\} tr=0.3e-9 ikick=1m
.control
let tc = 1/(8*7.89e6)
tran 0.1n 381n 0 0.1n
foreach level 1 w 16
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
  let t2 = 12 * tc
  let t3 = 16 * tc
  meas tran kick_\{$level\}_2 find v(out\{$level\}k) at=$&t2
  meas tran kick_\{$level\}_3 find v(out\{$level\}k) at=$&t3
end
.endc"}
