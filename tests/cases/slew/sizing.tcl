# ==============================================================================
# sizing.tcl  Sizing output for the slew post tests
# ==============================================================================

dict set sizing pu_mirror {device pfet_g5v0d10v5 w 5.0 l 4 fingers 57 ratio 3 row_fingers 24 guard 1}
dict set sizing pd_mirror {device nfet_g5v0d10v5 w 5.0 l 2 fingers 9 ratio 3 row_fingers 24 guard 1}
dict set sizing dac_lsb_up 2.2718e-05
dict set sizing dac_lsb_down 1.871e-05
dict set sizing divider_load 1.5e-12
dict set sizing worst_level 8
dict set sizing codes {1 {P0 22 P1 19 N2 9 P2 19 N1 9} 8 {P0 22 P1 31 N2 33 P2 38 N1 26} 16 {P0 22 P1 45 N2 53 P2 54 N1 47}}
