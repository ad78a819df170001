#!/usr/bin/env tclsh
# scripts/drc_magic.tcl — Magic DRC (style drc(full)) of one cell of a GDS file; generic over blocks.
# Run: tclsh scripts/drc_magic.tcl -gds FILE.gds -topcell CELL [-run_dir DIR]
#      tclsh scripts/drc_magic.tcl -mag DIR/CELL.mag -topcell CELL [-run_dir DIR]
#   (default run_dir build/drc_magic/CELL). -mag checks the generator's own Magic database (the cells a
#   block generator saved in build/<block>/magic, from which its GDS was written) instead of a GDS read back.
#   Why -mag exists: Magic's GDS reader rebuilds a MIM cap's contact area (mimcc) from the TopVia1 cuts,
#   0.12 um inside the TopMetal1 plate, and then flags the plate's own rim as "unrelated metal6" (MIM.e):
#   measured on a bare kit cap_cmim gencell (0 errors as generated, 4 after gds write + gds read).
#   The KLayout deck (scripts/drc_klayout.tcl) checks the GDS itself. Prints the error count per rule and the total;
#   exits 0 only when Magic finished and found 0 errors; exits 1 on any error or if Magic crashed.
# Why Magic as well as KLayout: the KLayout deck's TM2.bR (5 um between wide TopMetal2 lines) skips the
# IND marker region, Magic's widespacing rule does not.
# Fill-block markers: Magic reads the NoFill layers (x/23, e.g. written for the IND region) as locked
# "obs*" obstruction types and treats them as metal in its spacing rules, which hides real spacing errors
# (measured here: a 1 um TopMetal2 gap inside the IND region reported as 0 errors). The script unlocks and
# erases the obs* types in its scratch copy before checking; no drawn layer is touched, and the NoFill
# layers' own rules are checked by the KLayout deck (scripts/drc_klayout.tcl).
set root [file normalize [file join [file dirname [info script]] ..]]
proc fail {msg} { puts stderr "drc_magic: ERROR: $msg"; exit 1 }
source [file join $root scripts lib signoff.tcl]

set usage "usage: drc_magic.tcl -gds FILE.gds|-mag FILE.mag -topcell CELL \[-run_dir DIR\]"
set opt [dict create -gds "" -mag "" -topcell "" -run_dir ""]
foreach {k v} $argv {
    if {![dict exists $opt $k] || $v eq ""} { fail $usage }
    dict set opt $k $v
}
dict with opt {}
if {(${-gds} eq "") == (${-mag} eq "") || ${-topcell} eq ""} { fail $usage }
set gds [file normalize [expr {${-gds} ne "" ? ${-gds} : ${-mag}}]]
if {![file readable $gds]} { fail "cannot read '$gds'" }
if {${-mag} ne "" && [file rootname [file tail $gds]] ne ${-topcell}} { fail "-mag file '$gds' is not CELL.mag for cell ${-topcell}" }
set read [expr {${-gds} ne "" ? "gds read {$gds}; if {\[lsearch -exact \[cellname list allcells\] {${-topcell}}\] < 0} { error {cell ${-topcell} not in the GDS} }" : "addpath {[file dirname $gds]}"}]
set run_dir [signoff::fresh_dir ${-run_dir} $root drc_magic ${-topcell}]
set rc [signoff::kit_file "Magic rc file" magic ihp-sg13g2.magicrc]

set obs {obswell obsactive obspoly obsm1 obsm2 obsm3 obsm4 obsm5 obsm6 obsm7}
set f [open [file join $run_dir drc.tcl] w]
puts $f [string map [list @READ@ $read @TOP@ ${-topcell} @OBS@ [join $obs ,]] {
if {[catch {
    @READ@
    load {@TOP@}
    select top cell
    if {[lindex [box values] 2] == [lindex [box values] 0]} { error "cell @TOP@ is empty (not found?)" }
    tech unlock @OBS@
    select top cell
    erase @OBS@
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    foreach {why boxes} [drc listall why] { puts "DRCWHY [llength $boxes] $why" }
} msg]} { puts "DRCFAIL $msg" }
puts "DRC_MAGIC_DONE"
quit -noprompt
}]
close $f

lassign [signoff::run_magic $run_dir drc.tcl $rc DRC_MAGIC_DONE DRCFAIL] out dt
set total 0
set rules {}
foreach line [split $out \n] {
    if {[regexp {^DRCWHY (\d+) (.*)$} $line -> cnt why]} {
        dict incr rules $why $cnt
        incr total $cnt
    }
}
puts "drc_magic: $gds cell ${-topcell}[expr {${-mag} ne "" ? " (Magic database)" : ""}], style drc(full), $dt s"
dict for {why cnt} $rules { puts [format "  %6d  %s" $cnt $why] }
puts "drc_magic: total errors = $total (expected 0)"
if {$total > 0} { puts "drc_magic: FAIL"; exit 1 }
puts "drc_magic: PASS"
