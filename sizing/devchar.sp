* devchar.sp  Output characteristics of the HV devices
*
* The corner's .lib and .temp lines come from corner.spice in the run folder.
* Lengths are written as numbers, never as expressions: at a model bin edge
* (1, 2 and 4 um) an expression can round into the neighbouring bin, whose
* impact ionisation differs severalfold from the one a layout extracts to.
.include corner.spice

* ------------------------------------------------------------------ devices
vgn0p5 gn0p5 0 1
vdn0p5 dn0p5 0 1
xn0p5  dn0p5 gn0p5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1
vgp0p5 gp0p5 0 -1
vdp0p5 dp0p5 0 -1
xp0p5  dp0p5 gp0p5 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1

vgn0p7 gn0p7 0 1
vdn0p7 dn0p7 0 1
xn0p7  dn0p7 gn0p7 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.7 nf=1
vgp0p7 gp0p7 0 -1
vdp0p7 dp0p7 0 -1
xp0p7  dp0p7 gp0p7 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.7 nf=1

vgn1 gn1 0 1
vdn1 dn1 0 1
xn1  dn1 gn1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1
vgp1 gp1 0 -1
vdp1 dp1 0 -1
xp1  dp1 gp1 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 nf=1

vgn1p5 gn1p5 0 1
vdn1p5 dn1p5 0 1
xn1p5  dn1p5 gn1p5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.5 nf=1
vgp1p5 gp1p5 0 -1
vdp1p5 dp1p5 0 -1
xp1p5  dp1p5 gp1p5 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1.5 nf=1

vgn2 gn2 0 1
vdn2 dn2 0 1
xn2  dn2 gn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
vgp2 gp2 0 -1
vdp2 dp2 0 -1
xp2  dp2 gp2 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1

vgn3 gn3 0 1
vdn3 dn3 0 1
xn3  dn3 gn3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3 nf=1
vgp3 gp3 0 -1
vdp3 dp3 0 -1
xp3  dp3 gp3 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=3 nf=1

vgn4 gn4 0 1
vdn4 dn4 0 1
xn4  dn4 gn4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1
vgp4 gp4 0 -1
vdp4 dp4 0 -1
xp4  dp4 gp4 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 nf=1

vgn6 gn6 0 1
vdn6 dn6 0 1
xn6  dn6 gn6 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=6 nf=1
vgp6 gp6 0 -1
vdp6 dp6 0 -1
xp6  dp6 gp6 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=6 nf=1

