# tests/test_layout_core.tcl — the oscillator core's layout: generate, DRC (KLayout GDS + Magic), LVS (KLayout +
# Netgen), R/C extraction, then the short post-layout check (scripts/postlayout_core.tcl -form short: C extraction,
# TANKP/TANKN extracted C symmetry, the core tank bench with the extracted core at typical, codes 0 and 15,
# against the spec rows band_lo, band_hi, swing, i_core).
# Run: tclsh tests/run_tests.tcl layout_core   (output in build/test_layout_core/)
# The planted layout fault (faults/core_pair_missized) runs in test_faults.tcl / make faults.
set LC_OUT [file join $::t::root build test_layout_core]
file delete -force $LC_OUT
lassign [run_cmd tclsh [file join $::t::root scripts signoff_block.tcl] -block core -out $LC_OUT] ::lc_rc ::lc_log
regsub {\n?child process exited abnormally$} $::lc_log {} ::lc_log
puts [join [lsearch -all -inline -regexp [split $::lc_log \n] {^(==|  [a-z_]+ +(PASS|FAIL)|signoff_block|drc_|lvs_|pex_|core:)}] \n]

foreach st {gen netlist drc_klayout drc_magic lvs_klayout lvs_netgen pex} {
    check layout_core_$st [list apply {{st} {
        if {![regexp -line "^  [list $st] +(PASS|FAIL) +(\\S+) s$" $::lc_log -> v dt]} { error "no summary line for step $st:\n$::lc_log" }
        if {$v ne "PASS"} { error "step $st: $v (see build/test_layout_core)" }
    }} $st]
}
check layout_core_drc_zero {
    if {![regexp -line {^drc_klayout: total violations = (\d+)} $::lc_log -> k]} { error "no KLayout DRC total" }
    if {![regexp -line {^drc_magic: total errors = (\d+)} $::lc_log -> m]} { error "no Magic DRC total" }
    assert_eq "$k $m" "0 0" "DRC violations KLayout, Magic"
}
check layout_core_pex_netlist {
    set f [open [file join $::LC_OUT pex core_pex.spice]]; set t [read $f]; close $f
    if {![regexp -line {^\.subckt core (.*)$} $t -> pins]} { error "no .subckt core in the extracted netlist" }
    assert_eq [string trim $pins] "TANKP TANKN VDD VSS IBIAS EN_TAIL" "extracted pin order (schematic's)"
}
check layout_core_pin_stack {
    # the generator prints the tank pin stack rating and refuses to write a GDS under 15 mA; read it back
    if {![regexp -line {^core: pin stack per tank pin: (\d+) TopVia1 \((\S+) mA\), Metal5 riser \S+ um \((\S+) mA\), (\d+) Via4 to 2 tracks \((\S+) mA\); need (\S+) mA} $::lc_log -> ntv a b nv c need]} {
        error "no pin stack line from the generator"
    }
    foreach v [list $a $b $c] { if {$v < $need} { error "pin stack rated $v mA < $need mA" } }
}
check layout_core_exit_code { assert_eq $::lc_rc 0 "signoff_block.tcl exit code" }

# post-layout short form
lassign [run_cmd tclsh [file join $::t::root scripts postlayout_core.tcl] -gds [file join $LC_OUT core.gds] \
    -out [file join $LC_OUT postlayout] -form short] ::lcp_rc ::lcp_log
puts [join [lsearch -all -inline -regexp [split $::lcp_log \n] {^(extracted|C\(TANKP\)|corner|tt_|run time|SUMMARY)}] \n]
check layout_core_postlayout_runs {
    if {$::lcp_rc == 2} { error "a tool or simulation failed:\n$::lcp_log" }
    assert_match "*SUMMARY failures = *" $::lcp_log "runner summary line"
    set n [regexp -all -line {^CHECK .+-> (PASS|FAIL)$} $::lcp_log]
    if {$n != 5} { error "$n CHECK lines from postlayout_core.tcl, expected 5 (C symmetry + 4 spec rows at typ)" }
}
foreach line [split $::lcp_log \n] {
    if {![regexp {^CHECK (.+?)\s+measured (.+?)\s+limit (.+?)\s+-> (PASS|FAIL)$} $line -> what meas lim verdict]} continue
    regsub -all {[^A-Za-z0-9]+} [string tolower $what] _ id
    check layout_core_[string trim $id _] [list apply {{verdict meas lim} {
        if {$verdict ne "PASS"} { error "measured $meas, limit $lim" }
    }} $verdict $meas $lim]
}

# bad input: an unknown planted-fault name is refused with a clear message and no GDS
check layout_core_bad_fault_name {
    set gds [file join $::LC_OUT bad core.gds]
    lassign [run_cmd tclsh [file join $::t::root scripts gen_layout.tcl] -block core -fault no_such_fault -out $gds] rc out
    if {$rc == 0} { error "gen_layout accepted an unknown fault name" }
    assert_match "*unknown LAYOUT_FAULT 'no_such_fault'*" $out "error message"
    if {[file exists $gds]} { error "a GDS was written for a refused run" }
}
