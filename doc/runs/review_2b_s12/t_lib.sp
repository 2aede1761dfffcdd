* library load check, pfet_g5v0d10v5 W=5 L=4
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
vhv hv 0 10
vg g 0 8
vd d 0 9
xp d g hv hv sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
.control
op
print -i(vd)
.endc
.end
