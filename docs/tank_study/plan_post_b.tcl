# plan_post_b.tcl — swing levers on the extracted ablo_top at the swing corner (ss/wcs/wcs/1.08 V/85 C/L-5 %, code 15)
set C {ss wcs wcs 1.08 85 0.95 15}
# bank switches ideal: every extracted bank switch unit (w 51.6 / 25.8 um, gate on BAND[i]) -> 1 mOhm
v post_sw_ideal $C {{^(X\d+) (\S+) BAND\[\d\]\S* (\S+) VSS sg13_lv_nmos .* w=(51.6|25.8)u.*$} {R\1 \2 \3 1m}}
# extra ideal current into the core's mirror input (tail ~ +20 x that)
foreach ib {10 20 30} { v post_ib_plus$ib $C [list {^(XL1 TANKP TANKN VDD VSS spiral_ct)$} "\\1\nIBF VDD x_core.IBIAS dc ${ib}u"] }
