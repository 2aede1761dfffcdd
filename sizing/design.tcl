# ==============================================================================
# design.tcl  Design inputs of the sizing script and their bounds
# ==============================================================================

# ------------------------------------------------------------------ output stage
# Device rise limits pick the channel length from the characterisation table.
dict set design finger_w          5.0
dict set design rise_tolerance    1.5
dict set design bin_edge_limit    0.08
dict set design sat_ratio_min     0.82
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

# ------------------------------------------------------------------ DAC units
# nfet_01v8 current sources, both DACs. The level shifters hold the DAC node
# at dac_node_v or above at ss_cold with full scale (finding W6), so every
# unit must still be a current source there: its current at that node
# voltage over its current 0.2 V higher is at least unit_sat_min at every
# corner. A step of 0.2 V is about the node's swing over the codes, and a
# 2.5 % change across it leaves about 0.5 LSB of INL. Candidate lengths and
# widths of the unit table.
dict set design dac_node_v        0.35
dict set design unit_sat_min      0.975

# The hand mismatch leaves a fifth of the target for the spread of the
# 40-run estimate that the unit array bench makes (about 11 % at 1 sigma).
dict set design unit_sigma_margin 0.8

# Draws and seed of the sizing's Monte Carlo of the DNL figure's spread.
dict set design dnl_samples       20000
dict set design dnl_seed          2024
dict set design unit_fingers      2
dict set design unit_lengths      {2 2.5 3 3.5 4}
dict set design unit_widths       {8 10 12 14 16 20 24}

# ------------------------------------------------------------------ divider
# cap_mim_m3_1 units. C1 is two equal halves in series, c1_units each. The
# unit capacitor at each MIM corner comes from the unit table. The comparator
# gate and its change over the compared levels are estimates until the
# comparator is drawn. The c_par values are the extracted wiring of the
# divider array: the divider node and C1's middle node to ground, across
# C1's upper and lower halves, from OUT straight to the divider node, and
# from OUT to ground, which loads the output stage.
dict set design mim_unit_w        10.0
dict set design mim_unit_l        10.0
dict set design c1_units          16
dict set design c2_units          68
dict set design c_hold_units      1
dict set design c_gate            0.25e-12
dict set design c_gate_swing      0.04e-12
dict set design c_par_div         0.388e-12
dict set design c_par_mid         0.056e-12
dict set design c_par_c1a         0.094e-12
dict set design c_par_c1b         0.040e-12
dict set design c_par_out_div     0.021e-12
dict set design c_par_out         0.547e-12

# ------------------------------------------------------------------ budget
dict set design dnl_budget_lsb    0.15
dict set design replay_share      0.040

# The mirror gain is chosen to hold the hand model's replay error to the own
# row's 0.030 V, inside the budget's share.
dict set design replay_target     0.030

# ------------------------------------------------------------------ bounds
# The sizing script refuses an input that is missing, unknown or outside its
# bounds, which are themselves accepted. A list is held to them element by
# element.
#   key                   kind     low      high
set design_bounds {
    finger_w              number   0.42     100.0
    rise_tolerance        number   1.0      3.0
    bin_edge_limit        number   0.01     0.3
    sat_ratio_min         number   0.5      1.0
    fullscale_margin_up   number   0.0      1.0
    fullscale_margin_down number   0.0      1.0
    mirror_pole_target    number   1e-10    10e-9
    max_code              integer  32       63
    wire_io_up            number   0.0      1e-14
    wire_in_up            number   0.0      1e-14
    wire_out_up           number   0.0      1e-14
    wire_io_down          number   0.0      1e-14
    wire_in_down          number   0.0      1e-14
    wire_out_down         number   0.0      1e-14
    bias_current          number   1e-7     1e-3
    bias_w                number   0.42     100.0
    bias_l                number   0.15     100.0
    bias_fingers          integer  1        64
    dac_node_v            number   0.1      1.0
    unit_sat_min          number   0.5      1.0
    unit_sigma_margin     number   0.1      1.0
    dnl_samples           integer  100      1000000
    dnl_seed              integer  1        2147483647
    unit_fingers          integer  1        8
    unit_lengths          list     0.5      8.0
    unit_widths           list     0.42     40.0
    mim_unit_w            number   2.0      30.0
    mim_unit_l            number   2.0      30.0
    c1_units              integer  1        400
    c2_units              integer  1        2000
    c_hold_units          integer  0        20
    c_gate                number   0.0      1e-11
    c_gate_swing          number   0.0      1e-12
    c_par_div             number   0.0      5e-12
    c_par_mid             number   0.0      5e-12
    c_par_c1a             number   0.0      5e-12
    c_par_c1b             number   0.0      5e-12
    c_par_out_div         number   0.0      1e-12
    c_par_out             number   0.0      5e-12
    dnl_budget_lsb        number   0.0      1.0
    replay_share          number   0.0      0.3
    replay_target         number   0.0      0.3
}
