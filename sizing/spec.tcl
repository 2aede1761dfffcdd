# ==============================================================================
# spec.tcl  Specification constants of the pulser channel
# ==============================================================================

# ------------------------------------------------------------------ rails
set spec(vhv)          10.0
set spec(vmid)         5.0

# ------------------------------------------------------------------ load
set spec(c_load)       18.29e-12
set spec(r_load)       4000.0

# ------------------------------------------------------------------ timing
set spec(f0)           7.89e6
set spec(clocks_per_f0) 8
set spec(step_clocks)  {P0 8 P1 4 N2 4 P2 4 N1 4 Return 8}
set spec(normal_burst)   {P0 P1 N2 P2 N2 P2 N2}
set spec(inverted_burst) {P0 N1 P2 N2 P2 N2 P2}

# ------------------------------------------------------------------ levels
set spec(levels)       16
set spec(level_step)   0.5
set spec(dac_bits)     6

# ------------------------------------------------------------------ limits
set spec(amplitude_error_max) 0.3
set spec(offset_row_mv)       15.0
set spec(offset_budget_mv)    4.4
set spec(ratio_min)           0.0915
set spec(ratio_max)           0.12
set spec(divider_total_min)   4.0e-12
set spec(gain_min)            2
set spec(gain_max)            40
set spec(mirror_pole_max)     10.0e-9
set spec(comparator_vdd_min)  1.62
