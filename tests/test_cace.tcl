# tests/test_cace.tcl — CACE (cace/ablo.yaml via scripts/run_cace.tcl) must give the same spiral
# figures as the plain-ngspice bench scripts/spiral_bench.tcl, and run_cace.tcl must fail loudly.
# Run: tclsh tests/run_tests.tcl cace     (needs `make venv`; about 5 s)
# Tolerance: 0.5 % relative on every figure (spiral_L, spiral_Q, spiral_SRF at -40/27/85 C). Both
# benches simulate the same pi-model; L and Q are single-frequency figures and should agree to the
# printed digits, SRF differs only by each bench's sweep grid and interpolation.
set ::cace_tol 0.005
set ::cace_rows {spiral_L spiral_Q spiral_SRF}
set ::cace_corners {-40C 27C 85C}


set ::cace_fresh 0
check cace_matches_plain_bench {
    set root $::t::root
    set bench [file join $root scripts spiral_bench.tcl]
    if {![file exists $bench]} { error "scripts/spiral_bench.tcl does not exist yet: nothing to compare CACE with" }
    set plain [file join $root build spiral results.tsv]
    file delete -force $plain
    lassign [run_cmd tclsh $bench [file join $root geometry spiral.tcl]] rc out
    if {$rc != 0} { error "spiral_bench.tcl exited $rc: $out" }
    lassign [run_cmd tclsh [file join $root scripts run_cace.tcl]] rc out
    if {$rc != 0} { error "run_cace.tcl exited $rc: $out" }
    set ::cace_fresh 1
    set p [read_results $plain]
    set c [read_results [file join $root build cace results.tsv]]
    set report {}
    foreach id $::cace_rows {
        foreach corner $::cace_corners {
            if {![dict exists $p "$id $corner"]} { error "plain bench gave no $id at $corner" }
            if {![dict exists $c "$id $corner"]} { error "CACE gave no $id at $corner" }
            lassign [dict get $p "$id $corner"] pv pu
            lassign [dict get $c "$id $corner"] cv cu
            assert_eq $cu $pu "$id $corner unit"
            assert_close $cv $pv $::cace_tol "$id $corner (CACE vs plain ngspice)"
            lappend report [format "%s %s cace %s plain %s %s" $id $corner $cv $pv $cu]
        }
    }
    if {[dict size $c] != [llength $::cace_rows]*[llength $::cace_corners]} { error "CACE results have extra lines: [dict keys $c]" }
    puts "   [join $report "\n   "]"
}

# the CACE figures are in check_spec.tcl's format (exit 0 or 1 is a verdict; 2 is malformed input)
check cace_results_readable_by_check_spec {
    set res [file join $::t::root build cace results.tsv]
    if {!$::cace_fresh} { error "CACE was not run by cace_matches_plain_bench: no fresh $res to read" }
    lassign [run_cmd tclsh [file join $::t::root scripts check_spec.tcl] $res --rows [join $::cace_rows ,]] rc out
    if {$rc ni {0 1}} { error "check_spec.tcl exit $rc on CACE's results: $out" }
}

# a model without `.subckt spiral_pi LA LB SUB` is refused before CACE runs
check cace_refuses_bad_model {
    set dir [file join $::t::root build cace_test]
    file mkdir $dir
    set f [open $dir/wrong_pins.spice w]
    puts $f ".subckt spiral_pi A B\nL1 A B 2n\n.ends"
    close $f
    lassign [run_cmd tclsh [file join $::t::root scripts run_cace.tcl] --model $dir/wrong_pins.spice --out $dir/r.tsv] rc out
    assert_eq $rc 1 "exit code for a spiral_pi with the wrong pins"
    assert_match "*pins are 'A B', expected 'LA LB SUB'*" $out "message"
}

# a spiral whose self-resonance lies beyond the 100 GHz sweep: ngspice's meas fails, the .data
# line is short; CACE reports an error and run_cace.tcl must fail, writing no results
check cace_fails_loudly_on_missing_value {
    set dir [file join $::t::root build cace_test]
    file mkdir $dir
    set f [open $dir/no_srf.spice w]
    puts $f ".subckt spiral_pi LA LB SUB\nLs LA n1 2.1n\nRs n1 LB 3\nCs LA LB 0.1f\nCo1 LA SUB 0.1f\nCo2 LB SUB 0.1f\n.ends spiral_pi"
    close $f
    file delete -force $dir/r.tsv
    lassign [run_cmd tclsh [file join $::t::root scripts run_cace.tcl] --model $dir/no_srf.spice --out $dir/r.tsv] rc out
    assert_eq $rc 1 "exit code when SRF is not found"
    if {[file exists $dir/r.tsv]} { error "run_cace.tcl wrote $dir/r.tsv despite a missing value" }
}

# the datasheet's limits and units are those of spec/ablo_spec.tcl (the one source of limits);
# a prefixed limit value ("1m") is refused: CACE would read it as 0 and pass anything
check cace_datasheet_limits_match_spec {
    source [file join $::t::root scripts lib spec.tcl]
    spec::load
    set f [open [file join $::t::root cace ablo.yaml]]; set lines [split [read $f] \n]; close $f
    set param ""; set bound ""; array set got {}
    foreach line $lines {
        if {[regexp {^  (\w+):\s*$} $line -> p]} { set param $p; continue }
        if {[regexp {^\s+unit:\s*'?([^'\s]+)'?\s*$} $line -> u] && $param ne ""} { set got($param,unit) $u }
        if {[regexp {^\s+(minimum|maximum):\s*$} $line -> b]} { set bound $b; continue }
        if {[regexp {^\s+value:\s*(\S+)\s*$} $line -> v] && $bound ne ""} {
            if {![string is double -strict $v]} { error "ablo.yaml $param $bound value '$v' is not a plain number" }
            set got($param,$bound) $v; set bound ""
        }
    }
    foreach id $::cace_rows {
        set r $spec::row($id)
        assert_eq $got($id,unit) [dict get $r unit] "$id unit"
        foreach {b k} {minimum min maximum max} {
            set want [dict get $r $k]
            if {$want eq ""} {
                if {[info exists got($id,$b)]} { error "$id: ablo.yaml has a $b, the spec has none" }
            } else {
                if {![info exists got($id,$b)]} { error "$id: ablo.yaml lacks the $b $want" }
                if {$got($id,$b) != $want} { error "$id $b: ablo.yaml $got($id,$b), spec $want" }
            }
        }
    }
}
