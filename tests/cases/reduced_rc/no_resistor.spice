* a netlist without resistors
.subckt cell VHV IN OUT
X0 OUT IN VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
C1 IN OUT 2f
.ends cell
