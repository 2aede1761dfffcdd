# ==============================================================================
# design.tcl  Design choices read by the sizing script
# ==============================================================================

# ------------------------------------------------------------------ output stage
# Device rise limits pick the channel length from the characterisation table.
dict set design finger_w          5.0
dict set design rise_tolerance    1.5
dict set design bin_edge_limit    0.08
dict set design sat_ratio_min     0.95
dict set design fullscale_margin_up   0.20
dict set design fullscale_margin_down 0.30
dict set design mirror_pole_target 10.0e-9
dict set design max_code          57

# ------------------------------------------------------------------ bias mirror
dict set design bias_current      10.0e-6
dict set design bias_w            2.0
dict set design bias_l            1.0
dict set design bias_fingers      2

# ------------------------------------------------------------------ divider
# cap_mim_m3_1 units. C1 is two equal halves in series, c1_units each. The
# comparator gate and its change over the compared levels are estimates
# until the comparator is drawn.
dict set design mim_unit_w        10.0
dict set design mim_unit_l        10.0
dict set design mim_area_cap      2.0e-15
dict set design mim_dw            0.15
dict set design mim_corner        0.115
dict set design c1_units          16
dict set design c2_units          68
dict set design c_hold_units      1
dict set design c_gate            0.25e-12
dict set design c_gate_swing      0.04e-12
dict set design c_par_per_unit    3.0e-15

# ------------------------------------------------------------------ budget
dict set design dnl_budget_lsb    0.15
dict set design replay_share      0.040
