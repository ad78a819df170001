# faults/top_net_open/fault.tcl — planted fault: a net opened in the top-level routing. The top generator
# (blocks/ablo_top/layout/ablo_top_layout.tcl, LAYOUT_FAULT=ibias_open) leaves a 4 um gap in the IBIAS
# TopMetal2 track that crosses over the core (bias IBIAS_OUT -> core IBIAS): the core's tail mirror input is
# cut from the bias. LVS must fail and name the net: the KLayout deck reports two unlabelled layout nets that
# together make "a better match to net IBIAS" and the wrapper's cross-reference line "layout net $N ~ schematic
# net IBIAS: connections differ" (Netgen, run by the same driver, lists x_bias/IBIAS_OUT and x_core/IBIAS as
# the two halves of IBIAS). Run: tclsh faults/run_faults.tcl top_net_open
set what  "ablo_top layout: IBIAS TopMetal2 track cut over the core (bias no longer feeds the tail mirror)"
set check [list tclsh scripts/signoff_top.tcl -fault ibias_open -out build/faults/top_net_open -steps blocks,gen,lvs]
set by    "signoff_top.tcl -steps blocks,gen,lvs (KLayout + Netgen LVS)"
set expect {deck: layout net \S+ ~ schematic net IBIAS: connections differ$}
