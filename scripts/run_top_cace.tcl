#!/usr/bin/env tclsh
# scripts/run_top_cace.tcl — runs the CACE datasheet of the whole oscillator, cace/ablo_top.yaml (the short
# set of the ablo_top benches of record), in batch, and writes the rows from the raw figures CACE produced
# to OUT/results.tsv (`row_id corner value unit`, scripts/check_spec.tcl format) with the same code as the
# plain-ngspice runner (scripts/lib/top_bench.tcl: topb::rows), so the two tables can be compared figure
# by figure (tests/test_top.tcl).
# Run: tclsh scripts/run_top_cace.tcl [-j N] [--out DIR] [--sets P1,P2]      (needs `make venv`)
#   --sets: only these parameters of cace/ablo_top.yaml (CACE -p), e.g. the CI subset of tests/test_top.tcl
# Steps: (1) the spiral models the templates include, in RUNS/spiral_ct/ (four levels above each CACE run
# folder RUNS/RUN_*/parameters/<p>/run_<k>); (2) .venv/bin/cace on cace/ablo_top.yaml (DUT netlisted by
# CACE from blocks/ablo_top/xschem/ablo_top.sch with that folder's xschemrc); (3) every run's
# conditions.yaml and <template>_<k>.data (the raw numbers ngspice wrote) — never CACE's verdict.
# CACE's exit code 0 = pass, 2 = a CACE limit failed (still a good run); anything else, a missing run
# folder or a missing/non-numeric value is a failure (exit 1). Exit 2 if a note forced a row to fail.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source scripts/lib/top_bench.tcl
proc die {msg} { puts stderr "run_top_cace: $msg"; exit 1 }

set jobs 0; set out [file join $root build top cace]; set only_sets {}
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -j      { set jobs [lindex $argv [incr i]] }
        --out   { set out [file normalize [lindex $argv [incr i]]] }
        --sets  { set only_sets [split [lindex $argv [incr i]] ,] }
        default { die "unknown argument '$a' (usage: run_top_cace.tcl \[-j N\] \[--out DIR\] \[--sets P1,P2\])" }
    }
}
if {![string is integer -strict $jobs] || $jobs < 0} { die "-j '$jobs': give a whole number of jobs >= 1" }
if {$jobs == 0} { set jobs [exec nproc] }
set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
set ::env(PDK) ihp-sg13g2
set cace [file join $root .venv bin cace]
if {![file executable $cace]} { die "$cace not found: run `make venv` first" }
foreach t {ngspice xschem} { if {[auto_execok $t] eq ""} { die "$t not on PATH" } }
set datasheet cace/ablo_top.yaml
set runs [file join $out runs]
set t0 [clock seconds]
# a failed run must never leave an older table behind for a comparison to read
foreach f {results.tsv info.tsv} { file delete -force [file join $out $f] }

# ---- (1) spiral models for every temperature x lscale of the datasheet
set f [open $datasheet]; set y [read $f]; close $f
foreach p $only_sets { if {![regexp -line "^  $p:\\s*\$" $y]} { die "--sets: no parameter '$p' in $datasheet" } }
set pargs [expr {[llength $only_sets] ? [list -p {*}$only_sets] : {}}]
set temps {}; set lsc {}
foreach {- v} [regexp -all -inline -line {^\s+temperature:\s*\{enumerate:\s*\[([^\]]*)\]\}} $y] { foreach x [split $v ,] { lappend temps [string trim $x] } }
foreach {- v} [regexp -all -inline -line {^\s+lscale:\s*\{enumerate:\s*\[([^\]]*)\]\}} $y] { foreach x [split $v ,] { lappend lsc [string trim $x] } }
set cl {}
foreach t [lsort -unique $temps] { foreach l [lsort -unique $lsc] { lappend cl [topb::cond tt typ typ 1.2 $t $l 0 1] } }
if {![llength $cl]} { die "$datasheet: no temperature/lscale conditions found" }
if {[catch {topb::spiral_models [file join $runs spiral_ct] $cl} msg]} { die $msg }

# ---- (2) CACE
file mkdir $runs
set before [glob -nocomplain -directory $runs -type d RUN_*]
set log [file join $out cace.log]
set t1 [clock seconds]
set rc [catch {exec $cace $datasheet {*}$pargs --run-path $runs --max-runs 4 -j $jobs --parallel-parameters $jobs \
        --source schematic --no-plot --no-progress-bar > $log 2>@1} msg opts]
set code 0
if {$rc} {
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] ne "CHILDSTATUS"} { die "cace did not run: $msg" }
    set code [lindex $ec 2]
}
set tcace [expr {[clock seconds]-$t1}]
if {$code ni {0 2}} { die "cace exited $code (1 error, 3 unknown, 4 cancelled); see $log" }
set new {}
foreach d [glob -nocomplain -directory $runs -type d RUN_*] { if {$d ni $before} { lappend new $d } }
if {[llength $new] != 1} { die "cace exited $code but made [llength $new] new run folders under $runs; see $log" }
set run [lindex $new 0]
if {[file exists $run/error.log] && [file size $run/error.log] > 0} {
    set f [open $run/error.log]; set e [read $f]; close $f
    die "cace logged errors (exit $code):\n$e"
}

# ---- (3) raw figures -> rows
set params [lsort [glob -nocomplain -directory $run/parameters -type d *]]
if {![llength $params]} { die "no parameters in $run/parameters; see $log" }
set records {}
foreach pdir $params {
    set p [file tail $pdir]
    if {![regexp -line "^  $p:\\s*\$" $y]} { die "$run: parameter folder $p is not in $datasheet" }
    set rl [lsort [glob -nocomplain -directory $pdir -type d run_*]]
    if {![llength $rl]} { die "$p: no simulation runs in $pdir" }
    foreach r $rl {
        if {![regexp {run_0*([0-9]+)$} $r -> idx]} { die "$r: odd run folder name" }
        set f [open $r/conditions.yaml]; set ctext [read $f]; close $f
        set c [dict create]
        foreach k $topb::conds {
            if {![regexp -line "^$k:\\s*'?(\[^'\\s\]+)'?\\s*\$" $ctext -> v]} { die "$r/conditions.yaml: no $k" }
            dict set c $k $v
        }
        set tmpl ""
        foreach t [array names topb::columns] { if {[file exists $r/${t}_$idx.data]} { set tmpl $t } }
        if {$tmpl eq ""} { die "$p run $idx ([topb::corner_name $c]): no result file in $r (see $r for ngspice's output)" }
        if {[catch {topb::read_data $r/${tmpl}_$idx.data $tmpl} v]} { die "$p run $idx: $v" }
        lappend records [list $tmpl $c $v]
    }
}
lassign [topb::rows $records] lines notes info
topb::write_tsv [file join $out results.tsv] "# ablo_top short set via CACE (scripts/run_top_cace.tcl, run [file tail $run], cace exit $code): raw figures, not CACE's verdict" $lines
topb::write_tsv [file join $out info.tsv] "# ablo_top figures for information via CACE: what corner value unit" $info
foreach n $notes { puts "NOTE $n" }
puts [format "run_top_cace: %d runs, %d values written to %s (cace exit %d, cace %d s, total %d s, run folder %s)" \
    [llength $records] [llength $lines] [file join $out results.tsv] $code $tcace [expr {[clock seconds]-$t0}] $run]
exit [expr {[llength $notes] ? 2 : 0}]
