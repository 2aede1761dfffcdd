#!/bin/sh
# ==============================================================================
# rundac.sh  Writes and runs one dac_sys deck
# ==============================================================================
# arguments: tag corner temp vdd wsw wc lu iu

here=$(cd "$(dirname "$0")" && pwd)
run_folder=$(cd "$here/../../.." && pwd)/build/runs/review_2b_s11
pdk=${PDK_ROOT:-/opt/pdk}
mkdir -p "$run_folder" && cd "$run_folder" || exit 1
printf 'set ngbehavior=hsa\nset num_threads=1\n' > .spiceinit

# The kit path goes in last, so that no placeholder can match inside it.
sed -e "s/CORNER/$2/" -e "s/TEMP/$3/" -e "s/VDDV/$4/g" -e "s/WSW/$5/" -e "s/WC/$6/" -e "s/LU/$7/g" -e "s/IU/$8/" -e "s/TAG/$1/" \
    -e "s|\\\$PDK_ROOT|$pdk|" "$here/dac_sys.sp" > dac_sys_$1.sp
OMP_NUM_THREADS=1 ngspice -b dac_sys_$1.sp 2>&1 | grep "^ROW" > dac_sys_$1.dat; echo "$1 rows=$(wc -l < dac_sys_$1.dat)"
