# ==============================================================================
# unbounded_design.tcl  Design input without its bounds table
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. .. .. sizing design.tcl]
unset design_bounds
