# blocks/spiral/layout/spiral_shapes.tcl — the spiral's shapes, computed from a loaded geometry dict.
# Pure Tcl (no Magic): spiral_gen.tcl calls it, then hands the list to Magic (spiral_magic.tcl).
# Usage: source this file; set sh [spiral::shapes $g ?-ct 1|0? ?-no_guard 1? ?-cut_spacing_um X?]
#   -ct 1 (default): the tapped cell spiral_ct (design of record, the kit's inductor3 in LVS); 0: the
#   2-terminal cell spiral (the kit's inductor)
# Returns a dict:
#   rects   {{MAGIC_LAYER x0 y0 x1 y1} ...}   um, painted in this order (metal7, metal6, via6, psd, psc, metal1, inductor)
#   labels  {{NAME MAGIC_LAYER x0 y0 x1 y1} ...}  Magic port labels LA, LB (metal6), LC (the tap, metal7), SUB
#   markers {{box 27 2 ...} {text 27 25 ...} {text 63 0 ...}}  kit LVS inductor markers (gds.tcl element format)
#   info    dict of derived numbers (underpass length, lead lengths, tap, IND box, guard box, cell) for the report
#
# Drawing: the conductor path is NOT computed here. spiral::path (scripts/lib/spiral_path.tcl, the same
#   procedure the model uses for L, R and the pi areas) gives the centre-line segments (LA lead, quarter
#   turns, TopMetal1 underpass to LB), the TopVia2 arrays and the centre tap's lead; this file draws one
#   rectangle per segment (spiral::seg_rect_gu: widened by w/2, lengthened by w/2 at joints), the via
#   landings, the guard frame, IND marker, labels and the kit's LVS markers. Frame and route rules: see
#   spiral_path.tcl. All ports (LA and LB on TopMetal1, the tap LC on TopMetal2) sit on the bottom edge of
#   the IND marker, none at a corner of the device extent: that is what the kit's inductor extractor needs
#   to measure d (README.md).
source [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] scripts lib spiral_segments.tcl]
namespace eval spiral {
    variable ind_pin_half_um 1.0 ;# IND pin marker reaches 1 um either side of the IND edge, as the kit pcell draws it
    variable psc_inset_um 0.5    ;# tap contact area inset in the p+ ring: > psc surround rules 0.07 (psd) / 0.05 (m1)
}

proc spiral::_box {layer x0 y0 x1 y1} {
    return [list $layer [_um [expr {min($x0,$x1)}]] [_um [expr {min($y0,$y1)}]] \
                        [_um [expr {max($x0,$x1)}]] [_um [expr {max($y0,$y1)}]]]
}

