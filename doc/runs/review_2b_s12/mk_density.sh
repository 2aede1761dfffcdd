#!/bin/sh
# ==============================================================================
# mk_density.sh  Writes the sat_density decks of section 12
# ==============================================================================
# PMOS mirror of mk_mirror.sh, sat ratio at 1 V against drive per finger

here=$(cd "$(dirname "$0")" && pwd)
run_folder=$(cd "$here/../../.." && pwd)/build/runs/review_2b_s12
pdk=${PDK_ROOT:-/opt/pdk}
mkdir -p "$run_folder" && cd "$run_folder" || exit 1
printf 'set ngbehavior=hsa\nset num_threads=1\n' > .spiceinit

for c in "tt 27" "ss -40" "ff 125"; do
  set -- $c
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
