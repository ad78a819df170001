# faults/tail_mirror_oversized/fault.tcl — planted fault: the core's tail mirror mis-sized, MT 100 um / 20
# fingers -> 150 um / 30 fingers (ratio 1:20 -> 1:30) in a copy of blocks/ under build/faults/. The whole
# oscillator (ablo_top, with the real bias) runs the short set's most-current corner (static_current: ff,
# cap/res bcs, 1.32 V, 85 C, code 0) and scripts/check_spec.tcl must fail i_core (tail 2.33 -> ~3.5 mA,
# limit 2.4 mA) and i_active (limit 3 mA) and say so.
# Run: tclsh faults/run_faults.tcl tail_mirror_oversized   (~40 s)
set what  "tail mirror MT w 100u/ng 20 -> 150u/ng 30 (1:20 -> 1:30), whole chip with the real bias"
set fb    build/faults/tail_mirror_oversized
set check [list sh -c "rm -rf $fb && mkdir -p $fb && cp -r blocks $fb/blocks && sed -i -e '/name=MT /s/w=100u/w=150u/' -e '/name=MT /s/ng=20/ng=30/' $fb/blocks/core/xschem/core.sch && grep -q 'name=MT l=1u w=150u ng=30' $fb/blocks/core/xschem/core.sch && tclsh scripts/run_top_benches.tcl --short --sets static_current -j 2 --blocks $fb/blocks --out $fb/run && tclsh scripts/check_spec.tcl $fb/run/results.tsv --rows i_core,i_active"]
set expect {^i_core .*FAIL.*$}
set by "check_spec.tcl i_core,i_active on the ablo_top static bench"
