#!/bin/sh
# ==============================================================================
# mk_chain.sh  Writes the burst_chain decks of section 12
# ==============================================================================
# mirrors 114/57 PMOS L=4 and 16/8 NMOS L=2 into 18.29 pF // 4k + 2.16 pF

here=$(cd "$(dirname "$0")" && pwd)
run_folder=$(cd "$here/../../.." && pwd)/build/runs/review_2b_s12
pdk=${PDK_ROOT:-/opt/pdk}
mkdir -p "$run_folder" && cd "$run_folder" || exit 1
printf 'set ngbehavior=hsa\nset num_threads=1\n' > .spiceinit

for c in "tt 27" "ss -40" "ff 125"; do
  set -- $c
  cat > burst_chain_$1.sp <<DECK
* burst_chain_$1  continuous codes, replay and carry of N2, $1 $2 C
.lib $pdk/sky130A/libs.tech/ngspice/sky130.lib.spice $1
.temp $2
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
let const.lev = 0
foreach lev 1 4 6 7 8 9 10 12 16
  let const.vh = 5+0.25*\$lev
  let const.vl = 5-0.25*\$lev
  alter vkk dc = 0
* P0 to 5.0 V at t1
  let const.lo = 0
  let const.hi = 63
  let const.it = 0
  while const.it < 14
    let const.mid = (const.lo+const.hi)/2
    alter vp0 dc = \$&const.mid
    tran 0.1n 127n 0 0.05n uic
    meas tran ve find v(out) at=126.74n
    if ve > 5.0
      let const.hi = const.mid
    else
      let const.lo = const.mid
    end
    let const.it = const.it + 1
    destroy all
  end
  let const.cp0 = const.mid
* P1 to VH at t2
  let const.lo = 0
  let const.hi = 63
  let const.it = 0
  while const.it < 14
    let const.mid = (const.lo+const.hi)/2
    alter vp1 dc = \$&const.mid
    tran 0.1n 190.2n 0 0.05n uic
    meas tran ve find v(out) at=190.11n
    if ve > const.vh
      let const.hi = const.mid
    else
      let const.lo = const.mid
    end
    let const.it = const.it + 1
    destroy all
  end
  let const.cp1 = const.mid
* N2 to VL at t3, after P1
  let const.lo = 0
  let const.hi = 63
  let const.it = 0
  while const.it < 14
    let const.mid = (const.lo+const.hi)/2
    alter vn2 dc = \$&const.mid
    tran 0.1n 253.6n 0 0.05n uic
    meas tran ve find v(out) at=253.48n
    if ve < const.vl
      let const.hi = const.mid
    else
      let const.lo = const.mid
    end
    let const.it = const.it + 1
    destroy all
  end
  let const.cn2 = const.mid
* P2 to VH at t4
  let const.lo = 0
  let const.hi = 63
  let const.it = 0
  while const.it < 14
    let const.mid = (const.lo+const.hi)/2
    alter vp2 dc = \$&const.mid
    tran 0.1n 317n 0 0.05n uic
    meas tran ve find v(out) at=316.85n
    if ve > const.vh
      let const.hi = const.mid
    else
      let const.lo = const.mid
    end
    let const.it = const.it + 1
    destroy all
  end
  let const.cp2 = const.mid
* carry of N2 from a 0.9 pC kick at the end of P1
  tran 0.1n 253.6n 0 0.05n uic
  meas tran a1 find v(out) at=190.11n
  meas tran a3 find v(out) at=253.48n
  let const.a1 = a1
  let const.a3 = a3
  destroy all
  alter vkk dc = 1
  tran 0.1n 253.6n 0 0.05n uic
  meas tran b1 find v(out) at=190.11n
  meas tran b3 find v(out) at=253.48n
  let const.carry = (b3-const.a3)/(b1-const.a1)
  destroy all
  alter vkk dc = 0
* codes as found, then P1 and P2 rounded down and up
  foreach mode cont ff fc cf cc
    alter vp0 dc = \$&const.cp0
    alter vn2 dc = \$&const.cn2
    let const.q1 = const.cp1
    let const.q2 = const.cp2
    if \$mode ne cont
      alter vp0 dc = \$&const.cp0
    end
    tran 0.1n 507n 0 0.05n uic
    meas tran e1 find v(out) at=190.11n
    meas tran e3 find v(out) at=253.48n
    meas tran e4 find v(out) at=316.85n
    meas tran e5 find v(out) at=380.22n
    meas tran e7 find v(out) at=506.96n
    meas tran vgmin min v(gp) from=0 to=507n
    meas tran vnmax max v(gn) from=0 to=507n
    let replay = e5 - e3 - const.carry*(e4 - e1)
    echo RES \$1 lev \$lev mode \$mode codes \$&const.cp0 \$&const.cp1 \$&const.cn2 \$&const.cp2 carry \$&const.carry
    print e1 e3 e4 e5 e7 replay vgmin vnmax
    destroy all
    break
  end
end
.endc
.end
DECK
done
