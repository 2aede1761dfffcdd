* divider_post case: a small divider array as the extraction writes it
* the case array with wiring into the hold node: 0.2 fF and 0.1 fF from OUT
* written in both orders, 0.45 fF from MID and 0.8 fF from DIV
.subckt divider_array OUT MID DIV HOLD VSS
X0 MID OUT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X1 MID OUT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X2 MID OUT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X3 MID OUT sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 DIV MID sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 DIV MID sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 DIV MID sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X7 DIV MID sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X8 DIV VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X9 DIV VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X10 DIV VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X11 DIV VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X12 DIV VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X13 DIV VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X14 DIV VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X15 DIV VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X16 DIV VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X17 DIV VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X18 HOLD VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X19 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X20 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 DIV VSS 15f
C1 VSS DIV 5f
C2 MID VSS 5f
C3 OUT DIV 1f
C4 HOLD VSS 2f
C5 OUT VSS 30f
C6 HOLD OUT 0.2f
C7 OUT HOLD 0.1f
C8 MID HOLD 0.45f
C9 HOLD DIV 0.8f
.ends divider_array
