# plan_bias.tcl — the tail's spread without the bias block's triode resistor MTR (its VDD and MOS sensitivity):
# MTR (nmos 4/1, gate at VDD) replaced by an rppd of length L_TR (1 um wide) in series with R1. Ceiling corner
# ff/bcs/bcs/1.32 V/85 C and swing corner ss/wcs/wcs/1.08 V/85 C, code 15, L -5 %; the ratio sets the floor.
foreach l {3 5} {
    set m [list {^XMTR nsr VDD nsw VSS sg13_lv_nmos w=4u l=1u ng=1 m=1} "XRTR nsr nsw VSS rppd w=1e-6 l=${l}e-6 m=1 b=0"]
    v bias_rtr${l}_ceil {ff bcs bcs 1.32 85 0.95 15} $m
    v bias_rtr${l}_swing {ss wcs wcs 1.08 85 0.95 15} $m
    v bias_rtr${l}_cold {ss wcs wcs 1.08 -40 0.95 15} $m
}
