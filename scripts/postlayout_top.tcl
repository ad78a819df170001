#!/usr/bin/env tclsh
# scripts/postlayout_top.tcl — ablo_top after layout: the SAME benches of record as the schematic
# (cace/templates/tb_top_static.sch, tb_top_startup.sch, tb_top_off.sch, netlisted and substituted by
# scripts/lib/top_bench.tcl exactly as scripts/run_top_benches.tcl does), with the DUT = the extracted netlist
# (build/ablo_top/pex/ablo_top_pex.spice: Magic R/C, the spiral as its model instance XL1 spiral_ct, whose
# model the bench includes from geometry/spiral.tcl) instead of the xschem netlist. With -pre 1 the same runs
# are made on the schematic netlist too (pre vs post from one script, same decks).
# Run: tclsh scripts/postlayout_top.tcl [-form short|ci] [-pre 0|1] [-pex FILE] [-out DIR] [-j 2]
#   -form short (default, ~30 min on 2 cores with -pre 1): typical + the two extremes per row, as the
#         benches' short set (cace/ablo_top.yaml) chooses them:
#         static  tt/typ/typ/1.2 V/27 C codes 0 and 15; band_lo worst ff/bcs/bcs/1.32 V/-40 C/L-5 % code 15;
#                 band_hi worst ss/wcs/wcs/1.08 V/85 C/L+5 % code 0; swing worst ss/wcs/wcs/1.08 V/85 C/L-5 %
#                 code 15; current worst ff/bcs/bcs/1.32 V/85 C code 0; duty sf/typ/typ/1.08 V/85 C code 8;
#                 Monte Carlo (mismatch libraries, tt 27 C 1.2 V) seeds 1-3 code 8 (duty_mc, short)
#         startup code 15 (lowest Rp, slowest growth): typ; sf/wcs/wcs/1.08 V/-40 C; ff/bcs/bcs/1.32 V/85 C
#         off     tt 1.2 V and ff 1.32 V at 27 C (leakage worst at ff 1.32 V)
#   -form ci: static typ code 15 only (tests/test_layout_top.tcl; the extracted start-up run alone takes ~11 min,
#         measured, too long for CI's 2 cores: the start-up rows are post-layout checked by -form short)
# The start-up bench is 430 ns long (EN high 400 ns; i_avg adds the off-state remainder of the 40 us period
# analytically, see its header), so the full extracted netlist is simulated as it is, no reduction.
# Writes OUT/results.tsv (`row_id corner value unit`, read by scripts/check_spec.tcl), OUT/info.tsv, and with
# -pre 1 OUT/pre/results.tsv; prints each run's wall time. Exit 0 all ran, 1 a tool/simulation failed,
# 2 a run's note forced a row to fail (e.g. the core did not start).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lib top_bench.tcl]
source [file join $root scripts lib spiceinit.tcl]
proc die {msg} { puts stderr "postlayout_top: FAIL: $msg"; exit 1 }
set opt [dict create -form short -pre 0 -pex [file join $root build ablo_top pex ablo_top_pex.spice] \
    -out [file join $root build postlayout_top] -j 2]
foreach {k v} $argv {
    if {![dict exists $opt $k] || $v eq ""} { die "usage: postlayout_top.tcl \[-form short|ci\] \[-pre 0|1\] \[-pex FILE\] \[-out DIR\] \[-j N\]" }
    dict set opt $k $v
}
dict with opt {}
if {${-form} ni {short ci}} { die "-form '${-form}': short or ci" }
if {${-pre} ni {0 1}} { die "-pre '${-pre}': 0 or 1" }
set ncpu [exec nproc]
if {![string is integer -strict ${-j}] || ${-j} < 1 || ${-j} > $ncpu} { die "-j '${-j}': 1 to $ncpu (this machine's cores)" }
set pex [file normalize ${-pex}]
if {![file readable $pex]} { die "cannot read the extracted netlist $pex (run scripts/signoff_top.tcl first)" }
set f [open $pex]; set t [read $f]; close $f
if {![regexp -line {^\.subckt ablo_top EN BAND\[3\] BAND\[2\] BAND\[1\] BAND\[0\] VDD VSS TANKP TANKN CLK\s*$} $t]} {
    die "$pex: no '.subckt ablo_top' with the schematic's pins"
}
if {![regexp -line {^XL1 TANKP TANKN VDD VSS spiral_ct$} $t]} { die "$pex: no spiral model instance 'XL1 TANKP TANKN VDD VSS spiral_ct'" }
# the start-up bench probes the sequencer's output v(x1.en_tail) (its seq_delay figure). In the extracted
# netlist that unlabelled top-level net carries the name Magic gave it (a block port, e.g. x_core.EN_TAIL): the
# probe is pointed at it, nothing else in the deck changes
set en_tail_pex ""
foreach m [lsort -unique [regexp -all -inline {\m\S+\.EN_TAIL\M(?!\.)} $t]] { if {[string first " $m " $t] >= 0} { set en_tail_pex $m; break } }
if {$en_tail_pex eq "" && [regexp -line {\mEN_TAIL\M(?!\.)} $t]} { set en_tail_pex EN_TAIL }
if {$en_tail_pex eq ""} { die "$pex: no EN_TAIL net (the start-up bench probes it)" }
set out [file normalize ${-out}]
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
set t_start [clock seconds]

