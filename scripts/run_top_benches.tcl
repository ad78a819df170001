#!/usr/bin/env tclsh
# scripts/run_top_benches.tcl — plain-ngspice runner of the ablo_top benches of record: the SAME bench files
# CACE runs (cace/templates/tb_top_static.sch, tb_top_startup.sch, tb_top_off.sch; their headers define
# every measure), netlisted with xschem as CACE does, CACE{...} substituted as CACE does, one ngspice -b per
# run in a run folder laid out as CACE's (OUT/runs/RUN_plain/parameters/<set>/run_<k>/; the spiral models in
# OUT/runs/spiral_ct/). Rows from the raw figures by scripts/lib/top_bench.tcl (shared with run_top_cace.tcl).
# Usage: tclsh scripts/run_top_benches.tcl [--short|--full] [-j N] [--out DIR] [--blocks DIR] [--reuse]
#   --short (default) the CI short set = the parameters of cace/ablo_top.yaml (read from it, so CACE and this
#           runner run the same conditions). Corners and reasons:
#           static: typ codes 0 7 8 15 (band edges and the MSB step, the largest DNL of a binary bank);
#             band_lo worst ff/cap bcs/1.32 V/-40 C/L -5 % codes 14 15 (least C, largest swing -> least
#             average gate C); band_hi worst ss/cap wcs/1.08 V/85 C/L +5 % code 0, and codes 4 5 there: the largest
#             in-band step (step ~ f^3 L dC: highest L and C, at the top of the band; measured at all 16 codes); swing worst ss/wcs/
#             wcs/1.08 V/85 C/L -5 % code 15 (least tail current, lowest spiral Q, lowest Rp); current worst
#             ff/bcs/bcs/1.32 V/85 C code 0 (highest bias current); duty: these corners span the buffer's
#             slow/fast extremes, plus sf/85 C/1.08 V (its trip-point skew corner); MC seeds 1-5 (duty_mc).
#           startup (code 15: lowest Rp, slowest growth): typ; sf/wcs/wcs/1.08 V/-40 C (longest sequencer
#             pre-charge, blocks/seq README); ff/bcs/bcs/1.32 V/85 C (most current, shortest pre-charge).
#           off: tt/ss/ff x 1.08/1.2/1.32 V at 27 C (the row; leakage is worst at ff 1.32 V), ff 1.32 V 85 C.
#   --full  the main job (make): MEASURED cost per run on this machine (one ngspice thread): static ~20 s,
#           startup ~120 s (10 ps step), off 2 s. Every code at every one of the 405 PVT corners (x3 L margins) would be
#           19 440 static runs = 97 CPU-hours, so the full set is reduced, for these reasons:
#           A  band edges at all 405 corners (mos tt/ss/ff/sf/fs x cap x res typ/bcs/wcs x VDD 1.08/1.2/1.32 x
#              -40/27/85 C): code 15 with spiral L -5 % (band_lo worst) and code 0 with L +5 % (band_hi worst),
#              810 runs; they give band_lo, band_hi, swing, i_core, i_active and duty_corner at every corner.
#           B  every code (0..15) at the corners that bound each row in A: highest f(15), lowest f(0), least
#              Vpp, duty farthest from 50 %, and typical (L x1): band_step and swing at every code there
#              (the step grows with L and C, i.e. at the band_hi corner; monotonicity is checked there too).
#           MC 30 seeds (mos tt_mismatch + cap/res typ_mismatch, tt 27 C 1.2 V): static codes 0, 8, 15 (band,
#              duty_mc, current) and startup code 15 (settling, i_avg).
#           S  startup code 15 at typ and at each MOS corner x {wcs 1.08 V, bcs 1.32 V} x {-40, 85 C}
#              (21 runs), plus typ code 0.
#           O  off current at all 135 corners at 27 C (the row) and 85 C (information), 270 runs.
#           About 1 250 runs, ~ 27 000 CPU-s: ~ 60 min on 8 free cores (not run in issue 4: see the README).
#   --yaml FILE  take the short set from FILE instead of cace/ablo_top.yaml (design exploration only)
#   --sets A,B  only these parameters of the short set (e.g. static_swing,static_current for a planted fault)
#   -j N    parallel ngspice jobs (default: all cores, nproc); --out DIR (default build/top/short|full)
#   --blocks DIR  the blocks/ folder to netlist ablo_top from (planted faults pass a modified copy)
#   --reuse reuse a run folder whose deck, DUT netlist and spiral model are unchanged (cksum) and that ended
#           with exit 0 (resume an interrupted --full run; a re-run gives the same numbers anyway)
# Writes OUT/results.tsv (`row_id corner value unit`, scripts/check_spec.tcl format), OUT/info.tsv (figures
# for information), OUT/notes.txt, OUT/records.tsv (every run's raw figures, for the datasheet plots), and
# OUT/envelopes/<corner>.txt (start-up envelope per startup run). Prints progress (run k of N, time).
# Exit: 0 all runs ran and measured; 2 all ran but a note forced a row to fail (core did not start, CLK
# skipped cycles, not settled, ...: printed); 1 a tool failed or a simulation crashed.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lib top_bench.tcl]
source [file join $root scripts lib spiceinit.tcl]
proc die {msg} { puts stderr "run_top_benches: FAIL: $msg"; exit 1 }

