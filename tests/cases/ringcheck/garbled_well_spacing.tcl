# ==============================================================================
# garbled_well_spacing.tcl  Ring rules with a well spacing that is no number
# ==============================================================================

namespace eval guard_ring {
    variable rules {width 0.29 pitch 0.34 gap 0.85}
}

proc guard_ring::keepout_space {well} {
    return wide
}
