#!/usr/bin/env tclsh
# blocks/spiral/layout/spiral_lvs_netlist.tcl — the spiral's LVS references derived from the geometry file, in
# the form the kit's KLayout LVS deck extracts them: the kit's `inductor3` (tapped cell spiral_ct, the design of
# record) and `inductor` (2-terminal cell spiral, generator option -no-ct), each with w, s, d, nr_r.
# Run:
#   tclsh blocks/spiral/layout/spiral_lvs_netlist.tcl -ct [-geometry geometry/spiral.tcl] [-out build/spiral/spiral_ct_lvs.spice]
#       writes the tapped reference (.subckt spiral_ct LA LB CT SUB, one inductor3) for any geometry
#   tclsh blocks/spiral/layout/spiral_lvs_netlist.tcl [-geometry geometry/spiral.tcl] [-out build/spiral/spiral_lvs.spice]
#       writes the 2-terminal reference (subckt `spiral`, one inductor) for any geometry
#   tclsh blocks/spiral/layout/spiral_lvs_netlist.tcl -update
#       rewrites the committed references for the current geometry: blocks/spiral/xschem/spiral_ct_lvs.spice,
#       and blocks/spiral/xschem/spiral_lvs.sch netlisted with xschem into spiral_lvs.spice (run after the
#       geometry changes; tests/test_spiral_layout.tcl fails while the committed values and the geometry disagree)
# Or source it and call spiral_lvs::params $g ?ct? -> dict {w_um s_um d_um nr_r}, spiral_lvs::ct_text $g ORIGIN.
#
# Mapping (kit deck rule_decks/custom_extractor.lvs, calc_ind_params): w = smallest TopMetal2 width,
# s = smallest TopMetal2 space, nr_r = number of separate TopMetal2 polygons in the device (the kit's own
# octagonal inductors are cut into one piece per turn), d = (extent of the device along the edge opposite
# its ports) - 2 (nr_r - 1) s - 2 nr_r w, the kit's inner-diameter formula. Our square spiral is ONE
# TopMetal2 piece (underpass and leads are TopMetal1); the tapped cell adds the tap's TopMetal2 landing below
# the spiral. So the deck reads nr_r = 1, d = d_out - 2 w (2-terminal) and nr_r = 2, d = d_out - 2 s - 4 w
# (tapped). LVS thus compares w, s and d_out (5 % tolerance, the deck's); it does not compare nr_r, and it
# never sees n: scripts/layout_check_spiral.tcl measures the turns and the tap.
source [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] scripts lib spiral_segments.tcl]
namespace eval spiral_lvs {
    # TopMetal2 pieces of our spiral inside IND as the deck counts them (see above): the spiral alone,
    # plus the tap's TopMetal2 landing below the spiral for the tapped cell
    variable nr_r_deck 1
    variable nr_r_deck_ct 2
}
# params G ?CT?: dict {w_um s_um d_um nr_r}; CT 1 for the tapped cell spiral_ct (inductor3)
proc spiral_lvs::params {g {ct 0}} {
    variable nr_r_deck; variable nr_r_deck_ct
    dict with g {}
    set nr [expr {$ct ? $nr_r_deck_ct : $nr_r_deck}]
    set d [expr {$d_out_um - 2.0*($nr - 1)*$s_um - 2.0*$nr*$w_um}]
    return [dict create w_um $w_um s_um $s_um d_um $d nr_r $nr]
}
# "w=10u s=5u d=152u nr_r=1"
proc spiral_lvs::param_text {p} {
    return [format "w=%gu s=%gu d=%gu nr_r=%d" [dict get $p w_um] [dict get $p s_um] [dict get $p d_um] [dict get $p nr_r]]
}
# the tapped cell's reference: .subckt spiral_ct LA LB CT SUB holding the kit's inductor3. The deck
# numbers inductor3's three terminals by the x of its ports (left to right), not by their IND texts, so
# the device line lists our nets in the drawn port order (spiral::ct_lead ports), then SUB.
proc spiral_lvs::ct_text {g origin} {
    set ct [dict get [spiral::path $g] ct]
    if {![dict get $ct ok]} { error [dict get $ct error] }
    set p [params $g 1]
    set order [lmap q [dict get $ct ports] {lindex $q 0}]
    set L {}
    lappend L "* spiral_ct_lvs.spice — LVS reference of the tapped spiral (layout cell spiral_ct): the kit's inductor3"
    lappend L "* with the parameters the kit's KLayout LVS deck extracts from our layout. Written by"
    lappend L "* blocks/spiral/layout/spiral_lvs_netlist.tcl from $origin (n = [dict get $g n] turns, d_out = [dict get $g d_out_um] um);"
    lappend L "* do not edit. w, s as drawn; nr_r = [dict get $p nr_r] TopMetal2 pieces inside IND (spiral + tap landing);"
    lappend L "* d = d_out - 2 (nr_r - 1) s - 2 nr_r w. Terminals in port x order: [string map {CT LC} [join [lmap q [dict get $ct ports] {format {%s (x %.3f um)} {*}$q}] {, }]]."
    lappend L "* Top-level LVS: append this file to the top's LVS netlist (lvs_klayout.tcl -include); see blocks/spiral/README.md."
    lappend L "* Pins: LA LB LC SUB, in the order of the model's .subckt spiral_ct LA LB CT SUB and of spiral_ct.sym:"
    lappend L "* the tap is called LC here, as in the layout (the kit's name for the inductor3 tap, on its IND text)."
    lappend L ".subckt spiral_ct LA LB LC SUB"
    lappend L "L1 [string map {CT LC} [join $order]] SUB inductor3 [param_text $p] m=1"
    lappend L ".ends spiral_ct"
    return [join $L \n]
}

