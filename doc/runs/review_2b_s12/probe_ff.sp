* burst_chain_ff  continuous codes, replay and carry of N2, ff 125 C
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice ff
.temp 125
.param t1=126.74n t2=190.11n t3=253.48n t4=316.85n t5=380.22n t6=443.59n t7=506.96n
vhv hv 0 10
vp0 kp0 0 dc 20
vp1 kp1 0 dc 30
vp2 kp2 0 dc 40
vn2 kn2 0 dc 30
vkk kk 0 dc 0
* pull-up mirror, one diode finger and two output fingers, the other 112 copied
bup gp 0 I = 36.667e-6/57*(time<t1 ? v(kp0) : time<t2 ? v(kp1) : time<t3 ? v(kp0) : time<t4 ? v(kp2) : time<t5 ? v(kp0) : time<t6 ? v(kp2) : v(kp0))
xdp gp gp hv hv sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
xop1 dp gp hv hv sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
xop2 dp gp hv hv sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
vsp dp out 0
bpx 0 out I = 56*i(vsp)
* pull-down mirror, one diode finger and two output fingers, the other 14 copied
bdn hv gn I = 30.238e-6/8*((time>=t2 && time<t3) || (time>=t4 && time<t5) || (time>=t6 && time<t7) ? v(kn2) : 0)
xdn gn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xon1 dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xon2 dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
vsn out dn 0
bnx out 0 I = 7*i(vsn)
* NCLAMP in P steps
bncl ncl 0 V = ((time>=t2 && time<t3) || (time>=t4 && time<t5) || (time>=t6 && time<t7)) ? 0 : 1.8
scl gn 0 ncl 0 swcl
.model swcl sw vt=0.9 vh=0.1 ron=50 roff=1e12
* load and kick
cl out 0 20.45p
rl out 0 4k
bk 0 out I = v(kk)*0.9e-3*((time>t2-1n && time<t2) ? 1 : 0)
.ic v(out)=0 v(gp)=10 v(gn)=0
.options method=gear
.control
foreach lev 8
  let vhv = 5+0.25*$lev
  let vlv = 5-0.25*$lev
  set vh = "$&vhv"
  set vl = "$&vlv"
  alter vkk dc = 0
* bisection for p0
  set lo = 0
  set hi = 63
  repeat 14
    let mid = ($lo+$hi)/2
    set midv = "$&mid"
    alter vp0 dc = $midv
    tran 0.1n 127n 0 0.05n uic
    meas tran ve find v(out) at=126.74n
    if ve > 5.0
      set hi = "$midv"
    else
      set lo = "$midv"
    end
    destroy all
  end
  let mid = ($lo+$hi)/2
  set cp0 = "$&mid"
  alter vp0 dc = $cp0
* bisection for p1
  set lo = 0
  set hi = 63
  repeat 14
    let mid = ($lo+$hi)/2
    set midv = "$&mid"
    alter vp1 dc = $midv
    tran 0.1n 190.2n 0 0.05n uic
    meas tran ve find v(out) at=190.11n
    if ve > $vh
      set hi = "$midv"
    else
      set lo = "$midv"
    end
    destroy all
  end
  let mid = ($lo+$hi)/2
  set cp1 = "$&mid"
  alter vp1 dc = $cp1
* bisection for n2
  set lo = 0
  set hi = 63
  repeat 14
    let mid = ($lo+$hi)/2
    set midv = "$&mid"
    alter vn2 dc = $midv
    tran 0.1n 253.6n 0 0.05n uic
    meas tran ve find v(out) at=253.48n
    if ve < $vl
      set hi = "$midv"
    else
      set lo = "$midv"
    end
    destroy all
  end
  let mid = ($lo+$hi)/2
  set cn2 = "$&mid"
  alter vn2 dc = $cn2
* bisection for p2
  set lo = 0
  set hi = 63
  repeat 14
    let mid = ($lo+$hi)/2
    set midv = "$&mid"
    alter vp2 dc = $midv
    tran 0.1n 317n 0 0.05n uic
    meas tran ve find v(out) at=316.85n
    if ve > $vh
      set hi = "$midv"
    else
      set lo = "$midv"
    end
    destroy all
  end
  let mid = ($lo+$hi)/2
  set cp2 = "$&mid"
  alter vp2 dc = $cp2
* carry of N2 from a 0.9 pC kick at the end of P1
  tran 0.1n 253.6n 0 0.05n uic
  meas tran a1 find v(out) at=190.11n
  meas tran a3 find v(out) at=253.48n
  set a1v = "$&a1"
  set a3v = "$&a3"
  destroy all
  alter vkk dc = 1
  tran 0.1n 253.6n 0 0.05n uic
  meas tran b1 find v(out) at=190.11n
  meas tran b3 find v(out) at=253.48n
  let cy = (b3-$a3v)/(b1-$a1v)
  set carry = "$&cy"
  destroy all
  alter vkk dc = 0
* found codes, then P1 and P2 each rounded down or up
  foreach mode 0 1 2 3 4
    let q1 = $cp1
    let q2 = $cp2
    if $mode = 1
      let q1 = floor($cp1)
      let q2 = floor($cp2)
    end
    if $mode = 2
      let q1 = floor($cp1)
      let q2 = ceil($cp2)
    end
    if $mode = 3
      let q1 = ceil($cp1)
      let q2 = floor($cp2)
    end
    if $mode = 4
      let q1 = ceil($cp1)
      let q2 = ceil($cp2)
    end
    set q1v = "$&q1"
    set q2v = "$&q2"
    alter vp0 dc = $cp0
    alter vn2 dc = $cn2
    alter vp1 dc = $q1v
    alter vp2 dc = $q2v
    tran 0.1n 507n 0 0.05n uic
    meas tran e1 find v(out) at=190.11n
    meas tran e3 find v(out) at=253.48n
    meas tran e4 find v(out) at=316.85n
    meas tran e5 find v(out) at=380.22n
    meas tran e7 find v(out) at=506.96n
    meas tran vgmin min v(gp) from=0 to=507n
    meas tran vnmax max v(gn) from=0 to=507n
    let replay = e5 - e3 - $carry*(e4 - e1)
    let r7 = e7 - e3 - $carry*(e4 - e1)
    echo RES ff lev $lev mode $mode p0 $cp0 p1 $cp1 n2 $cn2 p2 $cp2 q1 $q1v q2 $q2v carry $carry
    print e1 e3 e4 e5 e7 replay r7 vgmin vnmax
    destroy all
  end
end
.endc
.end
