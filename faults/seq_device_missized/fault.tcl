# faults/seq_device_missized/fault.tcl — planted fault: a device mis-sized in the sequencer's layout. The
# generator (LAYOUT_FAULT=i5n_narrow) draws the output NMOS I5N 1.5 um wide instead of the schematic's 2 um.
# LVS must fail; Netgen must name the device and the parameter with both values (the KLayout deck only says
# the netlists differ). Run: tclsh faults/run_faults.tcl seq_device_missized
set what  "seq layout: I5N drawn w = 1.5 um (schematic 2 um)"
set check [list tclsh scripts/signoff_block.tcl -block seq -fault i5n_narrow -out build/faults/seq_device_missized -steps gen,lvs]
set by    "signoff_block.tcl -steps gen,lvs (Netgen property check)"
set expect {netgen\|\s+w circuit1: 1\.5e-06\s+circuit2: 2e-06.*$}
