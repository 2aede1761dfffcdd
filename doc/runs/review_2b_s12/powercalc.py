# ==============================================================================
# powercalc.py  Frame power of the 0.55 pF OUT wiring
# ==============================================================================
# wiring now counted in the load, level 16, G = 2
print("# written by doc/runs/review_2b_s12/powercalc.py")
dc=0.55e-12; g=2; vhv=10; vdd5=5
up_norm=5+4+8+8; up_inv=5+8+8+8          # upward swing per burst (V)
dn_norm=8*3; dn_inv=4+8+8                # downward swing per burst (V)
def event(up,dn):
    e_up=dc*up*vhv*(1+1/g)               # output plus mirror diode share from VHV
    e_dn=dc*dn*vdd5*(2/g)                # pull-down DAC current twice from VDD5, 1:1 5 V mirror
    return e_up+e_dn
e_ev=(event(up_norm,dn_norm)+event(up_inv,dn_inv))/2
cal_up=35*5+7*4+7*4+7*(4+8)              # P0 every trial, earlier steps replayed
e_cal=dc*cal_up*vhv*(1+1/g)
p=(64*e_ev+e_cal)/16e-3
print(f"event {e_ev*1e12:.0f} pJ, calibration {e_cal*1e9:.2f} nJ, mean power {p*1e6:.2f} uW; margin at ff 5 uW -> {5-p*1e6:.2f} uW")