set yaml_file [file join $root cace ablo_top.yaml]
set form short; set jobs 0; set out ""; set blocks [file join $root blocks]; set reuse 0; set only_sets {}
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        --short  { set form short }
        --full   { set form full }
        -j       { set jobs [lindex $argv [incr i]] }
        --out    { set out [file normalize [lindex $argv [incr i]]] }
        --blocks { set blocks [file normalize [lindex $argv [incr i]]] }
        --reuse  { set reuse 1 }
        --sets   { set only_sets [split [lindex $argv [incr i]] ,] }
        --yaml   { set yaml_file [file normalize [lindex $argv [incr i]]] }
        default  { die "unknown argument '$a' (usage: --short|--full, -j N, --out DIR, --blocks DIR, --reuse)" }
    }
}
if {![string is integer -strict $jobs] || $jobs < 0} { die "-j '$jobs': give a whole number of jobs >= 1" }
if {$jobs == 0} { set jobs [exec nproc] }
if {$out eq ""} { set out [file join $root build top $form] }
if {![file exists [file join $blocks ablo_top xschem ablo_top.sch]]} { die "--blocks $blocks has no ablo_top/xschem/ablo_top.sch" }
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
foreach t {xschem ngspice} { if {[auto_execok $t] eq ""} { die "$t not on PATH" } }
set t_start [clock seconds]
# a failed run must never leave an older table behind for a comparison to read
foreach f {results.tsv info.tsv records.tsv notes.txt} { file delete -force [file join $out $f] }

# ---- the short set: the parameters of cace/ablo_top.yaml (template + the product of its conditions)
proc yaml_sets {file} {
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set sets {}; set p ""; set in_cond 0
    foreach l $lines {
        if {[regexp {^  ([a-z0-9_]+):\s*$} $l -> name]} {
            if {$p ne ""} { lappend sets [list $p $tmpl $cd] }
            set p $name; set tmpl ""; set cd [dict create]; set in_cond 0; continue
        }
        if {$p eq ""} continue
        if {[regexp {^\s+template:\s*(\S+)\.sch\s*$} $l -> t]} { set tmpl $t }
        if {[regexp {^    conditions:\s*$} $l]} { set in_cond 1; continue }
        if {$in_cond && [regexp {^      ([a-z_]+):\s*\{enumerate:\s*\[([^\]]*)\]\}\s*$} $l -> c vals]} {
            dict set cd $c [lmap v [split $vals ,] { string trim $v }]
        }
    }
    if {$p ne ""} { lappend sets [list $p $tmpl $cd] }
    return $sets
}
proc product {cd} {
    set out [list [dict create]]
    foreach c $topb::conds {
        if {![dict exists $cd $c]} { error "condition '$c' missing" }
        set n {}
        foreach d $out { foreach v [dict get $cd $c] { lappend n [dict merge $d [dict create $c $v]] } }
        set out $n
    }
    return $out
}
# runs: list of {set tmpl conddict}
set runs {}
proc add {set tmpl c} { global runs; lappend runs [list $set $tmpl $c] }
if {$form eq "short"} {
    set yaml $yaml_file
    set known {}
    foreach s [yaml_sets $yaml] {
        lassign $s p tmpl cd
        lappend known $p
        if {[llength $only_sets] && $p ni $only_sets} continue
        if {$tmpl eq ""} { die "$yaml: parameter $p has no template" }
        if {[catch {product $cd} cl]} { die "$yaml: parameter $p: $cl" }
        foreach c $cl { add $p $tmpl $c }
    }
    foreach s $only_sets { if {$s ni $known} { die "--sets: no parameter '$s' in $yaml (parameters: [join $known {, }])" } }
} else {
    foreach m {tt ss ff sf fs} { foreach cp {typ bcs wcs} { foreach r {typ bcs wcs} { foreach v {1.08 1.2 1.32} { foreach t {-40 27 85} {
        add A_edges tb_top_static [topb::cond $m $cp $r $v $t 0.95 15 1]
        add A_edges tb_top_static [topb::cond $m $cp $r $v $t 1.05 0 1]
        if {$t != -40} { add O_off tb_top_off [topb::cond $m $cp $r $v $t 1 0 1] }
    }}}}}
    for {set s 1} {$s <= 30} {incr s} {
        foreach code {0 8 15} { add MC_static tb_top_static [topb::mc_cond $s $code] }
        add MC_startup tb_top_startup [topb::mc_cond $s 15]
    }
    add S_startup tb_top_startup [topb::cond tt typ typ 1.2 27 1 15 1]
    add S_startup tb_top_startup [topb::cond tt typ typ 1.2 27 1 0 1]
    foreach m {tt ss ff sf fs} { foreach {cr v} {wcs 1.08 bcs 1.32} { foreach t {-40 85} {
        add S_startup tb_top_startup [topb::cond $m $cr $cr $v $t 1 15 1]
    }}}
}
puts "run_top_benches --$form: [llength $runs] runs in the first stage, $jobs parallel jobs, out $out"

