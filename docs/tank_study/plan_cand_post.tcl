# plan_cand_post.tcl — plan_cand.tcl on the candidate's extraction: the post-layout band is lower, so only the top
# codes of the L+5 % corners can be in band or just above it.
foreach c {0 1 2 3 4} { v hi_c$c [list ss wcs wcs 1.08 85 1.05 $c] {} }
foreach c {0 1 2 3} { v hi2_c$c [list ff wcs bcs 1.08 85 1.05 $c] {} }
foreach c {0 1 2 3} { v al1_c$c [list ss wcs wcs 1.32 85 1.05 $c] {} }
v lo2_c15 {ss bcs bcs 1.32 -40 0.95 15} {}
v lo_c15 {ff bcs bcs 1.32 -40 0.95 15} {}
v sw_c15 {ss wcs wcs 1.08 85 0.95 15} {}
