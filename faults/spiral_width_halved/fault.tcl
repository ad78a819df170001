# faults/spiral_width_halved/fault.tcl — planted fault: spiral trace width halved (geometry.tcl here).
# The spiral Y11 bench runs on the faulty geometry at -40/27/85 C and check_spec must fail spiral_Q
# (Q falls to 9.6 at 27 C and 8.0 at 85 C, under the limit 10; the design has 13.3 and 11.3). Run: tclsh faults/run_faults.tcl spiral_width_halved
set what  "spiral trace width halved (w_um 12.0 -> 6.0)"
set check [list sh -c "tclsh scripts/spiral_bench.tcl $FAULT_DIR/geometry.tcl --out build/faults/spiral_width_halved && tclsh scripts/check_spec.tcl build/faults/spiral_width_halved/results.tsv --rows spiral_Q"]
set by     "spiral_bench.tcl + check_spec.tcl --rows spiral_Q"
set expect {^spiral_Q\s.*FAIL.*$}