# ---- netlists and spiral models
set rdir [file join $out runs]
if {[catch {
    topb::spiral_models [file join $rdir spiral_ct] [concat [lmap r $runs { lindex $r 2 }] [list [topb::cond tt typ typ 1.2 27 1 0 1]]]
    set dut [topb::netlist_dut $blocks [file join $out netlist]]
    foreach t {tb_top_static tb_top_startup tb_top_off} { set tnet($t) [topb::netlist_template $blocks $t [file join $out tmpl $t]] }
} msg]} { die $msg }
puts "netlists: DUT $dut (from [file join $blocks ablo_top xschem ablo_top.sch]), templates in [file join $out tmpl]"

# ---- one stage: write run folders, run, read
set records {}; set failed {}; set nrun 0; set nreused 0; set rundirs {}
proc stage {label rl} {
    global rdir dut tnet jobs reuse records failed nrun nreused rundirs
    set todo {}; set items {}
    foreach r $rl {
        lassign $r set tmpl c
        set dir [file join $rdir RUN_plain parameters $set run_[topb::corner_name $c]_c[dict get $c code]]
        file mkdir $dir
        set vals [dict merge $c [dict create simpath $dir DUT_path $dut filename $tmpl N 0]]
        set deck [topb::substitute $tnet($tmpl) $vals]
        set spiral [file join $rdir spiral_ct spiral_ct_T[dict get $c temperature]_L[dict get $c lscale].spice]
        set f [open [file join $dir $tmpl.spice] w]; puts -nonewline $f $deck; close $f
        set stamp [exec cksum [file join $dir $tmpl.spice] $dut $spiral]
        set stamp [join [lmap l [split $stamp \n] { lrange $l 0 1 }] " "]
        set datafile [file join $dir ${tmpl}_0.data]
        set ok 0
        if {$reuse && [file exists [file join $dir stamp]] && [file exists [file join $dir rc]] && [file exists $datafile]} {
            set f [open [file join $dir stamp]]; set old [string trim [read $f]]; close $f
            set f [open [file join $dir rc]]; set orc [string trim [read $f]]; close $f
            if {$old eq $stamp && $orc eq "0"} { set ok 1; incr nreused }
        }
        if {!$ok} {
            file delete -force $datafile [file join $dir rc] [file join $dir envelope.txt]
            spiceinit::write $dir
            set f [open [file join $dir stamp] w]; puts $f $stamp; close $f
            lappend todo [list $dir $tmpl.spice]
        }
        lappend items [list $dir $tmpl $c $datafile]
        lappend rundirs $dir
    }
    # longest runs first (start-up benches), so the parallel slots stay full at the end
    set todo [concat [lsearch -all -inline -glob $todo {*tb_top_startup.spice}] [lsearch -all -inline -not -glob $todo {*tb_top_startup.spice}]]
    incr nrun [llength $todo]
    set dt [topb::run_parallel $todo $jobs $label 3600]
    puts "$label: [llength $items] runs ([expr {[llength $items]-[llength $todo]}] reused), $dt s wall"
    set got {}
    foreach it $items {
        lassign $it dir tmpl c datafile
        if {[catch {topb::read_run $dir $tmpl $datafile} v]} { lappend failed "$label [topb::corner_name $c] code [dict get $c code]: $v"; continue }
        lappend records [list $tmpl $c $v]
        lappend got [list $tmpl $c $v $dir]
    }
    return $got
}
set got [stage [expr {$form eq "short" ? "short set" : "stage A+MC+S+O"}] $runs]

