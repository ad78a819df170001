# tests/clkbuf_checks.tcl — the checks of a clock buffer's short-form benches, shared by tests/test_clkbuf.tcl (rev B)
# and tests/test_clkbuf_c.tcl (rev C). Not a test file itself (run_tests.tcl sources test_*.tcl only).
# clkbuf_checks BLOCK DUTY_OPEN: runs scripts/run_clkbuf_benches.tcl --block BLOCK --short (duty cases in the band of use,
# 2.4-2.6 GHz: typical, ss -40 C 1.08 V 0.15 V, ff -40 C 1.32 V 0.6 V, the two skews, ff -40 C 1.08 V at 0.15 V and 0.6 V;
# the toggle case fs -40 C 1.08 V 0.35 V 2.95 GHz; MC seeds 1..5; EN-low off case; 2 jobs; each transient case also
# checks that the CLK edge count equals the input cycle count) into build/BLOCK, then checks named BLOCK_*:
#   - the runner must not crash (exit 0, or exit 1 for a skipped toggle cycle only: judged below);
#   - scripts/check_spec.tcl on build/BLOCK/results.tsv for rows duty_mc, duty_corner (47..53 %); DUTY_OPEN 1: known
#     open in issue 4 (reported as OPEN, a FAIL the day it passes);
#   - toggle outside the band: CLK rises = input cycles (8) at fs -40 C 1.08 V 0.35 V 2.95 GHz;
#   - supply current, tank load per side, parallel loss, EN-low current within the block budgets
#     (scripts/lib/clkbuf_budgets.tcl, the runner's own);
#   - MC seed 1 re-run alone gives the identical duty string (bit for bit).
source [file join $::t::root scripts lib clkbuf_budgets.tcl]
set ::clk_root $::t::root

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

