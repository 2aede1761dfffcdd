* two fingers of a mirror on pieces of their nets
.subckt cell VHV IN OUT
X0 OUT.1 IN.1 VHV.1 VHV.2 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
R0 VHV VHV.1 2.0
R1 VHV.1 VHV.2 0.5
R2 IN IN.1 10.0
R3 OUT OUT.1 4.0
C0 IN.1 VSS 3f
C1 IN OUT 2f
.ends cell
