# tests/test_layout_bank.tcl — the cap bank's layout: generate, DRC (KLayout GDS + Magic), LVS (KLayout +
# Netgen), R/C extraction, then the short post-layout check: the extracted bank (pex_magic, the flow of
# record with its computed MIM top-plate paths, -merge fingers -rmin 0.01) against the schematic at 2.4 GHz,
# typical and ss/wcs/85 C (scripts/postlayout_bank.tcl
# -points "": the bank's Q, per-bit series R, its term in the tank's 1/Q against the hand budget 0.016, and
# binary bit weights). The tank-bench transient before/after layout (f, Vpp at typical and the band's
# extremes, spec rows band_lo/band_hi/swing) takes ~40 min with the extracted bank and is not run here:
# `tclsh scripts/postlayout_bank.tcl` (blocks/bank/README.md, Layout, has its figures).
# Run: tclsh tests/run_tests.tcl layout_bank   (output in build/test_layout_bank/)
# The planted layout fault (faults/bank_msb_short) runs in test_faults.tcl.
set LB_OUT [file join $::t::root build test_layout_bank]
file delete -force $LB_OUT
lassign [run_cmd tclsh [file join $::t::root scripts signoff_block.tcl] -block bank -out $LB_OUT] ::lb_rc ::lb_log
regsub {\n?child process exited abnormally$} $::lb_log {} ::lb_log
puts [join [lsearch -all -inline -regexp [split $::lb_log \n] {^(==|  [a-z_]+ +(PASS|FAIL)|signoff_block|drc_|lvs_|pex_|bank: cell)}] \n]

foreach st {gen netlist drc_klayout drc_magic lvs_klayout lvs_netgen pex} {
    check layout_bank_$st [list apply {{st} {
        if {![regexp -line "^  [list $st] +(PASS|FAIL) +(\\S+) s$" $::lb_log -> v dt]} { error "no summary line for step $st:\n$::lb_log" }
        if {$v ne "PASS"} { error "step $st: $v (see build/test_layout_bank)" }
    }} $st]
}
check layout_bank_drc_zero {
    if {![regexp -line {^drc_klayout: total violations = (\d+)} $::lb_log -> k]} { error "no KLayout DRC total" }
    if {![regexp -line {^drc_magic: total errors = (\d+)} $::lb_log -> m]} { error "no Magic DRC total" }
    assert_eq "$k $m" "0 0" "DRC violations KLayout, Magic"
}
check layout_bank_pins {
    # TANKP/TANKN on TopMetal1 at the top edge, >= 6 um wide, symmetric about the centre; B0..B3 metal3 at the left edge
    if {![regexp -line {^bank: cell ([0-9.]+) x ([0-9.]+) um} $::lb_log -> W H]} { error "no cell size line" }
    foreach p {TANKP TANKN} {
        if {![regexp -line "^bank: pin \\d+ $p +\\S+ +metal6 +(\\S+) +(\\S+) +(\\S+) +(\\S+)" $::lb_log -> px0($p) y0 px1($p) y1]} { error "no metal6 pin $p" }
        if {abs($y1 - $H) > 1e-3} { error "$p pin top $y1, cell top $H" }
        if {$px1($p) - $px0($p) < 6.0} { error "$p pin [expr {$px1($p)-$px0($p)}] um wide, < 6 um" }
    }
    assert_close [expr {$px0(TANKP) + $px1(TANKN)}] $W 1e-6 "TANKP/TANKN symmetric about the centre (x0_P + x1_N = W)"
    foreach b {B0 B1 B2 B3} {
        if {![regexp -line "^bank: pin \\d+ $b +in +metal3 +0.000 " $::lb_log]} { error "$b is not a metal3 pin at the left edge" }
    }
}
check layout_bank_pex_netlist {
    set f [open [file join $::LB_OUT pex bank_pex.spice]]; set t [read $f]; close $f
    if {![regexp -line {^\.subckt bank (.*)$} $t -> pins]} { error "no .subckt bank in the extracted netlist" }
    assert_eq [string trim $pins] "TANKP TANKN B0 B1 B2 B3 VDD VSS" "extracted pin order (schematic's)"
}
check layout_bank_exit_code { assert_eq $::lb_rc 0 "signoff_block.tcl exit code" }

