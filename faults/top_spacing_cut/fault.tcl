# faults/top_spacing_cut/fault.tcl — planted fault: a spacing cut in the top-level routing. The top generator
# (blocks/ablo_top/layout/ablo_top_layout.tcl, LAYOUT_FAULT=tank_space) draws the TANKP TopMetal1 plate up to
# 1.0 um from the TANKN plate (TM1.b asks 1.64 um). DRC must fail and name the rule: the KLayout deck's TM1.b
# and Magic's "Metal6 spacing < 1.64 (TM1.b)" (both decks run). Run: tclsh faults/run_faults.tcl top_spacing_cut
set what  "ablo_top layout: TANKP TopMetal1 plate 1.0 um from the TANKN plate (TM1.b minimum 1.64 um)"
set check [list tclsh scripts/signoff_top.tcl -fault tank_space -out build/faults/top_spacing_cut -steps blocks,gen,drc]
set by    "signoff_top.tcl -steps blocks,gen,drc (KLayout + Magic DRC)"
# a drc_klayout.tcl / drc_magic.tcl per-rule count line naming TM1.b
set expect {^\s+[0-9]+\s+(TM1\.b|Metal6 spacing < 1\.64 \(TM1\.b\))\s*$}
