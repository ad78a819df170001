#!/usr/bin/env tclsh
# docs/tank_study/grid.tcl — bank_ac.tcl over the bank design grid (one ngspice at a time), both band corners.
# Output: build/ts_grid/bank_ac.tsv (run from the worktree root). Switch x S, unit U; C_f is additive, so its
# own sweep is at one (S, U) (band_model.tcl interpolates it).
set here [file normalize [file dirname [info script]]]
cd [file join $here ../..]
foreach c {{ss wcs wcs 1.08 85} {ff bcs bcs 1.32 -40}} {
    foreach s {1 1.5 2 3} { foreach u {11.0 11.2 11.29 11.4 11.5 11.6 11.7 11.84 12.0 12.2 12.5} {
        if {[catch {exec tclsh [file join $here bank_ac.tcl] build/ts_grid $c 2.4 "$s $u 11.84 10.32"}]} { puts "fail $s $u" }
    } }
    foreach l {6.0 7.0 8.0 9.0 10.32 11.0 12.0 13.0 14.0 15.0 16.0 18.0 20.0} {
        if {[catch {exec tclsh [file join $here bank_ac.tcl] build/ts_grid $c 2.4 "1 11.84 11.84 $l"}]} { puts "fail cf $l" }
    }
}
