# tests/test_layout_seq.tcl — the sequencer's layout: generate, DRC (KLayout GDS + Magic), LVS (KLayout +
# Netgen), R/C extraction, and the pre-charge delay before and after layout at typical + two extremes.
# Run: tclsh tests/run_tests.tcl layout_seq   (about 1 min on 2 cores; output in build/test_layout_seq/)
# The planted layout faults (faults/seq_net_open, faults/seq_device_missized) run in test_faults.tcl.
set LS_OUT [file join $::t::root build test_layout_seq]
file delete -force $LS_OUT
lassign [run_cmd tclsh [file join $::t::root scripts signoff_block.tcl] -block seq -out $LS_OUT] ::ls_rc ::ls_log
regsub {\n?child process exited abnormally$} $::ls_log {} ::ls_log
puts [join [lsearch -all -inline -regexp [split $::ls_log \n] {^(==|  [a-z_]+ +(PASS|FAIL)|signoff_block|drc_|lvs_|pex_)}] \n]

# one check per sign-off step, from the driver's summary table ("  step  PASS|FAIL  t s")
foreach st {gen netlist drc_klayout drc_magic lvs_klayout lvs_netgen pex} {
    check layout_seq_$st [list apply {{st} {
        if {![regexp -line "^  [list $st] +(PASS|FAIL) +(\\S+) s$" $::ls_log -> v dt]} { error "no summary line for step $st:\n$::ls_log" }
        if {$v ne "PASS"} { error "step $st: $v (see build/test_layout_seq)" }
    }} $st]
}
check layout_seq_drc_zero {
    # both decks print their total; both must be measured 0
    if {![regexp -line {^drc_klayout: total violations = (\d+)} $::ls_log -> k]} { error "no KLayout DRC total" }
    if {![regexp -line {^drc_magic: total errors = (\d+)} $::ls_log -> m]} { error "no Magic DRC total" }
    assert_eq "$k $m" "0 0" "DRC violations KLayout, Magic"
}
check layout_seq_pex_netlist {
    set f [open [file join $::LS_OUT pex seq_pex.spice]]; set t [read $f]; close $f
    if {![regexp -line {^\.subckt seq (.*)$} $t -> pins]} { error "no .subckt seq in the extracted netlist" }
    assert_eq [string trim $pins] "VDD VSS EN EN_B EN_TAIL" "extracted pin order (schematic's)"
    set nr [regexp -all -line {^R} $t]; set nc [regexp -all -line {^C} $t]
    puts "   extracted: $nr resistors, $nc capacitors"
    if {$nr < 100 || $nc < 50} { error "extraction looks empty: $nr R, $nc C" }
}
check layout_seq_exit_code { assert_eq $::ls_rc 0 "signoff_block.tcl exit code" }

# post-layout: the equivalence bench with the extracted netlist (typ + the two delay extremes)
lassign [run_cmd tclsh [file join $::t::root scripts postlayout_seq.tcl] -pex [file join $LS_OUT pex seq_pex.spice] \
    -out [file join $LS_OUT postlayout]] ::lsp_rc ::lsp_log
puts [join [lsearch -all -inline -regexp [split $::lsp_log \n] {^(corner|[a-z]+_[a-z]+_[a-z]+_|run time|SUMMARY)}] \n]
check layout_seq_postlayout_runs {
    if {$::lsp_rc == 2} { error "a tool or simulation failed:\n$::lsp_log" }
    assert_match "*SUMMARY failures = *" $::lsp_log "runner summary line"
    set n [regexp -all -line {^CHECK .+-> (PASS|FAIL)$} $::lsp_log]
    if {$n != 12} { error "$n CHECK lines from postlayout_seq.tcl, expected 12 (3 corners x 4)" }
}
foreach line [split $::lsp_log \n] {
    if {![regexp {^CHECK (.+?)\s+measured (.+?)\s+limit (.+?)\s+-> (PASS|FAIL)$} $line -> what meas lim verdict]} continue
    regsub -all {[^A-Za-z0-9]+} [string tolower $what] _ id
    check layout_seq_[string trim $id _] [list apply {{verdict meas lim} {
        if {$verdict ne "PASS"} { error "measured $meas, limit $lim" }
    }} $verdict $meas $lim]
}

# bad input: an unknown planted-fault name is refused with a clear message and no GDS
check layout_seq_bad_fault_name {
    set gds [file join $::LS_OUT bad seq.gds]
    lassign [run_cmd tclsh [file join $::t::root scripts gen_layout.tcl] -block seq -fault no_such_fault -out $gds] rc out
    if {$rc == 0} { error "gen_layout accepted an unknown fault name" }
    assert_match "*unknown LAYOUT_FAULT 'no_such_fault'*" $out "error message"
    if {[file exists $gds]} { error "a GDS was written for a refused run" }
}
