#!/usr/bin/env tclsh
# tests/run_tests.tcl — Ablo's test runner. Run: tclsh tests/run_tests.tcl [PATTERN]
# Sources every tests/test_*.tcl (or those whose name contains PATTERN), prints PASS/FAIL per check and
# ends with the line "N passed, N failed" (", N skipped" when a check_open requirement is still
# not met: those are listed by name); exits 1 if any failed or if no check ran.
source [file join [file dirname [info script]] lib.tcl]
set pattern [expr {$argc > 0 ? [lindex $argv 0] : "*"}]
set t0 [clock seconds]
# loop state lives in ::t:: because test files are sourced at global level
foreach ::t::file [lsort [glob -nocomplain -directory [file join $::t::root tests] test_*$pattern*.tcl]] {
    set ::t::name [file tail $::t::file]
    puts "== $::t::name"
    set ::t::fs [clock seconds]
    set ::t::globals [info globals]
    if {[catch {source $::t::file} msg]} {
        incr ::t::failed; lappend ::t::failures $::t::name
        puts "FAIL $::t::name: the test file itself stopped: $msg"
    }
    puts "   ($::t::name: [expr {[clock seconds]-$::t::fs}] s)"
    # each file starts from the same globals: a name one file left (an array `x0`, say) must not
    # change what the next file's checks do
    foreach ::t::g [info globals] { if {$::t::g ni $::t::globals} { unset -nocomplain ::$::t::g } }
}
if {[llength $::t::failures]} { puts "failed: [join $::t::failures {, }]" }
puts "total time [expr {[clock seconds]-$t0}] s"
if {$::t::open} { puts "known open (skipped, not passing): [join $::t::opens {, }]" }
puts "$::t::passed passed, $::t::failed failed[expr {$::t::open ? ", $::t::open skipped" : ""}]"
exit [expr {($::t::failed > 0 || $::t::passed == 0) ? 1 : 0}]
