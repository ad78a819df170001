# faults/seq_net_open/fault.tcl — planted fault: a net opened in the sequencer's layout. The generator
# (blocks/seq/layout/seq_layout.tcl, LAYOUT_FAULT=open_en_b) leaves out the via stack that joins the EN_B
# metal3 track to the gate of NAND input NP1/NN1, so that gate floats on its own net. LVS must fail and
# name the net: the kit's KLayout deck reports "Net EN_B is not matching any net" (Netgen, run by the same
# driver, lists EN_B and the new net NP1/G). Run: tclsh faults/run_faults.tcl seq_net_open
set what  "seq layout: EN_B not connected to the NAND gate NP1/NN1 (via stack left out)"
set check [list tclsh scripts/signoff_block.tcl -block seq -fault open_en_b -out build/faults/seq_net_open -steps gen,lvs]
set by    "signoff_block.tcl -steps gen,lvs (KLayout + Netgen LVS)"
set expect {deck: Net EN_B is not matching any net.*$}
