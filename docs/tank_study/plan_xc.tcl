# plan_xc.tcl — the full matrix's own worst corners for band_lo (ss/bcs/bcs/1.32 V/-40 C/L-5 %, 2.29718 GHz in
# docs/datasheet.md) and band_hi (ff/wcs/bcs/1.08 V/85 C/L+5 %, 2.93284 GHz), and other L+5 %, cap-wcs corners
# whose codes fall differently around 2.55 GHz (band_step alignment). Run on a given DUT (-dut).
foreach c {13 14 15} { v lo2_c$c [list ss bcs bcs 1.32 -40 0.95 $c] {} }
foreach c {0 1 2 3 4 5 6 7} { v hi2_c$c [list ff wcs bcs 1.08 85 1.05 $c] {} }
foreach c {0 1 2 3 4 5 6 7} { v al1_c$c [list ss wcs wcs 1.32 85 1.05 $c] {} }
foreach c {0 1 2 3 4 5 6 7} { v al2_c$c [list tt wcs wcs 1.2 27 1.05 $c] {} }
