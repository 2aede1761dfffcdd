* unit_array_tb  Bit currents of the pull-up and pull-down DAC unit arrays

* Every bit's drain is held at the DAC node voltage that the level shifters
* must keep at ss_cold; the gates sit on a reference unit of the same size
* fed the DAC's LSB current.
.include build/sizing/sizing.spice
.include build/sizing/unit_ref.spice

vss vss 0 0

* ------------------------------------------------------------------ pull-up array
iref_up 0 gate_up {unit_i_up}
xref_up gate_up gate_up vss vss unit_ref_up
xup gate_up du0 du1 du2 du3 du4 du5 vss dac_up_array
vdu0 du0 0 {dac_node_v}
vdu1 du1 0 {dac_node_v}
vdu2 du2 0 {dac_node_v}
vdu3 du3 0 {dac_node_v}
vdu4 du4 0 {dac_node_v}
vdu5 du5 0 {dac_node_v}

* ------------------------------------------------------------------ pull-down array
iref_down 0 gate_down {unit_i_down}
xref_down gate_down gate_down vss vss unit_ref_down
xdown gate_down dd0 dd1 dd2 dd3 dd4 dd5 vss dac_down_array
vdd0 dd0 0 {dac_node_v}
vdd1 dd1 0 {dac_node_v}
vdd2 dd2 0 {dac_node_v}
vdd3 dd3 0 {dac_node_v}
vdd4 dd4 0 {dac_node_v}
vdd5 dd5 0 {dac_node_v}

.control
op
* a source reads the current flowing in at its positive node, so a bit
* sinking current reads negative
let up0 = -i(vdu0)
echo "up_bit0 = $&up0"
let up1 = -i(vdu1)
echo "up_bit1 = $&up1"
let up2 = -i(vdu2)
echo "up_bit2 = $&up2"
let up3 = -i(vdu3)
echo "up_bit3 = $&up3"
let up4 = -i(vdu4)
echo "up_bit4 = $&up4"
let up5 = -i(vdu5)
echo "up_bit5 = $&up5"
let down0 = -i(vdd0)
echo "down_bit0 = $&down0"
let down1 = -i(vdd1)
echo "down_bit1 = $&down1"
let down2 = -i(vdd2)
echo "down_bit2 = $&down2"
let down3 = -i(vdd3)
echo "down_bit3 = $&down3"
let down4 = -i(vdd4)
echo "down_bit4 = $&down4"
let down5 = -i(vdd5)
echo "down_bit5 = $&down5"
let gate = v(gate_up)
echo "up_gate_v = $&gate"
let gate = v(gate_down)
echo "down_gate_v = $&gate"
.endc
.end
