#!/usr/bin/env tclsh
# scripts/make_datasheet.tcl — the main job: runs every bench of record, holds the figures against
# the spec with scripts/check_spec.tcl and writes docs/datasheet.md (+ docs/top_*.png plots).
# Run: make  (or tclsh this file [-j N] [--form full|short]; N = parallel ngspice jobs of the top-level
#   runner, default nproc; --form short runs the CI short set instead of the full matrix: the datasheet then
#   says so in its header, for a quick look only, never the datasheet of record)
# Post-layout column: read from build/postlayout_top/results.tsv (scripts/postlayout_top.tcl, another issue;
#   same `row corner value unit` format) when present; '-' and "not run" otherwise, never an estimate.
# Benches: the spiral Y11 bench (CACE + plain ngspice, must agree), the ablo_top benches of record —
# full matrix with plain ngspice (scripts/run_top_benches.tcl --full --reuse, ~1 h on 8 cores from a clean
# build; --reuse keeps a run whose deck, DUT netlist and spiral model are unchanged) and the short set
# with CACE (scripts/run_top_cace.tcl), which must agree with the full run on every figure both measured.
# Phase noise (pn_1m): the noise bench's short set (typical + the two corners that bound the row, docs/phase_noise.md);
# its --full form (every code at those corners, ~64 runs) is left to a by-hand run: the short set's margin is
# over 20 dB (docs/phase_noise.md), and the CPU goes to the chip matrix.
# Rows that no bench measures yet show the hand-analysis estimate from docs/hand_estimates.tsv,
# marked "hand estimate, not measured"; they are never counted as passing.
# Exit 1 if a bench crashes, the two runners disagree, or a measured row fails its limit (the
# datasheet is written in every case but a crash).
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source scripts/lib/spec.tcl
spec::load
set jobs 0; set form full
for {set i 0} {$i < $argc} {incr i} {
    switch -- [lindex $argv $i] {
        -j     { set jobs [lindex $argv [incr i]] }
        --form { set form [lindex $argv [incr i]] }
        default { puts stderr "make_datasheet: unknown argument '[lindex $argv $i]' (usage: -j N, --form full|short)"; exit 1 }
    }
}
if {$form ni {full short}} { puts stderr "make_datasheet: --form '$form': give full or short"; exit 1 }
if {![string is integer -strict $jobs] || $jobs < 0} { puts stderr "make_datasheet: -j '$jobs' is not a job count"; exit 1 }
if {$jobs == 0} { set jobs [exec nproc] }

