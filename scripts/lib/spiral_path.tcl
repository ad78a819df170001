# scripts/lib/spiral_path.tcl — THE drawn conductor path of the spiral, computed once from the geometry
# dict. The model (scripts/spiral_model.tcl via spiral_segments.tcl: partial L, R_dc/R_ac, pi areas, centre
# tap and its lead) and the layout (blocks/spiral/layout/spiral_shapes.tcl: one rectangle per segment) both
# call spiral::path; nothing else computes where the conductor runs. Sourced by spiral_segments.tcl.
#
#   spiral::path G  -> dict
#     segs  {SEG ...} in current order LA -> LB. SEG is a dict (spiral_segments.tcl format plus keys):
#           name layer len_um w_um t_um rsh_ohm z_um x0 y0 x1 y1   centre-line, um
#           role   lead_LA | turn | underpass            (the underpass runs on to the LB port)
#           k      quarter-turn index 0..4n-1 for turns, -1 otherwise
#           ext0 ext1  1 if that end is a joint (corner or via): the drawn rectangle reaches w/2 past it;
#                      0 at a free end (the port ends of the leads)
#     vias  {VIA ...}: dict name x_um y_um size_um nx ny at_um   (TopVia2 array, centre, w x w landing,
#           nx x ny cuts, at_um = path length from LA to the array): v0 (LA lead onto track 0), v1 (inner end)
#     info  dict xa_um xu_um yend_um la_lead_len_um underpass_len_um last_side innermost_track quarters
#     ct    the centre tap and its drawn lead (spiral::ct_lead): ok 1 point segs vias xc_um yb_um
#           ind_margin_um ports; or ok 0 error MSG when this geometry's tap lead cannot be drawn (the
#           2-terminal figures stay available; the tapped layout and model refuse with MSG)
#
# Drawing frame (the layout's): origin = spiral outer corner, spiral in [0,d_out]^2, 5 nm grid.
#   Track t (0 = outer) has its outer edge at o_t = t (w + s) from the spiral outer edge. Quarter
#   k = 0 .. 4n-1 is side k mod 4 of track t = k div 4: 0 bottom (+x), 1 right (+y), 2 top (-x),
#   3 left (-y, down to the bottom of track t+1) — counter-clockwise.
#   LA lead (TopMetal1, as the kit's inductor3 wants its LA/LB ports): from one track width outside the
#   guard frame (y = -(guard_clear + guard_w + w)) straight up to track 0's bottom centre-line at x = w,
#   where a TopVia2 array (v0) joins it to track 0 (its left edge half a width in from the outer corner,
#   as the kit's inductor recognition needs, see blocks/spiral/README.md); so track 0's first side is
#   w/2 shorter than the others.
#   Inner end: the last quarter ends at the centre of a w x w pad holding one TopVia2 array; the
#   TopMetal1 underpass leaves it and runs down out through the bottom of the spiral and the guard
#   frame to the LB port (same y as LA), at x = xu:
#     inner end on a bottom side: straight down;
#     on a right side: one pitch to the left at the pad's height, then down;
#     on a top or left side: straight down if that leaves a pitch to the LA lead, else down to one pitch
#     above track t's bottom, across to x = xa + 2 pitches, then down.
#   LB must lie right of LA by at least s (the kit extractor sorts ports by x).
#   Centre tap: see spiral::ct_lead below (straight down from the half-length point to the ports' row).
namespace eval spiral {
    variable grid_um 0.005       ;# IHP SG13G2 manufacturing grid (deck rule OffGrid), Magic internal unit
}

# value in um -> integer grid units; error if off the manufacturing grid
proc spiral::_g {name v} {
    variable grid_um
    set q [expr {$v / $grid_um}]
    if {abs($q - round($q)) > 1e-6} {
        error "geometry: $name = $v is not on the $grid_um um manufacturing grid"
    }
    return [expr {round($q)}]
}
proc spiral::_um {gu} { variable grid_um; return [expr {$gu * $grid_um}] }

