* divider_tb  Divider output on the extracted MIM array against the hand model

* The output steps from 0 V to each compared level (5 V, VH and VL of levels
* 1, 8 and 16) and to 10 V, with the divider node and C1's middle node reset
* at 0 V before each step. HOLD tracks the divider node, and the comparator
* gate is the sizing's fixed capacitance. The reset control swings to the
* corner's 1.8 V supply, as the logic that drives the reset switches does. A lone kit MIM unit gives the unit
* capacitor of the run's corner to the hand model.
.include build/sizing/sizing.spice

vss vss 0 0
vout out 0 pwl(0 0 25n 0 45n 5.0 92n 5.0 96n 0 125n 0 145n 5.25 192n 5.25 196n 0 225n 0 245n 4.75 292n 4.75 296n 0 325n 0 345n 7.0 392n 7.0 396n 0 425n 0 445n 3.0 492n 3.0 496n 0 525n 0 545n 9.0 592n 9.0 596n 0 625n 0 645n 1.0 692n 1.0 696n 0 725n 0 745n 10.0 792n 10.0 796n 0)
vreset reset 0 pwl(0 {vdd} 20n {vdd} 21n 0 97n 0 98n {vdd} 120n {vdd} 121n 0 197n 0 198n {vdd} 220n {vdd} 221n 0 297n 0 298n {vdd} 320n {vdd} 321n 0 397n 0 398n {vdd} 420n {vdd} 421n 0 497n 0 498n {vdd} 520n {vdd} 521n 0 597n 0 598n {vdd} 620n {vdd} 621n 0 697n 0 698n {vdd} 720n {vdd} 721n 0 797n 0 798n {vdd})
xdivider out mid div hold vss divider_array
vhold div hold 0
cgate div vss {c_gate}
sdiv div vss reset 0 reset_switch
smid mid vss reset 0 reset_switch
.model reset_switch sw vt=0.7 vh=0.1 ron=1 roff=1e15

* unit capacitor of this corner: charge of one unit ramped to 1 V
vunit unit 0 pwl(0 0 10n 1)
xunit unit vss sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}

.control
tran 0.1n 800n
meas tran unit_charge integ i(vunit) from=0 to=20n
let unit_f = -unit_charge
let unit_ff = unit_f * 1e15
echo "unit_cap_ff = $&unit_ff"
meas tran out_0 find v(out) at=90n
meas tran div_0 find v(div) at=90n
meas tran mid_0 find v(mid) at=90n
meas tran out_1 find v(out) at=190n
meas tran div_1 find v(div) at=190n
meas tran mid_1 find v(mid) at=190n
meas tran out_2 find v(out) at=290n
meas tran div_2 find v(div) at=290n
meas tran mid_2 find v(mid) at=290n
meas tran out_3 find v(out) at=390n
meas tran div_3 find v(div) at=390n
meas tran mid_3 find v(mid) at=390n
meas tran out_4 find v(out) at=490n
meas tran div_4 find v(div) at=490n
meas tran mid_4 find v(mid) at=490n
meas tran out_5 find v(out) at=590n
meas tran div_5 find v(div) at=590n
meas tran mid_5 find v(mid) at=590n
meas tran out_6 find v(out) at=690n
meas tran div_6 find v(div) at=690n
meas tran mid_6 find v(mid) at=690n
meas tran out_7 find v(out) at=790n
meas tran div_7 find v(div) at=790n
meas tran mid_7 find v(mid) at=790n
.endc
.end