# bench -> {command, results file, exit codes that mean "ran" (2 = ran, a note forced a row to fail)}
set benches [list \
    spiral_y11_cace  [list {tclsh scripts/run_cace.tcl} build/cace/results.tsv {0}] \
    spiral_y11_plain [list {tclsh scripts/spiral_bench.tcl geometry/spiral.tcl} build/spiral/results.tsv {0}] \
    top_plain_$form   [list [list tclsh scripts/run_top_benches.tcl --$form --reuse -j $jobs] build/top/$form/results.tsv {0 2}] \
    top_cace_short   [list [list tclsh scripts/run_top_cace.tcl -j $jobs] build/top/cace/results.tsv {0 2}] \
    noise_short      [list [list tclsh scripts/run_noise_bench.tcl --short -j [expr {min($jobs, 4)}] --out [file normalize build/noise_short]] build/noise_short/results.tsv {0}] \
]
set agree_tol 0.005 ;# 0.5 %: both run the same deck on the same model; only print rounding differs
set t0 [clock seconds]
set k 0
array set took {}
foreach {name b} $benches {
    lassign $b cmd res okc
    puts "== bench [incr k] of [expr {[llength $benches]/2}]: $name: $cmd"
    set tb [clock seconds]
    file delete -force $res
    set rc [catch {exec {*}$cmd >@stdout 2>@stderr} msg opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    if {$code ni $okc} { puts stderr "make_datasheet: bench $name failed (exit $code): $msg"; exit 1 }
    if {![file exists $res]} { puts stderr "make_datasheet: bench $name wrote no $res"; exit 1 }
    set took($name) [expr {[clock seconds]-$tb}]
    puts "   $name took $took($name) s"
}

proc read_results {path} {
    set d [dict create]
    set f [open $path]
    foreach line [split [read $f] \n] {
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
        lassign [regexp -all -inline {\S+} $line] id c v u
        dict set d "$id $c" $v
    }
    close $f
    return $d
}
# CACE vs plain ngspice. Spiral: every figure of one must be in the other. Top: CACE runs the short set,
# the plain runner the full matrix; every CACE figure the full run also measured must agree.
proc compare {a b tol what {subset 0}} {
    set worst 0.0; set n 0; set only {}
    foreach k [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        if {![dict exists $a $k] || ![dict exists $b $k]} {
            if {!$subset || [dict exists $a $k]} { lappend only $k }
            continue
        }
        # band_step at a corner is the largest step over the codes run there: the full run has all 16 codes
        # where the short set has 4, so the two are different measures (tests/test_top.tcl compares CACE and
        # plain ngspice on the same short set, band_step included)
        if {$subset && [string match "band_step *" $k]} { continue }
        incr n
        set x [dict get $a $k]; set y [dict get $b $k]
        set d [expr {abs($x-$y)/max(abs($y),1e-30)}]
        if {$d > $worst} { set worst $d }
        if {$d > $tol} { puts stderr "make_datasheet: $what: CACE $k = $x, plain ngspice = $y (differ by [format %.3g [expr {$d*100}]] % > [expr {$tol*100}] %)"; exit 1 }
    }
    if {!$subset && [llength $only]} { puts stderr "make_datasheet: $what: measured by only one runner: [lrange $only 0 4]"; exit 1 }
    return [list $n $worst [llength $only]]
}
lassign [compare [read_results build/cace/results.tsv] [read_results build/spiral/results.tsv] $agree_tol spiral] n_sp w_sp
lassign [compare [read_results build/top/cace/results.tsv] [read_results build/top/$form/results.tsv] $agree_tol top [expr {$form eq "full"}]] n_top w_top n_short_only
puts "CACE and plain ngspice agree: spiral $n_sp figures (worst [format %.2g [expr {$w_sp*100}]] %), top $n_top figures (worst [format %.2g [expr {$w_top*100}]] %; $n_short_only short-set-only figures are compared in tests/test_top.tcl)"
if {$n_top < 20} { puts stderr "make_datasheet: only $n_top CACE top figures overlap the full run (expected the short set's corners in it)"; exit 1 }
# the area row is measured on the drawn layout by scripts/signoff_top.tcl (make layout-top, run before this by `make`)
set area_tsv build/ablo_top/results.tsv
if {![file exists $area_tsv]} { puts stderr "make_datasheet: no $area_tsv: run `make layout-top` first (the area row is measured on the drawn GDS)"; exit 1 }
# the CACE short set's figures count too: its corners are chosen per row (e.g. band_step's worst corner), and
# the full set runs all 16 codes only at the corners that bound the band edges
set results [list build/cace/results.tsv build/top/$form/results.tsv build/top/cace/results.tsv build/noise_short/results.tsv $area_tsv]

set measured {}
foreach id $spec::rows { if {[dict get $spec::row($id) bench] ne ""} { lappend measured $id } }
file mkdir build
set rc [catch {exec tclsh scripts/check_spec.tcl {*}$results --rows [join $measured ,] --summary build/summary.tsv 2>@1} out]
puts $out
if {![file exists build/summary.tsv]} { puts stderr "make_datasheet: check_spec wrote no summary"; exit 1 }

# plots (project venv: matplotlib pinned in requirements.txt)
set py [file join $root .venv bin python]
if {![file executable $py]} { puts stderr "make_datasheet: $py not found: run `make venv`"; exit 1 }
if {[catch {exec $py scripts/plot_top.py build/top/$form docs 2>@1} msg]} { puts stderr "make_datasheet: plots failed: $msg"; exit 1 }
puts $msg

array set sum {}
set f [open build/summary.tsv]
foreach line [split [string trim [read $f]] \n] { set sum([lindex [split $line \t] 0]) [split $line \t] }
close $f
array set hand {}
if {[file exists docs/hand_estimates.tsv]} {
    set f [open docs/hand_estimates.tsv]
    foreach line [split [read $f] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set p [split $line \t]
        set hand([lindex $p 0]) [lrange $p 1 end]
    }
    close $f
}
proc tsv_lines {path} {
    set o {}
    if {![file exists $path]} { return $o }
    set f [open $path]
    foreach l [split [read $f] \n] { if {[string trim $l] ne "" && [string index $l 0] ne "#"} { lappend o [split $l \t] } }
    close $f
    return $o
}

set md {}
lappend md "# Ablo datasheet" ""
lappend md "Generated by \`make\` (scripts/make_datasheet.tcl) on [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1]; do not edit by hand." ""
lappend md "Spiral rows: CACE (cace/ablo.yaml); the plain-ngspice runner (scripts/spiral_bench.tcl) ran the same bench and agreed within [format %.2g [expr {$w_sp*100}]] % on every figure."
if {$form eq "full"} {
    lappend md "Chip rows: the ablo_top benches of record (cace/templates/tb_top_*.sch, DUT blocks/ablo_top/xschem/ablo_top.sch) over the full matrix with plain ngspice (scripts/run_top_benches.tcl --full); CACE (cace/ablo_top.yaml, scripts/run_top_cace.tcl) ran the short set of the same benches and agreed within [format %.2g [expr {$w_top*100}]] % on the $n_top figures the full run also measured." ""
} else {
    lappend md "**SHORT FORM** (\`make_datasheet.tcl --form short\`): chip rows from the CI short set only (typical + the extreme corners of each row + 5 Monte Carlo seeds, reasons in scripts/run_top_benches.tcl), not the full matrix of record. Benches cace/templates/tb_top_*.sch, DUT blocks/ablo_top/xschem/ablo_top.sch, plain ngspice (scripts/run_top_benches.tcl --short); CACE (scripts/run_top_cace.tcl) ran the same set and agreed within [format %.2g [expr {$w_top*100}]] % on all $n_top figures." ""
}
lappend md "Limits from spec/ablo_spec.tcl (milestone 1, see docs/hand_analysis.md). *Worst* is the value with the least margin over every corner run; the bench column links the bench of record." ""
# post-layout figures (scripts/postlayout_top.tcl of another issue): worst per row with scripts/check_spec.tcl
set pl_file build/postlayout_top/results.tsv
array set plsum {}
set pl_note "not run: $pl_file absent"
if {[file exists $pl_file]} {
    set prc [catch {exec tclsh scripts/check_spec.tcl $pl_file $area_tsv --rows [join $measured ,] --summary build/summary_postlayout.tsv 2>@1} pout]
    if {![file exists build/summary_postlayout.tsv]} { puts stderr "make_datasheet: check_spec could not read $pl_file: $pout"; exit 1 }
    set f [open build/summary_postlayout.tsv]
    foreach line [split [string trim [read $f]] \n] { set plsum([lindex [split $line \t] 0]) [split $line \t] }
    close $f
    set pl_note "from $pl_file ([clock format [file mtime $pl_file] -format {%Y-%m-%d} -gmt 1])"
}
lappend md "Post-layout column: $pl_note." ""
set readme_rows {}
lappend md "| row | parameter | conditions | limit | brief | worst | worst corner | margin | status | post-layout worst | bench |"
lappend md "|---|---|---|---|---|---|---|---|---|---|---|"
foreach id $spec::rows {
    set r $spec::row($id)
    set u [dict get $r unit]; set ud [expr {$u eq "1" ? "" : " $u"}]
    set lim "[spec::limit_text $id]$ud"
    set b [dict get $r bench]
    if {[info exists sum($id)]} {
        lassign $sum($id) - worst corner - - margin verdict n
        set cells [list "$worst$ud" "$corner ($n values)" "$margin$ud" "**$verdict**" "\[$b\](../$b)"]
    } elseif {[info exists hand($id)]} {
        lassign $hand($id) hv hu note
        set cells [list "$hv $hu" - - "hand estimate, not measured" "none yet ($note)"]
    } else {
        set cells [list - - - "not measured" "none yet"]
    }
    set plc "-"
    if {[info exists plsum($id)]} {
        lassign $plsum($id) - pw pc - - pm pv
        if {![string match "*no measurement*" $pv]} { set plc "$pw$ud at $pc ($pv)" } else { set plc "not run post-layout" }
    }
    set cells [linsert $cells end-1 $plc]
    # the README's short table (between its datasheet markers): row, limit, brief, schematic worst, status, post-layout
    lappend readme_rows "| $id | $lim | [dict get $r brief] | [lindex $cells 0] ([lindex $cells 1]) | [lindex $cells 3] | $plc |"
    lappend md "| $id | [dict get $r parameter] | [dict get $r conditions] | $lim | [dict get $r brief] | [join $cells { | }] |"
}
lappend md "" "Reasons for rows the milestone added or revised:" ""
# README.md: replace the table between <!-- datasheet:begin --> and <!-- datasheet:end --> (nothing else)
set f [open README.md]; set rd [read $f]; close $f
set b [string first "<!-- datasheet:begin -->" $rd]; set e [string first "<!-- datasheet:end -->" $rd]
if {$b < 0 || $e < $b} { puts stderr "make_datasheet: README.md has no datasheet markers"; exit 1 }
set tab [join [concat [list "<!-- datasheet:begin -->" "" \
    "| row | limit | brief | worst, schematic ($form set) | status | worst, post-layout (short set) |" "|---|---|---|---|---|---|"] $readme_rows [list ""]] \n]
set rd "[string range $rd 0 [expr {$b-1}]]$tab[string range $rd $e end]"
set f [open README.md w]; puts -nonewline $f $rd; close $f
foreach id $spec::rows {
    set r $spec::row($id)
    if {[dict get $r verdict] ne "confirmed"} { lappend md "- **$id** ([dict get $r verdict]): [dict get $r reason]" }
}

# ---- the top level: what was run, failures with their messages, figures for information, plots
lappend md "" "## ablo_top: corners, reasons and run time" ""
lappend md "Corner names are MOS_CAP_RES_VDD_T_Lx (Lx: spiral inductance x, the +/-5 % model margin of docs/hand_analysis.md section 3), \`_cN\` the band code; \`mc_seedN\` is Monte Carlo seed N (kit mismatch libraries, tt 27 C 1.2 V). The full matrix is reduced, measured cost per run first (one ngspice thread: static bench ~20 s, start-up ~120 s, off 2 s; every code at every corner would be 97 CPU-hours):" ""
lappend md "- **A** band edges at all 405 PVT corners (mos tt/ss/ff/sf/fs x cap x res typ/bcs/wcs x 1.08/1.2/1.32 V x -40/27/85 C): code 15 at L -5 % and code 0 at L +5 % (the worst direction of each edge); they also give swing, i_core, i_active and duty_corner at every corner."
lappend md "- **B** all 16 codes at the corners that bound each row in A (highest f(15), lowest f(0), least Vpp, duty farthest from 50 %) and at typical: band_step and the swing at every code."
lappend md "- **MC** 30 fixed seeds: static codes 0, 8, 15 and start-up code 15. **S** start-up (settling, i_avg) at typical and at every MOS corner x {wcs 1.08 V, bcs 1.32 V} x {-40, 85 C}. **O** off current at all 135 corners, 27 C (the row) and 85 C (information)."
lappend md "" "Run time of this datasheet: plain ngspice $form set $took(top_plain_$form) s, CACE short set $took(top_cace_short) s ($jobs parallel ngspice jobs)."
set notes [tsv_lines build/top/$form/notes.txt]
if {[llength $notes]} {
    lappend md "" "### Runs that forced a row to fail ([llength $notes])" "" "\`\`\`"
    foreach n [lrange $notes 0 39] { lappend md [join $n " "] }
    if {[llength $notes] > 40} { lappend md "... [expr {[llength $notes]-40}] more in build/top/$form/notes.txt" }
    lappend md "\`\`\`"
}
# figures for information: extremes per quantity
set info [tsv_lines build/top/$form/info.tsv]
array set lo {}; array set hi {}
foreach l $info {
    lassign $l what c v u
    if {![info exists lo($what)] || $v < [lindex $lo($what) 0]} { set lo($what) [list $v $c $u] }
    if {![info exists hi($what)] || $v > [lindex $hi($what) 0]} { set hi($what) [list $v $c $u] }
}
set label {i_off_info "off current at 85 C (EN low, information: the row holds at 27 C)" seq_delay_ns "sequencer pre-charge delay EN -> EN_TAIL at the top level" f_final_GHz "final frequency in the start-up bench" vpp_final "final Vpp in the start-up bench" f_GHz "frequency, static bench, every run"}
lappend md "" "### Figures for information (not spec rows)" "" "| quantity | min | at | max | at |" "|---|---|---|---|---|"
foreach {what text} $label {
    if {![info exists lo($what)]} continue
    lassign $lo($what) a ac u; lassign $hi($what) b bc
    lappend md "| $text | $a $u | $ac | $b $u | $bc |"
}
# swing over the codes whose frequency is inside the band (the spec row holds every code)
set f_of {}; set sw {}
foreach l $info { lassign $l what c v; if {$what eq "f_GHz"} { dict set f_of $c $v } }
foreach l [tsv_lines build/top/$form/results.tsv] {
    lassign $l id c v
    if {$id eq "swing" && [dict exists $f_of $c]} {
        set fg [dict get $f_of $c]
        if {$fg >= 2.30 && $fg <= 2.55 && ($sw eq "" || $v < [lindex $sw 0])} { set sw [list $v $c $fg] }
    }
}
if {$sw ne ""} { lappend md "| least swing of a code whose frequency is inside 2.30-2.55 GHz | [lindex $sw 0] Vpp | [lindex $sw 1] ([lindex $sw 2] GHz) | | |" }
lappend md "" "### Plots" ""
lappend md "!\[frequency at every code\](top_freq_vs_code.png)" "" "!\[duty over Monte Carlo\](top_duty_mc.png)" "" "!\[start-up\](top_startup.png)"

if {[file exists build/spiral/T27/model.txt]} {
    lappend md "" "## Spiral model at 27 C (geometry/spiral.tcl, scripts/spiral_model.tcl)" "" "\`\`\`"
    # machine-dependent lines (absolute paths, run time) stay out so the committed datasheet is stable
    set f [open build/spiral/T27/model.txt]
    foreach l [split [string trimright [read $f]] \n] {
        if {![regexp {^(subckt|model_runtime_ms)\s} $l]} { lappend md $l }
    }
    close $f
    lappend md "\`\`\`"
}
file mkdir docs
set f [open docs/datasheet.md.tmp w]; puts $f [join $md \n]; close $f
file rename -force docs/datasheet.md.tmp docs/datasheet.md
puts "wrote docs/datasheet.md ([llength $measured] measured rows, [expr {[llength $spec::rows]-[llength $measured]}] not yet measured) in [expr {[clock seconds]-$t0}] s"
exit [expr {$rc ? 1 : 0}]
