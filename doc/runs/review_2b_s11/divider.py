# divider.py  divider ratio across MIM corners with the extracted parasitics of section 11
import numpy as np
ca = 2.0e-15; dw = 0.15
corner = {"nom": (2.0e-15, 0.15), "high": (2.23e-15, 0.245), "low": (1.78e-15, 0.055)}
def unit(s, c):                      # kit model: ca*(w+dw)*(l+dw)
    a, d = corner[c]; return a * (s + d) ** 2
def ratio(s, c, cd_fix, cm_fix=0.416e-12, xa=0.215e-12, xb=0.178e-12, n1=16, n2=68, nh=1):
    u = unit(s, c)
    Ca, Cb = n1 * u + xa, n1 * u + xb
    Cd = n2 * u + nh * u + cd_fix
    ser = Cb * Cd / (Cb + Cd)
    return Ca / (Ca + cm_fix + ser) * Cb / (Cb + Cd)
# unit side that gives 0.0969 with 0.749 pF wiring + 0.25 pF comparator gate
cdf = 0.749e-12 + 0.25e-12
lo, hi = 3.0, 30.0
for _ in range(60):
    m = (lo + hi) / 2
    (lo, hi) = (m, hi) if ratio(m, "nom", cdf) < 0.0969 else (lo, m)
s = lo
print(f"unit side {s:.2f} um, unit C {unit(s,'nom')*1e15:.1f} fF, total MIM {101*unit(s,'nom')*1e12:.2f} pF")
print(f"MIM corner move of a unit: high {unit(s,'high')/unit(s,'nom')-1:+.2%}, low {unit(s,'low')/unit(s,'nom')-1:+.2%}")
r0 = ratio(s, "nom", cdf)
for c in ("high", "low"):
    print(f"as extracted, {c}: ratio {ratio(s,c,cdf):.5f}, shift {ratio(s,c,cdf)/r0-1:+.3%}")
# same with the 11 % corner the plan assumes
def ratio11(s, k, cdf):
    u = unit(s, "nom") * k
    Ca, Cb = 16*u + 0.215e-12, 16*u + 0.178e-12; Cd = 69*u + cdf
    ser = Cb*Cd/(Cb+Cd); return Ca/(Ca+0.416e-12+ser)*Cb/(Cb+Cd)
print(f"with a flat 11 % corner: {ratio11(s,1.11,cdf)/ratio11(s,1,cdf)-1:+.3%} {ratio11(s,0.89,cdf)/ratio11(s,1,cdf)-1:+.3%}")
# divider-node fixed capacitance allowed for 0.40 %, other parasitics as extracted, gate 0.25 pF included
def worst(s, cdf, **kw):
    r0 = ratio(s, "nom", cdf, **kw)
    return max(abs(ratio(s, c, cdf, **kw) / r0 - 1) for c in ("high", "low"))
for label, kw in [("mid node and cross caps as extracted", {}), ("no mid-node or cross parasitics", dict(cm_fix=0, xa=0, xb=0))]:
    lo, hi = 0, 3e-12
    for _ in range(60):
        m = (lo + hi) / 2
        (lo, hi) = (m, hi) if worst(s, m, **kw) < 0.004 else (lo, m)
    print(f"{label}: divider-node fixed C for 0.40 % = {lo*1e12:.3f} pF (wiring {lo*1e12-0.25:.3f} pF beside a 0.25 pF gate)")
# compensation: fixed capacitance across each C1 half that nulls the corner shift with the extracted wiring
best = None
for x in np.linspace(0, 1.5e-12, 3001):
    w = worst(s, cdf, xa=0.215e-12 + x, xb=0.178e-12 + x)
    if best is None or w < best[1]: best = (x, w)
x = best[0]
print(f"added fixed C across each C1 half {x*1e15:.0f} fF: worst shift {best[1]:.3%}, nominal ratio {ratio(s,'nom',cdf,xa=0.215e-12+x,xb=0.178e-12+x):.4f}")
# budget at level 16: output error of a ratio shift e at VH = 9 V
for e in (0.0040, 0.0078, 0.0090, 0.0091):
    print(f"ratio shift {e:.2%}: {e*9:.4f} V at 9 V")
# consistency of the 16.4 pF total with the 0.0969 ratio
for tot in (16.4e-12,):
    for n in (100, 101):
        u = tot / n; s16 = np.sqrt(u / 2.0e-15) - 0.15
        print(f"total {tot*1e12} pF over {n} units: unit {u*1e15:.0f} fF, ratio with 1.0 pF fixed {ratio(s16,'nom',cdf):.4f}, shifts {ratio(s16,'high',cdf)/ratio(s16,'nom',cdf)-1:+.3%} {ratio(s16,'low',cdf)/ratio(s16,'nom',cdf)-1:+.3%}")
        print(f"   same units, section 6 fixed 0.50 pF and no mid/cross parasitics: ratio {ratio(s16,'nom',0.5e-12,cm_fix=0,xa=0,xb=0):.4f} shifts {ratio(s16,'high',0.5e-12,cm_fix=0,xa=0,xb=0)/ratio(s16,'nom',0.5e-12,cm_fix=0,xa=0,xb=0)-1:+.3%} {ratio(s16,'low',0.5e-12,cm_fix=0,xa=0,xb=0)/ratio(s16,'nom',0.5e-12,cm_fix=0,xa=0,xb=0)-1:+.3%}")