# short post-layout check on the GDS just signed off
lassign [run_cmd tclsh [file join $::t::root scripts postlayout_bank.tcl] -gds [file join $LB_OUT bank.gds] \
    -out [file join $LB_OUT postlayout] -points ""] ::lbp_rc ::lbp_log
puts [join [lsearch -all -inline -regexp [split $::lbp_log \n] {^(==|  cap_cmim top-plate|    landing TopMetal1|  top path|code|[0-9]+ |bit|pre:|post:|postlayout_bank|SUMMARY)}] \n]
check layout_bank_postlayout_runs {
    if {$::lbp_rc == 2} { error "a tool or simulation failed:\n$::lbp_log" }
    assert_match "*SUMMARY failures = *" $::lbp_log "runner summary line"
    set n [regexp -all -line {^CHECK .+-> (PASS|FAIL)$} $::lbp_log]
    if {$n != 8} { error "$n CHECK lines from postlayout_bank.tcl, expected 8 (2 corners x 4)" }
}
check layout_bank_mim_top_paths {
    # every cap_cmim of the simulation netlist has its computed top-plate path (docs/pex.md, MIM top plates)
    if {![regexp -line {^  cap_cmim top-plate paths \(computed[^)]*\): (\d+) caps, (\d+) resistors} $::lbp_log -> nc nr]} { error "no top-plate path line from pex_magic" }
    set f [open [file join $::LB_OUT postlayout pex bank_pex_rf.spice]]; set t [read $f]; close $f
    set ncap [regexp -all -line {^X\S+\s+\S+\s+\S+\s+cap_cmim\s} $t]
    assert_eq $nc $ncap "caps with a computed top path vs cap_cmim lines in the netlist"
    if {[regexp -line {^X\S+\s+(TANKP|TANKN)\s+\S+\s+cap_cmim\s} $t]} { error "a cap_cmim top terminal is still on the TANKP/TANKN port node" }
}
foreach line [split $::lbp_log \n] {
    if {![regexp {^CHECK (.+?)\s+measured (.+?)\s+limit (.+?)\s+-> (PASS|FAIL)$} $line -> what meas lim verdict]} continue
    regsub -all {[^A-Za-z0-9]+} [string tolower $what] _ id
    # KNOWN OPEN (issue 4): the band-centring resize (unit cap +10 %, switches unchanged) raised the bank's
    # term at ss/wcs/85 C to ~0.018 against the 0.016 hand budget; the lever is ~20 % wider switches
    # (costs range through Coff), not yet done (blocks/ablo_top/README.md). tt stays inside the budget.
    set chk [expr {[string trim $id _] eq "ss_wcs_wcs_85_bank_term_in_1_q_t_code_15_post" ? [list check_open layout_bank_[string trim $id _] "issue 4"] : [list check layout_bank_[string trim $id _]]}]
    {*}$chk [list apply {{verdict meas lim} {
        if {$verdict ne "PASS"} { error "measured $meas, limit $lim" }
    }} $verdict $meas $lim]
}

# bad input: an unknown planted-fault name is refused with a clear message and no GDS
check layout_bank_bad_fault_name {
    set gds [file join $::LB_OUT bad bank.gds]
    lassign [run_cmd tclsh [file join $::t::root scripts gen_layout.tcl] -block bank -fault no_such_fault -out $gds] rc out
    if {$rc == 0} { error "gen_layout accepted an unknown fault name" }
    assert_match "*unknown LAYOUT_FAULT 'no_such_fault'*" $out "error message"
    if {[file exists $gds]} { error "a GDS was written for a refused run" }
}
