* ==============================================================================
* cells.spice  Mirror netlists with wiring for the slew post tests
* ==============================================================================
* pu_mirror has its nets split into pieces, as wire resistance leaves them.
.subckt pu_mirror VHV IN OUT VSS
X0 OUT IN VHV VHV sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
R0 IN IN__label1xn5 2.5
Cw0 IN__label1xn5 OUT 1.0e-13
Cw1 IN OUT__label2xn7 0.5e-13
Cw2 IN__label1xn5 VHV__label0xn3 4.0e-13
Cw3 VSS IN 0.2e-13
Cw4 OUT__label2xn7 VHV 3.0e-13
Cw5 VHV VSS 9.0e-13
.ends
.subckt pd_mirror IN OUT VSS
X0 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
Cw0 IN OUT 2.0e-14
Cw1 IN VSS 7.0e-14
Cw2 OUT VSS 4.0e-14
.ends
