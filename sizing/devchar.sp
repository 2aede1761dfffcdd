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


* ------------------------------------------------------------------ capacitance devices
* Two more copies of each length: one driven at the gate and one at the drain,
* so that one AC point gives the gate and drain rows of the capacitance
* matrix. Their diffusions are those of an inner finger of the primitives'
* rows (0.29 um shared), so the drain junction is counted as drawn.
vcgn0p5 cgn0p5 0 dc 0 ac 1
vcdn0p5 cdn0p5 0 dc 0
xcn0p5 cdn0p5 cgn0p5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vkgn0p5 kgn0p5 0 dc 0
vkdn0p5 kdn0p5 0 dc 0 ac 1
xkn0p5 kdn0p5 kgn0p5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vcgp0p5 cgp0p5 0 dc 0 ac 1
vcdp0p5 cdp0p5 0 dc 0
xcp0p5 cdp0p5 cgp0p5 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vkgp0p5 kgp0p5 0 dc 0
vkdp0p5 kdp0p5 0 dc 0 ac 1
xkp0p5 kdp0p5 kgp0p5 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29

vcgn0p7 cgn0p7 0 dc 0 ac 1
vcdn0p7 cdn0p7 0 dc 0
xcn0p7 cdn0p7 cgn0p7 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.7 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vkgn0p7 kgn0p7 0 dc 0
vkdn0p7 kdn0p7 0 dc 0 ac 1
xkn0p7 kdn0p7 kgn0p7 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.7 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vcgp0p7 cgp0p7 0 dc 0 ac 1
vcdp0p7 cdp0p7 0 dc 0
xcp0p7 cdp0p7 cgp0p7 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.7 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vkgp0p7 kgp0p7 0 dc 0
vkdp0p7 kdp0p7 0 dc 0 ac 1
xkp0p7 kdp0p7 kgp0p7 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.7 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29

vcgn1 cgn1 0 dc 0 ac 1
vcdn1 cdn1 0 dc 0
xcn1 cdn1 cgn1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vkgn1 kgn1 0 dc 0
vkdn1 kdn1 0 dc 0 ac 1
xkn1 kdn1 kgn1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vcgp1 cgp1 0 dc 0 ac 1
vcdp1 cdp1 0 dc 0
xcp1 cdp1 cgp1 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vkgp1 kgp1 0 dc 0
vkdp1 kdp1 0 dc 0 ac 1
xkp1 kdp1 kgp1 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29

vcgn1p5 cgn1p5 0 dc 0 ac 1
vcdn1p5 cdn1p5 0 dc 0
xcn1p5 cdn1p5 cgn1p5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vkgn1p5 kgn1p5 0 dc 0
vkdn1p5 kdn1p5 0 dc 0 ac 1
xkn1p5 kdn1p5 kgn1p5 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vcgp1p5 cgp1p5 0 dc 0 ac 1
vcdp1p5 cdp1p5 0 dc 0
xcp1p5 cdp1p5 cgp1p5 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1.5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vkgp1p5 kgp1p5 0 dc 0
vkdp1p5 kdp1p5 0 dc 0 ac 1
xkp1p5 kdp1p5 kgp1p5 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1.5 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29

vcgn2 cgn2 0 dc 0 ac 1
vcdn2 cdn2 0 dc 0
xcn2 cdn2 cgn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vkgn2 kgn2 0 dc 0
vkdn2 kdn2 0 dc 0 ac 1
xkn2 kdn2 kgn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vcgp2 cgp2 0 dc 0 ac 1
vcdp2 cdp2 0 dc 0
xcp2 cdp2 cgp2 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vkgp2 kgp2 0 dc 0
vkdp2 kdp2 0 dc 0 ac 1
xkp2 kdp2 kgp2 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29

vcgn3 cgn3 0 dc 0 ac 1
vcdn3 cdn3 0 dc 0
xcn3 cdn3 cgn3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vkgn3 kgn3 0 dc 0
vkdn3 kdn3 0 dc 0 ac 1
xkn3 kdn3 kgn3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vcgp3 cgp3 0 dc 0 ac 1
vcdp3 cdp3 0 dc 0
xcp3 cdp3 cgp3 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=3 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vkgp3 kgp3 0 dc 0
vkdp3 kdp3 0 dc 0 ac 1
xkp3 kdp3 kgp3 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=3 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29

vcgn4 cgn4 0 dc 0 ac 1
vcdn4 cdn4 0 dc 0
xcn4 cdn4 cgn4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vkgn4 kgn4 0 dc 0
vkdn4 kdn4 0 dc 0 ac 1
xkn4 kdn4 kgn4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vcgp4 cgp4 0 dc 0 ac 1
vcdp4 cdp4 0 dc 0
xcp4 cdp4 cgp4 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vkgp4 kgp4 0 dc 0
vkdp4 kdp4 0 dc 0 ac 1
xkp4 kdp4 kgp4 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29

