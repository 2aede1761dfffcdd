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
* Each length again 0.1 % shorter and longer (0.5 um only longer, being the
* smallest), at |Vgs| = 2 V and |Vds| = 9 V.
vbn0p5s bn0p5s 0 9
xbn0p5s bn0p5s bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1
vbp0p5s bp0p5s 0 -9
xbp0p5s bp0p5s bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1
vbn0p5l bn0p5l 0 9
xbn0p5l bn0p5l bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5005 nf=1
vbp0p5l bp0p5l 0 -9
xbp0p5l bp0p5l bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5005 nf=1
vbn0p7s bn0p7s 0 9
xbn0p7s bn0p7s bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.6993 nf=1
vbp0p7s bp0p7s 0 -9
xbp0p7s bp0p7s bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.6993 nf=1
vbn0p7l bn0p7l 0 9
xbn0p7l bn0p7l bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.7007 nf=1
vbp0p7l bp0p7l 0 -9
xbp0p7l bp0p7l bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.7007 nf=1
vbn1s bn1s 0 9
xbn1s bn1s bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.999 nf=1
vbp1s bp1s 0 -9
xbp1s bp1s bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.999 nf=1
vbn1l bn1l 0 9
xbn1l bn1l bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.001 nf=1
vbp1l bp1l 0 -9
xbp1l bp1l bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1.001 nf=1
vbn1p5s bn1p5s 0 9
xbn1p5s bn1p5s bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.4985 nf=1
vbp1p5s bp1p5s 0 -9
xbp1p5s bp1p5s bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1.4985 nf=1
vbn1p5l bn1p5l 0 9
xbn1p5l bn1p5l bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.5015 nf=1
vbp1p5l bp1p5l 0 -9
xbp1p5l bp1p5l bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1.5015 nf=1
vbn2s bn2s 0 9
xbn2s bn2s bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.998 nf=1
vbp2s bp2s 0 -9
xbp2s bp2s bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1.998 nf=1
vbn2l bn2l 0 9
xbn2l bn2l bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2.002 nf=1
vbp2l bp2l 0 -9
xbp2l bp2l bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2.002 nf=1
vbn3s bn3s 0 9
xbn3s bn3s bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2.997 nf=1
vbp3s bp3s 0 -9
xbp3s bp3s bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2.997 nf=1
vbn3l bn3l 0 9
xbn3l bn3l bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3.003 nf=1
vbp3l bp3l 0 -9
xbp3l bp3l bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=3.003 nf=1
vbn4s bn4s 0 9
xbn4s bn4s bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3.996 nf=1
vbp4s bp4s 0 -9
xbp4s bp4s bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=3.996 nf=1
vbn4l bn4l 0 9
xbn4l bn4l bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4.004 nf=1
vbp4l bp4l 0 -9
xbp4l bp4l bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4.004 nf=1
vbn6s bn6s 0 9
xbn6s bn6s bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=5.994 nf=1
vbp6s bp6s 0 -9
xbp6s bp6s bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=5.994 nf=1
vbn6l bn6l 0 9
xbn6l bn6l bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=6.006 nf=1
vbp6l bp6l 0 -9
xbp6l bp6l bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=6.006 nf=1
vbgn bgn 0 2
vbgp bgp 0 -2

* ------------------------------------------------------------------ sweeps
* Drain current against |Vds| 0.5 V to 10 V and |Vgs| 0.4 V to 3.0 V, and the
* gate capacitance at |Vgs| = 2 V, |Vds| = 5 V, for every channel length.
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

alter vgn0p5 dc 2.0
alter vdn0p5 dc 5.0
alter vgp0p5 dc -2.0
alter vdp0p5 dc -5.0
alter vgn0p7 dc 2.0
alter vdn0p7 dc 5.0
alter vgp0p7 dc -2.0
alter vdp0p7 dc -5.0
alter vgn1 dc 2.0
alter vdn1 dc 5.0
alter vgp1 dc -2.0
alter vdp1 dc -5.0
alter vgn1p5 dc 2.0
alter vdn1p5 dc 5.0
alter vgp1p5 dc -2.0
alter vdp1p5 dc -5.0
alter vgn2 dc 2.0
alter vdn2 dc 5.0
alter vgp2 dc -2.0
alter vdp2 dc -5.0
alter vgn3 dc 2.0
alter vdn3 dc 5.0
alter vgp3 dc -2.0
alter vdp3 dc -5.0
alter vgn4 dc 2.0
alter vdn4 dc 5.0
alter vgp4 dc -2.0
alter vdp4 dc -5.0
alter vgn6 dc 2.0
alter vdn6 dc 5.0
alter vgp6 dc -2.0
alter vdp6 dc -5.0

