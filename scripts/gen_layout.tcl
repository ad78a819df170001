#!/usr/bin/env tclsh
# scripts/gen_layout.tcl — runs a block's Magic layout generator and writes build/<block>/<block>.gds.
# Run: tclsh scripts/gen_layout.tcl -block seq [-gen FILE.tcl] [-out FILE.gds] [-fault NAME]
#   -gen   generator (default blocks/<block>/layout/<block>_layout.tcl), sourced inside batch Magic after
#          scripts/lib/layout.tcl; it must end with `lay::write_gds $::env(LAYOUT_GDS)`.
#   -fault NAME  sets env LAYOUT_FAULT=NAME for the generator (planted faults, see faults/); default none.
# GDS-only boxes the generator asked for (lay::marker) are inserted into their cells afterwards
# (blocks/spiral/layout/gds.tcl). Magic runs in the folder magic/ beside the GDS (scratch: the gencell .mag
# files and the Magic database of the block land there; scripts/drc_magic.tcl -mag checks it). The GDS is written to a
# temp name and renamed at the end, so a failed run leaves no GDS (an older one is deleted first).
# Prints the generator's own lines (those starting with "seq:"-style "<block>:" tags) and the run time.
set root [file normalize [file join [file dirname [info script]] ..]]
proc fail {msg} { puts stderr "gen_layout: ERROR: $msg"; exit 1 }
source [file join $root scripts lib signoff.tcl]
set opt [dict create -block "" -gen "" -out "" -fault ""]
foreach {k v} $argv {
    if {![dict exists $opt $k] || $v eq ""} { fail "usage: gen_layout.tcl -block NAME \[-gen FILE\] \[-out FILE.gds\] \[-fault NAME\]" }
    dict set opt $k $v
}
dict with opt {}
if {${-block} eq ""} { fail "usage: gen_layout.tcl -block NAME \[-gen FILE\] \[-out FILE.gds\] \[-fault NAME\]" }
set block ${-block}
set gen [expr {${-gen} ne "" ? [file normalize ${-gen}] : [file join $root blocks $block layout ${block}_layout.tcl]}]
if {![file readable $gen]} { fail "no generator '$gen' for block '$block'" }
set gds [expr {${-out} ne "" ? [file normalize ${-out}] : [file join $root build $block $block.gds]}]
file delete -force $gds
set run_dir [signoff::fresh_dir [file join [file dirname $gds] magic] $root $block magic]
set rc [signoff::kit_file "Magic rc file" magic ihp-sg13g2.magicrc]
set tmp $gds.tmp
file delete -force $tmp
file mkdir [file dirname $gds]

set env(LAYOUT_GDS) $tmp
set env(LAYOUT_FAULT) ${-fault}
set f [open [file join $run_dir gen.tcl] w]
puts $f [string map [list @LIB@ [file join $root scripts lib layout.tcl] @GEN@ $gen] {
if {[catch {
    source {@LIB@}
    source {@GEN@}
} msg]} { puts "GENFAIL $msg" }
puts "GEN_DONE"
quit -noprompt
}]
close $f
lassign [signoff::run_magic $run_dir gen.tcl $rc GEN_DONE GENFAIL] out dt
if {![file exists $tmp]} { fail "the generator wrote no GDS (log $run_dir/magic.log)" }
# GDS-only marker boxes (lay::marker, e.g. EXTBlock over rppd) into their cells
if {![file exists $tmp.markers]} { fail "the generator wrote no marker list $tmp.markers" }
set f [open $tmp.markers]; set markers [read $f]; close $f
file delete $tmp.markers
set bycell [dict create]
foreach m $markers { lassign $m cell e; dict lappend bycell $cell $e }
if {[dict size $bycell]} { source [file join $root blocks spiral layout gds.tcl] }
dict for {cell elems} $bycell {
    gds::add_elements $tmp $tmp.2 $cell $elems
    file rename -force $tmp.2 $tmp
}
file rename -force $tmp $gds
foreach line [split $out \n] { if {[string match "${block}:*" $line]} { puts $line } }
puts "gen_layout: wrote $gds ([file size $gds] bytes, [llength $markers] marker box(es)), $dt s"
