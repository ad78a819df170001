# tests/cases/bad_layout_ct_beside_la.tcl — bad geometry for tests/test_spiral_layout.tcl: with n = 2 the
# centre tap falls on track 0's left side, right above the LA lead; its lead straight down would run into the
# LA lead's TopMetal1. The generator must refuse it (one "geometry: ..." error naming the tap, no GDS), and
# spiral_model.tcl --subckt-ct must refuse to write a tapped model of it (tests/test_spiral_model.tcl).
include ../../geometry/spiral.tcl
geom n 2
