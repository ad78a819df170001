# tests/test_layout_bias.tcl — the bias block's layout: generate, DRC (KLayout GDS + Magic), LVS (KLayout +
# Netgen), R/C extraction, and the tb_bias figures before and after layout at typical, the two ends of the
# tight 85 C I_tail window (ss/wcs/1.08 V, ff/bcs/1.32 V).
# Run: tclsh tests/run_tests.tcl layout_bias   (output in build/test_layout_bias/)
set LB_OUT [file join $::t::root build test_layout_bias]
file delete -force $LB_OUT
lassign [run_cmd tclsh [file join $::t::root scripts signoff_block.tcl] -block bias -out $LB_OUT] ::lb_rc ::lb_log
regsub {\n?child process exited abnormally$} $::lb_log {} ::lb_log
puts [join [lsearch -all -inline -regexp [split $::lb_log \n] {^(==|  [a-z_]+ +(PASS|FAIL)|signoff_block|drc_|lvs_|pex_|bias:)}] \n]

foreach st {gen netlist drc_klayout drc_magic lvs_klayout lvs_netgen pex} {
    check layout_bias_$st [list apply {{st} {
        if {![regexp -line "^  [list $st] +(PASS|FAIL) +(\\S+) s$" $::lb_log -> v dt]} { error "no summary line for step $st:\n$::lb_log" }
        if {$v ne "PASS"} { error "step $st: $v (see build/test_layout_bias)" }
    }} $st]
}
check layout_bias_drc_zero {
    if {![regexp -line {^drc_klayout: total violations = (\d+)} $::lb_log -> k]} { error "no KLayout DRC total" }
    if {![regexp -line {^drc_magic: total errors = (\d+)} $::lb_log -> m]} { error "no Magic DRC total" }
    assert_eq "$k $m" "0 0" "DRC violations KLayout, Magic"
}
check layout_bias_pex_netlist {
    set f [open [file join $::LB_OUT pex bias_pex.spice]]; set t [read $f]; close $f
    if {![regexp -line {^\.subckt bias (.*)$} $t -> pins]} { error "no .subckt bias in the extracted netlist" }
    assert_eq [string trim $pins] "VDD VSS EN_B IBIAS_OUT" "extracted pin order (schematic's)"
    set nr [regexp -all -line {^R} $t]; set nc [regexp -all -line {^C} $t]
    set nm [regexp -all -line {^X\S* .* sg13_lv_[np]mos } $t]
    puts "   extracted: $nm MOS, $nr resistors, $nc capacitors"
    # 36 schematic transistors, of which M2/M2C (m 8) and MO/MOC (m 9) are drawn as units: 66 transistors
    if {$nm != 66} { error "$nm transistors extracted, expected 66 (32 single + 2 x 8 + 2 x 9 units)" }
    if {$nr < 500 || $nc < 200} { error "extraction looks empty: $nr R, $nc C" }
}
check layout_bias_exit_code { assert_eq $::lb_rc 0 "signoff_block.tcl exit code" }

lassign [run_cmd tclsh [file join $::t::root scripts postlayout_bias.tcl] -pex [file join $LB_OUT pex bias_pex.spice] \
    -out [file join $LB_OUT postlayout]] ::lbp_rc ::lbp_log
puts [join [lsearch -all -inline -regexp [split $::lbp_log \n] {^(corner|[a-z]+_[a-z]+_typ_|floor|run time|SUMMARY)}] \n]
check layout_bias_postlayout_runs {
    if {$::lbp_rc == 2} { error "a tool or simulation failed:\n$::lbp_log" }
    assert_match "*SUMMARY failures = *" $::lbp_log "runner summary line"
    set n [regexp -all -line {^CHECK .+-> (PASS|FAIL)$} $::lbp_log]
    # 3 corners x pre/post x 3 checks, plus the off current at tt/27 C pre and post
    if {$n != 20} { error "$n CHECK lines from postlayout_bias.tcl, expected 20" }
}
foreach line [split $::lbp_log \n] {
    if {![regexp {^CHECK (.+?)\s+measured (.+?)\s+limit (.+?)\s+-> (PASS|FAIL)$} $line -> what meas lim verdict]} continue
    regsub -all {[^A-Za-z0-9]+} [string tolower $what] _ id
    check layout_bias_[string trim $id _] [list apply {{verdict meas lim} {
        if {$verdict ne "PASS"} { error "measured $meas, limit $lim" }
    }} $verdict $meas $lim]
}
check layout_bias_refuses_fault_name {
    set gds [file join $::LB_OUT bad bias.gds]
    lassign [run_cmd tclsh [file join $::t::root scripts gen_layout.tcl] -block bias -fault no_such_fault -out $gds] rc out
    if {$rc == 0} { error "gen_layout accepted a fault name for bias" }
    assert_match "*unknown LAYOUT_FAULT 'no_such_fault'*" $out "error message"
    if {[file exists $gds]} { error "a GDS was written for a refused run" }
}
