# faults/pair_width_cut/fault.tcl — planted fault: cross-coupled pair width cut by 24 (M1/M2 240 um ->
# 10 um, 120 -> 5 fingers) in a copy of blocks/ under build/faults/. The whole oscillator (ablo_top, real
# bias and sequencer) runs the top start-up bench of record (cace/templates/tb_top_startup.sch, short-set
# parameter startup_typ: tt, 1.2 V, 27 C, code 15, EN at 1 % duty) on that copy; the runner must report
# "core did not start after EN" and exit non-zero (2: a note forced t_settle_f/t_settle_a to fail).
# Why /24 and not /4: with W/4 (60 um) the core still started at ss 85 C 1.08 V (code 15 Vpp 0.82 V),
# i.e. the real start-up margin is above the hand analysis's 1.5.
# Run: tclsh faults/run_faults.tcl pair_width_cut
set what  "cross-coupled pair width cut by 24 (M1/M2 w 240u -> 10u), whole chip, top start-up bench"
set fb    build/faults/pair_width_cut
set check [list sh -c "rm -rf $fb && mkdir -p $fb && cp -r blocks $fb/blocks && sed -i -e '/name=M\[12\] /s/w=240u/w=10u/' -e '/name=M\[12\] /s/ng=120/ng=5/' $fb/blocks/core/xschem/core.sch && test \$(grep -c 'name=M\[12\] l=0.13u w=10u ng=5' $fb/blocks/core/xschem/core.sch) -eq 2 && tclsh scripts/run_top_benches.tcl --short --sets startup_typ -j 1 --blocks $fb/blocks --out $fb/run"]
set expect {core did not start after EN.*$}
set by "run_top_benches.tcl startup_typ (top start-up bench)"
