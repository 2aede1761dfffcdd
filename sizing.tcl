dict set sizing pu_mirror {w 5 l 4 fingers 1 ratio 3}
