#!/bin/sh
# ==============================================================================
# lsb.sh  One-code move of the P1 and P2 end levels
# ==============================================================================
# rounding modes 1 (down, down) and 4 (up, up)

echo "# written by doc/runs/review_2b_s12/lsb.sh from the burst_chain logs"
for f in "$@"; do
awk '/^RES/{c=$2;lev=$4;mode=$6;inres=1} inres&&/^e1 /{e1[mode]=$3} inres&&/^e4 /{e4[mode]=$3} inres&&/^vnmax /{inres=0; if(mode==4) printf "%s lev %2s P1 move %.4f V/code  P2 move %.4f V/code\n",c,lev,e1[4]-e1[1],e4[4]-e4[1]}' $f
done
