* unitchar case: the nfet_01v8 constant is no number
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.3x6e-03 ;  Nmos VT