proc spiral::path {g} {
    dict with g {}
    set W  [_g w_um $w_um]
    set S  [_g s_um $s_um]
    set D  [_g d_out_um $d_out_um]
    set GC [_g guard_clear_um $guard_clear_um]
    set GW [_g guard_w_um $guard_w_um]
    set P  [expr {$W + $S}]
    set H  [expr {$W / 2.0}]                ;# half width (grid units; W may be odd -> x.5)
    set nq [expr {round(4.0*$n)}]
    if {abs(4.0*$n - $nq) > 1e-9} { error "geometry: n = $n must be a whole number of quarter turns" }
    set o {}; for {set t 0} {$t <= $nq/4 + 2} {incr t} { lappend o [expr {$t*$P}] }
    set z2 [expr {$h_metal_um + $t_metal_um/2.0}]
    set z1 [expr {$h_under_um + $t_under_um/2.0}]
    set xa   [expr {$W / 2}]                ;# LA lead's left edge (grid units)
    set yend [expr {-$GC - $GW - $W}]       ;# leads' port ends, one width outside the guard frame

    # ---- centre-line points (grid units), LA -> inner end
    set pts [list [list [expr {$xa + $H}] $yend] [list [expr {$xa + $H}] $H]]
    set qk {-1 -1}                          ;# quarter index of the segment ending at each point (-1: LA lead)
    for {set k 0} {$k < $nq} {incr k} {
        set t [expr {$k / 4}]; set side [expr {$k % 4}]
        set ot [lindex $o $t]; set on [lindex $o [expr {$t+1}]]
        switch $side {
            0 { set pt [list [expr {$D-$ot-$H}] [expr {$ot+$H}]] }
            1 { set pt [list [expr {$D-$ot-$H}] [expr {$D-$ot-$H}]] }
            2 { set pt [list [expr {$ot+$H}] [expr {$D-$ot-$H}]] }
            3 { set pt [list [expr {$ot+$H}] [expr {$on+$H}]] }
        }
        lassign [lindex $pts end] px py; lassign $pt qx qy
        if {($qx - $px)*($qy - $py) != 0 || ($qx == $px && $qy == $py) \
            || ($k > 0 && (($side % 2 == 0 && ($qx - $px)*($side == 0 ? 1 : -1) <= 0) \
                        || ($side % 2 == 1 && ($qy - $py)*($side == 1 ? 1 : -1) <= 0)))} {
            error "geometry: n = $n turns do not fit: quarter turn [expr {$k+1}] would have no length"
        }
        lappend pts $pt; lappend qk $k
        set last_side $side; set last_t $t
    }
    lassign [lindex $pts end] pcx pcy       ;# pad (inner end) centre
    set px0 [expr {$pcx - $H}]; set py0 [expr {$pcy - $H}]

    # ---- underpass route
    switch $last_side {
        0 { set xu $px0 }
        1 { set xu [expr {$px0 - $P}]; set yr $py0 }
        default { set xu [expr {max($px0, $xa + $P)}]; set yr [lindex $o [expr {$last_t+1}]] }
    }
    if {$xa + $W + $S > $xu} {
        error "spiral: geometry leaves no room for the LA lead left of the underpass (LA at [_um $xa] um, underpass at [_um $xu] um, need a gap of s_um)"
    }
    set upts [list [list $pcx $pcy]]
    if {$xu != $px0} {
        if {$yr != $py0} { lappend upts [list $pcx [expr {$yr + $H}]] }
        lappend upts [list [expr {$xu + $H}] [expr {$yr + $H}]]
    }
    lappend upts [list [expr {$xu + $H}] $yend]

    # ---- segments
    set segs {}
    set acc 0.0
    set np [llength $pts]
    for {set i 1} {$i < $np} {incr i} {
        lassign [lindex $pts [expr {$i-1}]] x0 y0; lassign [lindex $pts $i] x1 y1
        set k [lindex $qk $i]
        if {$k < 0} {
            # LA lead on TopMetal1: the kit's inductor3 wants its LA/LB ports on TopMetal1 (README.md)
            set s [mkseg la $underpass [_um $x0] [_um $y0] [_um $x1] [_um $y1] $z1 $w_um $t_under_um $rsh_under_ohm]
        } else {
            set s [mkseg s[expr {$k+1}] $metal [_um $x0] [_um $y0] [_um $x1] [_um $y1] $z2 $w_um $t_metal_um $rsh_metal_ohm]
        }
        dict set s role [expr {$k < 0 ? "lead_LA" : "turn"}]
        dict set s k $k
        dict set s ext0 [expr {$i > 1}]; dict set s ext1 1
        lappend segs $s
        set acc [expr {$acc + [dict get $s len_um]}]
    }
    set via_at $acc
    set nv [expr {int(floor(($w_um - 2.0*$via_enc_um + $via_s_um)/($via_w_um + $via_s_um)))}]
    if {$nv < 1} { error "geometry: w_um = $w_um holds no TopVia2 (via_w_um $via_w_um, enclosure $via_enc_um)" }
    set la_end [lindex $pts 1]
    set vias [list [dict create name v0 x_um [_um [lindex $la_end 0]] y_um [_um [lindex $la_end 1]] size_um $w_um nx $nv ny $nv \
                        at_um [dict get [lindex $segs 0] len_um]] \
                   [dict create name v1 x_um [_um $pcx] y_um [_um $pcy] size_um $w_um nx $nv ny $nv at_um $via_at]]
    set nu [llength $upts]
    set up_len 0.0
    for {set i 1} {$i < $nu} {incr i} {
        lassign [lindex $upts [expr {$i-1}]] x0 y0; lassign [lindex $upts $i] x1 y1
        set s [mkseg u$i $underpass [_um $x0] [_um $y0] [_um $x1] [_um $y1] $z1 $w_um $t_under_um $rsh_under_ohm]
        dict set s role underpass
        dict set s k -1
        dict set s ext0 1; dict set s ext1 [expr {$i < $nu - 1}]
        lappend segs $s
        set up_len [expr {$up_len + [dict get $s len_um]}]
    }
    set info [dict create xa_um [_um $xa] xu_um [_um $xu] yend_um [_um $yend] \
        la_lead_len_um [dict get [lindex $segs 0] len_um] underpass_len_um $up_len \
        last_side [lindex {bottom right top left} $last_side] innermost_track $last_t quarters $nq]
    if {[catch {ct_lead $g $segs $nv} ct]} { set ct [dict create ok 0 error $ct] }
    return [dict create segs $segs vias $vias info $info ct $ct]
}

