* dac_sys.sp  systematic INL and DNL of the 6-bit unit DAC into its lower cascode
.param iu=IU wu=14 lu=LU vdd=VDDV wsw=WSW wc=WC vcd=3.0
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option temp=TEMP

Vdd vdd_n 0 {vdd}
Iref vdd_n gref {iu}
Xref gref gref 0 0 sky130_fd_pr__nfet_01v8 w={wu} l={lu}

* bits: bit i is 2^i repeated unit instances, each unit a source and a series switch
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
V0 b0 0 0
V1 b1 0 0
V2 b2 0 0
V3 b3 0 0
V4 b4 0 0
V5 b5 0 0

* lower cascode, gate at VDD, drain held at the upper cascode source
Xc cd vdd_n node 0 sky130_fd_pr__nfet_g5v0d10v5 w={wc} l=0.5
Vcd vcd_n cd 0
Vcdsrc vcd_n 0 {vcd}

.control
set num_threads=1
let codes = vector(64)
let iout = vector(64)
let vnode = vector(64)
let k = 0
while k < 64
  let b = k
  let bit0 = b - 2*floor(b/2)
  let b = floor(b/2)
  let bit1 = b - 2*floor(b/2)
  let b = floor(b/2)
  let bit2 = b - 2*floor(b/2)
  let b = floor(b/2)
  let bit3 = b - 2*floor(b/2)
  let b = floor(b/2)
  let bit4 = b - 2*floor(b/2)
  let b = floor(b/2)
  let bit5 = b - 2*floor(b/2)
  alter V0 dc = $&bit0 * VDDV
  alter V1 dc = $&bit1 * VDDV
  alter V2 dc = $&bit2 * VDDV
  alter V3 dc = $&bit3 * VDDV
  alter V4 dc = $&bit4 * VDDV
  alter V5 dc = $&bit5 * VDDV
  op
  let ii = i(Vcd)
  let vn = v(node)
  echo "ROW $&k $&ii $&vn"
  let k = k + 1
end
.endc
.end
