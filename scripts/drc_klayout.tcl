#!/usr/bin/env tclsh
# scripts/drc_klayout.tcl — the kit's full KLayout DRC deck (run_drc.py, density off) on one cell; generic.
# Run: tclsh scripts/drc_klayout.tcl -gds FILE.gds -topcell CELL [-run_dir DIR] [-density 1] [-threads N]
#   -threads N: KLayout threads of the deck (run_drc.py --density_thr, which it uses for every table; its default
#   is the machine's core count). KLayout 0.30.8 crashed once in four runs on ablo_top with 8 threads
#   (signal 11 in the threaded deep-mode processor, KLayout issue #1022), and once on clkbuf in a 2-core CI run:
#   default 1 thread (measured: the same wall time on a block, and CI has 2 cores anyway).
#   (default run_dir build/drc_klayout/CELL; density and fill are checked only on a finished tile: -density 1)
# Prints the violation count per rule (from the result databases *.lyrdb) and the total; exits 0 only if
# the deck ran to the end and reported 0 violations; exits 1 on any violation or if the tool crashed.
set root [file normalize [file join [file dirname [info script]] ..]]
proc fail {msg} { puts stderr "drc_klayout: ERROR: $msg"; exit 1 }
source [file join [file dirname [info script]] lib signoff.tcl]
set usage "usage: drc_klayout.tcl -gds FILE.gds -topcell CELL \[-run_dir DIR\] \[-density 1\] \[-threads N\]"

set opt [dict create -gds "" -topcell "" -run_dir "" -density 0 -threads 1]
foreach {k v} $argv {
    if {![dict exists $opt $k] || $v eq ""} { fail $usage }
    dict set opt $k $v
}
dict with opt {}
if {${-gds} eq "" || ${-topcell} eq ""} { fail $usage }
set gds [file normalize ${-gds}]
if {![file readable $gds]} { fail "cannot read GDS '$gds'" }
set run_dir [signoff::fresh_dir ${-run_dir} $root drc_klayout ${-topcell}]
set deck [signoff::kit_file "kit DRC runner" klayout tech drc run_drc.py]
set py [signoff::klayout_python]

set args [list --path=$gds --topcell=${-topcell} --run_dir=$run_dir --mp=1]
if {!${-density}} { lappend args --no_density }
if {${-threads} ne ""} {
    if {![string is integer -strict ${-threads}] || ${-threads} < 1} { fail "-threads must be an integer >= 1, got '${-threads}'" }
    lappend args --density_thr=${-threads}
}
set t0 [clock milliseconds]
set code [catch {exec $py $deck {*}$args 2>@1} out]
set f [open [file join $run_dir run_drc.log] w]; puts $f $out; close $f
set dt [expr {([clock milliseconds]-$t0)/1000.0}]

set dbs [glob -nocomplain -directory $run_dir *.lyrdb]
if {![llength $dbs] || ![regexp {Number of DRC errors} $out]} {
    fail "the deck did not finish (exit $code, log $run_dir/run_drc.log):\n[join [lrange [split $out \n] end-12 end] \n]"
}
set rules {}; set total 0; set ncat 0
set item_re {<item>\s*(?:<tags\s*/>\s*|<tags>[^<]*</tags>\s*)?<category>'?([^<']*)'?</category>}
foreach db $dbs {
    set f [open $db]; set x [read $f]; close $f
    incr ncat [regexp -all {<category>\s*<name>} $x]
    set found [regexp -all -inline $item_re $x]
    foreach {- cat} $found {
        dict incr rules $cat
        incr total
    }
    # cross-check: every <item> must have been attributed to a rule
    set nitems [regexp -all {<item>} $x]
    if {$nitems != [llength $found] / 2} {
        fail "could not read the rule of every violation in $db ($nitems items)"
    }
}
puts "drc_klayout: $gds cell ${-topcell}, kit deck [expr {${-density} ? {with} : {without}}] density, $dt s, $ncat rules in [llength $dbs] result db(s)"
dict for {rule cnt} $rules { puts [format "  %6d  %s" $cnt $rule] }
puts "drc_klayout: total violations = $total (expected 0)"
if {$total > 0} { puts "drc_klayout: FAIL"; exit 1 }
if {$code} { fail "the deck exited $code although its databases list no violation (log $run_dir/run_drc.log)" }
puts "drc_klayout: PASS"
