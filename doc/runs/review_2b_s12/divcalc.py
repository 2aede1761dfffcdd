# ==============================================================================
# divcalc.py  Divider ratio by charge balance, section 11 figures
# ==============================================================================
import itertools
print("# written by doc/runs/review_2b_s12/divcalc.py")
def ratio(cu, c1a_w=0.232, c1b_w=0.198, cm=0.074, cd_w=0.902, cod=0.016, cg=0.25, hold=1, c2u=68, c1u=16):
    C1a=c1u*cu+c1a_w; C1b=c1u*cu+c1b_w
    CD=c2u*cu+hold*cu+cd_w+cg
    # nodes M, D; OUT=1
    # M: C1a(1-M)+C1b(D-M)-cm M=0 ; D: C1b(M-D)+cod(1-D)-CD D=0
    a11=C1a+C1b+cm; a12=-C1b; b1=C1a
    a21=-C1b; a22=C1b+cod+CD; b2=cod
    det=a11*a22-a12*a21
    M=(b1*a22-a12*b2)/det; D=(a11*b2-a21*b1)/det
    return D,M
for cg in (0.0,0.10,0.14,0.25):
    r,_=ratio(0.206,cg=cg); rh,_=ratio(0.2341,cg=cg); rl,_=ratio(0.1800,cg=cg)
    print(f"cg={cg:.2f} r_nom={r:.5f} mim_high {100*(rh/r-1):+.3f}% mim_low {100*(rl/r-1):+.3f}%")

print("--- probes")
r0,M0=ratio(0.206)
# a: extraction artefact 0.59 pF on D absent in silicon
ra,_=ratio(0.206,cd_w=0.902-0.59)
print(f"artefact removed: r={ra:.5f} shift {100*(ra/r0-1):+.3f}%  level16 VH 9V ends at {9*r0/ra:.4f} V (error {9-9*r0/ra:.4f} V); VL 1V at 16: {1*r0/ra:.4f}")
# b: wiring corner against MIM corner (wiring +-10 %)
for mim,cu in (("high",0.2341),("low",0.1800),("nom",0.206)):
    for wf in (0.9,1.0,1.1):
        r,_=ratio(cu,c1a_w=0.232*wf,c1b_w=0.198*wf,cm=0.074*wf,cd_w=0.902*wf,cod=0.016*wf)
        print(f"MIM {mim:4s} wiring x{wf:.1f}: r={r:.5f} shift {100*(r/r0-1):+.3f}%")
# c: gate load as section 10 expects
for cg in (0.10,0.14):
    r,_=ratio(0.206,cg=cg); print(f"gate {cg} pF instead of 0.25: shift {100*(r/r0-1):+.3f}%, at 9 V {9*(1-r0/r):+.4f} V")
# d: plate voltages, OUT at 9 V and 10 V, middle reset to 0 with OUT 0
for cu in (0.206,0.2341,0.1800):
    D,M=ratio(cu)
    for v in (9.0,10.0):
        print(f"cu={cu} OUT={v}: upper half {v*(1-M):.3f} V lower half {v*(M-D):.3f} V  (M/OUT={M:.4f})")
