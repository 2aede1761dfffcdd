* sat_density_ss  pfet_g5v0d10v5 L=4 1:2 mirror, sat ratio at 1 V against drive per finger, ss -40 C
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice ss
.temp -40
vhv hv 0 10
idac g 0 dc 40e-6
xd g g hv hv sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
xo1 d g hv hv sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
xo2 d g hv hv sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
vd d 0 9
.control
foreach s 1.0 1.5 2.0 2.5 3.0 4.0
  alter idac dc = $s*2.31e-3/57
  dc vd 0.5 9.95 0.05
  let iout = abs(i(vd))
  let vsd = 10 - v(d)
  meas dc i1 find iout when vsd=1.0
  meas dc i2 find iout when vsd=2.0
  meas dc i3 find iout when vsd=3.0
  let sat = i1/(2*i2-i3)
  echo DENS ss scale $s
  print sat
  destroy all
end
.endc
.end
