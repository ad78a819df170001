# plan_spread.tcl — the tail's corner spread split by factor (top static bench, code 15, 85 C, L -5 %):
# from the swing corner ss/wcs/wcs/1.08 V change one factor at a time; the ceiling corner ff/bcs/bcs/1.32 V.
v sp_ss_wcs_108 {ss wcs wcs 1.08 85 0.95 15} {}
v sp_ss_res_bcs {ss wcs bcs 1.08 85 0.95 15} {}
v sp_ss_vdd_132 {ss wcs wcs 1.32 85 0.95 15} {}
v sp_ff_wcs_108 {ff wcs wcs 1.08 85 0.95 15} {}
v sp_ff_bcs_132 {ff bcs bcs 1.32 85 0.95 15} {}
