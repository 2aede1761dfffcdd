# divider ratio hand solve (charge balance), section 11 figures
import itertools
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
