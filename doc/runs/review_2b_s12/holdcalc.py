# ==============================================================================
# holdcalc.py  Hold-node coupling and middle-node sensitivity
# ==============================================================================
# divcalc_fn prints its ratio lines on import, so the tag line goes first
import math
print("# written by doc/runs/review_2b_s12/holdcalc.py")
from divcalc_fn import ratio
tau=4000*20.45e-12
for t in (15.84e-9, 15.84e-9+5e-9):
    for v in (9.0,5.0,1.0):
        print(f"t={t*1e9:.2f} ns OUT from {v} V falls {v*(1-math.exp(-t/tau)):.3f} V")
chold=0.206e-12+0.12e-12
dv=9.0*(1-math.exp(-(15.84e-9+5e-9)/tau))
for x in (0.165e-15,0.5e-15,1e-15):
    e=x*dv/(chold+x)
    print(f"OUT->hold {x*1e15:.3f} fF: hold moves {e*1e3:.2f} mV, output-referred {e/0.1022:.4f} V")
r0,M0=ratio(0.206)
print("M/OUT",M0)
for x in (0.5e-15,1e-15):
    e=x*dv*M0/(chold+x); print(f"M->hold {x*1e15:.2f} fF: {e*1e3:.2f} mV")
r1,_=ratio(0.206,cm=0.074+0.001); r2,_=ratio(0.206,cd_w=0.902+0.001)
print(f"per fF: middle node {100*(r1/r0-1):+.4f}%  divider node {100*(r2/r0-1):+.4f}%")