proc spiral_lvs::main {argv} {
    set here [file dirname [file normalize [info script]]]
    set root [file normalize [file join $here .. .. ..]]
    source [file join $root scripts lib geometry.tcl]
    set opt [dict create -geometry [file join $root geometry spiral.tcl] -out "" -update 0 -ct 0]
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            -update { dict set opt -update 1 }
            -ct { dict set opt -ct 1 }
            -geometry - -out { dict set opt $a [lindex $argv [incr i]] }
            default { puts stderr "spiral_lvs_netlist: ERROR: unknown option '$a'"; exit 1 }
        }
    }
    if {[catch {geometry::load [dict get $opt -geometry]} g]} { puts stderr "spiral_lvs_netlist: ERROR: $g"; exit 1 }
    set p [params $g]
    set ptext [param_text $p]
    if {[dict get $opt -ct] || [dict get $opt -update]} {
        if {[dict get $opt -update]} {
            set out [file join $root blocks spiral xschem spiral_ct_lvs.spice]
            set origin geometry/spiral.tcl
        } else {
            if {[dict get $opt -out] eq ""} { dict set opt -out [file join $root build spiral spiral_ct_lvs.spice] }
            set out [file normalize [dict get $opt -out]]
            set origin [dict get $opt -geometry]
        }
        set t [ct_text $g $origin]
        file mkdir [file dirname $out]
        set f [open $out w]; puts $f $t; close $f
        puts "spiral_lvs_netlist: wrote $out: [lindex [split $t \n] end-1]"
        if {![dict get $opt -update]} return
    }
    if {![dict get $opt -update]} {
        if {[dict get $opt -out] eq ""} { dict set opt -out [file join $root build spiral spiral_lvs.spice] }
        set out [file normalize [dict get $opt -out]]
        file mkdir [file dirname $out]
        set f [open $out w]
        puts $f "* spiral LVS reference, generated by blocks/spiral/layout/spiral_lvs_netlist.tcl from [dict get $opt -geometry]"
        puts $f "* (n = [dict get $g n] turns, d_out = [dict get $g d_out_um] um; d below is the kit deck's d = d_out - 2 w)"
        puts $f ".subckt spiral LA LB SUB"
        puts $f "L1 LA LB SUB inductor $ptext"
        puts $f ".ends"
        close $f
        puts "spiral_lvs_netlist: wrote $out: L1 LA LB SUB inductor $ptext"
        return
    }
    # -update: committed schematic + its xschem netlist
    set xdir [file join $root blocks spiral xschem]
    set sch [file join $xdir spiral_lvs.sch]
    set f [open $sch w]
    puts $f [string map [list @W@ [format %gu [dict get $p w_um]] @S@ [format %gu [dict get $p s_um]] @D@ [format %gu [dict get $p d_um]] \
        @NR@ [dict get $p nr_r] @N@ [dict get $g n] @DOUT@ [dict get $g d_out_um]] {v {xschem version=3.4.7 file_version=1.2
* blocks/spiral/xschem/spiral_lvs.sch — LVS reference of the spiral (cell `spiral`): the kit's inductor
* device with the parameters the kit's KLayout LVS deck extracts from our square spiral. Written by
* `tclsh blocks/spiral/layout/spiral_lvs_netlist.tcl -update` from geometry/spiral.tcl (n = @N@ turns,
* d_out = @DOUT@ um): w and s as drawn, nr_r = 1 TopMetal2 piece, d = d_out - 2 w (see that script).
* Netlisted (xschem, lvs_netlist) into spiral_lvs.spice; scripts/lvs_klayout.tcl compares it as `spiral`.
}
G {}
K {}
V {}
S {}
E {}
N 200 -60 200 -30 {lab=LA}
N 200 30 200 60 {lab=LB}
N 230 30 260 30 {lab=SUB}
C {sg13g2_pr/inductor.sym} 200 0 0 0 {name=L1
m=1
spiceprefix=""
device=inductor
w=@W@
s=@S@
d=@D@
nr_r=@NR@}
C {iopin.sym} 200 -60 3 0 {name=p1 lab=LA}
C {iopin.sym} 200 60 1 0 {name=p2 lab=LB}
C {iopin.sym} 260 30 0 0 {name=p3 lab=SUB}}]
    close $f
    set spice [netlist_sch $sch [file join $root build spiral xschem_lvs]]
    # committed copy: the absolute sch_path xschem writes becomes the repo-relative path
    set f [open $spice]; set t [read $f]; close $f
    regsub -line {^\*\* sch_path: .*$} $t "** sch_path: blocks/spiral/xschem/spiral_lvs.sch" t
    set f [open [file join $xdir spiral_lvs.spice] w]; puts -nonewline $f $t; close $f
    puts "spiral_lvs_netlist: updated $sch and [file join $xdir spiral_lvs.spice]: $ptext"
}

# netlist SCH with xschem (LVS flavour) into DIR; returns the netlist path
proc spiral_lvs::netlist_sch {sch dir} {
    global env
    if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
    set env(PDK) ihp-sg13g2
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    file mkdir $dir
    set out [file join $dir [file rootname [file tail $sch]].spice]
    file delete -force $out
    if {[catch {exec xschem -n -s -q -x --rcfile $rc --tcl {set lvs_netlist 1; set top_subckt 1} \
                 -o $dir --netlist_filename [file tail $out] $sch 2>@1} msg]} {
        error "xschem netlisting of $sch failed: $msg"
    }
    if {![file exists $out]} { error "xschem wrote no netlist for $sch" }
    set f [open $out]; set t [read $f]; close $f
    if {[regexp {IS MISSING} $t]} { error "xschem: a symbol is missing in $out" }
    return $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {spiral_lvs::main $argv} msg]} { puts stderr "spiral_lvs_netlist: ERROR: $msg"; exit 1 }
}
