# ==============================================================================
# garbled_design.tcl  Design input with a finger width that is no number
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. .. .. sizing design.tcl]
dict set design finger_w          5.0.0
