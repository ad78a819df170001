# tests/test_bias_seq.tcl — short form of the bias and sequencer benches (scripts/run_bias_benches.tcl
# --short, 8 bias + 4 sequencer points, -j 4). Corners: the typical point plus the worst cases of the full run,
# each named with its reason in SHORT of the runner (lowest/highest tail current, worst 27 C off
# current, slowest settle, smallest delay-minus-settle margin, longest and shortest pre-charge delay).
# Each "CHECK ..." line of the runner becomes one check here: I_tail ceiling 2.35 mA (2 % under the
# 2.4 mA i_core row) and I_tail floor(T) = 1.05 x the swing floor from the MEASURED spiral at -40/27/85 C
# (blocks/bias/README.md addendum A), plus settle, supply, off current and sequencer checks
# (docs/hand_analysis.md s6/s7/s10); every line prints measured vs limit.
# A crashed simulation (runner exit 2) fails bias_seq_runs.
# Run: tclsh tests/run_tests.tcl bias_seq
set bs_out [file join $::t::root build bias test_short]
lassign [run_cmd tclsh [file join $::t::root scripts run_bias_benches.tcl] --short --out $bs_out -j 4] bs_rc bs_log

check bias_seq_runs {
    if {$::bs_rc == 2} { error "a tool or simulation failed:\n$::bs_log" }
    assert_match "*SUMMARY failures = *" $::bs_log "runner summary line"
}
# tt sanity against the design values written in blocks/bias/README.md (5 %: model, not spec)
check bias_seq_tt_values {
    if {![regexp -line {^tt_typ_typ_1.2V_27C\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $::bs_log -> it ib idd ts]} {
        error "no tt row in the bias table"
    }
    assert_close $it 1.66 0.05 "I_tail at tt/27 C, mA"
    assert_close $ib 81.0 0.05 "IBIAS_OUT at tt/27 C, uA"
    if {![regexp -line {^tt_typ_typ_1.2V_27C\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+$} $::bs_log -> dly ref]} {
        error "no tt row in the sequencer table"
    }
    assert_close $dly 101.9 0.05 "pre-charge delay at tt/27 C, ns (C1 29.5 x 44.2 um, blocks/seq/README.md)"
    assert_close $ref 105.0 1e-3 "XSPICE reference delay, ns"
}
foreach line [split $bs_log \n] {
    if {![regexp {^CHECK (.+?)\s+measured (.+?)\s+limit (.+?)\s+-> (PASS|FAIL)$} $line -> what meas lim verdict]} continue
    regsub -all {[^A-Za-z0-9]+} [string tolower $what] _ id
    set id [string trim $id _]
    check bias_seq_$id [list apply {{verdict meas lim} {
        if {$verdict ne "PASS"} { error "measured $meas, limit $lim" }
    }} $verdict $meas $lim]
}
# the runner's CHECK lines are the checks above: a runner that printed none would test nothing
check bias_seq_all_checks_reported {
    set n [regexp -all -line {^CHECK .+-> (PASS|FAIL)$} $::bs_log]
    puts "   $n CHECK lines from the runner"
    if {$n < 12} { error "only $n CHECK lines from run_bias_benches.tcl --short, expected at least 12" }
}
