# plan_po_rerun.tcl — runs of plan_po / plan_po_post that were terminated from outside (exit 143), re-run
if {$::env(PO_VIEW) eq "sch"} {
    foreach c {6 7} { v al1_c$c [list ss wcs wcs 1.32 85 1.05 $c] {} }
} else {
    foreach c {3 4} { v hi2_c$c [list ff wcs bcs 1.08 85 1.05 $c] {} }
}
