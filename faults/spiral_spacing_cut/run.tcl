#!/usr/bin/env tclsh
# faults/spiral_spacing_cut/run.tcl — plants the spacing cut and runs the DRCs that must catch it.
# Run from the repo root: tclsh faults/spiral_spacing_cut/run.tcl
# Writes build/faults/spiral_spacing_cut/spiral_ct.gds (the tapped cell, design of record); exits 1 when either DRC reports a violation
# (the fault is caught), 0 when both pass (missed), 2 when the faulty layout could not be generated.
set root [file normalize [file join [file dirname [info script]] .. ..]]
set cut_um 1.0   ;# half of TM2.b (2.0 um): a clear violation of the basic TopMetal2 space rule
set out [file join $root build faults spiral_spacing_cut]
file mkdir $out
set gds [file join $out spiral_ct.gds]
if {[catch {exec tclsh [file join $root blocks spiral layout spiral_gen.tcl] -cut-spacing-um $cut_um -out $gds 2>@1} msg]} {
    puts "spiral_spacing_cut: generator failed: $msg"; exit 2
}
puts $msg
set bad 0
foreach drc {drc_klayout drc_magic} {
    set rc [catch {exec tclsh [file join $root scripts $drc.tcl] -gds $gds -topcell spiral_ct -run_dir [file join $out $drc] 2>@1} dout]
    regsub {\nchild process exited abnormally$} $dout {} dout
    puts $dout
    if {$rc} { incr bad }
}
exit [expr {$bad ? 1 : 0}]
