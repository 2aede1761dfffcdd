* dac_kick.sp  DAC gate-line kick from series unit switches, pull-up DAC at tt
.param iu=36.7u wu=14 lu=3 wsw=1 wc=160 ndio=1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.option temp=27
Vdd vdd_n 0 1.8
Iref vdd_n gref {iu*ndio}
* bias diode of ndio repeated units
XD0 gref gref 0 0 sky130_fd_pr__nfet_01v8 w={wu} l={lu}
Chold gref 0 1f
.subckt unit node g en
Xu s g 0 0 sky130_fd_pr__nfet_01v8 w={wu} l={lu}
Xs node en s 0 sky130_fd_pr__nfet_01v8 w={wsw} l=0.15
.ends
XU0_0 node gref b0 unit
XU1_0 node gref b1 unit
XU1_1 node gref b1 unit
XU2_0 node gref b2 unit
XU2_1 node gref b2 unit
XU2_2 node gref b2 unit
XU2_3 node gref b2 unit
XU3_0 node gref b3 unit
XU3_1 node gref b3 unit
XU3_2 node gref b3 unit
XU3_3 node gref b3 unit
XU3_4 node gref b3 unit
XU3_5 node gref b3 unit
XU3_6 node gref b3 unit
XU3_7 node gref b3 unit
XU4_0 node gref b4 unit
XU4_1 node gref b4 unit
XU4_2 node gref b4 unit
XU4_3 node gref b4 unit
XU4_4 node gref b4 unit
XU4_5 node gref b4 unit
XU4_6 node gref b4 unit
XU4_7 node gref b4 unit
XU4_8 node gref b4 unit
XU4_9 node gref b4 unit
XU4_10 node gref b4 unit
XU4_11 node gref b4 unit
XU4_12 node gref b4 unit
XU4_13 node gref b4 unit
XU4_14 node gref b4 unit
XU4_15 node gref b4 unit
XU5_0 node gref b5 unit
XU5_1 node gref b5 unit
XU5_2 node gref b5 unit
XU5_3 node gref b5 unit
XU5_4 node gref b5 unit
XU5_5 node gref b5 unit
XU5_6 node gref b5 unit
XU5_7 node gref b5 unit
XU5_8 node gref b5 unit
XU5_9 node gref b5 unit
XU5_10 node gref b5 unit
XU5_11 node gref b5 unit
XU5_12 node gref b5 unit
XU5_13 node gref b5 unit
XU5_14 node gref b5 unit
XU5_15 node gref b5 unit
XU5_16 node gref b5 unit
XU5_17 node gref b5 unit
XU5_18 node gref b5 unit
XU5_19 node gref b5 unit
XU5_20 node gref b5 unit
XU5_21 node gref b5 unit
XU5_22 node gref b5 unit
XU5_23 node gref b5 unit
XU5_24 node gref b5 unit
XU5_25 node gref b5 unit
XU5_26 node gref b5 unit
XU5_27 node gref b5 unit
XU5_28 node gref b5 unit
XU5_29 node gref b5 unit
XU5_30 node gref b5 unit
XU5_31 node gref b5 unit
V0 b0 0 PWL(0 0.0 9.5040e-08 0.0 9.5140e-08 1.8 2.2176e-07 1.8 2.2186e-07 1.8 2.8512e-07 1.8 2.8522e-07 1.8 3.4848e-07 1.8 3.4858e-07 1.8 4.1184e-07 1.8 4.1194e-07 1.8 4.7520e-07 1.8 4.7530e-07 1.8 5.3856e-07 1.8 5.3866e-07 1.8 6.0192e-07 1.8 6.0202e-07 0.0)
V1 b1 0 PWL(0 0.0 9.5040e-08 0.0 9.5140e-08 0.0 2.2176e-07 0.0 2.2186e-07 0.0 2.8512e-07 0.0 2.8522e-07 0.0 3.4848e-07 0.0 3.4858e-07 1.8 4.1184e-07 1.8 4.1194e-07 0.0 4.7520e-07 0.0 4.7530e-07 1.8 5.3856e-07 1.8 5.3866e-07 0.0 6.0192e-07 0.0 6.0202e-07 0.0)
V2 b2 0 PWL(0 0.0 9.5040e-08 0.0 9.5140e-08 1.8 2.2176e-07 1.8 2.2186e-07 0.0 2.8512e-07 0.0 2.8522e-07 1.8 3.4848e-07 1.8 3.4858e-07 0.0 4.1184e-07 0.0 4.1194e-07 1.8 4.7520e-07 1.8 4.7530e-07 0.0 5.3856e-07 0.0 5.3866e-07 1.8 6.0192e-07 1.8 6.0202e-07 0.0)
V3 b3 0 PWL(0 0.0 9.5040e-08 0.0 9.5140e-08 0.0 2.2176e-07 0.0 2.2186e-07 1.8 2.8512e-07 1.8 2.8522e-07 0.0 3.4848e-07 0.0 3.4858e-07 0.0 4.1184e-07 0.0 4.1194e-07 0.0 4.7520e-07 0.0 4.7530e-07 0.0 5.3856e-07 0.0 5.3866e-07 0.0 6.0192e-07 0.0 6.0202e-07 0.0)
V4 b4 0 PWL(0 0.0 9.5040e-08 0.0 9.5140e-08 1.8 2.2176e-07 1.8 2.2186e-07 0.0 2.8512e-07 0.0 2.8522e-07 1.8 3.4848e-07 1.8 3.4858e-07 1.8 4.1184e-07 1.8 4.1194e-07 1.8 4.7520e-07 1.8 4.7530e-07 1.8 5.3856e-07 1.8 5.3866e-07 1.8 6.0192e-07 1.8 6.0202e-07 0.0)
V5 b5 0 PWL(0 0.0 9.5040e-08 0.0 9.5140e-08 0.0 2.2176e-07 0.0 2.2186e-07 1.8 2.8512e-07 1.8 2.8522e-07 0.0 3.4848e-07 0.0 3.4858e-07 1.8 4.1184e-07 1.8 4.1194e-07 0.0 4.7520e-07 0.0 4.7530e-07 1.8 5.3856e-07 1.8 5.3866e-07 0.0 6.0192e-07 0.0 6.0202e-07 0.0)
Xc cd vdd_n node 0 sky130_fd_pr__nfet_g5v0d10v5 w={wc} l=0.5
Vcd vcd_n cd 0
Vcdsrc vcd_n 0 3.0
.control
set num_threads=1
tran 20p 7.2864e-07
let id = i(Vcd)
meas tran q_pre integ id from=0.0000e+00 to=9.5040e-08
meas tran iend_pre find id at=9.4840e-08
meas tran vg_pre find v(gref) at=9.4840e-08
meas tran q_P0 integ id from=9.5040e-08 to=2.2176e-07
meas tran iend_P0 find id at=2.2156e-07
meas tran vg_P0 find v(gref) at=2.2156e-07
meas tran q_P1 integ id from=2.2176e-07 to=2.8512e-07
meas tran iend_P1 find id at=2.8492e-07
meas tran vg_P1 find v(gref) at=2.8492e-07
meas tran q_N2a integ id from=2.8512e-07 to=3.4848e-07
meas tran iend_N2a find id at=3.4828e-07
meas tran vg_N2a find v(gref) at=3.4828e-07
meas tran q_P2a integ id from=3.4848e-07 to=4.1184e-07
meas tran iend_P2a find id at=4.1164e-07
meas tran vg_P2a find v(gref) at=4.1164e-07
meas tran q_N2b integ id from=4.1184e-07 to=4.7520e-07
meas tran iend_N2b find id at=4.7500e-07
meas tran vg_N2b find v(gref) at=4.7500e-07
meas tran q_P2b integ id from=4.7520e-07 to=5.3856e-07
meas tran iend_P2b find id at=5.3836e-07
meas tran vg_P2b find v(gref) at=5.3836e-07
meas tran q_N2c integ id from=5.3856e-07 to=6.0192e-07
meas tran iend_N2c find id at=6.0172e-07
meas tran vg_N2c find v(gref) at=6.0172e-07
meas tran q_Ret integ id from=6.0192e-07 to=7.2864e-07
meas tran iend_Ret find id at=7.2844e-07
meas tran vg_Ret find v(gref) at=7.2844e-07
meas tran vg0 find v(gref) at=1e-9
.endc
.end
