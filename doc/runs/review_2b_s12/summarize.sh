#!/bin/sh
# ==============================================================================
# summarize.sh  One line per level and rounding mode
# ==============================================================================
# from burst_chain logs

echo "# written by doc/runs/review_2b_s12/summarize.sh from the burst_chain logs"
for f in "$@"; do
awk '/^RES/{c=$2;lev=$4;mode=$6;p0=$8;p1=$10;n2=$12;p2=$14;q1=$16;q2=$18;cy=$20;inres=1} inres&&/^e1 /{e1=$3} inres&&/^e4 /{e4=$3} inres&&/^replay /{rp=$3} inres&&/^r7 /{r7=$3} inres&&/^vgmin /{vg=$3} inres&&/^vnmax /{vn=$3; printf "%s lev %2s mode %s p0 %6.2f p1 %6.2f n2 %6.2f p2 %6.2f | q1 %5.2f q2 %5.2f carry %.3f replay2 %.4f replay3 %.4f | vsg_max %.2f vgs_n_max %.2f\n",c,lev,mode,p0,p1,n2,p2,q1,q2,cy,rp,r7,10-vg,vn; inres=0}' $f
done
