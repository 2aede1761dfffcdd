# tag corner temp vdd wsw wc lu iu
cd "$(dirname "$0")"
sed -e "s/CORNER/$2/" -e "s/TEMP/$3/" -e "s/VDDV/$4/g" -e "s/WSW/$5/" -e "s/WC/$6/" -e "s/LU/$7/g" -e "s/IU/$8/" -e "s/TAG/$1/" dac_sys.sp > dac_sys_$1.sp
OMP_NUM_THREADS=1 timeout 600 ngspice -b dac_sys_$1.sp 2>&1 | grep "^ROW" > dac_sys_$1.dat; echo "$1 rows=$(wc -l < dac_sys_$1.dat)"
