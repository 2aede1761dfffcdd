# dnl_spread.py  spread of the largest signed DNL of a 6-bit unit DAC, and 40-run estimate scatter
import numpy as np
rng = np.random.default_rng(2024)
N = 20000
u = 1 + rng.standard_normal((N, 63))          # unit currents, sigma = 1 (in unit mismatches, scaled below)
sig = 1e-3                                      # small sigma so DNL is linear in it
u = 1 + sig * (u - 1)
idx = np.cumsum([0, 1, 2, 4, 8, 16, 32])
bits = np.stack([u[:, idx[i]:idx[i+1]].sum(1) for i in range(6)], 1)
codes = np.arange(64)
B = ((codes[:, None] >> np.arange(6)) & 1).astype(float)
I = bits @ B.T
lsb = (I[:, 63] - I[:, 0]) / 63
dnl = np.diff(I, axis=1) / lsb[:, None] - 1
k = np.argmax(abs(dnl), 1)
worst = dnl[np.arange(N), k] / sig
mid = dnl[:, 31] / sig
print(f"std of signed worst DNL = {worst.std():.3f} unit sigmas; mid-scale std = {mid.std():.3f}")
print(f"quantiles of |worst|: 99.87% = {np.quantile(abs(worst), 0.9987):.2f}, 99% = {np.quantile(abs(worst),0.99):.2f}; 3*std = {3*worst.std():.2f}")
print(f"share of draws whose worst step is 31->32: {(k==31).mean():.3f}")
# 40-run estimate scatter: estimate = |mean| + 3*std over 40 draws
est = []
for r in range(5000):
    w = worst[rng.integers(0, N, 40)]
    est.append(3 * w.std(ddof=1) + abs(w.mean()))
est = np.array(est) / (3 * worst.std())
print(f"40-run (|mean|+3s)/(3 sigma true): median {np.median(est):.3f}, 95% {np.quantile(est,0.95):.3f}, 99% {np.quantile(est,0.99):.3f}, P(>1.25) = {(est>1.25).mean():.4f}")
# with unit sigma held at 0.8 of 0.553 %, chance that the 40-run figure exceeds 0.15 LSB
for s_u in (0.442e-2, 0.483e-2, 0.421e-2):
    t = 3 * worst.std() * s_u
    print(f"unit sigma {s_u*100:.3f} %: true 3-sigma DNL {t:.4f} LSB, P(40-run figure > 0.15) = {(est*t>0.15).mean():.4f}")
