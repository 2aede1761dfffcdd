* a line that is no SPICE element
.subckt cell VHV IN OUT
X0 OUT.1 IN.1 VHV.1 VHV.2 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
R0 VHV VHV.1 2.0
?? OUT OUT.1 4.0
C1 IN OUT 2f
.ends cell
