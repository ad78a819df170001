# tests/test_layout_clkbuf.tcl — the clock buffer's layout: generate, DRC (KLayout GDS + Magic), LVS (KLayout +
# Netgen), R/C extraction, pin order and placement, and the duty/current/tank-load bench before and after layout
# at typical (tt 27 C 1.2 V 0.15 V 2.4 GHz): the short form of scripts/postlayout_clkbuf.tcl (the README's table
# has the full post-layout set: typical, the two corners that bound duty, 5 MC seeds). The pre-layout figures are
# plain checks; the post-layout figures are a KNOWN-OPEN check (issue 5): on the extracted netlist CLK skips
# cycles and the tank load exceeds 10 fF (blocks/clkbuf/README.md, Layout: the rev-B stages tolerate about 1 fF
# per node, the layout adds 8-15 fF).
# Run: tclsh tests/run_tests.tcl layout_clkbuf   (output in build/test_layout_clkbuf/)
set LC_OUT [file join $::t::root build test_layout_clkbuf]
file delete -force $LC_OUT
lassign [run_cmd tclsh [file join $::t::root scripts signoff_block.tcl] -block clkbuf -out $LC_OUT] ::lc_rc ::lc_log
regsub {\n?child process exited abnormally$} $::lc_log {} ::lc_log
puts [join [lsearch -all -inline -regexp [split $::lc_log \n] {^(==|  [a-z_]+ +(PASS|FAIL)|signoff_block|drc_|lvs_|pex_|clkbuf:)}] \n]

foreach st {gen netlist drc_klayout drc_magic lvs_klayout lvs_netgen pex} {
    check layout_clkbuf_$st [list apply {{st} {
        if {![regexp -line "^  [list $st] +(PASS|FAIL) +(\\S+) s$" $::lc_log -> v dt]} { error "no summary line for step $st:\n$::lc_log" }
        if {$v ne "PASS"} { error "step $st: $v (see build/test_layout_clkbuf)" }
    }} $st]
}
check layout_clkbuf_drc_zero {
    if {![regexp -line {^drc_klayout: total violations = (\d+)} $::lc_log -> k]} { error "no KLayout DRC total" }
    if {![regexp -line {^drc_magic: total errors = (\d+)} $::lc_log -> m]} { error "no Magic DRC total" }
    assert_eq "$k $m" "0 0" "DRC violations KLayout, Magic"
}
check layout_clkbuf_pex_netlist {
    set f [open [file join $::LC_OUT pex clkbuf_pex.spice]]; set t [read $f]; close $f
    if {![regexp -line {^\.subckt clkbuf (.*)$} $t -> pins]} { error "no .subckt clkbuf in the extracted netlist" }
    assert_eq [string trim $pins] "TANKP TANKN EN CLK VDD VSS" "extracted pin order (schematic's)"
    set nm [regexp -all -line {^X\S* .* sg13_lv_[np]mos } $t]
    set nc [regexp -all -line {^X\S* .* cap_cmim } $t]
    set nr [regexp -all -line {^R} $t]; set ncap [regexp -all -line {^C} $t]
    puts "   extracted: $nm MOS, $nc cap_cmim, $nr resistors, $ncap capacitors"
    if {$nm != 34} { error "$nm transistors extracted, expected 34 (17 NMOS + 17 PMOS, one finger each)" }
    if {$nc != 11} { error "$nc cap_cmim extracted, expected 11" }
    if {$nr < 100 || $ncap < 100} { error "extraction looks empty: $nr R, $ncap C" }
}
# pins where the top level expects them: TANKP/TANKN/EN on the left edge, CLK on the right edge, all metal3
check layout_clkbuf_pin_edges {
    set pl {}
    foreach line [split $::lc_log \n] {
        if {[regexp {^clkbuf: pin \d+ (\S+)\s+\S+\s+(\S+)\s+(\S+) (\S+) (\S+) (\S+)} $line -> n lay x0 y0 x1 y1]} { dict set pl $n [list $lay $x0 $x1] }
    }
    if {![regexp -line {^clkbuf: cell (\S+) x (\S+) um} $::lc_log -> W H]} { error "no cell size line" }
    foreach n {TANKP TANKN EN} {
        if {![dict exists $pl $n]} { error "no pin line for $n" }
        lassign [dict get $pl $n] lay x0
        if {$lay ne "metal3" || abs($x0) > 1e-6} { error "$n: $lay at x0 $x0, expected metal3 on the left edge (x0 0)" }
    }
    lassign [dict get $pl CLK] lay x0 x1
    if {$lay ne "metal3" || abs($x1-$W) > 1e-3} { error "CLK: $lay at x1 $x1, expected metal3 on the right edge (x1 $W)" }
    puts "   cell $W x $H um; TANKP/TANKN/EN left edge, CLK right edge, metal3"
}
check layout_clkbuf_exit_code { assert_eq $::lc_rc 0 "signoff_block.tcl exit code" }

# short post-layout form: typical
lassign [run_cmd tclsh [file join $::t::root scripts postlayout_clkbuf.tcl] -pex [file join $LC_OUT pex clkbuf_pex.spice] \
    -out [file join $LC_OUT postlayout] -cases {{corner tt 27 1.2 0.15 2.4e9 0}}] ::lcp_rc ::lcp_log
puts [join [lsearch -all -inline -regexp [split $::lcp_log \n] {^(==|case|tt_|ss_|ff_|sf_|fs_|seed|run time|SUMMARY)}] \n]
check layout_clkbuf_postlayout_runs {
    if {$::lcp_rc == 2} { error "a tool or simulation failed:\n$::lcp_log" }
    assert_match "*SUMMARY failures = *" $::lcp_log "runner summary line"
    set n [regexp -all -line {^CHECK .+-> (PASS|FAIL)$} $::lcp_log]
    # 1 case x pre/post x 4 checks (duty, current, tank C, tank R)
    if {$n != 8} { error "$n CHECK lines from postlayout_clkbuf.tcl, expected 8" }
}
set ::lcp_post {}
foreach line [split $::lcp_log \n] {
    if {![regexp {^CHECK (.+?)\s+measured (.+?)\s+limit (.+?)\s+-> (PASS|FAIL)$} $line -> what meas lim verdict]} continue
    if {[string match "* post *" $what]} {
        if {$verdict ne "PASS"} { lappend ::lcp_post "$what: measured $meas, limit $lim" }
        continue
    }
    regsub -all {[^A-Za-z0-9]+} [string tolower $what] _ id
    check layout_clkbuf_[string trim $id _] [list apply {{verdict meas lim} {
        if {$verdict ne "PASS"} { error "measured $meas, limit $lim" }
    }} $verdict $meas $lim]
}
# KNOWN OPEN (issue 5): post-layout duty, current and tank load. Turns into a FAIL the day every post check passes.
check_open layout_clkbuf_postlayout_meets_limits "issue 5" {
    if {[llength $::lcp_post]} { error "[llength $::lcp_post] post-layout check(s) fail:\n   [join $::lcp_post "\n   "]" }
}
check layout_clkbuf_refuses_fault_name {
    set gds [file join $::LC_OUT bad clkbuf.gds]
    lassign [run_cmd tclsh [file join $::t::root scripts gen_layout.tcl] -block clkbuf -fault no_such_fault -out $gds] rc out
    if {$rc == 0} { error "gen_layout accepted a fault name for clkbuf" }
    assert_match "*unknown LAYOUT_FAULT 'no_such_fault'*" $out "error message"
    if {[file exists $gds]} { error "a GDS was written for a refused run" }
}
