* two_lengths.sp  Characterisation deck at L = 2 um and 4 um
*
* Two-length form of the characterisation deck, for the end-to-end test.
* Two lengths rather than one, so that the columns of each length are
* counted and placed as in the full deck.
.include corner.spice

* ------------------------------------------------------------------ devices
vgn2 gn2 0 1
vdn2 dn2 0 1
xn2  dn2 gn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 nf=1
vgp2 gp2 0 -1
vdp2 dp2 0 -1
xp2  dp2 gp2 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2 nf=1

vgn4 gn4 0 1
vdn4 dn4 0 1
xn4  dn4 gn4 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 nf=1
vgp4 gp4 0 -1
vdp4 dp4 0 -1
xp4  dp4 gp4 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4 nf=1

* ------------------------------------------------------------------ bin edge probes
vbn2s bdn bn2s 0
xbn2s bn2s bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1.95 nf=1
vbp2s bdp bp2s 0
xbp2s bp2s bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1.95 nf=1
vbn2l bdn bn2l 0
xbn2l bn2l bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2.05 nf=1
vbp2l bdp bp2l 0
xbp2l bp2l bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=2.05 nf=1
vbn4s bdn bn4s 0
xbn4s bn4s bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3.9 nf=1
vbp4s bdp bp4s 0
xbp4s bp4s bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=3.9 nf=1
vbn4l bdn bn4l 0
xbn4l bn4l bgn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4.1 nf=1
vbp4l bdp bp4l 0
xbp4l bp4l bgp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4.1 nf=1
vbdn bdn 0 1
vbdp bdp 0 -1
vbgn bgn 0 2
vbgp bgp 0 -2

* ------------------------------------------------------------------ capacitance devices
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

* ------------------------------------------------------------------ analyses
.control
set wr_singlescale
set wr_vecnames

dc vdn2 0.5 10 0.5 vgn2 0.4 3.0 0.1
let idn = -i(vdn2)
wrdata id_nfet_2 idn
dc vdp2 -0.5 -10 -0.5 vgp2 -0.4 -3.0 -0.1
let idp = i(vdp2)
wrdata id_pfet_2 idp

dc vdn4 0.5 10 0.5 vgn4 0.4 3.0 0.1
let idn = -i(vdn4)
wrdata id_nfet_4 idn
dc vdp4 -0.5 -10 -0.5 vgp4 -0.4 -3.0 -0.1
let idp = i(vdp4)
wrdata id_pfet_4 idp

dc vbdn 1 9 8
let rn2s = i(vbn2s)[1] / i(vbn2s)[0]
let rn2l = i(vbn2l)[1] / i(vbn2l)[0]
let rn4s = i(vbn4s)[1] / i(vbn4s)[0]
let rn4l = i(vbn4l)[1] / i(vbn4l)[0]
wrdata edges_nfet rn2s rn2l rn4s rn4l

dc vbdp -1 -9 -8
let rp2s = i(vbp2s)[1] / i(vbp2s)[0]
let rp2l = i(vbp2l)[1] / i(vbp2l)[0]
let rp4s = i(vbp4s)[1] / i(vbp4s)[0]
let rp4l = i(vbp4l)[1] / i(vbp4l)[0]
wrdata edges_pfet rp2s rp2l rp4s rp4l

unset wr_vecnames
set appendwrite
foreach vgs 0.0 0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6 1.8 2.0 2.2 2.4 2.6 2.8 3.0
  alter vcgn2 dc $vgs
  alter vkgn2 dc $vgs
  alter vcgp2 dc -$vgs
  alter vkgp2 dc -$vgs
  alter vcgn4 dc $vgs
  alter vkgn4 dc $vgs
  alter vcgp4 dc -$vgs
  alter vkgp4 dc -$vgs
  foreach vds 0.5 1.0 1.5 2.0 2.5 3.0 4.0 5.0 6.0 8.0 10.0
    alter vcdn2 dc $vds
    alter vkdn2 dc $vds
    alter vcdp2 dc -$vds
    alter vkdp2 dc -$vds
    alter vcdn4 dc $vds
    alter vkdn4 dc $vds
    alter vcdp4 dc -$vds
    alter vkdp4 dc -$vds
    ac lin 1 1e6 1e6
    let w = 2 * pi * 1e6
    let ggn2 = -imag(i(vcgn2)) / w
    let dgn2 = imag(i(vcdn2)) / w
    let gdn2 = imag(i(vkgn2)) / w
    let ddn2 = -imag(i(vkdn2)) / w
    let ggn4 = -imag(i(vcgn4)) / w
    let dgn4 = imag(i(vcdn4)) / w
    let gdn4 = imag(i(vkgn4)) / w
    let ddn4 = -imag(i(vkdn4)) / w
    wrdata caps_nfet ggn2 dgn2 gdn2 ddn2 ggn4 dgn4 gdn4 ddn4
    let ggp2 = -imag(i(vcgp2)) / w
    let dgp2 = imag(i(vcdp2)) / w
    let gdp2 = imag(i(vkgp2)) / w
    let ddp2 = -imag(i(vkdp2)) / w
    let ggp4 = -imag(i(vcgp4)) / w
    let dgp4 = imag(i(vcdp4)) / w
    let gdp4 = imag(i(vkgp4)) / w
    let ddp4 = -imag(i(vkdp4)) / w
    wrdata caps_pfet ggp2 dgp2 gdp2 ddp2 ggp4 dgp4 gdp4 ddp4
    destroy all
  end
end
.endc
.end
