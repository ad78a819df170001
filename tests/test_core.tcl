# tests/test_core.tcl — short form of the core tank bench (scripts/run_core_benches.tcl --short):
# blocks/core + blocks/bank + centre-tapped spiral, held against rows band_lo, band_hi, band_step,
# i_core, swing by scripts/check_spec.tcl. Corners (reasons in the runner's corner table):
#   typ tt/cap_typ/res_typ 1.20 V 27 C, codes 0 6 7 8 9 15 (band edges + steps around the MSB);
#   band_lo worst ff/cap_bcs/res_bcs 1.32 V -40 C, spiral L -5 %, codes 14 15;
#   band_hi worst ss/cap_wcs/res_wcs 1.08 V 85 C, spiral L +5 %, codes 0 1;
#   swing worst ss/cap_typ/res_wcs 1.08 V 85 C, codes 0 15;  i_core worst ff 1.32 V 85 C, code 0.
# Only these codes run in the short form (the full form, --full, runs all 16 codes per corner).
# In CI only the typical corner runs (6 runs, ~1.5 min on 2 cores): the same rows at their extreme
# corners are held on the whole chip (blocks + spiral + clock buffer load) by tests/test_top.tcl, and
# the core bench's extremes stay in `tclsh scripts/run_core_benches.tcl --short` (design work).
# Run: tclsh tests/run_tests.tcl core
set core_out [file join $::t::root build core]
lassign [run_cmd tclsh [file join $::t::root scripts run_core_benches.tcl] --short --only tt_typ_typ_1.20V_27C --out $core_out] core_rc core_txt
puts $core_txt
check core_bench_runs { if {$::core_rc != 0} { error "run_core_benches exit $::core_rc: [lindex [split [string trim $::core_txt] \n] end]" } }
lassign [run_cmd tclsh [file join $::t::root scripts check_spec.tcl] [file join $core_out results.tsv] \
             --rows band_lo,band_hi,band_step,i_core,swing] spec_rc spec_txt
puts $spec_txt
check core_spec_pass { if {$::spec_rc != 0} { error "check_spec exit $::spec_rc (see the table above)" } }
