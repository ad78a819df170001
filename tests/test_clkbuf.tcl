# tests/test_clkbuf.tcl — clock buffer (rev B): short-form benches against the spec and the block limits.
# Runs scripts/run_clkbuf_benches.tcl --short (duty cases in the band of use, 2.4-2.6 GHz: typical, ss -40 C 1.08 V
# 0.15 V, ff -40 C 1.32 V 0.6 V, the two skews, ff -40 C 1.08 V at 0.15 V and 0.6 V (the full form's highest and
# lowest duty); the toggle case fs -40 C 1.08 V 0.15 V 2.95 GHz; MC seeds 1..5; EN-low off case; 2 jobs; each
# transient case also checks that the CLK edge count equals the input cycle count), then:
#   - the runner must not crash (exit 0, or exit 1 for a skipped toggle cycle only: judged below);
#   - scripts/check_spec.tcl on build/clkbuf/results.tsv for rows duty_mc, duty_corner (47..53 %; known open at
#     ff -40 C 1.08 V with a large input at 2.55-2.6 GHz, reported as OPEN);
#   - toggle outside the band: CLK rises = input cycles (8) at fs -40 C 1.08 V 0.15 V 2.95 GHz (known open, OPEN);
#   - supply current (EN high) <= 0.30 mA in every case (build/clkbuf/current.tsv);
#   - tank load per side <= 10 fF and parallel loss >= 5 kOhm per side (build/clkbuf/tankload.tsv);
#   - EN-low supply current <= 10 nA at ff 27 C 1.32 V (build/clkbuf/offcurrent.tsv);
#   - MC seed 1 re-run alone into build/clkbuf/rerun gives the identical duty string (bit for bit).
# Sourced by tests/run_tests.tcl (uses tests/lib.tcl: check, check_open, assert_eq, run_cmd).
set ::clk_root $::t::root
set ::clk_out  [file join $::clk_root build clkbuf]

# clk_table PATH ID — lines of PATH whose first field is ID, each as a list of fields
proc clk_table {path id} {
    if {![file readable $path]} { error "missing $path" }
    set f [open $path]; set txt [read $f]; close $f
    set r {}
    foreach line [split $txt \n] {
        if {[string index $line 0] eq "#"} continue
        set fl [regexp -all -inline {\S+} $line]
        if {[llength $fl] && [lindex $fl 0] eq $id} { lappend r $fl }
    }
    return $r
}
proc clk_rows {path row} {
    set r {}
    foreach fl [clk_table $path $row] { if {[llength $fl] == 4} { dict set r [lindex $fl 1] [lindex $fl 2] } }
    return $r
}
proc clk_num {x what} {
    if {![string is double -strict $x]} { error "$what: '$x' is not a number" }
    return $x
}

lassign [run_cmd tclsh [file join $::clk_root scripts run_clkbuf_benches.tcl] --short -j 2] ::clk_rc ::clk_out_txt
puts $::clk_out_txt
# exit 1 with the toggle message is the toggle check failing (judged by clkbuf_toggles_every_cycle); anything else
# (xschem, a crashed or timed-out ngspice run, a missing measure) fails here
check clkbuf_short_benches_run {
    set tog [regexp -line {^run_clkbuf_benches: FAIL: \d+ toggle case\(s\) outside the band skipped} $::clk_out_txt]
    if {$::clk_rc != 0 && !($::clk_rc == 1 && $tog)} { error "run_clkbuf_benches.tcl --short exit code $::clk_rc" }
}

lassign [run_cmd tclsh [file join $::clk_root scripts check_spec.tcl] [file join $::clk_out results.tsv] \
             --rows duty_mc,duty_corner] ::clk_spec_rc ::clk_spec_out
