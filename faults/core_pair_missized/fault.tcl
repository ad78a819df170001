# faults/core_pair_missized/fault.tcl — planted fault: the cross-coupled pair mis-sized in the core's layout.
# The generator (LAYOUT_FAULT=pair_missized) draws one of M1's twelve 10-finger groups (row 1, group 0) with
# 8 fingers instead of 10 (M1 236 um instead of the schematic's 240 um). LVS must fail; Netgen
# must name the parameter with both values (the KLayout deck only says the netlists differ).
# Run: tclsh faults/run_faults.tcl core_pair_missized
set what  "core layout: one M1 group drawn with 8 fingers instead of 10 (M1 236 um, schematic 240 um)"
set check [list tclsh scripts/signoff_block.tcl -block core -fault pair_missized -out build/faults/core_pair_missized -steps gen,lvs]
set by    "signoff_block.tcl -steps gen,lvs (Netgen property check)"
set expect {netgen\|\s+w circuit1: 0\.000236\s+circuit2: 0\.00024\M.*$}