# ---- the point at FRAC of the path's centre-line length (the centre tap at 0.5), on the 5 nm grid
#   spiral::path_point SEGS ?FRAC?  -> dict mid_um seg index frac x y layer k (k: quarter index, -1 if none)
# The distance along the holding segment is rounded to the manufacturing grid, so the point can be drawn;
# mid_um is the path length from LA to that point (within half a grid step of FRAC x total). The model
# (spiral::split_half) and the layout (spiral::ct_lead) both take the tap from here.
proc spiral::path_point {segs {frac 0.5}} {
    variable grid_um
    set tot 0.0
    foreach s $segs { set tot [expr {$tot + [dict get $s len_um]}] }
    set want [expr {$tot*$frac}]
    set acc 0.0; set i 0
    foreach s $segs {
        incr i
        set l [dict get $s len_um]
        if {$acc + $l < $want - 1e-9 && $i < [llength $segs]} { set acc [expr {$acc + $l}]; continue }
        set d [expr {$want - $acc}]
        set d [expr {min($l, max(0.0, round($d/$grid_um)*$grid_um))}]
        dict with s {}
        if {$x0 eq ""} { error "path_point: segment $name has no position (a case file without DIR)" }
        set fr [expr {$d/$l}]
        set k [expr {[dict exists $s k] ? [dict get $s k] : -1}]
        return [dict create mid_um [expr {$acc + $d}] seg $name index $i frac $fr \
                    x [expr {$x0 + ($x1-$x0)*$fr}] y [expr {$y0 + ($y1-$y0)*$fr}] layer $layer k $k]
    }
    error "path_point: empty segment list"
}

