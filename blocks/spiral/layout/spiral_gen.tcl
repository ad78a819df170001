#!/usr/bin/env tclsh
# blocks/spiral/layout/spiral_gen.tcl — generates the spiral layout (cell `spiral_ct`, or `spiral` with -no-ct) from the geometry file.
# Run from anywhere:
#   tclsh blocks/spiral/layout/spiral_gen.tcl [-geometry geometry/spiral.tcl] [-out build/spiral/CELL.gds]
#         [-no-ct] [-no-guard] [-cut-spacing-um X]
#   default            the tapped spiral, cell spiral_ct (design of record; the kit's inductor3 in LVS)
#   -no-ct             the 2-terminal spiral, cell spiral (the kit's inductor in LVS), same LA-LB conductor
#   -no-guard          planted fault: omit the guard frame            (faults/guard_frame_removed)
#   -cut-spacing-um X  planted fault: track 1's right side moved so its gap to track 0 is X um (faults/spiral_spacing_cut)
# Reads the geometry through scripts/lib/geometry.tcl (bad input: one "geometry: ..." error, exit 1, no GDS),
# computes the shapes (spiral_shapes.tcl), paints them with Magic (spiral_magic.tcl), then adds the kit's
# LVS inductor markers that Magic cannot write (gds.tcl), writing to a temp file renamed to -out at the end.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. .. ..]]
source [file join $root scripts lib geometry.tcl]
source [file join $here spiral_shapes.tcl]
source [file join $here gds.tcl]

proc fail {msg} { puts stderr "spiral_gen: ERROR: $msg"; exit 1 }

set opt [dict create -geometry [file join $root geometry spiral.tcl] -out "" \
    -no-guard 0 -cut-spacing-um "" -no-ct 0]
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -no-guard { dict set opt -no-guard 1 }
        -no-ct { dict set opt -no-ct 1 }
        -geometry - -out - -cut-spacing-um {
            if {$i + 1 >= $argc} { fail "option $a needs a value" }
            dict set opt $a [lindex $argv [incr i]]
        }
        default { fail "unknown option '$a' (known: -geometry FILE -out GDS -no-ct -no-guard -cut-spacing-um X)" }
    }
}
set cell [expr {[dict get $opt -no-ct] ? "spiral" : "spiral_ct"}]
if {[dict get $opt -out] eq ""} { dict set opt -out [file join $root build spiral $cell.gds] }
set out [file normalize [dict get $opt -out]]
# a failed run must not leave an older GDS that looks like its result
file delete -force $out

if {[catch {geometry::load [dict get $opt -geometry]} g]} { fail $g }
if {[catch {spiral::shapes $g -no_guard [dict get $opt -no-guard] -cut_spacing_um [dict get $opt -cut-spacing-um] \
                 -ct [expr {![dict get $opt -no-ct]}]} sh]} {
    fail $sh
}

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set rc [file join $pdk ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
if {![file readable $rc]} { fail "Magic rc file not found: $rc (set PDK_ROOT)" }

set tmp [file join [file dirname $out] tmp_spiral_gen_[pid]]
file delete -force $tmp
file mkdir $tmp
set f [open [file join $tmp shapes.tcl] w]
puts $f "set rects [list [dict get $sh rects]]"
puts $f "set labels [list [dict get $sh labels]]"
close $f

set t0 [clock milliseconds]
set env(SPIRAL_SHAPES) [file join $tmp shapes.tcl]
set env(SPIRAL_GDS) [file join $tmp magic.gds]
set env(SPIRAL_CELL) $cell
set code [catch {exec sh -c "cd '$tmp' && magic -dnull -noconsole -rcfile '$rc' '[file join $here spiral_magic.tcl]' </dev/null" 2>@1} mout]
set f [open [file join $tmp magic.log] w]; puts $f $mout; close $f
if {$code || ![string match *SPIRAL_MAGIC_OK* $mout] || ![file exists $env(SPIRAL_GDS)]} {
    fail "Magic did not write the layout (log [file join $tmp magic.log]):\n[join [lrange [split $mout \n] end-15 end] \n]"
}
if {[catch {gds::add_elements $env(SPIRAL_GDS) [file join $tmp marked.gds] $cell [dict get $sh markers]} msg]} {
    fail "adding LVS markers: $msg"
}
file rename -force [file join $tmp marked.gds] $out
file delete -force $tmp

set info [dict get $sh info]
puts "spiral_gen: wrote $out (cell $cell) in [expr {([clock milliseconds]-$t0)/1000.0}] s"
puts [format "spiral_gen: n = %s turns, w = %s um, s = %s um, d_out = %s um, d_in = %.3f um" \
    [dict get $g n] [dict get $g w_um] [dict get $g s_um] [dict get $g d_out_um] [geometry::d_in_um $g]]
puts "spiral_gen: inner end on the [dict get $info last_side] side of track [dict get $info innermost_track];\
 TopMetal1 underpass [dict get $info underpass_len_um] um x [dict get $info underpass_w_um] um;\
 LA lead [dict get $info la_lead_len_um] um (centre-line, to track 0), path length [format %.3f [tcl::mathfunc::double [expr [join [lmap s [dict get $info path_segs] {dict get $s len_um}] +]]]] um, [llength [dict get $info path_vias]] TopVia2 array(s)"
if {![dict get $opt -no-ct]} {
    set ct [dict get $info ct]; set p [dict get $ct point]
    set cl 0.0; foreach c [dict get $ct segs] { set cl [expr {$cl + [dict get $c len_um]}] }
    puts "spiral_gen: centre tap at ([format %.3f [dict get $p x]], [format %.3f [dict get $p y]]) um on [dict get $p seg]\
 ([dict get $p side] side of track [dict get $p track]), [format %.3f [dict get $p mid_um]] um from LA; tap lead [format %.3f $cl] um\
 (TopMetal1 down, TopVia2, TopMetal2 out), ports left to right: [join [lmap q [dict get $ct ports] {lindex $q 0}] {, }]"
}
if {[dict get $opt -no-guard]} { puts "spiral_gen: FAULT PLANTED: guard frame omitted" }
if {[dict get $opt -cut-spacing-um] ne ""} {
    puts "spiral_gen: FAULT PLANTED: track 1 right side at [dict get $opt -cut-spacing-um] um from track 0"
}
