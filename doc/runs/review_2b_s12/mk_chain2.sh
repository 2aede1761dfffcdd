#!/bin/sh
# ==============================================================================
# mk_chain2.sh  Puts ctl_template.txt into the burst_chain decks
# ==============================================================================
# run after mk_chain.sh, with LEVELS naming the levels

here=$(cd "$(dirname "$0")" && pwd)
run_folder=$(cd "$here/../../.." && pwd)/build/runs/review_2b_s12
cd "$run_folder" || exit 1

for c in tt ss ff; do
  levels="${LEVELS:-1 4 6 7 8 9 10 12 16}"
  sed '/^\.control/,$d' burst_chain_$c.sp > tmp_$c.sp || exit 1
  sed -e 's/\\\$/$/g' -e "s/LEVELS/$levels/" -e "s/CORNER/$c/" "$here/ctl_template.txt" >> tmp_$c.sp
  mv tmp_$c.sp burst_chain_$c.sp
done
