#!/usr/bin/env tclsh
# scripts/make_signoff.tcl — writes docs/signoff.md: layout sign-off of every block and of ablo_top
# (DRC counts per tool and rule, LVS by both tools, extraction summary, run times), the spec rows
# (schematic and post-layout worst value, corner, margin), Monte Carlo statistics, and the planted
# fault table (fault -> check that caught it -> its message).
# Run: tclsh scripts/make_signoff.tcl [-reuse 1] [-jobs 2] [-results "a.tsv b.tsv"] [-post "c.tsv"]
#                                      [-faults 1] [-out docs/signoff.md]
#   -reuse 1    read build/signoff/<block>.log from an earlier run instead of running the sign-off again
#   -jobs N     sign-offs run at once (default 2: each runs two tools at once at most)
#   -results    raw results files (check_spec format) of the schematic benches; -post: of the post-layout
#               benches. Missing files are reported as "not run", never filled in.
#   -faults 0   skip `faults/run_faults.tcl` (the table then says so)
# Exits 1 if any sign-off step failed, a fault was missed, or a spec row failed (the report is written first).
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root scripts lib spec.tcl]
proc fail {msg} { puts stderr "make_signoff: ERROR: $msg"; exit 2 }
set opt [dict create -reuse 0 -jobs 2 -results "" -post "" -faults 1 -out docs/signoff.md]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { fail "unknown option $k (options: [dict keys $opt])" }
    dict set opt $k $v
}
dict with opt {}
if {![string is integer -strict ${-jobs}] || ${-jobs} < 1} { fail "-jobs must be an integer >= 1, got '${-jobs}'" }
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
set sdir [file join $root build signoff]
file mkdir $sdir
set t_all [clock seconds]

# ---- the sign-off commands, one log each
set blocks {seq bias core bank clkbuf}
set cmds {}
foreach b $blocks {
    dict set cmds $b [list tclsh scripts/signoff_block.tcl -block $b -out [file join $sdir $b]]
}
set sp [file join $sdir spiral]
dict set cmds spiral [list sh -c "mkdir -p $sp && tclsh blocks/spiral/layout/spiral_gen.tcl -geometry geometry/spiral.tcl -out $sp/spiral_ct.gds && \
    tclsh scripts/drc_klayout.tcl -gds $sp/spiral_ct.gds -topcell spiral_ct -run_dir $sp/drc_klayout && \
    tclsh scripts/drc_magic.tcl -gds $sp/spiral_ct.gds -topcell spiral_ct -run_dir $sp/drc_magic && \
    tclsh scripts/lvs_klayout.tcl -gds $sp/spiral_ct.gds -topcell spiral_ct -netlist blocks/spiral/xschem/spiral_ct_lvs.spice -run_dir $sp/lvs_klayout"]
if {[file exists scripts/signoff_top.tcl]} {
    dict set cmds ablo_top [list tclsh scripts/signoff_top.tcl -out [file join $sdir ablo_top]]
}
set order [dict keys $cmds]