proc clkbuf_checks {block duty_open} {
    set ::clk_block $block
    set ::clk_out [file join $::clk_root build $block]
    lassign [run_cmd tclsh [file join $::clk_root scripts run_clkbuf_benches.tcl] --block $block --short -j 2] ::clk_rc ::clk_out_txt
    puts $::clk_out_txt
    # exit 1 with the toggle message is the toggle check failing (judged by clkbuf_toggles_every_cycle); anything else
    # (xschem, a crashed or timed-out ngspice run, a missing measure) fails here
    check ${block}_short_benches_run {
        set tog [regexp -line {^run_clkbuf_benches: FAIL: \d+ toggle case\(s\) outside the band skipped} $::clk_out_txt]
        if {$::clk_rc != 0 && !($::clk_rc == 1 && $tog)} { error "run_clkbuf_benches.tcl --short exit code $::clk_rc" }
    }

    lassign [run_cmd tclsh [file join $::clk_root scripts check_spec.tcl] [file join $::clk_out results.tsv] \
                 --rows duty_mc,duty_corner] ::clk_spec_rc ::clk_spec_out
    puts $::clk_spec_out
    # the checker must have judged measured figures (exit 0 pass / 1 fail), never choked on them (2)
    check ${block}_duty_judged {
        if {$::clk_spec_rc ni {0 1}} { error "check_spec exit $::clk_spec_rc (malformed or missing results)" }
    }
    set duty_body {
        assert_eq $::clk_spec_rc 0 "check_spec duty_mc,duty_corner exit code (47..53 %, see the table above)"
    }
    if {$duty_open} { check_open ${block}_duty_meets_spec "issue 4" $duty_body } else { check ${block}_duty_meets_spec $duty_body }
    # Outside the band CLK must toggle on every cycle (the calibration counts edges). Toggle amplitude 0.35 V per side:
    # only the lowest codes reach 2.85-2.95 GHz and the core swing at code 0 is >= ~0.35 V per side (0.15 V there was
    # unrealistic and skipped cycles at fs -40 C 1.08 V). Pre-layout rev B toggles 8 of 8 at 0.35 V at all 10
    # -40/85 C 1.08 V corners at 2.95 GHz (blocks/clkbuf/README.md).
    check ${block}_toggles_every_cycle {
        set rows [clk_table [file join $::clk_out toggle.tsv] clkbuf_toggle]
        if {![llength $rows]} { error "no toggle case in toggle.tsv" }
        foreach fl $rows {
            lassign $fl - case nclk nin du v
            puts "$::clk_block toggle $case: CLK rises $nclk, input cycles $nin (limit: equal, 8), duty $du % (information)"
            if {$v ne "PASS"} { error "$case: CLK rises $nclk for $nin input cycles (limit: every cycle, 8 of 8)" }
        }
    }

    check ${block}_current_within_budget {
        set lim [dict get $::clkbuf_budget $::clk_block i_max_ma]
        set rows [clk_table [file join $::clk_out current.tsv] clkbuf_current]
        if {[llength $rows] < 12} { error "expected >= 12 current figures (7 corners + 5 seeds), got [llength $rows]" }
        set worst 0; set wc ""
        foreach fl $rows {
            set v [clk_num [lindex $fl 2] "current [lindex $fl 1]"]
            if {$v > $worst} { set worst $v; set wc [lindex $fl 1] }
        }
        puts [format "$::clk_block supply current (EN high): worst %.4f mA at %s, limit <= %.2f mA (%d cases)" $worst $wc $lim [llength $rows]]
        if {$worst > $lim} { error "supply current $worst mA at $wc exceeds $lim mA" }
    }

    check ${block}_tank_load {
        set cmax [dict get $::clkbuf_budget $::clk_block cload_max_ff]; set rmin [dict get $::clkbuf_budget $::clk_block rload_min_kohm]
        set rows [clk_table [file join $::clk_out tankload.tsv] clkbuf_tank]
        if {[llength $rows] < 10} { error "expected >= 10 tank-load figures, got [llength $rows]" }
        set wc 0; set wcc ""; set wr 1e99; set wrc ""
        foreach fl $rows {
            lassign $fl - case cp cn rp rn
            foreach x [list $cp $cn] { if {[clk_num $x "tank C $case"] > $wc} { set wc $x; set wcc $case } }
            foreach x [list $rp $rn] { if {[clk_num $x "tank R $case"] < $wr} { set wr $x; set wrc $case } }
        }
        puts [format "$::clk_block tank load per side: worst C %.2f fF at %s (limit <= %.1f fF); worst parallel loss %.2f kOhm at %s (limit >= %.1f kOhm)" \
                  $wc $wcc $cmax $wr $wrc $rmin]
        if {$wc > $cmax} { error "tank load $wc fF at $wcc exceeds $cmax fF" }
        if {$wr < $rmin} { error "tank loss resistance $wr kOhm at $wrc below $rmin kOhm" }
    }

    check ${block}_off_current {
        set lim [dict get $::clkbuf_budget $::clk_block ioff_max_na]
        set r [clk_rows [file join $::clk_out offcurrent.tsv] clkbuf_off]
        if {![dict exists $r off_ff_27C_1p32V]} { error "no EN-low figure for ff 27 C 1.32 V in offcurrent.tsv" }
        set v [clk_num [dict get $r off_ff_27C_1p32V] "EN-low current"]
        puts [format "$::clk_block EN-low supply current at ff 27 C 1.32 V: %.3f nA, limit <= %.1f nA" $v $lim]
        if {$v > $lim} { error "EN-low current $v nA exceeds $lim nA" }
    }

    check ${block}_mc_seed_reproducible {
        set rerun [file join $::clk_out rerun]
        lassign [run_cmd tclsh [file join $::clk_root scripts run_clkbuf_benches.tcl] --block $::clk_block --only-mc \
                     --seeds 1 --out $rerun -j 1] rc out
        assert_eq $rc 0 "rerun of MC seed 1 exit code"
        set a [clk_rows [file join $::clk_out results.tsv] duty_mc]
        set b [clk_rows [file join $rerun results.tsv] duty_mc]
        if {![dict exists $a seed1] || ![dict exists $b seed1]} { error "seed1 missing: first '$a', rerun '$b'" }
        puts "seed1 duty: first run [dict get $a seed1] %, rerun [dict get $b seed1] %"
        assert_eq [dict get $b seed1] [dict get $a seed1] "MC seed 1 duty across two runs"
    }
}
