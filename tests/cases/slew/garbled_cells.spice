* ==============================================================================
* garbled_cells.spice  Mirror netlist with a capacitor value that is a word
* ==============================================================================
.subckt pd_mirror IN OUT VSS
Cw0 IN OUT twenty
.ends
