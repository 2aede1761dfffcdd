Power-down leakage of the output mirrors
* ==============================================================================
* pd_leak_point.sp  Power-down leakage of the sized output mirrors
* ==============================================================================

* The corner's .lib and .temp lines come from corner.spice in the run folder,
* and the mirrors from the netlists that pd_leak_point.tcl puts beside it.
.include corner.spice
.include pu_mirror.spice
.include pd_mirror.spice

* ------------------------------------------------------------------ pull-up mirror
vhv       vhv       0         10
vclamp    vhv       pu_gate   0
vpuout    pu_drain  0         0
xpu       vhv       pu_gate   pu_drain  0         pu_mirror

* ------------------------------------------------------------------ pull-down mirror
* OUT rests at 0 V in power-down. It is held at 10 V here as a bound only.
vpdclamp  pd_gate   0         0
vpdout    pd_drain  0         10
vpdvss    pd_vss    0         0
xpd       pd_gate   pd_drain  pd_vss    pd_mirror

.control
op
let pu_from_vhv   = -i(vhv)
let pu_into_out   = i(vpuout)
let pu_into_gate  = i(vclamp)
let pd_into_out   = -i(vpdout)
let pd_from_gate  = i(vpdclamp)
let pd_from_vss   = i(vpdvss)
print pu_from_vhv pu_into_out pu_into_gate pd_into_out pd_from_gate pd_from_vss
.endc
.end
