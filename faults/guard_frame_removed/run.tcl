#!/usr/bin/env tclsh
# faults/guard_frame_removed/run.tcl — plants the missing guard frame and runs the layout check on it.
# Run from the repo root: tclsh faults/guard_frame_removed/run.tcl
# Writes build/faults/guard_frame_removed/spiral_ct.gds (the tapped cell, design of record); exits with scripts/layout_check_spiral.tcl's code
# (1 = caught), 2 when the faulty layout could not be generated.
set root [file normalize [file join [file dirname [info script]] .. ..]]
set out [file join $root build faults guard_frame_removed]
file mkdir $out
set gds [file join $out spiral_ct.gds]
if {[catch {exec tclsh [file join $root blocks spiral layout spiral_gen.tcl] -no-guard -out $gds 2>@1} msg]} {
    puts "guard_frame_removed: generator failed: $msg"; exit 2
}
puts $msg
set rc [catch {exec tclsh [file join $root scripts layout_check_spiral.tcl] -gds $gds 2>@1} cout]
regsub {\nchild process exited abnormally$} $cout {} cout
puts $cout
exit [expr {$rc ? 1 : 0}]