* ------------------------------------------------------------------ bin edge probes
* Each length again 2.5 % shorter and longer (0.5 um only longer, being the
* smallest), at |Vgs| = 2 V, for the current rise from 1 V to 9 V. Each probe
* has its own ammeter on a common drain supply.
vbn0p5s bdn bn0p5s 0
xbn0p5s bn0p5s bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1
vbp0p5s bdp bp0p5s 0
xbp0p5s bp0p5s bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1
vbn0p5l bdn bn0p5l 0
xbn0p5l bn0p5l bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5125 nf=1
vbp0p5l bdp bp0p5l 0
xbp0p5l bp0p5l bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5125 nf=1
vbn0p7s bdn bn0p7s 0
xbn0p7s bn0p7s bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6825 nf=1
vbp0p7s bdp bp0p7s 0
xbp0p7s bp0p7s bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6825 nf=1
vbn0p7l bdn bn0p7l 0
xbn0p7l bn0p7l bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.7175 nf=1
vbp0p7l bdp bp0p7l 0
xbp0p7l bp0p7l bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.7175 nf=1
vbn1s bdn bn1s 0
xbn1s bn1s bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.975 nf=1
vbp1s bdp bp1s 0
xbp1s bp1s bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.975 nf=1
vbn1l bdn bn1l 0
xbn1l bn1l bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.025 nf=1
vbp1l bdp bp1l 0
xbp1l bp1l bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1.025 nf=1
vbn1p5s bdn bn1p5s 0
xbn1p5s bn1p5s bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.4625 nf=1
vbp1p5s bdp bp1p5s 0
xbp1p5s bp1p5s bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1.4625 nf=1
vbn1p5l bdn bn1p5l 0
xbn1p5l bn1p5l bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.5375 nf=1
vbp1p5l bdp bp1p5l 0
xbp1p5l bp1p5l bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1.5375 nf=1
vbn2s bdn bn2s 0
xbn2s bn2s bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.95 nf=1
vbp2s bdp bp2s 0
xbp2s bp2s bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1.95 nf=1
vbn2l bdn bn2l 0
xbn2l bn2l bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2.05 nf=1
vbp2l bdp bp2l 0
xbp2l bp2l bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2.05 nf=1
vbn3s bdn bn3s 0
xbn3s bn3s bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2.925 nf=1
vbp3s bdp bp3s 0
xbp3s bp3s bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2.925 nf=1
vbn3l bdn bn3l 0
xbn3l bn3l bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3.075 nf=1
vbp3l bdp bp3l 0
xbp3l bp3l bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=3.075 nf=1
vbn4s bdn bn4s 0
xbn4s bn4s bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3.9 nf=1
vbp4s bdp bp4s 0
xbp4s bp4s bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=3.9 nf=1
vbn4l bdn bn4l 0
xbn4l bn4l bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4.1 nf=1
vbp4l bdp bp4l 0
xbp4l bp4l bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4.1 nf=1
vbn6s bdn bn6s 0
xbn6s bn6s bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5.85 nf=1
vbp6s bdp bp6s 0
xbp6s bp6s bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.85 nf=1
vbn6l bdn bn6l 0
xbn6l bn6l bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=6.15 nf=1
vbp6l bdp bp6l 0
xbp6l bp6l bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=6.15 nf=1
vbdn bdn 0 1
vbdp bdp 0 -1
vbgn bgn 0 2
vbgp bgp 0 -2

* ------------------------------------------------------------------ analyses
* Drain current against |Vds| 0.5 V to 10 V and |Vgs| 0.4 V to 3.0 V, the rise
* of every edge probe, and the gate capacitance against |Vgs| at |Vds| = 5 V.
.control
set wr_singlescale
set wr_vecnames

dc vdn0p5 0.5 10 0.5 vgn0p5 0.4 3.0 0.1
let idn = -i(vdn0p5)
wrdata id_nfet_0.5 idn
dc vdp0p5 -0.5 -10 -0.5 vgp0p5 -0.4 -3.0 -0.1
let idp = i(vdp0p5)
wrdata id_pfet_0.5 idp

dc vdn0p7 0.5 10 0.5 vgn0p7 0.4 3.0 0.1
let idn = -i(vdn0p7)
wrdata id_nfet_0.7 idn
dc vdp0p7 -0.5 -10 -0.5 vgp0p7 -0.4 -3.0 -0.1
let idp = i(vdp0p7)
wrdata id_pfet_0.7 idp

dc vdn1 0.5 10 0.5 vgn1 0.4 3.0 0.1
let idn = -i(vdn1)
wrdata id_nfet_1 idn
dc vdp1 -0.5 -10 -0.5 vgp1 -0.4 -3.0 -0.1
let idp = i(vdp1)
wrdata id_pfet_1 idp

dc vdn1p5 0.5 10 0.5 vgn1p5 0.4 3.0 0.1
let idn = -i(vdn1p5)
wrdata id_nfet_1.5 idn
dc vdp1p5 -0.5 -10 -0.5 vgp1p5 -0.4 -3.0 -0.1
let idp = i(vdp1p5)
wrdata id_pfet_1.5 idp

