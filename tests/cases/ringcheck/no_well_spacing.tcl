# ==============================================================================
# no_well_spacing.tcl  Ring rules without a well spacing
# ==============================================================================

namespace eval guard_ring {
    variable rules {width 0.29 pitch 0.34 gap 0.85}
}
