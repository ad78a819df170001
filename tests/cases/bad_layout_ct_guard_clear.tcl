# tests/cases/bad_layout_ct_guard_clear.tcl — bad geometry for tests/test_spiral_layout.tcl: guard_clear_um
# no larger than s_um + w_um leaves no room for the tap's TopVia2 landing between the spiral and the guard
# frame. The generator must refuse it (one "geometry: ..." error naming guard_clear_um and the limit, no GDS).
include ../../geometry/spiral.tcl
geom guard_clear_um 17.0
