#!/usr/bin/env tclsh
# docs/tank_study/bank_variants.tcl NAME — applies one of the study's bank sizings to blocks/bank/xschem/bank.sch
# in the worktree (then `tclsh scripts/signoff_top.tcl -out build/ablo_top_NAME` and ts.tcl); `git checkout
# blocks/bank/xschem/bank.sch` undoes it.
#   cand  both-view re-centring (section (c)): unit 11.84 -> 11.7 um, C_f per side m = 2 x 11.365 x 11.44 um
#   po    coverage after layout only: unit 11.84 -> 11.0 um, C_f per side m = 2 x 7.33 x 17.04 um
# Both keep the bank's height (C_f row grows by what 8 unit rows lose). Results in docs/tank_study.md.
set root [file normalize [file join [file dirname [info script]] ../..]]
array set V {cand {11.7 11.365 11.44} po {11.0 7.33 17.04}}
set name [lindex $argv 0]
if {![info exists V($name)]} { puts stderr "bank_variants: cand or po"; exit 1 }
lassign $V($name) u cw cl
set sch [file join $root blocks bank xschem bank.sch]
set f [open $sch]; set t [read $f]; close $f
set n1 [regsub -all {w=11\.84u l=11\.84u} $t "w=${u}u l=${u}u" t]
set n2 [regsub -all {(name=CF[PN] model=cap_cmim) w=11\.84u l=10\.32u m=2} $t "\\1 w=${cw}u l=${cl}u m=2" t]
if {$n1 != 10 || $n2 != 2} { puts stderr "bank_variants: bank.sch is not the committed one ($n1 unit, $n2 C_f lines)"; exit 1 }
set f [open $sch w]; puts -nonewline $f $t; close $f
puts "bank.sch: unit $u um, C_f m=2 x $cw x $cl um"