proc log_of {b} { return [file join $::sdir $b.log] }
set failed {}
# each sign-off is a pipe read by the event loop; its output goes to build/signoff/<block>.log
proc on_read {b ch lf t0} {
    puts -nonewline $lf [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set ok [expr {![catch {close $ch}]}]
    close $lf
    if {!$ok} { lappend ::failed $b }
    puts "make_signoff: $b [expr {$ok ? "PASS" : "FAIL"}] ([expr {[clock seconds]-$t0}] s)"
    incr ::running -1
    start_next
}
proc start_next {} {
    while {[llength $::queue] && $::running < $::jobs} {
        set b [lindex $::queue 0]; set ::queue [lrange $::queue 1 end]
        set ch [open "|[dict get $::cmds $b] 2>@1" r]
        fconfigure $ch -blocking 0
        set lf [open [log_of $b] w]
        incr ::running
        fileevent $ch readable [list on_read $b $ch $lf [clock seconds]]
        puts "make_signoff: $b started ([expr {[llength $::order]-[llength $::queue]}] of [llength $::order])"
    }
    if {![llength $::queue] && $::running == 0} { set ::done 1 }
}
if {!${-reuse}} {
    set queue $order; set running 0; set jobs ${-jobs}; set done 0
    start_next
    if {!$done} { vwait ::done }
}

proc slurp {path} { if {![file readable $path]} { return "" }; set f [open $path]; set t [read $f]; close $f; return $t }
proc first {re text {dflt -}} { if {[regexp -line -- $re $text -> v]} { return $v }; return $dflt }

# ---- layout table
set lay {}
lappend lay "| block | KLayout DRC | Magic DRC | KLayout LVS | Netgen LVS | extraction (Magic R/C) | sign-off time |"
lappend lay "|---|---|---|---|---|---|---|"
set rules {}
foreach b $order {
    set t [slurp [log_of $b]]
    if {$t eq ""} { lappend lay "| $b | not run | | | | | |"; lappend failed $b; continue }
    set kd [first {drc_klayout: total violations = (\d+)} $t]
    set md [first {drc_magic: total errors = (\d+)} $t]
    set kl [expr {[regexp -line {^lvs_klayout: netlists match} $t] ? "match" : ([regexp -line {^lvs_klayout:} $t] ? "**mismatch**" : "-")}]
    set ng [expr {[regexp -line {^lvs_netgen: Circuits match uniquely, no property error} $t] ? "match, no property error" : ([regexp -line {^lvs_netgen:} $t] ? "**mismatch**" : "-")}]
    set px [first {^\s*(devices = .*total C = [0-9.]+ fF)} $t]
    if {$b eq "spiral"} { set px "none: L, R, C from our model (blocks/spiral/README.md)"; set ng "(Magic has no inductor device; KLayout inductor3 is the sign-off)" }
    set tt [first {^\s*total\s+\S+\s+([0-9.]+) s} $t]
    if {$tt ne "-"} { set tt "$tt s" }
    foreach v {kd md} { if {[set $v] ne "-" && [set $v] != 0} { set $v "**[set $v]**"; lappend failed $b } }
    if {[string match *mismatch* "$kl$ng"]} { lappend failed $b }
    lappend lay "| $b | $kd | $md | $kl | $ng | $px | $tt |"
    # per-rule counts of the KLayout deck (non-zero only; all zero is the expected state)
    foreach {- n r} [regexp -all -inline -line {^\s+(\d+)\s+(\S.*)$} [first {(drc_klayout: [^\n]*kit deck.*?drc_klayout: total)} $t ""]] {
        if {$n > 0} { lappend rules "| $b | $r | $n |" }
    }
}
set failed [lsort -unique $failed]

# ---- spec rows from the results files (schematic, post-layout)
proc read_results {files} {
    set m {}
    foreach f $files {
        if {![file readable $f]} { continue }
        foreach line [split [slurp $f] \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            lassign [regexp -all -inline {\S+} $line] id corner value unit
            dict lappend m $id [list $corner $value]
        }
    }
    return $m
}
proc worst {id pairs} {
    set w ""; set wc ""; set wm ""
    foreach p $pairs {
        lassign $p c v
        if {![string is double -strict $v]} { return [list $v $c "crashed"] }
        set m [spec::margin $id $v]
        if {$wm eq "" || $m < $wm} { set wm $m; set w $v; set wc $c }
    }
    return [list $w $wc $wm]
}
if {[catch {spec::load} msg]} { fail $msg }
# the area row is measured on the drawn layout only: the top sign-off's results file serves both columns
set area_tsv [file join $sdir ablo_top results.tsv]
if {[file readable $area_tsv]} { lappend -results $area_tsv; lappend -post $area_tsv }
set sch [read_results ${-results}]; set post [read_results ${-post}]
set srows {}
lappend srows "| row | limit | brief | schematic worst (corner) | margin | post-layout worst (corner) | margin |"
lappend srows "|---|---|---|---|---|---|---|"
set specfail 0
foreach id $spec::rows {
    set lim [spec::limit_text $id]
    set u [dict get $spec::row($id) unit]; if {$u eq "1"} { set u "" }
    set cells {}
    foreach src [list $sch $post] view {schematic post} {
        if {![dict exists $src $id]} {
            # a schematic row with no figure, when results were given, is a failure, never a blank
            if {$view eq "schematic" && [llength ${-results}] > 1} { incr specfail; lappend cells "**not run**" ""; continue }
            lappend cells "not run" ""; continue
        }
        lassign [worst $id [dict get $src $id]] w c m
        if {$m eq "crashed" || $m < 0} { incr specfail; set m "**[expr {$m eq "crashed" ? $m : [format %.4g $m]}]**" } else { set m [format %.4g $m] }
        lappend cells "$w $u ($c)" $m
    }
    lappend srows "| $id | $lim $u | [dict get $spec::row($id) brief] | [join $cells { | }] |"
}
# Monte Carlo statistics: every row with corners named seed*/mc*
set mc {}
dict for {id pairs} $sch {
    set xs {}
    foreach p $pairs { lassign $p c v; if {[regexp -nocase {seed|(^|_)mc} $c] && [string is double -strict $v]} { lappend xs $v } }
    if {[llength $xs] < 2} continue
    set n [llength $xs]; set s 0.0; foreach x $xs { set s [expr {$s+$x}] }; set mu [expr {$s/$n}]
    set q 0.0; foreach x $xs { set q [expr {$q+($x-$mu)**2}] }; set sd [expr {sqrt($q/($n-1))}]
    lappend mc [format "| %s | %d | %.4g | %.3g | %.4g | %.4g |" $id $n $mu $sd [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# ---- planted faults
set ftab {}
if {${-faults}} {
    set t0 [clock seconds]
    catch {exec tclsh faults/run_faults.tcl >[file join $sdir faults.log] 2>@1}
    puts "make_signoff: faults ([expr {[clock seconds]-$t0}] s)"
}
set ft [slurp [file join $sdir faults.log]]
set nmiss 0
foreach line [split $ft \n] {
    # run_faults.tcl: "CAUGHT  NAME (T s): WHAT -> BY exit CODE: MESSAGE" (WHAT may itself contain "->")
    if {[regexp {^CAUGHT\s+(\S+) \((\d+) s\): (.*) -> (.*?) exit (-?\d+): (.*)$} $line -> name dt what by code msg]} {
        regsub -all {\s+} [string trim $msg] " " msg
        lappend ftab "| $name | [string map {| /} $what] | $by (exit $code) | [string map {| /} $msg] | $dt s |"
    } elseif {[regexp {^MISSED\s+(\S+) \((\d+) s\): (.*)$} $line -> name dt rest]} {
        incr nmiss
        lappend ftab "| $name | [string map {| /} $rest] | **MISSED** | | $dt s |"
    }
}

# ---- write
set o {}
lappend o "# Ablo sign-off report" ""
lappend o "Generated by \`tclsh scripts/make_signoff.tcl\` (\`make signoff\`) on [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC;" \
    "do not edit. Tools: the kit's KLayout DRC (full deck, no density for blocks) and LVS (deep), Magic DRC (drc full)," \
    "Magic extraction + Netgen LVS, Magic R/C extraction (the spiral's L, R and C come from our model, never from extraction)." ""
lappend o "## Layout: DRC, LVS, extraction" "" {*}$lay ""
if {[llength $rules]} { lappend o "KLayout DRC violations by rule:" "" "| block | rule | count |" "|---|---|---|" {*}$rules "" } else { lappend o "Every KLayout rule reports 0 on every block (per-rule counts in build/signoff/<block>.log)." "" }
lappend o "## Specification rows" "" "Worst value over every corner run, its corner, and the margin to the limit (negative = fails)." "" {*}$srows ""
lappend o "## Monte Carlo (fixed seeds)" ""
if {[llength $mc]} { lappend o "| row | runs | mean | sigma | min | max |" "|---|---|---|---|---|---|" {*}$mc "" } else { lappend o "No Monte Carlo figures in the results given." "" }
lappend o "## Planted faults" ""
if {[llength $ftab]} { lappend o "| fault | what | caught by | message | time |" "|---|---|---|---|---|" {*}$ftab "" } else { lappend o "Faults not run." "" }
lappend o "Total time of this report: [expr {[clock seconds]-$t_all}] s."
set f [open ${-out} w]; puts $f [join $o \n]; close $f
puts "make_signoff: wrote ${-out}; sign-off failures: [expr {[llength $failed] ? [join $failed {, }] : "none"}]; faults missed: $nmiss; spec rows failing: $specfail"
exit [expr {([llength $failed] || $nmiss || $specfail) ? 1 : 0}]
