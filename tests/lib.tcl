# tests/lib.tcl — the small assertion library every tests/test_*.tcl file uses.
# Sourced by tests/run_tests.tcl; a test file calls `check NAME BODY`: BODY passes if it
# returns without error; any error (e.g. from assert_*) is a failure with its message.
namespace eval ::t { variable passed 0 failed 0 open 0 failures {} opens {} }
set ::t::root [file normalize [file join [file dirname [info script]] ..]]

proc check {name body} {
    set t0 [clock milliseconds]
    if {[catch {uplevel 1 $body} msg]} {
        incr ::t::failed
        lappend ::t::failures $name
        puts "FAIL $name: $msg"
    } else {
        incr ::t::passed
        puts [format "PASS %s (%.1f s)" $name [expr {([clock milliseconds]-$t0)/1000.0}]]
    }
}
# check_open NAME ISSUE BODY — a requirement the design does not meet yet, tracked in ISSUE. BODY
# runs every time and its measured-vs-limit message is printed as OPEN (counted as skipped, listed
# at the end). If BODY passes, that is a FAIL: the requirement is met, turn it into a `check`.
proc check_open {name issue body} {
    if {[catch {uplevel 1 $body} msg]} {
        incr ::t::open
        lappend ::t::opens "$name ($issue)"
        puts "OPEN $name ($issue, not met yet): $msg"
    } else {
        incr ::t::failed
        lappend ::t::failures $name
        puts "FAIL $name: marked open in $issue but now passes: make it a check"
    }
}
# assert_close MEASURED EXPECTED RELTOL WHAT — relative comparison, prints both on failure.
proc assert_close {meas exp reltol what} {
    if {![string is double -strict $meas]} { error "$what: measured '$meas' is not a number" }
    set err [expr {abs($meas-$exp)/abs($exp)}]
    if {$err > $reltol} { error "$what: measured $meas, expected $exp (rel err [format %.3g $err] > $reltol)" }
}
proc assert_eq {got exp what} {
    if {$got ne $exp} { error "$what: got '$got', expected '$exp'" }
}
proc assert_match {pattern text what} {
    if {![string match $pattern $text]} { error "$what: '$text' does not match '$pattern'" }
}
# run_cmd ARGS — runs a command, returns {exitcode output(stdout+stderr)}; never throws.
proc run_cmd {args} {
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc == 0} { return [list 0 $out] }
    set code 1
    if {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"} { set code [lindex [dict get $opts -errorcode] 2] }
    return [list $code $out]
}
# kv OUTPUT KEY — value of a `key = value unit` line in a tool's printout.
proc kv {out key} {
    foreach line [split $out \n] {
        if {[regexp "^\\s*[list $key]\\s*=\\s*(\\S+)" $line -> v]} { return $v }
    }
    error "no '$key = ...' line in output"
}
# read_results FILE -> dict "row corner" -> {value unit}; errors on a malformed line or a repeat
proc read_results {path} {
    if {![file readable $path]} { error "no results file $path" }
    set f [open $path]; set lines [split [read $f] \n]; close $f
    set d {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fs [regexp -all -inline {\S+} $line]
        if {[llength $fs] != 4} { error "$path: malformed line '$line'" }
        lassign $fs id corner value unit
        if {[dict exists $d "$id $corner"]} { error "$path: $id $corner given twice" }
        dict set d "$id $corner" [list $value $unit]
    }
    return $d
}