# ---- the runs {template condition}
proc C {args} { topb::cond {*}$args }
set runs {}
if {${-form} eq "ci"} {
    lappend runs [list tb_top_static [C tt typ typ 1.2 27 1 15 1]]
} else {
    foreach code {0 15} { lappend runs [list tb_top_static [C tt typ typ 1.2 27 1 $code 1]] }
    lappend runs [list tb_top_static [C ff bcs bcs 1.32 -40 0.95 15 1]]
    lappend runs [list tb_top_static [C ss wcs wcs 1.08 85 1.05 0 1]]
    lappend runs [list tb_top_static [C ss wcs wcs 1.08 85 0.95 15 1]]
    lappend runs [list tb_top_static [C ff bcs bcs 1.32 85 1 0 1]]
    lappend runs [list tb_top_static [C sf typ typ 1.08 85 1 8 1]]
    foreach s {1 2 3} { lappend runs [list tb_top_static [topb::mc_cond $s 8]] }
    lappend runs [list tb_top_startup [C tt typ typ 1.2 27 1 15 1]]
    lappend runs [list tb_top_startup [C sf wcs wcs 1.08 -40 1 15 1]]
    lappend runs [list tb_top_startup [C ff bcs bcs 1.32 85 1 15 1]]
    lappend runs [list tb_top_off [C tt typ typ 1.2 27 1 0 1]]
    lappend runs [list tb_top_off [C ff typ typ 1.32 27 1 0 1]]
}

# ---- netlists: templates as CACE makes them, the spiral models, the two DUTs
if {[catch {
    topb::spiral_models [file join $out spiral_ct] [lmap r $runs { lindex $r 1 }]
    foreach tm {tb_top_static tb_top_startup tb_top_off} { set tnet($tm) [topb::netlist_template [file join $root blocks] $tm [file join $out tmpl $tm]] }
    set duts [dict create post $pex]
    if {${-pre}} { dict set duts pre [topb::netlist_dut [file join $root blocks] [file join $out netlist]] }
} msg]} { die $msg }

# ---- run folders, two ngspice at once
set todo {}; set items {}
dict for {form dut} $duts {
    foreach r $runs {
        lassign $r tm c
        set dir [file join $out runs $form [string range $tm 7 end]_[topb::corner_name $c]_c[dict get $c code]]
        file delete -force $dir
        file mkdir $dir
        set vals [dict merge $c [dict create simpath $dir DUT_path $dut filename $tm N 0]]
        set deck [topb::substitute $tnet($tm) $vals]
        set sp [file join $out spiral_ct spiral_ct_T[dict get $c temperature]_L[dict get $c lscale].spice]
        # the bench includes its spiral model from CACE{simpath}/../../../../spiral_ct/ (CACE's run layout): here
        # the models are in OUT/spiral_ct
        regsub -all {\.include \S*/spiral_ct/(spiral_ct_T\S+\.spice)} $deck ".include [file join $out spiral_ct]/\\1" deck
        if {![string match "*$sp*" $deck]} { die "$tm: the deck does not include the spiral model $sp" }
        if {$form eq "post"} { set deck [string map [list v(x1.en_tail) v(x1.[string tolower $en_tail_pex])] $deck] }
        set f [open [file join $dir $tm.spice] w]; puts -nonewline $f $deck; close $f
        spiceinit::write $dir
        lappend todo [list $dir $tm.spice]
        lappend items [list $form $dir $tm $c]
    }
}
set todo [concat [lsearch -all -inline -glob $todo {*tb_top_startup.spice}] [lsearch -all -inline -not -glob $todo {*tb_top_startup.spice}]]
puts "postlayout_top -form ${-form}: [llength $todo] runs ([join [dict keys $duts] { + }]), ${-j} at a time, out $out"
set dt [topb::run_parallel $todo ${-j} "postlayout" 5400]

# ---- figures: per-run wall time (ngspice's own), rows
set failed {}
foreach form [dict keys $duts] { set rec($form) {} }
foreach it $items {
    lassign $it form dir tm c
    set wall ""
    if {[file exists [file join $dir ngspice.out]]} {
        set f [open [file join $dir ngspice.out]]; set lg [read $f]; close $f
        regexp {Total elapsed time \(seconds\) = (\S+)} $lg -> wall
        if {$wall eq ""} { regexp {Total analysis time \(seconds\) = (\S+)} $lg -> wall }
    }
    puts [format "  %-4s %-8s %-34s code %2d  %s s" $form [string range $tm 7 end] [topb::corner_name $c] [dict get $c code] $wall]
    if {[catch {topb::read_run $dir $tm [file join $dir ${tm}_0.data]} v]} { lappend failed "$form [topb::corner_name $c]: $v"; continue }
    lappend rec($form) [list $tm $c $v]
}
set nnotes 0
foreach form [dict keys $duts] {
    lassign [topb::rows $rec($form)] lines notes info
    set d [expr {$form eq "post" ? $out : [file join $out pre]}]
    set what [expr {$form eq "post" ? "extracted netlist [file tail $pex] (Magic R/C + spiral model)" : "schematic netlist (xschem)"}]
    topb::write_tsv [file join $d results.tsv] "# ablo_top $form-layout (scripts/postlayout_top.tcl -form ${-form}, $what): row_id corner value unit" $lines
    topb::write_tsv [file join $d info.tsv] "# ablo_top $form-layout figures for information: what corner value unit" $info
    foreach n $notes { puts "NOTE $form: $n" }
    incr nnotes [llength $notes]
}
foreach n $failed { puts "FAILED $n" }
puts "postlayout_top: [llength $items] runs, $dt s wall; results [file join $out results.tsv][expr {${-pre} ? " and [file join $out pre results.tsv]" : ""}]"
if {[llength $failed]} { exit 1 }
if {$nnotes} { exit 2 }
exit 0
