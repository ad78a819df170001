# plan_po.tcl — bank re-centred for coverage signed off after layout only (unit 11.0 um, C_f per side m = 2 x
# 7.33 x 17.04 um, bank height unchanged; `tclsh docs/tank_study/bank_variants.tcl po`), schematic: band corners and alignments.
foreach c {0 1 2 3 4 5 6 7 8 9} { v hi_c$c [list ss wcs wcs 1.08 85 1.05 $c] {} }
foreach c {0 1 2 3 4 5 6 7} { v hi2_c$c [list ff wcs bcs 1.08 85 1.05 $c] {} }
foreach c {0 1 2 3 4 5 6 7} { v al1_c$c [list ss wcs wcs 1.32 85 1.05 $c] {} }
foreach c {0 1 2 3 4 5 6 7} { v al2_c$c [list tt wcs wcs 1.2 27 1.05 $c] {} }
v lo_c15 {ff bcs bcs 1.32 -40 0.95 15} {}
v lo2_c15 {ss bcs bcs 1.32 -40 0.95 15} {}
v sw_c15 {ss wcs wcs 1.08 85 0.95 15} {}
