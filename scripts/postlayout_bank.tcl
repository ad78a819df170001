#!/usr/bin/env tclsh
# scripts/postlayout_bank.tcl — the cap bank before and after layout.
# Run: tclsh scripts/postlayout_bank.tcl [-gds build/bank/bank.gds] [-out build/bank/postlayout]
#        [-points "CORNER:CODE ..."] [-jobs 2] [-q_corners "tt,typ,typ,27 ss,wcs,wcs,85"]
# Needs the sign-off's GDS (make layout BLOCK=bank). Steps:
#  1. extraction for simulation: the flow of record, scripts/pex_magic.tcl (-rc 1: extresist networks, net C
#     checked against Magic's .ext; the MIM top-plate paths computed from the geometry, docs/pex.md) with
#     the two options a sub-ohm RF path needs: -merge fingers (every switch finger on its own R nodes; rows
#     would put a whole row on its middle finger's nodes) and -rmin 0.01 (the default 1 ohm would short the
#     switch straps and the TopMetal1 streets; 0.01 is measured equal to 0, docs/pex.md)
#     -> OUT/pex/bank_pex_rf.spice
#  2. scripts/bank_q.tcl: the bank's C, G, Q at 2.4 GHz for codes 0 1 2 4 8 15, the series R of each bit and
#     the bank's term in the tank's 1/Q at code 15, schematic vs extracted (-q_corners)
#  3. the core tank bench (scripts/run_core_benches.tcl, blocks/core/xschem/tb_core.sch) at -points, with the
#     schematic bank (pre) and the extracted one (post): f and Vpp pre/post and the shift; the post figures
#     are held against the spec rows band_lo, band_hi, swing by scripts/check_spec.tcl (the spec checker).
#     -points "" skips step 3. Default: typical codes 0 and 15 and the two extremes of the bench's --short
#     table that bound the band: ss_wcs_wcs_1.08V_85C_L1.05 code 0 (band_hi) and ff_bcs_bcs_1.32V_-40C_L0.95
#     code 15 (band_lo), plus ss_typ_wcs_1.08V_85C code 15 (the swing's worst point).
# Prints CHECK lines (measured, limit, verdict) and "SUMMARY failures = N".
# Exit: 0 all checks pass, 1 a check fails, 2 a tool or simulation failed.
set root [file normalize [file join [file dirname [info script]] ..]]
proc die {msg} { puts stderr "postlayout_bank: FAIL: $msg"; exit 2 }
set gds [file join $root build bank bank.gds]
set out [file join $root build bank postlayout]
set points {tt_typ_typ_1.20V_27C:0 tt_typ_typ_1.20V_27C:15 ss_wcs_wcs_1.08V_85C_L1.05:0 ff_bcs_bcs_1.32V_-40C_L0.95:15 ss_typ_wcs_1.08V_85C:15}
set jobs 2
set qc "tt,typ,typ,27 ss,wcs,wcs,85"
foreach {k v} $argv {
    switch -- $k {
        -gds { set gds [file normalize $v] }
        -out { set out [file normalize $v] }
        -points { set points $v }
        -jobs { set jobs $v }
        -q_corners { set qc $v }
        default { die "unknown option '$k' (usage: postlayout_bank.tcl \[-gds F\] \[-out DIR\] \[-points \"CORNER:CODE ...\"\] \[-jobs N\] \[-q_corners \"...\"\])" }
    }
}
if {![file readable $gds]} { die "no GDS $gds (run: make layout BLOCK=bank)" }
foreach p $points { if {![regexp {^[^:]+:\d+$} $p]} { die "-points: '$p' is not CORNER:CODE" } }
file delete -force $out
file mkdir $out
set t_all [clock milliseconds]
proc step {what args} {
    set t0 [clock milliseconds]
    if {[catch {exec {*}$args 2>@1} txt]} {
        regsub {\nchild process exited abnormally$} $txt {} txt
        puts $txt
        die "$what failed"
    }
    puts "== $what ([format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s)"
    return $txt
}
# ---- 1. extraction for simulation (the flow of record, RF options: see the header)
set pins "TANKP TANKN B0 B1 B2 B3 VDD VSS"
set pexdir [file join $out pex]
set pex [file join $pexdir bank_pex_rf.spice]
set txt [step "pex_magic -merge fingers -rmin 0.01" tclsh [file join $root scripts pex_magic.tcl] -gds $gds -topcell bank -pins $pins \
    -out $pex -run_dir [file join $pexdir run] -merge fingers -rmin 0.01]
