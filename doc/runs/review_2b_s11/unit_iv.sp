* unit_iv.sp  DAC unit current against drain voltage, with and without switch
.param iu=36.7u wu=14 lu=3 vdd=1.8 wsw=1
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.temp TEMP
.option TEMPOPT

* bias diode, same unit
Iref vdd_n gref {iu}
Vdd vdd_n 0 {vdd}
Xref gref gref 0 0 sky130_fd_pr__nfet_01v8 w={wu} l={lu}

* bare unit, drain at vd
Xa da gref 0 0 sky130_fd_pr__nfet_01v8 w={wu} l={lu}
Vda vd da 0
* unit with series switch W=wsw L=0.15, gate at vdd
Xb db gref 0 0 sky130_fd_pr__nfet_01v8 w={wu} l={lu}
Xs ds vdd_n db 0 sky130_fd_pr__nfet_01v8 w={wsw} l=0.15
Vdb vd ds 0
Vd vd 0 0.55

.control
set num_threads=1
dc Vd 0.15 0.9 0.005
let ia = i(Vda)
let ib = i(Vdb)
meas dc ia55 find ia when v(vd)=0.55
meas dc ia35 find ia when v(vd)=0.35
meas dc ia30 find ia when v(vd)=0.30
meas dc ia70 find ia when v(vd)=0.70
meas dc ib55 find ib when v(vd)=0.55
meas dc ib35 find ib when v(vd)=0.35
meas dc ib70 find ib when v(vd)=0.70
meas dc vdb35 find v(db) when v(vd)=0.35
echo "RESULT corner=CORNER T=TEMP wsw=SWW"
print ia35/ia55 ia30/ia55 ia70/ia55 ib35/ib55 ib70/ib55 ia55 vdb35
op
print v(gref)
.endc
.end