# ---- centre-tap lead (CT), drawn from the tap point straight down to the ports' row:
#   c1  TopMetal1, from a TopVia2 array on the track at the tap point (w x w landing, the track itself)
#       straight down, under the tracks below it, out of the spiral to a second TopVia2 array centred
#       s + w/2 below the spiral's bottom edge (its TopMetal2 landing keeps s from track 0);
#   c2  TopMetal2 from there down through the guard frame to the port end (same y as LA and LB).
# The kit's inductor3 wants LC (the tap) on TopMetal2 and LA/LB on TopMetal1 at the IND edge, all on one
# edge of the device (README.md); the IND marker is then widened to s + w below the spiral so that the
# tap's TopMetal2 inside IND is a full w tall. Returns dict ok 1, point (path_point), segs {c1 c2}
# (same keys as path segments, role ct_lead), vias {vct vcb} (at_um = path position of the tap),
# xc_um (lead's left edge), yb_um (lower via centre), ind_margin_um, ports {{NAME x_left_um} ...} sorted
# by x (the order in which the kit deck numbers the device's terminals). Errors (caught by spiral::path
# into ok 0 / error) if the tap is not on a turn or the lead would come within s of other TopMetal1.
proc spiral::ct_lead {g segs nv} {
    dict with g {}
    set W [_g w_um $w_um]; set S [_g s_um $s_um]; set GC [_g guard_clear_um $guard_clear_um]; set GW [_g guard_w_um $guard_w_um]
    set H [expr {$W / 2}]
    set pp [path_point $segs 0.5]
    set hold [lindex $segs [expr {[dict get $pp index] - 1}]]
    if {[dict get $hold role] ne "turn"} {
        error "geometry: the centre tap ([format %.3f [dict get $pp x]], [format %.3f [dict get $pp y]]) um falls on the [dict get $hold role] ([dict get $hold name]), not on a turn: no tap lead is drawn for it"
    }
    set k [dict get $hold k]
    dict set pp side [lindex {bottom right top left} [expr {$k % 4}]]
    dict set pp track [expr {$k / 4}]
    if {$S + $W >= $GC} {
        error "geometry: guard_clear_um = $guard_clear_um must exceed s_um + w_um = [_um [expr {$S+$W}]] um (the tap's TopVia2 landing sits between the spiral and the guard frame)"
    }
    set XC [_g ct_x [dict get $pp x]]; set YC [_g ct_y [dict get $pp y]]
    set YB [expr {-$S - $H}]
    set YE [expr {-$GC - $GW - $W}]
    set z2 [expr {$h_metal_um + $t_metal_um/2.0}]
    set z1 [expr {$h_under_um + $t_under_um/2.0}]
    set c1 [mkseg c1 $underpass [_um $XC] [_um $YC] [_um $XC] [_um $YB] $z1 $w_um $t_under_um $rsh_under_ohm]
    set c2 [mkseg c2 $metal [_um $XC] [_um $YB] [_um $XC] [_um $YE] $z2 $w_um $t_metal_um $rsh_metal_ohm]
    dict set c1 role ct_lead; dict set c1 k -1; dict set c1 ext0 1; dict set c1 ext1 1
    dict set c2 role ct_lead; dict set c2 k -1; dict set c2 ext0 1; dict set c2 ext1 0
    # TopMetal1 clearance to the LA lead and the underpass: at least s (a lead beside another lead)
    set r1 [seg_rect_gu $c1]
    foreach s $segs {
        if {[dict get $s layer] ne $underpass} continue
        lassign [seg_rect_gu $s] a0 b0 a1 b1
        lassign $r1 c0 d0 cx1 d1
        set gap [expr {max($a0 - $cx1, $c0 - $a1, $b0 - $d1, $d0 - $b1)}]
        if {$gap < $S} {
            set what [dict get {lead_LA "LA lead" underpass "underpass to LB"} [dict get $s role]]
            set how [expr {$gap < 0 ? "overlap the $what" : "come [_um $gap] um from the $what"}]
            error "geometry: the centre tap at ([_um $XC], [_um $YC]) um (track [dict get $pp track], [dict get $pp side] side): its TopMetal1 lead straight down to the ports would $how, which needs s_um = $s_um of space"
        }
    }
    set at [dict get $pp mid_um]
    set vias [list [dict create name vct x_um [_um $XC] y_um [_um $YC] size_um $w_um nx $nv ny $nv at_um $at] \
                   [dict create name vcb x_um [_um $XC] y_um [_um $YB] size_um $w_um nx $nv ny $nv at_um $at]]
    set la [lindex $segs 0]
    set up [lindex $segs end]
    set ports [lsort -real -index 1 [list [list LA [expr {[dict get $la x0] - $w_um/2.0}]] \
                                           [list LB [expr {[dict get $up x1] - $w_um/2.0}]] \
                                           [list CT [_um [expr {$XC - $H}]]]]]
    return [dict create ok 1 point $pp segs [list $c1 $c2] vias $vias xc_um [_um [expr {$XC - $H}]] yb_um [_um $YB] \
                ind_margin_um [_um [expr {max($GC/2, $S + $W)}]] ports $ports]
}

# drawn rectangle of one path segment, in grid units {x0 y0 x1 y1}: the centre-line widened by w/2 on
# both sides and lengthened by w/2 at each joint end (ext0/ext1); a corner of two such rectangles is
# then exactly one w x w square, so the drawn area is w x centre-line length (+ w^2/2 per via landing)
proc spiral::seg_rect_gu {s} {
    dict with s {}
    set X0 [_g x0 $x0]; set Y0 [_g y0 $y0]; set X1 [_g x1 $x1]; set Y1 [_g y1 $y1]
    set H [expr {[_g w_um $w_um] / 2.0}]
    set dx [expr {$X1 > $X0 ? 1 : ($X1 < $X0 ? -1 : 0)}]
    set dy [expr {$Y1 > $Y0 ? 1 : ($Y1 < $Y0 ? -1 : 0)}]
    set ax0 [expr {$X0 - $dx*$H*$ext0}]; set ay0 [expr {$Y0 - $dy*$H*$ext0}]
    set ax1 [expr {$X1 + $dx*$H*$ext1}]; set ay1 [expr {$Y1 + $dy*$H*$ext1}]
    set r [list [expr {min($ax0,$ax1) - abs($dy)*$H}] [expr {min($ay0,$ay1) - abs($dx)*$H}] \
                [expr {max($ax0,$ax1) + abs($dy)*$H}] [expr {max($ay0,$ay1) + abs($dx)*$H}]]
    foreach v $r { if {$v != round($v)} { error "spiral: segment [dict get $s name] edge off the grid (odd w in grid steps)" } }
    return [lmap v $r {expr {round($v)}}]
}