dc vdn2 0.5 10 0.5 vgn2 0.4 3.0 0.1
let idn = -i(vdn2)
wrdata id_nfet_2 idn
dc vdp2 -0.5 -10 -0.5 vgp2 -0.4 -3.0 -0.1
let idp = i(vdp2)
wrdata id_pfet_2 idp

dc vdn3 0.5 10 0.5 vgn3 0.4 3.0 0.1
let idn = -i(vdn3)
wrdata id_nfet_3 idn
dc vdp3 -0.5 -10 -0.5 vgp3 -0.4 -3.0 -0.1
let idp = i(vdp3)
wrdata id_pfet_3 idp

dc vdn4 0.5 10 0.5 vgn4 0.4 3.0 0.1
let idn = -i(vdn4)
wrdata id_nfet_4 idn
dc vdp4 -0.5 -10 -0.5 vgp4 -0.4 -3.0 -0.1
let idp = i(vdp4)
wrdata id_pfet_4 idp

dc vdn6 0.5 10 0.5 vgn6 0.4 3.0 0.1
let idn = -i(vdn6)
wrdata id_nfet_6 idn
dc vdp6 -0.5 -10 -0.5 vgp6 -0.4 -3.0 -0.1
let idp = i(vdp6)
wrdata id_pfet_6 idp

dc vbdn 1 9 8
let rn0p5s = i(vbn0p5s)[1] / i(vbn0p5s)[0]
let rn0p5l = i(vbn0p5l)[1] / i(vbn0p5l)[0]
let rn0p7s = i(vbn0p7s)[1] / i(vbn0p7s)[0]
let rn0p7l = i(vbn0p7l)[1] / i(vbn0p7l)[0]
let rn1s = i(vbn1s)[1] / i(vbn1s)[0]
let rn1l = i(vbn1l)[1] / i(vbn1l)[0]
let rn1p5s = i(vbn1p5s)[1] / i(vbn1p5s)[0]
let rn1p5l = i(vbn1p5l)[1] / i(vbn1p5l)[0]
let rn2s = i(vbn2s)[1] / i(vbn2s)[0]
let rn2l = i(vbn2l)[1] / i(vbn2l)[0]
let rn3s = i(vbn3s)[1] / i(vbn3s)[0]
let rn3l = i(vbn3l)[1] / i(vbn3l)[0]
let rn4s = i(vbn4s)[1] / i(vbn4s)[0]
let rn4l = i(vbn4l)[1] / i(vbn4l)[0]
let rn6s = i(vbn6s)[1] / i(vbn6s)[0]
let rn6l = i(vbn6l)[1] / i(vbn6l)[0]
wrdata edges_nfet rn0p5s rn0p5l rn0p7s rn0p7l rn1s rn1l rn1p5s rn1p5l rn2s rn2l rn3s rn3l rn4s rn4l rn6s rn6l

dc vbdp -1 -9 -8
let rp0p5s = i(vbp0p5s)[1] / i(vbp0p5s)[0]
let rp0p5l = i(vbp0p5l)[1] / i(vbp0p5l)[0]
let rp0p7s = i(vbp0p7s)[1] / i(vbp0p7s)[0]
let rp0p7l = i(vbp0p7l)[1] / i(vbp0p7l)[0]
let rp1s = i(vbp1s)[1] / i(vbp1s)[0]
let rp1l = i(vbp1l)[1] / i(vbp1l)[0]
let rp1p5s = i(vbp1p5s)[1] / i(vbp1p5s)[0]
let rp1p5l = i(vbp1p5l)[1] / i(vbp1p5l)[0]
let rp2s = i(vbp2s)[1] / i(vbp2s)[0]
let rp2l = i(vbp2l)[1] / i(vbp2l)[0]
let rp3s = i(vbp3s)[1] / i(vbp3s)[0]
let rp3l = i(vbp3l)[1] / i(vbp3l)[0]
let rp4s = i(vbp4s)[1] / i(vbp4s)[0]
let rp4l = i(vbp4l)[1] / i(vbp4l)[0]
let rp6s = i(vbp6s)[1] / i(vbp6s)[0]
let rp6l = i(vbp6l)[1] / i(vbp6l)[0]
wrdata edges_pfet rp0p5s rp0p5l rp0p7s rp0p7l rp1s rp1l rp1p5s rp1p5l rp2s rp2l rp3s rp3l rp4s rp4l rp6s rp6l