alter vgn0p5 ac 1
alter vgp0p5 ac 1
ac lin 1 1e6 1e6
let cgn = -imag(i(vgn0p5)) / (2 * pi * 1e6)
let cgp = -imag(i(vgp0p5)) / (2 * pi * 1e6)
wrdata cgg_0.5 cgn cgp
alter vgn0p5 ac 0
alter vgp0p5 ac 0
alter vgn0p7 ac 1
alter vgp0p7 ac 1
ac lin 1 1e6 1e6
let cgn = -imag(i(vgn0p7)) / (2 * pi * 1e6)
let cgp = -imag(i(vgp0p7)) / (2 * pi * 1e6)
wrdata cgg_0.7 cgn cgp
alter vgn0p7 ac 0
alter vgp0p7 ac 0
alter vgn1 ac 1
alter vgp1 ac 1
ac lin 1 1e6 1e6
let cgn = -imag(i(vgn1)) / (2 * pi * 1e6)
let cgp = -imag(i(vgp1)) / (2 * pi * 1e6)
wrdata cgg_1 cgn cgp
alter vgn1 ac 0
alter vgp1 ac 0
alter vgn1p5 ac 1
alter vgp1p5 ac 1
ac lin 1 1e6 1e6
let cgn = -imag(i(vgn1p5)) / (2 * pi * 1e6)
let cgp = -imag(i(vgp1p5)) / (2 * pi * 1e6)
wrdata cgg_1.5 cgn cgp
alter vgn1p5 ac 0
alter vgp1p5 ac 0
alter vgn2 ac 1
alter vgp2 ac 1
ac lin 1 1e6 1e6
let cgn = -imag(i(vgn2)) / (2 * pi * 1e6)
let cgp = -imag(i(vgp2)) / (2 * pi * 1e6)
wrdata cgg_2 cgn cgp
alter vgn2 ac 0
alter vgp2 ac 0
alter vgn3 ac 1
alter vgp3 ac 1
ac lin 1 1e6 1e6
let cgn = -imag(i(vgn3)) / (2 * pi * 1e6)
let cgp = -imag(i(vgp3)) / (2 * pi * 1e6)
wrdata cgg_3 cgn cgp
alter vgn3 ac 0
alter vgp3 ac 0
alter vgn4 ac 1
alter vgp4 ac 1
ac lin 1 1e6 1e6
let cgn = -imag(i(vgn4)) / (2 * pi * 1e6)
let cgp = -imag(i(vgp4)) / (2 * pi * 1e6)
wrdata cgg_4 cgn cgp
alter vgn4 ac 0
alter vgp4 ac 0
alter vgn6 ac 1
alter vgp6 ac 1
ac lin 1 1e6 1e6
let cgn = -imag(i(vgn6)) / (2 * pi * 1e6)
let cgp = -imag(i(vgp6)) / (2 * pi * 1e6)
wrdata cgg_6 cgn cgp
alter vgn6 ac 0
alter vgp6 ac 0

op
let en0p5 = i(vbn0p5l) / i(vbn0p5s)
let ep0p5 = i(vbp0p5l) / i(vbp0p5s)
let en0p7 = i(vbn0p7l) / i(vbn0p7s)
let ep0p7 = i(vbp0p7l) / i(vbp0p7s)
let en1 = i(vbn1l) / i(vbn1s)
let ep1 = i(vbp1l) / i(vbp1s)
let en1p5 = i(vbn1p5l) / i(vbn1p5s)
let ep1p5 = i(vbp1p5l) / i(vbp1p5s)
let en2 = i(vbn2l) / i(vbn2s)
let ep2 = i(vbp2l) / i(vbp2s)
let en3 = i(vbn3l) / i(vbn3s)
let ep3 = i(vbp3l) / i(vbp3s)
let en4 = i(vbn4l) / i(vbn4s)
let ep4 = i(vbp4l) / i(vbp4s)
let en6 = i(vbn6l) / i(vbn6s)
let ep6 = i(vbp6l) / i(vbp6s)
wrdata edges en0p5 ep0p5 en0p7 ep0p7 en1 ep1 en1p5 ep1p5 en2 ep2 en3 ep3 en4 ep4 en6 ep6
.endc
.end
