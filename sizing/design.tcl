# ==============================================================================
# design.tcl  Design choices read by the sizing script
# ==============================================================================

# ------------------------------------------------------------------ output stage
# Device rise limits pick the channel length from the characterisation table.
dict set design finger_w          5.0
dict set design rise_tolerance    1.5
dict set design bin_edge_limit    0.03
dict set design sat_ratio_min     0.95
dict set design fullscale_margin_up   0.16
dict set design fullscale_margin_down 0.30
dict set design mirror_pole_target 10.0e-9

# ------------------------------------------------------------------ bias mirror
dict set design bias_current      10.0e-6
dict set design bias_w            2.0
dict set design bias_l            1.0
dict set design bias_fingers      2

# ------------------------------------------------------------------ divider
# cap_mim_m3_1 units. C1 is two equal halves in series, c1_units each.
dict set design mim_unit_w        10.0
dict set design mim_unit_l        10.0
dict set design mim_area_cap      2.0e-15
dict set design mim_dw            0.15
dict set design mim_corner        0.115
dict set design c1_units          8
dict set design c2_units          33
dict set design c_in              0.25e-12
dict set design c_par_per_unit    3.0e-15

# ------------------------------------------------------------------ budget
dict set design dnl_budget_lsb    0.15
dict set design replay_share      0.030
