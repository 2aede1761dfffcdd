# ==============================================================================
# broken_design.tcl  Design input cut off inside a brace
# ==============================================================================

dict set design finger_w 5.0
dict set design mim_unit_w {10.0
