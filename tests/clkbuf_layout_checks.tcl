# tests/clkbuf_layout_checks.tcl — the layout checks of a clock buffer, shared by tests/test_layout_clkbuf.tcl (rev B)
# and tests/test_layout_clkbuf_c.tcl (rev C). Not a test file itself (run_tests.tcl sources test_*.tcl only).
# clkbuf_layout_checks BLOCK NMOS CASES POST_OPEN: scripts/signoff_block.tcl -block BLOCK into build/test_layout_BLOCK
# (generate, DRC KLayout + Magic, LVS KLayout + Netgen, R/C extraction), the extracted netlist's pin order and device
# count (NMOS = the schematic's transistor count), the pins on the edges the top level expects (TANKP/TANKN/EN metal3
# left, CLK metal3 right), then scripts/postlayout_clkbuf.tcl -block BLOCK at CASES before and after layout: every
# pre-layout figure a plain check; the post-layout figures one check, known open in issue 5 when POST_OPEN is 1.
# Checks are named layout_BLOCK_*.
proc clkbuf_layout_checks {block nmos cases post_open} {
    set ::LC_OUT [file join $::t::root build test_layout_$block]
    file delete -force $::LC_OUT
    lassign [run_cmd tclsh [file join $::t::root scripts signoff_block.tcl] -block $block -out $::LC_OUT] ::lc_rc ::lc_log
    regsub {\n?child process exited abnormally$} $::lc_log {} ::lc_log
    puts [join [lsearch -all -inline -regexp [split $::lc_log \n] "^(==|  \[a-z_\]+ +(PASS|FAIL)|signoff_block|drc_|lvs_|pex_|$block:)"] \n]

    foreach st {gen netlist drc_klayout drc_magic lvs_klayout lvs_netgen pex} {
        check layout_${block}_$st [list apply {{st} {
            if {![regexp -line "^  [list $st] +(PASS|FAIL) +(\\S+) s$" $::lc_log -> v dt]} { error "no summary line for step $st:\n$::lc_log" }
            if {$v ne "PASS"} { error "step $st: $v (see $::LC_OUT)" }
        }} $st]
    }
    check layout_${block}_drc_zero {
        if {![regexp -line {^drc_klayout: total violations = (\d+)} $::lc_log -> k]} { error "no KLayout DRC total" }
        if {![regexp -line {^drc_magic: total errors = (\d+)} $::lc_log -> m]} { error "no Magic DRC total" }
        assert_eq "$k $m" "0 0" "DRC violations KLayout, Magic"
    }
    set ::lc_block $block; set ::lc_nmos $nmos
        check layout_${block}_pex_netlist {
        set f [open [file join $::LC_OUT pex ${::lc_block}_pex.spice]]; set t [read $f]; close $f
        if {![regexp -line "^\\.subckt $::lc_block (.*)\$" $t -> pins]} { error "no .subckt $::lc_block in the extracted netlist" }
        assert_eq [string trim $pins] "TANKP TANKN EN CLK VDD VSS" "extracted pin order (schematic's)"
        set nm [regexp -all -line {^X\S* .* sg13_lv_[np]mos } $t]
        set nc [regexp -all -line {^X\S* .* cap_cmim } $t]
        set nr [regexp -all -line {^R} $t]; set ncap [regexp -all -line {^C} $t]
        puts "   extracted: $nm MOS, $nc cap_cmim, $nr resistors, $ncap capacitors"
        if {$nm != $::lc_nmos} { error "$nm transistors extracted, expected $::lc_nmos (the schematic's, one finger each)" }
        if {$nc != 11} { error "$nc cap_cmim extracted, expected 11" }
        if {$nr < 100 || $ncap < 100} { error "extraction looks empty: $nr R, $ncap C" }
    }
    # pins where the top level expects them: TANKP/TANKN/EN on the left edge, CLK on the right edge, all metal3
    check layout_${block}_pin_edges {
        set pl {}
        foreach line [split $::lc_log \n] {
            if {[regexp "^$::lc_block: pin \\d+ (\\S+)\\s+\\S+\\s+(\\S+)\\s+(\\S+) (\\S+) (\\S+) (\\S+)" $line -> n lay x0 y0 x1 y1]} { dict set pl $n [list $lay $x0 $x1] }
        }
        if {![regexp -line "^$::lc_block: cell (\\S+) x (\\S+) um" $::lc_log -> W H]} { error "no cell size line" }
        foreach n {TANKP TANKN EN} {
            if {![dict exists $pl $n]} { error "no pin line for $n" }
            lassign [dict get $pl $n] lay x0
            if {$lay ne "metal3" || abs($x0) > 1e-6} { error "$n: $lay at x0 $x0, expected metal3 on the left edge (x0 0)" }
        }
        lassign [dict get $pl CLK] lay x0 x1
        if {$lay ne "metal3" || abs($x1-$W) > 1e-3} { error "CLK: $lay at x1 $x1, expected metal3 on the right edge (x1 $W)" }
        puts "   cell $W x $H um; TANKP/TANKN/EN left edge, CLK right edge, metal3"
    }
    check layout_${block}_exit_code { assert_eq $::lc_rc 0 "signoff_block.tcl exit code" }

    # short post-layout form: typical
    lassign [run_cmd tclsh [file join $::t::root scripts postlayout_clkbuf.tcl] -block $block \
        -pex [file join $::LC_OUT pex ${block}_pex.spice] -out [file join $::LC_OUT postlayout] -cases $cases] ::lcp_rc ::lcp_log
    puts [join [lsearch -all -inline -regexp [split $::lcp_log \n] {^(==|case|tt_|ss_|ff_|sf_|fs_|seed|run time|SUMMARY)}] \n]
    set ::lcp_ncheck [expr {8*[llength $cases]}]
        check layout_${block}_postlayout_runs {
        if {$::lcp_rc == 2} { error "a tool or simulation failed:\n$::lcp_log" }
        assert_match "*SUMMARY failures = *" $::lcp_log "runner summary line"
        set n [regexp -all -line {^CHECK .+-> (PASS|FAIL)$} $::lcp_log]
        # each case x pre/post x 4 checks (duty, current, tank C, tank R)
        if {$n != $::lcp_ncheck} { error "$n CHECK lines from postlayout_clkbuf.tcl, expected $::lcp_ncheck" }
    }
    set ::lcp_post {}
    foreach line [split $::lcp_log \n] {
        if {![regexp {^CHECK (.+?)\s+measured (.+?)\s+limit (.+?)\s+-> (PASS|FAIL)$} $line -> what meas lim verdict]} continue
        if {[string match "* post *" $what]} {
            if {$verdict ne "PASS"} { lappend ::lcp_post "$what: measured $meas, limit $lim" }
            continue
        }
        regsub -all {[^A-Za-z0-9]+} [string tolower $what] _ id
        check layout_${block}_[string trim $id _] [list apply {{verdict meas lim} {
            if {$verdict ne "PASS"} { error "measured $meas, limit $lim" }
        }} $verdict $meas $lim]
    }
    set post_body {
        if {[llength $::lcp_post]} { error "[llength $::lcp_post] post-layout check(s) fail:\n   [join $::lcp_post "\n   "]" }
    }
    if {$post_open} { check_open layout_${block}_postlayout_meets_limits "issue 5" $post_body } else { check layout_${block}_postlayout_meets_limits $post_body }
    check layout_${block}_refuses_fault_name {
        set gds [file join $::LC_OUT bad ${::lc_block}.gds]
        lassign [run_cmd tclsh [file join $::t::root scripts gen_layout.tcl] -block $::lc_block -fault no_such_fault -out $gds] rc out
        if {$rc == 0} { error "gen_layout accepted a fault name for $::lc_block" }
        assert_match "*unknown LAYOUT_FAULT 'no_such_fault'*" $out "error message"
        if {[file exists $gds]} { error "a GDS was written for a refused run" }
    }
}