vcgn6 cgn6 0 dc 0 ac 1
vcdn6 cdn6 0 dc 0
xcn6 cdn6 cgn6 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=6 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vkgn6 kgn6 0 dc 0
vkdn6 kdn6 0 dc 0 ac 1
xkn6 kdn6 kgn6 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=6 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vcgp6 cgp6 0 dc 0 ac 1
vcdp6 cdp6 0 dc 0
xcp6 cdp6 cgp6 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=6 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29
vkgp6 kgp6 0 dc 0
vkdp6 kdp6 0 dc 0 ac 1
xkp6 kdp6 kgp6 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=6 nf=1 ad=0.725 as=0.725 pd=5.29 ps=5.29

* ------------------------------------------------------------------ analyses
* Drain current against |Vds| 0.5 V to 10 V and |Vgs| 0.4 V to 3.0 V, the rise
* of every edge probe, and the capacitance matrix on a coarser grid.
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

* Capacitance matrix at every |Vgs| and |Vds| of the coarse grid, one row
* appended per point. Each length gives cgg and cdg from the gate-driven
* copy, then cgd and cdd from the drain-driven copy, in F.
unset wr_vecnames
set appendwrite
foreach vgs 0.0 0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6 1.8 2.0 2.2 2.4 2.6 2.8 3.0
  alter vcgn0p5 dc $vgs
  alter vkgn0p5 dc $vgs
  alter vcgp0p5 dc -$vgs
  alter vkgp0p5 dc -$vgs
  alter vcgn0p7 dc $vgs
  alter vkgn0p7 dc $vgs
  alter vcgp0p7 dc -$vgs
  alter vkgp0p7 dc -$vgs
  alter vcgn1 dc $vgs
  alter vkgn1 dc $vgs
  alter vcgp1 dc -$vgs
  alter vkgp1 dc -$vgs
  alter vcgn1p5 dc $vgs
  alter vkgn1p5 dc $vgs
  alter vcgp1p5 dc -$vgs
  alter vkgp1p5 dc -$vgs
  alter vcgn2 dc $vgs
  alter vkgn2 dc $vgs
  alter vcgp2 dc -$vgs
  alter vkgp2 dc -$vgs
  alter vcgn3 dc $vgs
  alter vkgn3 dc $vgs
  alter vcgp3 dc -$vgs
  alter vkgp3 dc -$vgs
  alter vcgn4 dc $vgs
  alter vkgn4 dc $vgs
  alter vcgp4 dc -$vgs
  alter vkgp4 dc -$vgs
  alter vcgn6 dc $vgs
  alter vkgn6 dc $vgs
  alter vcgp6 dc -$vgs
  alter vkgp6 dc -$vgs
  foreach vds 0.5 1.0 1.5 2.0 2.5 3.0 4.0 5.0 6.0 8.0 10.0
    alter vcdn0p5 dc $vds
    alter vkdn0p5 dc $vds
    alter vcdp0p5 dc -$vds
    alter vkdp0p5 dc -$vds
    alter vcdn0p7 dc $vds
    alter vkdn0p7 dc $vds
    alter vcdp0p7 dc -$vds
    alter vkdp0p7 dc -$vds
    alter vcdn1 dc $vds
    alter vkdn1 dc $vds
    alter vcdp1 dc -$vds
    alter vkdp1 dc -$vds
    alter vcdn1p5 dc $vds
    alter vkdn1p5 dc $vds
    alter vcdp1p5 dc -$vds
    alter vkdp1p5 dc -$vds
    alter vcdn2 dc $vds
    alter vkdn2 dc $vds
    alter vcdp2 dc -$vds
    alter vkdp2 dc -$vds
    alter vcdn3 dc $vds
    alter vkdn3 dc $vds
    alter vcdp3 dc -$vds
    alter vkdp3 dc -$vds
    alter vcdn4 dc $vds
    alter vkdn4 dc $vds
    alter vcdp4 dc -$vds
    alter vkdp4 dc -$vds
    alter vcdn6 dc $vds
    alter vkdn6 dc $vds
    alter vcdp6 dc -$vds
    alter vkdp6 dc -$vds
    ac lin 1 1e6 1e6
    let w = 2 * pi * 1e6
    let ggn0p5 = -imag(i(vcgn0p5)) / w
    let dgn0p5 = imag(i(vcdn0p5)) / w
    let gdn0p5 = imag(i(vkgn0p5)) / w
    let ddn0p5 = -imag(i(vkdn0p5)) / w
    let ggn0p7 = -imag(i(vcgn0p7)) / w
    let dgn0p7 = imag(i(vcdn0p7)) / w
    let gdn0p7 = imag(i(vkgn0p7)) / w
    let ddn0p7 = -imag(i(vkdn0p7)) / w
    let ggn1 = -imag(i(vcgn1)) / w
    let dgn1 = imag(i(vcdn1)) / w
    let gdn1 = imag(i(vkgn1)) / w
    let ddn1 = -imag(i(vkdn1)) / w
    let ggn1p5 = -imag(i(vcgn1p5)) / w
    let dgn1p5 = imag(i(vcdn1p5)) / w
    let gdn1p5 = imag(i(vkgn1p5)) / w
    let ddn1p5 = -imag(i(vkdn1p5)) / w
    let ggn2 = -imag(i(vcgn2)) / w
    let dgn2 = imag(i(vcdn2)) / w
    let gdn2 = imag(i(vkgn2)) / w
    let ddn2 = -imag(i(vkdn2)) / w
    let ggn3 = -imag(i(vcgn3)) / w
    let dgn3 = imag(i(vcdn3)) / w
    let gdn3 = imag(i(vkgn3)) / w
    let ddn3 = -imag(i(vkdn3)) / w
    let ggn4 = -imag(i(vcgn4)) / w
    let dgn4 = imag(i(vcdn4)) / w
    let gdn4 = imag(i(vkgn4)) / w
    let ddn4 = -imag(i(vkdn4)) / w
    let ggn6 = -imag(i(vcgn6)) / w
    let dgn6 = imag(i(vcdn6)) / w
    let gdn6 = imag(i(vkgn6)) / w
    let ddn6 = -imag(i(vkdn6)) / w
    wrdata caps_nfet ggn0p5 dgn0p5 gdn0p5 ddn0p5 ggn0p7 dgn0p7 gdn0p7 ddn0p7 ggn1 dgn1 gdn1 ddn1 ggn1p5 dgn1p5 gdn1p5 ddn1p5 ggn2 dgn2 gdn2 ddn2 ggn3 dgn3 gdn3 ddn3 ggn4 dgn4 gdn4 ddn4 ggn6 dgn6 gdn6 ddn6
    let ggp0p5 = -imag(i(vcgp0p5)) / w
    let dgp0p5 = imag(i(vcdp0p5)) / w
    let gdp0p5 = imag(i(vkgp0p5)) / w
    let ddp0p5 = -imag(i(vkdp0p5)) / w
    let ggp0p7 = -imag(i(vcgp0p7)) / w
    let dgp0p7 = imag(i(vcdp0p7)) / w
    let gdp0p7 = imag(i(vkgp0p7)) / w
    let ddp0p7 = -imag(i(vkdp0p7)) / w
    let ggp1 = -imag(i(vcgp1)) / w
    let dgp1 = imag(i(vcdp1)) / w
    let gdp1 = imag(i(vkgp1)) / w
    let ddp1 = -imag(i(vkdp1)) / w
    let ggp1p5 = -imag(i(vcgp1p5)) / w
    let dgp1p5 = imag(i(vcdp1p5)) / w
    let gdp1p5 = imag(i(vkgp1p5)) / w
    let ddp1p5 = -imag(i(vkdp1p5)) / w
    let ggp2 = -imag(i(vcgp2)) / w
    let dgp2 = imag(i(vcdp2)) / w
    let gdp2 = imag(i(vkgp2)) / w
    let ddp2 = -imag(i(vkdp2)) / w
    let ggp3 = -imag(i(vcgp3)) / w
    let dgp3 = imag(i(vcdp3)) / w
    let gdp3 = imag(i(vkgp3)) / w
    let ddp3 = -imag(i(vkdp3)) / w
    let ggp4 = -imag(i(vcgp4)) / w
    let dgp4 = imag(i(vcdp4)) / w
    let gdp4 = imag(i(vkgp4)) / w
    let ddp4 = -imag(i(vkdp4)) / w
    let ggp6 = -imag(i(vcgp6)) / w
    let dgp6 = imag(i(vcdp6)) / w
    let gdp6 = imag(i(vkgp6)) / w
    let ddp6 = -imag(i(vkdp6)) / w
    wrdata caps_pfet ggp0p5 dgp0p5 gdp0p5 ddp0p5 ggp0p7 dgp0p7 gdp0p7 ddp0p7 ggp1 dgp1 gdp1 ddp1 ggp1p5 dgp1p5 gdp1p5 ddp1p5 ggp2 dgp2 gdp2 ddp2 ggp3 dgp3 gdp3 ddp3 ggp4 dgp4 gdp4 ddp4 ggp6 dgp6 gdp6 ddp6
    destroy all
  end
end
.endc
.end
