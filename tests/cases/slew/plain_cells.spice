* ==============================================================================
* plain_cells.spice  Schematic mirror netlist without wiring
* ==============================================================================
.subckt pu_mirror VHV IN OUT VSS
XD1 IN IN VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
XO1 OUT IN VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
.ends
