# plan_cand.tcl — the bank candidate (unit 11.7 um, C_f m=2 x 11.365 x 11.44 um; bank.sch edited by
# `tclsh docs/tank_study/bank_variants.tcl cand`) at the bounding corners: band_hi/band_step corners (all codes in band or just
# above it), band_lo corners, swing corner. Run on the schematic (ts.tcl netlists the worktree) and on its extraction.
foreach c {0 1 2 3 4 5 6 7 8 9} { v hi_c$c [list ss wcs wcs 1.08 85 1.05 $c] {} }
foreach c {0 1 2 3 4 5 6 7} { v hi2_c$c [list ff wcs bcs 1.08 85 1.05 $c] {} }
foreach c {0 1 2 3 4 5 6 7} { v al1_c$c [list ss wcs wcs 1.32 85 1.05 $c] {} }
v lo_c15 {ff bcs bcs 1.32 -40 0.95 15} {}
v lo2_c15 {ss bcs bcs 1.32 -40 0.95 15} {}
v sw_c15 {ss wcs wcs 1.08 85 0.95 15} {}
