# ==============================================================================
# dnl_factor.py  Second simulation of the sizing's DNL factor (NumPy)
# ==============================================================================
# Independent of sizing/sizing_lib.tcl: 200,000 draws of 63 unit errors with
# sigma 1e-3 (NumPy's default generator, seed 1), bits summed from their
# units, LSB from the end points, and the signed step error of largest
# magnitude over all 63 codes. tests/sizing.test holds the Tcl Monte Carlo
# to the spread this prints: 9.097 unit mismatches (run of 2026-12-22),
# against sqrt(63) = 7.937 for the mid-scale step alone.
import numpy as np

rng = np.random.default_rng(1)
draws, su, bits = 200000, 1e-3, 6
currents = np.stack([rng.normal(0, su, (draws, 1 << b)).sum(axis=1) + (1 << b)
                     for b in range(bits)], axis=1)
lsb = currents.sum(axis=1) / ((1 << bits) - 1)
codes = np.arange(1 << bits)
select = ((codes[:, None] >> np.arange(bits)) & 1).astype(float)
steps = np.diff(currents @ select.T, axis=1) / lsb[:, None] - 1
worst = steps[np.arange(draws), np.abs(steps).argmax(axis=1)]
print(f"mid-scale step spread {steps[:, 31].std() / su:.3f}")
print(f"worst step spread     {worst.std() / su:.3f}")
