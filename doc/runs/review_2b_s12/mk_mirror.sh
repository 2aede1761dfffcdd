#!/bin/sh
# ==============================================================================
# mk_mirror.sh  Writes the section 12 mirror and sat_density decks
# ==============================================================================
# one diode finger against two output fingers, at each corner; the
# sat_density deck sweeps the PMOS mirror's drive per finger

here=$(cd "$(dirname "$0")" && pwd)
run_folder=$(cd "$here/../../.." && pwd)/build/runs/review_2b_s12
pdk=${PDK_ROOT:-/opt/pdk}
mkdir -p "$run_folder" && cd "$run_folder" || exit 1
printf 'set ngbehavior=hsa\nset num_threads=1\n' > .spiceinit

for c in "tt 27" "ss -40" "ff 125"; do
  set -- $c
  cat > mirror_char_p_$1.sp <<DECK
* mirror_char_p_$1  pfet_g5v0d10v5 L=4 mirror 1:2 per finger, $1 $2 C
.lib $pdk/sky130A/libs.tech/ngspice/sky130.lib.spice $1
.temp $2
.param idfs={2.31e-3/57}
vhv hv 0 10
idac g 0 dc {idfs}
xd g g hv hv sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
xo1 d g hv hv sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
xo2 d g hv hv sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
vd d 0 9
.control
foreach code 63 57 32 8 4
  alter idac dc = \$code/63*2.31e-3/57
  dc vd 0.5 9.95 0.05
  let iout = abs(i(vd))
  let vsd = 10 - v(d)
  meas dc i1 find iout when vsd=1.0
  meas dc i2 find iout when vsd=2.0
  meas dc i3 find iout when vsd=3.0
  meas dc i5 find iout when vsd=5.0
  meas dc i9 find iout when vsd=9.0
  meas dc i05 find iout when vsd=0.5
  meas dc vg find v(g) when vsd=5.0
  let line1 = 2*i2 - i3
  let idi = \$code/63*2.31e-3/57
  let sat = i1/line1
  let g1 = i1/(2*idi)
  let g2 = i2/(2*idi)
  let g5 = i5/(2*idi)
  let g9 = i9/(2*idi)
  let rise = i9/i1
  let s05 = i05/line1
  let vgate = 10-vg
  echo RESULT p $1 code \$code
  print sat g1 g2 g5 g9 rise s05 vgate
end
.endc
.end
DECK
  cat > mirror_char_n_$1.sp <<DECK
* mirror_char_n_$1  nfet_g5v0d10v5 L=2 mirror 1:2 per finger, $1 $2 C
.lib $pdk/sky130A/libs.tech/ngspice/sky130.lib.spice $1
.temp $2
vhv hv 0 10
idac hv g dc {1.905e-3/8}
xd g g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xo1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
xo2 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
vd d 0 1
.control
foreach code 63 57 32 8 4
  alter idac dc = \$code/63*1.905e-3/8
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
  let idi = \$code/63*1.905e-3/8
  let sat = i1/line1
  let g1 = i1/(2*idi)
  let g2 = i2/(2*idi)
  let g5 = i5/(2*idi)
  let g9 = i9/(2*idi)
  let rise = i9/i1
  let s05 = i05/line1
  let vgate = vg
  echo RESULT n $1 code \$code
  print sat g1 g2 g5 g9 rise s05 vgate
end
.endc
.end
DECK
  cat > sat_density_$1.sp <<DECK
* sat_density_$1  pfet_g5v0d10v5 L=4 1:2 mirror, sat ratio at 1 V against drive per finger, $1 $2 C
.lib $pdk/sky130A/libs.tech/ngspice/sky130.lib.spice $1
.temp $2
vhv hv 0 10
idac g 0 dc 40e-6
xd g g hv hv sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
xo1 d g hv hv sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
xo2 d g hv hv sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
vd d 0 9
.control
foreach s 1.0 1.5 2.0 2.5 3.0 4.0
  alter idac dc = \$s*2.31e-3/57
  dc vd 0.5 9.95 0.05
  let iout = abs(i(vd))
  let vsd = 10 - v(d)
  meas dc i1 find iout when vsd=1.0
  meas dc i2 find iout when vsd=2.0
  meas dc i3 find iout when vsd=3.0
  let sat = i1/(2*i2-i3)
  echo DENS $1 scale \$s
  print sat
  destroy all
end
.endc
.end
DECK
done
