* mirror_char_n_ss  nfet_g5v0d10v5 L=2 mirror 1:2 per finger, ss -40 C
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice ss
.temp -40
vhv hv 0 10
idac hv g dc {1.905e-3/8}
xd g g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xo1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xo2 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
vd d 0 1
.control
foreach code 63 57 32 8 4
  alter idac dc = $code/63*1.905e-3/8
  dc vd 0.05 9.5 0.05
  let iout = abs(i(vd))
  meas dc i1 find iout when v(d)=1.0
  meas dc i2 find iout when v(d)=2.0
  meas dc i3 find iout when v(d)=3.0
  meas dc i5 find iout when v(d)=5.0
  meas dc i9 find iout when v(d)=9.0
  meas dc i05 find iout when v(d)=0.5
  meas dc vg find v(g) when v(d)=5.0
  let line1 = 2*i2 - i3
  let idi = $code/63*1.905e-3/8
  let sat = i1/line1
  let g1 = i1/(2*idi)
  let g2 = i2/(2*idi)
  let g5 = i5/(2*idi)
  let g9 = i9/(2*idi)
  let rise = i9/i1
  let s05 = i05/line1
  let vgate = vg
  echo RESULT n ss code $code
  print sat g1 g2 g5 g9 rise s05 vgate
end
.endc
.end