puts [join [lsearch -all -inline -regexp [split $txt \n] {devices =|removed|net C vs|shorted|MOS:|top-plate paths|landing TopMetal1}] \n]
# one line per distinct top-plate path (cap name and position dropped)
set seen {}
foreach line [split $txt \n] {
    if {[regexp {^\s+X\S+\s+(\S+)\s+MIM \(\s*\S+,\s*\S+\)\s+(.*)$} $line -> net rest] && $rest ni $seen} { lappend seen $rest; puts "  top path: $rest" }
}
# ---- 2. bank Q
set qtxt [step "bank_q" tclsh [file join $root scripts bank_q.tcl] -pex $pex -out [file join $out q] -corners $qc]
puts $qtxt
set fails 0
proc check {name ok meas lim} {
    global fails
    puts [format "CHECK %-52s measured %-22s limit %-14s -> %s" $name $meas $lim [expr {$ok ? "PASS" : "FAIL"}]]
    if {!$ok} { incr fails }
}
# extracted bank: its loss term within the hand analysis's budget (section 3: 0.016 in 1/Q_t at code 15),
# and binary weights: the capacitance each bit adds, C(2^i) - C(0), within 10 % of 2^i times the LSB's
set budget 0.016
set qr [dict create]
foreach {- k c v} [regexp -all -inline -line {^RESULT\s+(\S+)\s+(\S+)\s+(\S+)$} $qtxt] { dict set qr $k,$c $v }
foreach corner [lmap c [split [string trim $qc] " "] {join [split $c ,] _}] {
    if {![dict exists $qr qterm_post,$corner]} { die "bank_q printed no qterm_post for $corner" }
    set t [dict get $qr qterm_post,$corner]
    check "$corner bank term in 1/Q_t, code 15 (post)" [expr {$t <= $budget}] [format %.4f $t] "<= $budget"
    set c0 [dict get $qr C_post_c0,$corner]
    set d0 [expr {[dict get $qr C_post_c1,$corner] - $c0}]
    foreach i {1 2 3} {
        set di [expr {[dict get $qr C_post_c[expr {1<<$i}],$corner] - $c0}]
        set ratio [expr {$di/($d0*(1<<$i))}]
        check "$corner bit $i weight dC/(2^i dC0) (post)" [expr {abs($ratio-1) <= 0.10}] [format %.3f $ratio] "1 +- 0.10"
    }
}
# ---- 3. tank bench pre vs post
if {[llength $points]} {
    set corners {}; set codes {}
    foreach p $points { lassign [split $p :] c k; if {$c ni $corners} { lappend corners $c }; if {$k ni $codes} { lappend codes $k } }
    # the runner takes corners x codes; runs every code at every listed corner (a few more runs than points)
    foreach which {pre post} {
        set args [list tclsh [file join $root scripts run_core_benches.tcl] --only [join $corners " "] --codes [join $codes " "] \
            --jobs $jobs --out [file join $out bench_$which]]
        if {$which eq "post"} { lappend args --bank-netlist $pex }
        set t0 [clock milliseconds]
        set rc [catch {exec {*}$args 2>@1} btxt($which)]
        set f [open [file join $out bench_$which.log] w]; puts $f $btxt($which); close $f
        if {$rc && ![regexp {run_core_benches: \d+ run\(s\) failed} $btxt($which)]} { puts $btxt($which); die "tank bench ($which) failed" }
        puts "== tank bench $which ([format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s)"
        foreach line [split $btxt($which) \n] {
            if {[regexp {^(\S+)\s+code\s+(\d+)\s+f\s+(\S+) GHz\s+Vpp\s+(\S+) V} $line -> c k fg v]} { set F($which,$c,$k) $fg; set V($which,$c,$k) $v }
            if {[regexp {^FAIL (\S+) code (\d+): (.*)$} $line -> c k msg]} { set E($which,$c,$k) $msg }
        }
    }
    puts [format "%-30s %4s %10s %10s %9s %8s %8s %8s %8s" corner code f_pre/GHz f_post/GHz df/MHz df/% Vpp_pre Vpp_post dVpp/%]
    foreach p $points {
        lassign [split $p :] c k
        foreach which {pre post} {
            if {[info exists E($which,$c,$k)]} { check "$c code $k $which runs" 0 $E($which,$c,$k) "oscillates" }
            if {![info exists F($which,$c,$k)]} { die "no $which result for $c code $k (see [file join $out bench_$which.log])" }
        }
        set df [expr {($F(post,$c,$k) - $F(pre,$c,$k))*1e3}]
        puts [format "%-30s %4d %10.4f %10.4f %+9.1f %+8.2f %8.3f %8.3f %+8.1f" $c $k $F(pre,$c,$k) $F(post,$c,$k) $df \
            [expr {($F(post,$c,$k)/$F(pre,$c,$k) - 1)*100}] $V(pre,$c,$k) $V(post,$c,$k) [expr {($V(post,$c,$k)/$V(pre,$c,$k) - 1)*100}]]
        puts "RESULT f_pre $c:$k $F(pre,$c,$k)"
        puts "RESULT f_post $c:$k $F(post,$c,$k)"
        puts "RESULT vpp_post $c:$k $V(post,$c,$k)"
    }
    # the spec rows on the post-layout figures, by the project's spec checker
    set res [file join $out bench_post results.tsv]
    set rc [catch {exec tclsh [file join $root scripts check_spec.tcl] $res --rows band_lo,band_hi,swing 2>@1} ctxt]
    regsub {\nchild process exited abnormally$} $ctxt {} ctxt
    puts "== spec rows on the extracted bank (scripts/check_spec.tcl, post-layout runs only)"
    puts $ctxt
    foreach line [split $ctxt \n] {
        if {[regexp {^\s*(band_lo|band_hi|swing)\s.*?\s(\S+) (GHz|Vpp)\s+(\S+)\s+([<>]=) (\S+)\s.*\m(PASS|FAIL)\M} $line -> row val unit corner op lim v]} {
            check "post-layout $row (worst: $corner)" [expr {$v eq "PASS"}] "$val $unit" "$op $lim"
        }
    }
    if {$rc && ![regexp {FAIL} $ctxt]} { die "check_spec.tcl failed: $ctxt" }
}
puts [format "postlayout_bank: %.1f s" [expr {([clock milliseconds]-$t_all)/1000.0}]]
puts "SUMMARY failures = $fails"
exit [expr {$fails ? 1 : 0}]