proc spiral::shapes {g args} {
    variable ind_pin_half_um; variable psc_inset_um
    set opt [dict merge {-no_guard 0 -cut_spacing_um "" -ct 1} $args]
    dict with g {}
    set W  [_g w_um $w_um]
    set S  [_g s_um $s_um]
    set D  [_g d_out_um $d_out_um]
    set GC [_g guard_clear_um $guard_clear_um]
    set GW [_g guard_w_um $guard_w_um]
    set pa [path $g]
    set pinfo [dict get $pa info]
    set nq [dict get $pinfo quarters]
    set ct [dict get $pa ct]
    set want_ct [dict get $opt -ct]
    if {$want_ct && ![dict get $ct ok]} { error [dict get $ct error] }
    set csegs [expr {$want_ct ? [dict get $ct segs] : {}}]
    set cvias [expr {$want_ct ? [dict get $ct vias] : {}}]

    # fault option: move the right side of track 1 outward so its gap to track 0 becomes cut_spacing_um
    set shift_k -1; set shift 0
    if {[dict get $opt -cut_spacing_um] ne ""} {
        if {$nq < 6} { error "spiral: -cut_spacing_um needs n >= 1.5 (a right side on track 1)" }
        set shift_k 5
        set shift [expr {$S - [_g cut_spacing_um [dict get $opt -cut_spacing_um]]}]
    }

    # conductor: one rectangle per path segment, TopMetal2 (metal7) first, then TopMetal1 (metal6), then
    # the TopVia2 landings (via6, painted last so that Magic keeps the contact)
    # the tap lead moves with its track in the fault (it hangs from that track)
    set ct_shift [expr {$want_ct && [dict get $ct point k] == $shift_k ? $shift : 0}]
    set rects {}
    foreach want [list $metal $underpass] mlayer {metal7 metal6} {
        foreach sg [concat [dict get $pa segs] $csegs] {
            if {[dict get $sg layer] ne $want} continue
            set r [seg_rect_gu $sg]
            set dx [expr {[dict get $sg role] eq "ct_lead" ? $ct_shift : ([dict get $sg k] == $shift_k ? $shift : 0)}]
            lset r 0 [expr {[lindex $r 0]+$dx}]; lset r 2 [expr {[lindex $r 2]+$dx}]
            lappend rects [_box $mlayer {*}$r]
        }
    }
    foreach v [concat [dict get $pa vias] $cvias] {
        set X [_g via_x [dict get $v x_um]]; set Y [_g via_y [dict get $v y_um]]; set h [expr {[_g via_size [dict get $v size_um]]/2}]
        if {[dict get $v name] in {vct vcb}} { incr X $ct_shift }
        lappend rects [_box via6 [expr {$X-$h}] [expr {$Y-$h}] [expr {$X+$h}] [expr {$Y+$h}]]
    }
    set xa   [_g xa [dict get $pinfo xa_um]]
    set xu   [_g xu [dict get $pinfo xu_um]]
    set yend [_g yend [dict get $pinfo yend_um]]

    # outline: guard ring inner edge GC from the spiral outer edge, IND marker halfway
    # IND margin around the spiral: guard_clear/2, or s + w with the tap so that its TopMetal2 landing
    # (s below the spiral, w tall) lies inside IND and the deck measures it w wide (README.md)
    set M [expr {$want_ct ? [_g ind_margin [dict get $ct ind_margin_um]] : $GC / 2}]
    set gi0 [expr {-$GC}];       set gi1 [expr {$D + $GC}]
    set go0 [expr {-$GC - $GW}]; set go1 [expr {$D + $GC + $GW}]

    # guard frame: p+ substrate tap ring (psd), contact ring inset, Metal1 ring
    if {![dict get $opt -no_guard]} {
        set in [_g psc_inset $psc_inset_um]
        set ring [list [list $go0 $go0 $go1 $gi0] [list $go0 $gi1 $go1 $go1] \
                       [list $go0 $gi0 $gi0 $gi1] [list $gi1 $gi0 $go1 $gi1]]
        foreach r $ring { lappend rects [_box psd {*}$r] }
        set c0 [expr {$go0+$in}]; set c1 [expr {$go1-$in}]; set ci0 [expr {$gi0-$in}]; set ci1 [expr {$gi1+$in}]
        foreach r [list [list $c0 $c0 $c1 $ci0] [list $c0 $ci1 $c1 $c1] [list $c0 $ci0 $ci0 $ci1] [list $ci1 $ci0 $c1 $ci1]] {
            lappend rects [_box psc {*}$r]
        }
        foreach r $ring { lappend rects [_box metal1 {*}$r] }
    }
    # IND marker
    lappend rects [_box inductor [expr {-$M}] [expr {-$M}] [expr {$D+$M}] [expr {$D+$M}]]

    # port labels at the lead ends (outside the guard ring) and on the ring
    set labels {}
    lappend labels [list LA metal6 {*}[lrange [_box x $xa $yend [expr {$xa+$W}] [expr {$yend+$W}]] 1 end]]
    lappend labels [list LB metal6 {*}[lrange [_box x $xu $yend [expr {$xu+$W}] [expr {$yend+$W}]] 1 end]]
    set pins [list LA $xa LB $xu]
    if {$want_ct} {
        set xc [expr {[_g xc [dict get $ct xc_um]] + $ct_shift}]
        # the tap's port is named LC, the kit's inductor3 name for it: the deck names the net after the IND
        # text LC too, and a second name (CT) on one net is a port mismatch in the cell's own LVS
        lappend labels [list LC metal7 {*}[lrange [_box x $xc $yend [expr {$xc+$W}] [expr {$yend+$W}]] 1 end]]
        lappend pins LC $xc
    }
    if {![dict get $opt -no_guard]} {
        lappend labels [list SUB metal1 {*}[lrange [_box x $go0 $go0 $gi0 $gi0] 1 end]]
    }

    # kit LVS markers: IND pins straddling the bottom IND edge, IND texts LA/LB in them, TEXT 'inductor2'
    set ph [_g ind_pin_half $ind_pin_half_um]
    set ye [expr {-$M}]
    set markers {}
    foreach {name x0} $pins {
        lappend markers [list box 27 2 {*}[lrange [_box x $x0 [expr {$ye-$ph}] [expr {$x0+$W}] [expr {$ye+$ph}]] 1 end]]
        lappend markers [list text 27 25 [_um [expr {$x0 + $W/2}]] [_um [expr {$ye + $ph/2}]] $name]
    }
    lappend markers [list text 63 0 [_um [expr {$D/2}]] [_um [expr {$D/2}]] [expr {$want_ct ? "inductor3" : "inductor2"}]]

    set info [dict create \
        quarters $nq last_side [dict get $pinfo last_side] innermost_track [dict get $pinfo innermost_track] \
        underpass_len_um [dict get $pinfo underpass_len_um] underpass_w_um [_um $W] \
        la_lead_len_um [dict get $pinfo la_lead_len_um] \
        path_segs [dict get $pa segs] path_vias [dict get $pa vias] ct [expr {$want_ct ? $ct : {}}] \
        cell [expr {$want_ct ? "spiral_ct" : "spiral"}] \
        ind_box_um [lrange [_box x [expr {-$M}] [expr {-$M}] [expr {$D+$M}] [expr {$D+$M}]] 1 end] \
        guard_outer_um [lrange [_box x $go0 $go0 $go1 $go1] 1 end] \
        guard_inner_um [lrange [_box x $gi0 $gi0 $gi1 $gi1] 1 end]]
    return [dict create rects $rects labels $labels markers $markers info $info]
}
