# plan_xc_post.tcl — plan_xc's worst band corners on an extracted netlist (post-layout band is lower: top codes only)
v lo2_c15 {ss bcs bcs 1.32 -40 0.95 15} {}
foreach c {0 1 2 3} { v hi2_c$c [list ff wcs bcs 1.08 85 1.05 $c] {} }
# in-band least swing after layout at the swing corner (code 15 there is below the band)
foreach c {6 7 8 9 10} { v swb_c$c [list ss wcs wcs 1.08 85 0.95 $c] {} }