alter vdn0p5 dc 5.0
alter vdp0p5 dc -5.0
alter vgn0p5 ac 1
alter vgp0p5 ac 1
alter vdn0p7 dc 5.0
alter vdp0p7 dc -5.0
alter vgn0p7 ac 1
alter vgp0p7 ac 1
alter vdn1 dc 5.0
alter vdp1 dc -5.0
alter vgn1 ac 1
alter vgp1 ac 1
alter vdn1p5 dc 5.0
alter vdp1p5 dc -5.0
alter vgn1p5 ac 1
alter vgp1p5 ac 1
alter vdn2 dc 5.0
alter vdp2 dc -5.0
alter vgn2 ac 1
alter vgp2 ac 1
alter vdn3 dc 5.0
alter vdp3 dc -5.0
alter vgn3 ac 1
alter vgp3 ac 1
alter vdn4 dc 5.0
alter vdp4 dc -5.0
alter vgn4 ac 1
alter vgp4 ac 1
alter vdn6 dc 5.0
alter vdp6 dc -5.0
alter vgn6 ac 1
alter vgp6 ac 1
foreach vgs 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5 2.6 2.7 2.8 2.9 3.0
  alter vgn0p5 dc $vgs
  alter vgp0p5 dc -$vgs
  alter vgn0p7 dc $vgs
  alter vgp0p7 dc -$vgs
  alter vgn1 dc $vgs
  alter vgp1 dc -$vgs
  alter vgn1p5 dc $vgs
  alter vgp1p5 dc -$vgs
  alter vgn2 dc $vgs
  alter vgp2 dc -$vgs
  alter vgn3 dc $vgs
  alter vgp3 dc -$vgs
  alter vgn4 dc $vgs
  alter vgp4 dc -$vgs
  alter vgn6 dc $vgs
  alter vgp6 dc -$vgs
  ac lin 1 1e6 1e6
  let cn0p5 = -imag(i(vgn0p5)) / (2 * pi * 1e6)
  let cp0p5 = -imag(i(vgp0p5)) / (2 * pi * 1e6)
  let cn0p7 = -imag(i(vgn0p7)) / (2 * pi * 1e6)
  let cp0p7 = -imag(i(vgp0p7)) / (2 * pi * 1e6)
  let cn1 = -imag(i(vgn1)) / (2 * pi * 1e6)
  let cp1 = -imag(i(vgp1)) / (2 * pi * 1e6)
  let cn1p5 = -imag(i(vgn1p5)) / (2 * pi * 1e6)
  let cp1p5 = -imag(i(vgp1p5)) / (2 * pi * 1e6)
  let cn2 = -imag(i(vgn2)) / (2 * pi * 1e6)
  let cp2 = -imag(i(vgp2)) / (2 * pi * 1e6)
  let cn3 = -imag(i(vgn3)) / (2 * pi * 1e6)
  let cp3 = -imag(i(vgp3)) / (2 * pi * 1e6)
  let cn4 = -imag(i(vgn4)) / (2 * pi * 1e6)
  let cp4 = -imag(i(vgp4)) / (2 * pi * 1e6)
  let cn6 = -imag(i(vgn6)) / (2 * pi * 1e6)
  let cp6 = -imag(i(vgp6)) / (2 * pi * 1e6)
  wrdata cgg_$vgs cn0p5 cp0p5 cn0p7 cp0p7 cn1 cp1 cn1p5 cp1p5 cn2 cp2 cn3 cp3 cn4 cp4 cn6 cp6
end
.endc
.end
