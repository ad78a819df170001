# plan_a.tcl — question (a): what sets the swing at ss/wcs/wcs/1.08 V/85 C/L-5 %, code 15 (schematic view)
set C {ss wcs wcs 1.08 85 0.95 15}
v base $C {}
# bank switches ideal: every MSi replaced by a 1 mOhm resistor (its loss AND its parasitic C removed)
v sw_ideal $C {{^XMS(\d) (\S+) \S+ (\S+) VSS sg13_lv_nmos.*$} {RMS\1 \2 \3 1m}}
# bank switches 2x wider (same fingers): R_on / 2, C_off and junction C x 2
proc swmul {k} {
    set m {}
    foreach b {0 1 2 3} w {51.6 103.2 206.4 412.8} { lappend m "^(XMS$b \\S+ \\S+ \\S+ VSS sg13_lv_nmos w=)${w}u" "\\1[expr {$k*$w}]u" }
    return $m
}
v sw_x2 $C [swmul 2]
# clock buffer off the tank (inputs at the tank's DC level VDD)
v noclk $C {{^x_clk TANKP TANKN } {x_clk VDD VDD }}
# both
v sw_ideal_noclk $C {{^XMS(\d) (\S+) \S+ (\S+) VSS sg13_lv_nmos.*$} {RMS\1 \2 \3 1m} {^x_clk TANKP TANKN } {x_clk VDD VDD }}
# tail forced: the bias block replaced by an ideal IBIAS (core mirror 1:20 unchanged)
foreach ib {70 80 90 100 110 120} {
    v tail_$ib $C [list {^x_bias VDD VSS EN_B IBIAS bias} "IBF VDD IBIAS dc ${ib}u"]
}
