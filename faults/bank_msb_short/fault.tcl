# faults/bank_msb_short/fault.tcl — planted fault: a bank bit shorted in layout. The generator
# (blocks/bank/layout/bank_layout.tcl, LAYOUT_FAULT=msb_short) adds a Metal3 bridge across the middle of the
# first MSB row's left switch, joining its A3 strap (upper half) to its BN3 strap (lower half): the MSB
# switch MS3 is shorted, the MSB caps are always on. LVS must fail and name the merged nets: the KLayout
# wrapper reads the deck's cross-reference and prints "schematic net BN3 has no layout partner" and "layout
# net $N ~ schematic net A3: connections differ" (the deck itself names only the unlabelled layout net;
# Netgen, run by the same driver, finds RA3 and RB3 merged in parallel: rppd 8 vs 7).
# Run: tclsh faults/run_faults.tcl bank_msb_short
set what  "bank layout: Metal3 bridge shorts A3 to BN3 across the MSB switch (bit 3 always on)"
set check [list tclsh scripts/signoff_block.tcl -block bank -fault msb_short -out build/faults/bank_msb_short -steps gen,lvs]
set by    "signoff_block.tcl -steps gen,lvs (KLayout + Netgen LVS)"
set expect {deck: schematic net (A3|BN3) has no layout partner$}