# ---- full: stage B, every code at the corners that bound each row in stage A
if {$form eq "full"} {
    set pick [dict create]
    set best_lo ""; set best_hi ""; set best_v ""; set best_d ""
    foreach g $got {
        lassign $g tmpl c v
        if {$tmpl ne "tb_top_static" || [dict get $c seed] != 1 || [string match *mismatch* [dict get $c mos]]} continue
        set fg [dict get $v f_hz]; set code [dict get $c code]
        if {$fg <= 0} continue
        if {$code == 15 && ($best_lo eq "" || $fg > [lindex $best_lo 0])} { set best_lo [list $fg $c] }
        if {$code == 0 && ($best_hi eq "" || $fg < [lindex $best_hi 0])} { set best_hi [list $fg $c] }
        if {$best_v eq "" || [dict get $v vpp] < [lindex $best_v 0]} { set best_v [list [dict get $v vpp] $c] }
        set dd [expr {abs([dict get $v duty_pct]-50.0)}]
        if {$best_d eq "" || $dd > [lindex $best_d 0]} { set best_d [list $dd $c] }
    }
    set bl {}
    foreach {why b} [list "highest f(15)" $best_lo "lowest f(0)" $best_hi "least Vpp" $best_v "duty farthest from 50 %" $best_d] {
        if {$b eq ""} continue
        set c [lindex $b 1]
        puts "stage B: every code at [topb::corner_name $c] ($why)"
        lappend bl $c
    }
    lappend bl [topb::cond tt typ typ 1.2 27 1 0 1]
    set seen {}; set brl {}
    foreach c $bl {
        set cn [topb::corner_name $c]
        if {$cn in $seen} continue
        lappend seen $cn
        for {set code 0} {$code < 16} {incr code} { lappend brl [list B_codes tb_top_static [dict replace $c code $code]] }
    }
    if {[catch {topb::spiral_models [file join $rdir spiral_ct] [lmap r $brl { lindex $r 2 }]} msg]} { die $msg }
    stage "stage B" $brl
}

# ---- rows
lassign [topb::rows $records] lines notes info
set hdr "# ablo_top benches of record (scripts/run_top_benches.tcl --$form, plain ngspice): row_id corner value unit"
topb::write_tsv [file join $out results.tsv] $hdr $lines
topb::write_tsv [file join $out info.tsv] "# ablo_top figures for information (not spec rows): what corner value unit" $info
set rec {}
foreach r $records {
    lassign $r tmpl c v
    lappend rec [list $tmpl [topb::corner_name $c] [dict get $c code] {*}[dict values $v]]
}
topb::write_tsv [file join $out records.tsv] "# template corner code then the template's columns: static $topb::columns(tb_top_static); startup $topb::columns(tb_top_startup); off $topb::columns(tb_top_off)" $rec
# envelopes of this run's start-up runs only (run folders of earlier runs may remain under OUT/runs)
file delete -force [file join $out envelopes]
file mkdir [file join $out envelopes]
foreach d $rundirs {
    set f [file join $d envelope.txt]
    if {[file exists $f]} { file copy -force $f [file join $out envelopes [string range [file tail $d] 4 end].txt] }
}
set f [open [file join $out notes.txt] w]; puts $f [join [concat $failed $notes] \n]; close $f
foreach n $notes { puts "NOTE $n" }
foreach n $failed { puts "FAILED $n" }
puts [format "run_top_benches --%s: %d runs (%d simulated, %d reused), %d values, %d notes, %d failed, %d s wall; results %s" \
    $form [llength $records] $nrun $nreused [llength $lines] [llength $notes] [llength $failed] [expr {[clock seconds]-$t_start}] [file join $out results.tsv]]
if {[llength $failed]} { exit 1 }
if {[llength $notes]} { exit 2 }
exit 0
