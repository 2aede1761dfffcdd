#!/bin/sh
# rebuild burst_chain decks with the control section of ctl_template.txt
for c in tt ss ff; do
  levels="${LEVELS:-1 4 6 7 8 9 10 12 16}"
  sed '/^\.control/,$d' burst_chain_$c.sp > tmp_$c.sp
  sed -e 's/\\\$/$/g' -e "s/LEVELS/$levels/" -e "s/CORNER/$c/" ctl_template.txt >> tmp_$c.sp
  mv tmp_$c.sp burst_chain_$c.sp
done
