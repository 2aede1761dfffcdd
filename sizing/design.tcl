# ==============================================================================
# design.tcl  Design choices read by the sizing script
# ==============================================================================

# ------------------------------------------------------------------ output stage
# Device rise limits pick the channel length from the characterisation table.
dict set design finger_w          5.0
dict set design rise_tolerance    1.5
dict set design bin_edge_limit    0.08
dict set design sat_ratio_min     0.85
dict set design fullscale_margin_up   0.25
dict set design fullscale_margin_down 0.40
dict set design mirror_pole_target 10.0e-9
dict set design max_code          57

# Wiring per finger of each mirror (diode and output fingers), in F: gate to
# output, gate to the rails, output to the rails. Taken from the extraction
# of build step 2's pu_mirror (183 fingers, wire resistance included) and
# pd_mirror (27 fingers); the slew bench reads the extracted cell itself.
dict set design wire_io_up        0.617e-15
dict set design wire_in_up        3.21e-15
dict set design wire_out_up       0.717e-15
dict set design wire_io_down      0.508e-15
dict set design wire_in_down      2.44e-15
dict set design wire_out_down     0.950e-15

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

# The mirror gain is chosen to hold the hand model's replay error to the own
# row's 0.030 V, inside the budget's share.
dict set design replay_target     0.030