puts $::clk_spec_out
# the checker must have judged measured figures (exit 0 pass / 1 fail), never choked on them (2)
check clkbuf_duty_judged {
    if {$::clk_spec_rc ni {0 1}} { error "check_spec exit $::clk_spec_rc (malformed or missing results)" }
}
# KNOWN OPEN (issue 4): with the spec's stated conditions (band of use, 2.25-2.60 GHz) rev B meets 47..53 % in 224
# of 225 full-form corner cases and over 30 MC seeds; ff -40 C 1.08 V 0.6 V 2.6 GHz reads 44.85 % (also 45.95 % at
# 2.55 GHz, blocks/clkbuf/README.md). The short form includes that case. Turns into a FAIL the day it passes.
check_open clkbuf_duty_meets_spec "issue 4" {
    assert_eq $::clk_spec_rc 0 "check_spec duty_mc,duty_corner exit code (47..53 %, see the table above)"
}
# KNOWN OPEN (issue 4): outside the band CLK must toggle on every cycle (the calibration counts edges); the full form
# skips cycles at fs -40 C 1.08 V 0.15 V 2.95 GHz (1 rise in 8 cycles; 3 in 8 at 2.9 GHz, 8 in 8 at 2.85 GHz).
check_open clkbuf_toggles_every_cycle "issue 4" {
    set rows [clk_table [file join $::clk_out toggle.tsv] clkbuf_toggle]
    if {![llength $rows]} { error "no toggle case in toggle.tsv" }
    foreach fl $rows {
        lassign $fl - case nclk nin du v
        puts "clkbuf toggle $case: CLK rises $nclk, input cycles $nin (limit: equal, 8), duty $du % (information)"
        if {$v ne "PASS"} { error "$case: CLK rises $nclk for $nin input cycles (limit: every cycle, 8 of 8)" }
    }
}

check clkbuf_current_within_budget {
    set lim 0.30
    set rows [clk_table [file join $::clk_out current.tsv] clkbuf_current]
    if {[llength $rows] < 12} { error "expected >= 12 current figures (7 corners + 5 seeds), got [llength $rows]" }
    set worst 0; set wc ""
    foreach fl $rows {
        set v [clk_num [lindex $fl 2] "current [lindex $fl 1]"]
        if {$v > $worst} { set worst $v; set wc [lindex $fl 1] }
    }
    puts [format "clkbuf supply current (EN high): worst %.4f mA at %s, limit <= %.2f mA (%d cases)" $worst $wc $lim [llength $rows]]
    if {$worst > $lim} { error "supply current $worst mA at $wc exceeds $lim mA" }
}

check clkbuf_tank_load {
    set cmax 10.0; set rmin 5.0
    set rows [clk_table [file join $::clk_out tankload.tsv] clkbuf_tank]
    if {[llength $rows] < 10} { error "expected >= 10 tank-load figures, got [llength $rows]" }
    set wc 0; set wcc ""; set wr 1e99; set wrc ""
    foreach fl $rows {
        lassign $fl - case cp cn rp rn
        foreach x [list $cp $cn] { if {[clk_num $x "tank C $case"] > $wc} { set wc $x; set wcc $case } }
        foreach x [list $rp $rn] { if {[clk_num $x "tank R $case"] < $wr} { set wr $x; set wrc $case } }
    }
    puts [format "clkbuf tank load per side: worst C %.2f fF at %s (limit <= %.1f fF); worst parallel loss %.2f kOhm at %s (limit >= %.1f kOhm)" \
              $wc $wcc $cmax $wr $wrc $rmin]
    if {$wc > $cmax} { error "tank load $wc fF at $wcc exceeds $cmax fF" }
    if {$wr < $rmin} { error "tank loss resistance $wr kOhm at $wrc below $rmin kOhm" }
}

check clkbuf_off_current {
    set lim 10.0
    set r [clk_rows [file join $::clk_out offcurrent.tsv] clkbuf_off]
    if {![dict exists $r off_ff_27C_1p32V]} { error "no EN-low figure for ff 27 C 1.32 V in offcurrent.tsv" }
    set v [clk_num [dict get $r off_ff_27C_1p32V] "EN-low current"]
    puts [format "clkbuf EN-low supply current at ff 27 C 1.32 V: %.3f nA, limit <= %.1f nA" $v $lim]
    if {$v > $lim} { error "EN-low current $v nA exceeds $lim nA" }
}

check clkbuf_mc_seed_reproducible {
    set rerun [file join $::clk_out rerun]
    lassign [run_cmd tclsh [file join $::clk_root scripts run_clkbuf_benches.tcl] --only-mc --seeds 1 \
                 --out $rerun -j 1] rc out
    assert_eq $rc 0 "rerun of MC seed 1 exit code"
    set a [clk_rows [file join $::clk_out results.tsv] duty_mc]
    set b [clk_rows [file join $rerun results.tsv] duty_mc]
    if {![dict exists $a seed1] || ![dict exists $b seed1]} { error "seed1 missing: first '$a', rerun '$b'" }
    puts "seed1 duty: first run [dict get $a seed1] %, rerun [dict get $b seed1] %"
    assert_eq [dict get $b seed1] [dict get $a seed1] "MC seed 1 duty across two runs"
}
