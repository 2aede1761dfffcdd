* unit_gm.sp  gm over Id of the pull-up unit, source-shift sensitivity
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option temp=TEMP
Vdd vdd 0 VDDV
Iref vdd g 36.7u
Xr g g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
Xa d g s 0 sky130_fd_pr__nfet_01v8 w=14 l=3
Vs s 0 0
Vd d 0 0.55
.control
set num_threads=1
dc Vs 0 1m 1m
let id = -i(Vs)
let rel = (id[0]-id[1])/id[0]
print id rel
.endc
.end
