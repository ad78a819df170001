# tests/test_noise.tcl — short form of the phase-noise bench of record (row pn_1m):
# scripts/run_noise_bench.tcl --short (typ code 8; ss/cap_typ/res_wcs 1.08 V 85 C code 15; ff 1.32 V
# 85 C code 0 — reasons in the runner's corner table), held against pn_1m by scripts/check_spec.tcl.
# Checks that can fail:
#   noise_bench_runs       the runner finished: every simulation, bias trim and trnoise check passed;
#   noise_trnoise_agrees   every run's trnoise-vs-.noise error is printed and within +/-1 dB;
#   noise_spec_pass        check_spec on pn_1m (limit -100 dBc/Hz, figure printed beside it);
#   noise_missized_caught  a DELIBERATELY MIS-SIZED trnoise (amplitudes x 1.41 = the one-sided/two-sided
#                          PSD slip, +3 dB) on the typ static case must make the runner fail its check,
#                          with a measured error of about +3 dB (so the check is what catches it);
#   noise_bad_argument     -j 0 is refused with a message naming -j, exit 2, nothing written;
#   noise_psd_estimator    scripts/lib/psd.tcl: a sine's power and white noise's density come out right.
# Wall time (measured, taskset -c 0,1 = 2 cores, shared machine at load 4-6): 111 s and 139 s in
# two runs — the short form 95-121 s (3 core-bench transients + 3 static cases, 2 jobs), the
# mis-sized case 16-18 s (it reuses the first run's core tank bench).
# Run: tclsh tests/run_tests.tcl noise
set nb_out [file join $::t::root build noise]
set nb_runner [file join $::t::root scripts run_noise_bench.tcl]
lassign [run_cmd tclsh $nb_runner --short --out $nb_out -j 2] nb_rc nb_txt
puts $nb_txt
check noise_bench_runs { if {$::nb_rc != 0} { error "run_noise_bench exit $::nb_rc: [lindex [split [string trim $::nb_txt] \n] end]" } }
check noise_trnoise_agrees {
    set n 0
    foreach {m dm cm} [regexp -all -inline {trnoise check\s+:[^\n]*?\(([-+0-9.]+) dB,[^\n]*?\(([-+0-9.]+) dB,} $::nb_txt] {
        incr n
        foreach e [list $dm $cm] { if {abs($e) > 1.0} { error "trnoise vs .noise $e dB, limit +/-1 dB" } }
    }
    if {$n != 3} { error "expected 3 trnoise check lines (short form), found $n" }
}
lassign [run_cmd tclsh [file join $::t::root scripts check_spec.tcl] [file join $nb_out results.tsv] --rows pn_1m] nb_src nb_stxt
puts $nb_stxt
check noise_spec_pass { if {$::nb_src != 0} { error "check_spec exit $::nb_src (see the table above)" } }

set nb_bad [file join $::t::root build noise_missized]
lassign [run_cmd tclsh $nb_runner --only tt_typ_typ_1.20V_27C_c8 --reuse-core $nb_out --out $nb_bad -j 1 --trnoise-scale 1.41] mis_rc mis_txt
puts $mis_txt
check noise_missized_caught {
    if {$::mis_rc == 0} { error "a trnoise mis-sized by x1.41 (+3 dB) passed the check" }
    if {![string match "*trnoise check(s) outside*" $::mis_txt]} { error "runner failed (exit $::mis_rc) but not on the trnoise check: [lindex [split [string trim $::mis_txt] \n] end]" }
    if {![regexp {trnoise check\s+:[^\n]*?\(([-+0-9.]+) dB,[^\n]*?\(([-+0-9.]+) dB,[^\n]*FAIL} $::mis_txt -> dm cm]} { error "no failing trnoise check line" }
    foreach e [list $dm $cm] { if {$e < 2.0 || $e > 4.0} { error "mis-sized error $e dB, expected about +3 dB (x1.41 amplitude)" } }
    set f [open [file join $::nb_bad results.tsv]]; set r [read $f]; close $f
    if {[regexp -line {^pn_1m\s} $r]} { error "a pn_1m figure was written although its trnoise check failed" }
}

set nb_argdir [file join $::t::root build noise_badarg]
file delete -force $nb_argdir
lassign [run_cmd tclsh $nb_runner -j 0 --out $nb_argdir] arg_rc arg_txt
check noise_bad_argument {
    if {$::arg_rc != 2} { error "exit $::arg_rc for -j 0, expected 2" }
    assert_match "*-j*" $::arg_txt "message names the parameter"
    if {[file exists $::nb_argdir]} { error "-j 0 wrote $::nb_argdir" }
}

check noise_psd_estimator {
    source [file join $::t::root scripts lib psd.tcl]
    set n 4096; set dt 1e-9; set a 0.3; set k 100
    set x {}; for {set i 0} {$i < $n} {incr i} { lappend x [expr {$a*sin(2*acos(-1)*$k*$i/$n)}] }
    lassign [psd::periodogram $x $dt] df S
    assert_close [expr {[lindex $S $k]*$df}] [expr {$a*$a/2}] 1e-9 "sine power in its bin"
    expr {srand(11)}
    set sig 2e-3; set x {}
    for {set i 0} {$i < $n} {incr i} {
        set u1 [expr {max(rand(),1e-12)}]; set u2 [expr {rand()}]
        lappend x [expr {$sig*sqrt(-2*log($u1))*cos(2*acos(-1)*$u2)}]
    }
    lassign [psd::periodogram $x $dt] df S
    lassign [psd::band_mean $df $S [expr {0.05/$dt}] [expr {0.45/$dt}]] m cnt
    # 1640 bins: sigma 2.5 %; 10 % is 4 sigma
    assert_close $m [expr {2*$sig*$sig*$dt}] 0.10 "white-noise density 2 sigma^2 dt"
}
