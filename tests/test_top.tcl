# tests/test_top.tcl — short form of the ablo_top benches of record (the whole oscillator at schematic level).
# The plain-ngspice runner runs the whole SHORT set (the parameters of cace/ablo_top.yaml: typical + the two
# extreme corners of each row + 5 fixed Monte Carlo seeds, reasons in scripts/run_top_benches.tcl); CACE runs
# the CI subset of the same yaml ($::top_cace_sets: static bench at the current corner, off current at 27 C),
# and every CACE figure must be in the plain table and agree. Both runners on the whole short set would
# double the 2-core CI time (the start-up bench alone is ~2 min a run); CACE on the whole short set,
# start-up included, runs in `make` (scripts/make_datasheet.tcl), which compares every CACE figure the plain run
# also measured (all of them with --form short). Every row the plain runner measures is held against spec/ablo_spec.tcl by
# scripts/check_spec.tcl (measured vs limit printed). Rows the design does not meet yet are known-open
# (check_open: OPEN while they fail, FAIL the day they pass).
# Cost (measured, one ngspice thread per job): static bench ~20 s, start-up ~110-150 s (10 ps step), off ~2 s per run.
# Run: tclsh tests/run_tests.tcl top        (needs `make venv`)
set ::top_out  [file join $::t::root build top test_short]
set ::top_cace [file join $::t::root build top test_cace]
set ::top_cace_sets static_current,off_27
set ::top_tol  1e-4   ;# same decks, same ngspice, same seeds: the figures must be identical to print rounding


lassign [run_cmd tclsh [file join $::t::root scripts run_top_benches.tcl] --short -j 2 --out $::top_out] ::top_rc ::top_log
puts $::top_log
check top_plain_short_runs {
    # 0: every run measured; 2: every run ran but a note forced a row to fail (printed as NOTE, judged below)
    if {$::top_rc ni {0 2}} { error "run_top_benches.tcl --short exit $::top_rc (a tool failed or a simulation crashed)" }
}
lassign [run_cmd tclsh [file join $::t::root scripts run_top_cace.tcl] -j 2 --sets $::top_cace_sets --out $::top_cace] ::topc_rc ::topc_log
puts $::topc_log
check top_cace_short_runs {
    if {$::topc_rc ni {0 2}} { error "run_top_cace.tcl exit $::topc_rc" }
}
check top_cace_matches_plain {
    set p [read_results [file join $::top_out results.tsv]]
    set c [read_results [file join $::top_cace results.tsv]]
    set n 0; set worst 0.0
    foreach k [lsort -unique [concat [dict keys $p] [dict keys $c]]] {
        if {![dict exists $p $k]} { error "$k measured by CACE only" }
        if {![dict exists $c $k]} continue  ;# outside the CACE subset
        lassign [dict get $p $k] pv pu; lassign [dict get $c $k] cv cu
        assert_eq $cu $pu "$k unit"
        set d [expr {abs($cv-$pv)/max(abs($pv),1e-12)}]
        if {$d > $::top_tol} { error "$k: CACE $cv, plain $pv $pu (rel. difference [format %.3g $d] > $::top_tol)" }
        if {$d > $worst} { set worst $d }
        incr n
    }
    if {$n < 10} { error "only $n figures compared (expected the CACE subset, about 14)" }
    puts "   CACE and plain ngspice: $n figures, worst relative difference [format %.3g $worst]"
}

# every measured row, typical + extremes + MC, against the spec
set ::top_rows {band_lo band_hi band_step i_core i_active i_off i_avg t_settle_f t_settle_a swing duty_mc duty_corner}
lassign [run_cmd tclsh [file join $::t::root scripts check_spec.tcl] [file join $::top_out results.tsv] \
             --rows [join $::top_rows ,] --summary [file join $::top_out summary.tsv]] ::tops_rc ::tops_out
puts $::tops_out
check top_spec_judged { if {$::tops_rc ni {0 1}} { error "check_spec exit $::tops_rc (malformed or missing results)" } }
proc top_row_pass {row} {
    set f [open [file join $::top_out summary.tsv]]; set txt [read $f]; close $f
    foreach l [split $txt \n] {
        set p [split $l \t]
        if {[lindex $p 0] eq $row} {
            lassign $p - worst corner lim brief margin verdict n
            if {$verdict ne "PASS"} { error "$row: worst $worst at $corner, limit $lim (margin $margin): $verdict" }
            return
        }
    }
    error "$row: not in the summary"
}
foreach row {band_lo band_hi i_core i_active i_off i_avg t_settle_f t_settle_a duty_mc duty_corner} {
    check top_spec_$row [list top_row_pass $row]
}
# KNOWN OPEN (issue 4), measured at the top level with the real blocks (blocks/ablo_top/README.md):
# - swing: code 15 at the slow corner (ss, wcs, 1.08 V, 85 C, L -5 %, ~2.0 GHz, below the band) gives about
#   0.52 Vpp: the tail there is ~1.6 mA and the ceiling (i_core, i_active at ff 85 C 1.32 V) leaves no room;
#   every code inside 2.30-2.55 GHz has more than 0.6 Vpp;
# - band_step: at ss/wcs/1.08 V/85 C/L +5 % the step across the top band edge (codes 4-5) is ~75 MHz: the
#   bank was widened (unit +10 %) so that band_hi holds after layout; a 4-bit binary bank cannot give both
#   the post-layout range and a 70 MHz step at the high-L, high-C corner (blocks/ablo_top/README.md).
foreach row {swing band_step} {
    check_open top_spec_$row "issue 4" [list top_row_pass $row]
}
