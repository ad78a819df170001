# blocks/bias/layout/bias_layout.tcl — layout generator of the bias block (cell bias).
# Run (from the repo root): tclsh scripts/gen_layout.tcl -block bias     -> build/bias/bias.gds
#   sign-off: make layout BLOCK=bias (= tclsh scripts/signoff_block.tcl -block bias)
# Sourced inside batch Magic after scripts/lib/layout.tcl; every device size and unit count (m) is read from
# blocks/bias/xschem/bias.sch (lay::sch_devices): each m > 1 device is drawn as m unit transistors.
#
# Floorplan (x right, y up; origin = lower-left of the outer p+ ring, VSS):
#   NMOS half (bottom), inside the outer p+ ring:
#     left       R1 (rppd, one straight 24 um body) with MTR beside it (same temperature), then MSW
#     centre     the beta-multiplier core in its own p+ guard ring (VSS):
#                row A  Dp | M2 M2 M2 M2 M1 M2 M2 M2 M2 | Dp MNC   (20/0.5 units, M1 at the centroid of M2)
#                row B  Dp | M2C x4 M1C M2C x4           | Dp       (10/0.5 units, each above its row-A unit)
#                Dp = dummy gate poly at the unit pitch (tied to VSS); each M2 drain runs straight up into its
#                cascode's source (metal2), the eight b2 nodes are tied on metal3
#     right      MSW2 and RS (rppd 0.5 x 200 um folded in nseg series segments, both ends at the bottom);
#                the small start-up / power-down NMOS in row B
#   PMOS half (top), inside one n-well tap ring (VDD):
#     row P1 (gate pg, sources to the VDD rail) and row P2 (gate pc, cascodes), unit above unit:
#       Dp MS1  MO MO MO MO M3  MO M4  MO MO MO MO MB1  Dp     (MO: m units; centroid of MO = centroid of M3/M4)
#       Dp MS1C MOC x4      M3C MOC M4C MOC x4     MB1C Dp
#     right of them the small PMOS (MPC, start-up inverters, kick switches, power-down switches)
#   Routing: horizontal channels between the rows (C0 under row A, C1 between rows A and B, C2 between the NMOS
#   and PMOS halves, Cp between P2 and P1). Each terminal reaches its net's metal3 track in the neighbouring
#   channel on a metal2 vertical (gates: metal1 jog + via1 first); a net that spans channels uses a metal4
#   riser in the riser lane right of the core ring. Gates of a matched row are one metal1 bar over the pads.
# Pins: EN_B metal3 on the left edge (C1), IBIAS_OUT metal3 on the RIGHT edge (C2, the edge that faces the
# core), VDD / VSS metal2 rails over the top of the n-well ring / bottom of the outer ring, full width.
# LAYOUT_FAULT: none defined for this block (any name is refused).

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set fault [expr {[info exists ::env(LAYOUT_FAULT)] ? $::env(LAYOUT_FAULT) : ""}]
if {$fault ne ""} { error "bias_layout: unknown LAYOUT_FAULT '$fault' (this block defines none)" }
set sch [lay::sch_devices [file join $root blocks bias xschem bias.sch]]
proc P {name key} { return [dict get $::sch $name $key] }

# ---- rules of this floorplan (um)
set ring_w  0.6    ;# tap ring width (psd/nsd + contacts + metal1); also the rail width
set ring_gap 0.7   ;# ring inner edge to devices
set TP      0.7    ;# channel track pitch: 0.4 um via pads + 0.21 um metal spacing, rounded up
set w_m3    0.3    ;# metal3 track width
set gjog    0.55   ;# gate pad centre to its via1 (clears the column metal2 of L = 0.13 um devices)
set npitch  1.78   ;# NMOS unit pitch in the core rows (1.18 um cell + 0.6 um)
set ppitch  2.5    ;# PMOS unit pitch in P1/P2 (2.3 um cell + 0.2 um)
set sgap    0.8    ;# gap between small devices
set rs_nseg 10     ;# RS segments (even: both ends at the bottom); each adds one contact pair

lay::begin bias

# ---------------------------------------------------------------------------------------------------
# routing helpers: channels of metal3 tracks, metal2 drops, metal4 risers
# ---------------------------------------------------------------------------------------------------
# chan NAME Y0 TRACKS: TRACKS is a list of tracks from the bottom, each a list of nets sharing it (their
# x extents must not overlap; checked when the tracks are drawn)
proc chan {name y0 tracks} {
    set i 0
    foreach t $tracks {
        foreach n $t { set ::TY($name,$n) [expr {$y0 + $i*$::TP}]; set ::TK($name,$n) $i }
        incr i
    }
    set ::CHTOP($name) [expr {$y0 + ($i-1)*$::TP}]
}
proc ty {ch net} {
    if {![info exists ::TY($ch,$net)]} { error "bias_layout: net $net has no track in channel $ch" }
    return $::TY($ch,$net)
}
proc mark {ch net x} { ty $ch $net; lappend ::TX($ch,$net) $x }
# metal2 vertical of NET; every vertical and every via pad on metal2 (0.4 um) is registered so that metal2
# of different nets can be checked for the 0.21 um spacing (m2_clash while placing, m2_check at the end)
set M2V {}
proc m2v {x ya yb {net ""}} {
    lay::rect metal2 [expr {$x-0.1}] [expr {min($ya,$yb)}] [expr {$x+0.1}] [expr {max($ya,$yb)}]
    lappend ::M2V [list [expr {$x-0.1}] [expr {min($ya,$yb)}] [expr {$x+0.1}] [expr {max($ya,$yb)}] $net]
}
proc m2pad {x y net} { lappend ::M2V [list [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] $net] }
proc boxes_close {a b} {
    lassign $a a0 b0 a1 b1; lassign $b c0 d0 c1 d1
    return [expr {$a0 < $c1+0.209 && $c0 < $a1+0.209 && $b0 < $d1+0.209 && $d0 < $b1+0.209}]
}
# 1 if a vertical of NET at x from ya to yb with via pads at both ends would come within 0.21 um of another
# net's registered metal2
proc m2_clash {x ya yb net} {
    set cand [list [list [expr {$x-0.1}] [expr {min($ya,$yb)}] [expr {$x+0.1}] [expr {max($ya,$yb)}]] \
                   [list [expr {$x-0.2}] [expr {$ya-0.2}] [expr {$x+0.2}] [expr {$ya+0.2}]] \
                   [list [expr {$x-0.2}] [expr {$yb-0.2}] [expr {$x+0.2}] [expr {$yb+0.2}]]]
    foreach r $::M2V {
        if {[lindex $r 4] eq $net || [lindex $r 4] eq ""} continue
        foreach c $cand { if {[boxes_close $c [lrange $r 0 3]]} { return 1 } }
    }
    return 0
}
proc m2_check {} {
    set n [llength $::M2V]; set bad {}
    for {set i 0} {$i < $n} {incr i} {
        set r [lindex $::M2V $i]
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            set q [lindex $::M2V $j]
            if {[lindex $r 4] eq [lindex $q 4] || [lindex $r 4] eq "" || [lindex $q 4] eq ""} continue
            if {[boxes_close [lrange $r 0 3] [lrange $q 0 3]]} { lappend bad "[lindex $r 4] {[lrange $r 0 3]} / [lindex $q 4] {[lrange $q 0 3]}" }
        }
    }
    if {[llength $bad]} { error "bias_layout: metal2 of different nets closer than 0.21 um:\n[join $bad \n]" }
}
# metal2 box (column, pad) -> its net's track in channel ch: vertical at the box centre, via2 on the track
proc drop {ch net box} {
    set x [lay::cx $box]; set y [ty $ch $net]
    m2v $x [lay::cy $box] $y $net
    lay::via 2 3 $x $y; m2pad $x $y $net
    mark $ch $net $x
}
# gate pad (metal1 box) -> track: metal1 jog away from the device (dir +1 up, -1 down), via1, metal2, via2
proc gdrop {ch net gbox dir} {
    set x [lay::cx $gbox]; set yv [expr {[lay::cy $gbox] + $dir*$::gjog}]
    lay::rect metal1 [expr {$x-0.13}] [expr {min($yv,[lay::cy $gbox])}] [expr {$x+0.13}] [expr {max($yv,[lay::cy $gbox])}]
    lay::via 1 2 $x $yv; m2pad $x $yv $net
    set y [ty $ch $net]
    m2v $x $yv $y $net
    lay::via 2 3 $x $y; m2pad $x $y $net
    mark $ch $net $x
}
# metal4 riser of NET at x through its tracks in the channels CHS (via3 on each); extra: more y end points
# already carrying a metal4 pad (e.g. a via stack drawn by the caller)
proc riser {net x chs {extra {}}} {
    set ys $extra
    foreach ch $chs {
        set y [ty $ch $net]
        lay::via 3 4 $x $y
        mark $ch $net $x
        lappend ys $y
    }
    set ys [lsort -real $ys]
    lay::rect metal4 [expr {$x-0.15}] [lindex $ys 0] [expr {$x+0.15}] [lindex $ys end]
}
# every track: metal3 from its leftmost to its rightmost point; nets on one track must not overlap
proc draw_tracks {} {
    set bytrack [dict create]
    foreach key [lsort [array names ::TX]] {
        lassign [split $key ,] ch net
        set xs [lsort -real $::TX($key)]
        if {[llength $xs] < 2} { error "bias_layout: net $net has a single point in channel $ch (a dangling track)" }
        set x0 [expr {[lindex $xs 0] - 0.2}]; set x1 [expr {[lindex $xs end] + 0.2}]
        set y [ty $ch $net]
        lay::rect metal3 $x0 [expr {$y-$::w_m3/2}] $x1 [expr {$y+$::w_m3/2}]
        dict lappend bytrack $ch,$::TK($key) [list $x0 $x1 $net]
    }
    dict for {k segs} $bytrack {
        set segs [lsort -real -index 0 $segs]
        for {set i 1} {$i < [llength $segs]} {incr i} {
            lassign [lindex $segs [expr {$i-1}]] a0 a1 an; lassign [lindex $segs $i] b0 b1 bn
            if {$b0 - $a1 < 0.3} { error "bias_layout: track $k: $an and $bn overlap or come closer than 0.3 um ($a1 / $b0)" }
        }
    }
}
# dummy gate poly (no diffusion under it) from y0 to y1 at x0..x1, tied at the TIE end (bottom|top) with a
# poly contact and a metal1 strap to y_tie (a rail or ring of the same potential)
proc dummy {x0 x1 y0 y1 tie y_tie} {
    lay::rect poly $x0 $y0 $x1 $y1
    set xc [expr {($x0+$x1)/2.0}]
    set yc [expr {$tie eq "bottom" ? $y0 + 0.15 : $y1 - 0.15}]
    lay::rect polycont [expr {$xc-0.08}] [expr {$yc-0.08}] [expr {$xc+0.08}] [expr {$yc+0.08}]
    lay::rect metal1 [expr {$xc-0.13}] [expr {min($yc-0.13,$y_tie)}] [expr {$xc+0.13}] [expr {max($yc+0.13,$y_tie)}]
}
proc colx {dev i} { return [lay::cx [lay::col $dev $i m2]] }
# a metal1 bar joining the gate pads of DEVS, from x0 to x1: over the pads (off 0), or OFF um beyond them in
# direction DIR (-1 down, +1 up) with a stub from each pad (where the column metal1 comes closer than
# 0.18 um to the pad row, e.g. PMOS with the pads at the bottom); returns the bar's centre y
proc gbar {devs x0 x1 {dir 0} {off 0}} {
    set g [lay::gate [lindex $devs 0] 0 m1]
    foreach d $devs {
        set h [lay::gate $d 0 m1]
        if {abs([lay::cy $h]-[lay::cy $g]) > 0.003} { error "bias_layout: gate pads of [dict get $d name] and [dict get [lindex $devs 0] name] not in one row" }
    }
    set b0 [expr {[lindex $g 1] + $dir*$off}]; set b1 [expr {[lindex $g 3] + $dir*$off}]
    lay::rect metal1 $x0 $b0 $x1 $b1
    if {$off > 0} {
        foreach d $devs {
            set h [lay::gate $d 0 m1]
            lay::rect metal1 [lindex $h 0] [expr {min($b0,[lindex $h 1])}] [lindex $h 2] [expr {max($b1,[lindex $h 3])}]
        }
    }
    return [expr {($b0+$b1)/2.0}]
}

# ---------------------------------------------------------------------------------------------------
# unit counts and orders from the schematic
# ---------------------------------------------------------------------------------------------------
foreach {d want} {M1 1 M1C 1 M3 1 M4 1 M3C 1 M4C 1 MB1 1 MB1C 1 MS1 1 MS1C 1 MNC 1} {
    if {[P $d m] != $want || [P $d ng] != 1} { error "bias_layout: $d has m=[P $d m] ng=[P $d ng]; the floorplan draws m=1 ng=1" }
}
set m2 [P M2 m]
if {$m2 % 2 || [P M2C m] != $m2} { error "bias_layout: M2/M2C m = $m2/[P M2C m]: the common-centroid row needs an even m, equal for both" }
set mo [P MO m]
if {$mo % 2 == 0 || [P MOC m] != $mo} { error "bias_layout: MO/MOC m = $mo/[P MOC m]: the P1 row centres one MO between M3 and M4 and needs an odd m" }
set rowA {}; set rowB {}
for {set i 0} {$i < $m2/2} {incr i} { lappend rowA M2_$i; lappend rowB M2C_$i }
lappend rowA M1; lappend rowB M1C
for {set i [expr {$m2/2}]} {$i < $m2} {incr i} { lappend rowA M2_$i; lappend rowB M2C_$i }
set h [expr {($mo-1)/2}]
set rowP1 [list MS1]; set rowP2 [list MS1C]
for {set i 0} {$i < $h} {incr i} { lappend rowP1 MO_$i; lappend rowP2 MOC_$i }
lappend rowP1 M3 MO_$h M4; lappend rowP2 M3C MOC_$h M4C
for {set i [expr {$h+1}]} {$i < $mo} {incr i} { lappend rowP1 MO_$i; lappend rowP2 MOC_$i }
lappend rowP1 MB1; lappend rowP2 MB1C
proc base {u} { return [lindex [split $u _] 0] }

# ---------------------------------------------------------------------------------------------------
# vertical plan (channels are declared with their tracks, bottom up)
# ---------------------------------------------------------------------------------------------------
set y_c0 1.3
chan C0 $y_c0 {ns nsw nsw2}
set ir_y0 [expr {$CHTOP(C0) + 0.6}]              ;# core guard ring, bottom side
set yA [expr {$ir_y0 + $ring_w + $ring_gap}]
set hA [expr {[P M1 w_um] + 0.55}]              ;# cell height of a one-finger unit (gencell: w + 0.55 um)
set yC1 [expr {$yA + $hA + $gjog + 0.75}]
chan C1 $yC1 {{nsr b2} {VDD k1} EN_B pg ng pc nc VSS enbn sti st2}
set yB [expr {$CHTOP(C1) + 0.75}]
set hB [expr {[P M1C w_um] + 0.55}]
set ir_y1 [expr {$yB + $hB + 0.5 + $ring_w}]     ;# core guard ring, top side outer edge
set yC2 [expr {max($ir_y1 + 0.7, $yB + $hB + $gjog + 0.75)}]
chan C2 $yC2 {nc IBIAS_OUT pg ng st sti enbn EN_B st2 pc}
set nr_y0 [expr {$CHTOP(C2) + 0.75}]             ;# n-well tap ring, outer edge of the bottom side
set yP2 [expr {$nr_y0 + $ring_w + 1.3}]

# ---------------------------------------------------------------------------------------------------
# NMOS half
# ---------------------------------------------------------------------------------------------------
# R1 and MTR side by side (same temperature), MSW next to them
set x [expr {$ring_w + $ring_gap}]
set R1 [lay::device R1 sg13g2::rppd $x $y_c0 N [list w [P R1 w_um] l [P R1 l_um]]]
foreach side {R1 R2} {
    lassign [lay::term $R1 $side m1] a b c d
    lay::rect metal1 $a [expr {$b-0.03}] $c [expr {$d+0.03}]   ;# end pads: CntB.h1 (see docs/layout_flow.md)
}
set x [expr {[lindex [dict get $R1 bbox] 2] + 0.7}]
set MTR [lay::mos MTR nmos $x $yA N w [P MTR w_um] l [P MTR l_um] gate top]
set x [expr {[lindex [dict get $MTR bbox] 2] + $sgap}]
set MSW [lay::mos MSW nmos $x $yA N w [P MSW w_um] l [P MSW l_um] gate top]
set ir_x0 [expr {[lindex [dict get $MSW bbox] 2] + 0.7}]

# core rows A and B: position 0 and len+1 are dummies, then MNC
set xu0 [expr {$ir_x0 + $ring_w + $ring_gap}]
set i 1
foreach u $rowA v $rowB {
    set xu [expr {$xu0 + $i*$npitch}]
    set U($u) [lay::mos $u nmos $xu $yA N w [P [base $u] w_um] l [P [base $u] l_um] gate top]
    set U($v) [lay::mos $v nmos $xu $yB N w [P [base $v] w_um] l [P [base $v] l_um] gate top]
    incr i
}
set nA [llength $rowA]
set U(MNC) [lay::mos MNC nmos [expr {$xu0 + ($nA+2)*$npitch}] $yA N w [P MNC w_um] l [P MNC l_um] gate top]
# dummy gate poly at positions 0 and nA+1, one line through rows A and B, tied to the core ring (VSS)
set lA [expr {double([P M1 l_um])}]
set gx0 [expr {[lay::cx [lay::gate $U(M1) 0]] - ([llength $rowA]/2 + 1)*$npitch}]
foreach k {0 1} {
    set gx [expr {$gx0 + $k*($nA+1)*$npitch}]
    dummy [expr {$gx-$lA/2}] [expr {$gx+$lA/2}] [expr {$yA+0.1}] [expr {$yB+$hB-0.35}] bottom [expr {$ir_y0+$ring_w/2}]
}
# columns: left half units source on the left column, right half mirrored (source on the right)
set half [expr {$m2/2}]
set k 0
foreach u $rowA v $rowB {
    set mir [expr {$k > $half}]
    set cs [expr {$mir ? 1 : 0}]; set cd [expr {1-$cs}]
    # drain (row A) straight up into the cascode's source (row B)
    set a [lay::col $U($u) $cd m2]; set b [lay::col $U($v) $cd m2]
    lay::rect metal2 [lindex $a 0] [lindex $a 3] [lindex $a 2] [lindex $b 1]
    if {[base $u] eq "M2"} {
        drop C0 ns [lay::col $U($u) $cs m2]
        # b2 tie on metal3 (C1)
        set y [ty C1 b2]; lay::via 2 3 [lay::cx $a] $y; mark C1 b2 [lay::cx $a]
        drop C1 pg [lay::col $U($v) $cs m2]
    } else {
        # M1 source to the core ring (VSS); M1C drain = ng
        set c [lay::col $U($u) $cs m2]
        m2v [lay::cx $c] [lay::cy $c] [expr {$ir_y0 + $ring_w/2}] VSS
        lay::via 1 2 [lay::cx $c] [expr {$ir_y0 + $ring_w/2}]
        drop C1 ng [lay::col $U($v) $cs m2]
    }
    incr k
}
# MNC: drain (left) = pc up into C1, source = nsw2 down to C0
drop C1 pc [lay::col $U(MNC) 0 m2]
drop C0 nsw2 [lay::col $U(MNC) 1 m2]
# gate bars: row A (ng, with MNC) and row B (nc); vias beyond the last unit
set xbar [expr {[lindex [dict get $U(MNC) bbox] 2] + 0.6}]
set ir_x1 [expr {$xbar + 0.2 + 0.7 + $ring_w}]
set ybA [gbar [concat [lmap u $rowA {set U($u)}] [list $U(MNC)]] [lindex [dict get $U([lindex $rowA 0]) bbox] 0] [expr {$xbar+0.2}]]
lay::via 1 2 $xbar $ybA
m2v $xbar $ybA [ty C1 ng] ng; lay::via 2 3 $xbar [ty C1 ng]; mark C1 ng $xbar
set xbarB [expr {[lindex [dict get $U([lindex $rowB end]) bbox] 2] + 0.6}]
set ybB [gbar [lmap v $rowB {set U($v)}] [lindex [dict get $U([lindex $rowB 0]) bbox] 0] [expr {$xbarB+0.2}]]
lay::via 1 2 $xbarB $ybB
m2v $xbarB $ybB [ty C2 nc] nc; lay::via 2 3 $xbarB [ty C2 nc]; mark C2 nc $xbarB
lay::ptap_ring $ir_x0 $ir_y0 $ir_x1 $ir_y1 $ring_w

# R1 / MTR / MSW wiring: R1 bottom = ns, top = nsr = MTR drain; MTR source = nsw = MSW drain; gates
drop C0 ns [lay::term $R1 R2 m2]
drop C1 nsr [lay::term $R1 R1 m2]
# pad-to-via neck: full via-pad width between R1's top pad and the nsr via (M2.b notch otherwise)
set p [lay::term $R1 R1 m2]
lay::rect metal2 [expr {[lay::cx $p]-0.2}] [ty C1 nsr] [expr {[lay::cx $p]+0.2}] [lindex $p 3]
drop C1 nsr [lay::col $MTR 0 m2]
drop C0 nsw [lay::col $MTR 1 m2]
gdrop C1 VDD [lay::gate $MTR 0] 1
drop C0 nsw [lay::col $MSW 0 m2]
set c [lay::col $MSW 1 m2]; m2v [lay::cx $c] [lay::cy $c] [expr {$ring_w/2}] VSS   ;# source to the VSS rail
gdrop C1 EN_B [lay::gate $MSW 0] 1

# ---- right of the core ring: riser lane, MSW2, RS; small NMOS in row B
set lane_nets {EN_B pg pc ng nc sti st2 enbn}
set x_lane [expr {$ir_x1 + 0.9}]
set i 0
foreach n $lane_nets { set XL($n) [expr {$x_lane + $i*$TP}]; incr i }
set x [expr {$x_lane + [llength $lane_nets]*$TP + 0.5}]
set MSW2 [lay::mos MSW2 nmos $x $yA N w [P MSW2 w_um] l [P MSW2 l_um] gate top]
drop C0 nsw2 [lay::col $MSW2 0 m2]
set c [lay::col $MSW2 1 m2]; m2v [lay::cx $c] [lay::cy $c] [expr {$ring_w/2}] VSS
gdrop C1 EN_B [lay::gate $MSW2 0] 1
set x [expr {[lindex [dict get $MSW2 bbox] 2] + 1.0}]
set RS [lay::device RS sg13g2::rppd $x $y_c0 N [list w [P RS w_um] l [format %g [expr {double([P RS l_um])/$rs_nseg}]] nx $rs_nseg]]
for {set i 0} {$i < $rs_nseg-1} {incr i} {
    set side [expr {$i % 2 == 0 ? "R1" : "R2"}]
    foreach m {m1 m2} {
        set a [lay::term $RS ${side}_$i $m]; set b [lay::term $RS ${side}_[expr {$i+1}] $m]
        lay::rect [expr {$m eq "m1" ? "metal1" : "metal2"}] [lindex $a 0] [lindex $a 1] [lindex $b 2] [lindex $a 3]
    }
}
for {set i 0} {$i < $rs_nseg} {incr i} {
    foreach side {R1 R2} {
        lassign [lay::term $RS ${side}_$i m1] a b c d
        lay::rect metal1 $a [expr {$b-0.03}] $c [expr {$d+0.03}]
    }
}
# RS: end 0 = st (riser straight up to C2), last end = VSS (metal1 strap onto RS's own guard ring = VSS)
set p [lay::term $RS R2_0 m2]
lay::via 2 4 [lay::cx $p] [lay::cy $p]
riser st [lay::cx $p] {C2} [list [lay::cy $p]]
set p [lay::term $RS R2_[expr {$rs_nseg-1}] m1]
set rb [lay::term $RS B m1]
lay::rect metal1 [lindex $p 0] [expr {[lindex $rb 1]}] [lindex $p 2] [lindex $p 3]
# its metal2 pad alone is under the M2.d minimum area: lengthen it downwards (over the metal1 strap)
set p [lay::term $RS R2_[expr {$rs_nseg-1}] m2]
lay::rect metal2 [lindex $p 0] [expr {[lindex $p 3]-0.45}] [lindex $p 2] [lindex $p 3]

# small NMOS in row B, right of the lane: {name drain-net source-net gate-net} (columns down to C1, gate up to C2)
set smallN {{MNB nc VSS nc} {MD4 nc VSS enbn} {MD2 ng VSS enbn} {MK4 pc k1 sti} {MK6 pg k1 sti} {MK5 k1 VSS EN_B}
            {MEN enbn VSS EN_B} {MIN sti VSS st} {MIN2 st2 VSS sti}}
set x [expr {$x_lane + [llength $lane_nets]*$TP + 0.5}]
foreach s $smallN {
    lassign $s n dn sn gn
    set D [lay::mos $n nmos $x $yB N w [P $n w_um] l [P $n l_um] gate top]
    drop C1 $dn [lay::col $D 0 m2]
    drop C1 $sn [lay::col $D 1 m2]
    gdrop C2 $gn [lay::gate $D 0] 1
    set x [expr {[lindex [dict get $D bbox] 2] + $sgap}]
}
set xN_end $x

# ---------------------------------------------------------------------------------------------------
# PMOS half
# ---------------------------------------------------------------------------------------------------
set xp0 [expr {$ring_w + 0.31 + 0.6 + $ring_w + $ring_gap}]   ;# left of the n-well ring + its inside gap
# P2 (cascodes, gate pads on top, aligned on the pads), then P1 above (gate pads at the bottom)
set i 1
foreach u $rowP2 {
    set U($u) [lay::mos $u pmos [expr {$xp0 + $i*$ppitch}] $yP2 N w [P [base $u] w_um] l [P [base $u] l_um] gate top]
    incr i
}
set gy 0
foreach u $rowP2 { set gy [expr {max($gy, [lay::cy [lay::gate $U($u) 0]])}] }
foreach u $rowP2 { set U($u) [lay::shift $U($u) 0 [expr {$gy - [lay::cy [lay::gate $U($u) 0]]}]] }
set p2top 0
foreach u $rowP2 { set p2top [expr {max($p2top, [lindex [dict get $U($u) bbox] 3])}] }
set yCp [expr {$p2top + $gjog + 0.75}]
chan Cp $yCp {{ao k2} pg pc sti st2 enbn ng nc}
set yP1 [expr {$CHTOP(Cp) + 0.75 + 0.3}]
set i 1
foreach u $rowP1 {
    set U($u) [lay::mos $u pmos [expr {$xp0 + $i*$ppitch}] $yP1 N w [P [base $u] w_um] l [P [base $u] l_um] gate bottom]
    incr i
}
set p1top 0
foreach u $rowP1 { set p1top [expr {max($p1top, [lindex [dict get $U($u) bbox] 3])}] }
set nr_y1 [expr {$p1top + $ring_gap + $ring_w}]     ;# n-well ring outer top edge (VDD rail under it)
set yvdd [expr {$nr_y1 - $ring_w/2}]
set nP [llength $rowP1]
set phalf [expr {$nP/2}]
# P1 sources to the VDD rail, P1 drains down into the P2 sources, P2 drains down to C2
set k 0
foreach u $rowP1 v $rowP2 {
    set cs [expr {$k > $phalf ? 1 : 0}]; set cd [expr {1-$cs}]
    set c [lay::col $U($u) $cs m2]; m2v [lay::cx $c] [lay::cy $c] $yvdd VDD
    set a [lay::col $U($u) $cd m2]; set b [lay::col $U($v) $cd m2]
    lay::rect metal2 [lindex $a 0] [lindex $b 3] [lindex $a 2] [lindex $a 1]
    if {[base $u] eq "MO"} { set y [ty Cp ao]; lay::via 2 3 [lay::cx $a] $y; mark Cp ao [lay::cx $a] }
    set dnet [dict get {MS1C st MOC IBIAS_OUT M3C pg M4C ng MB1C nc} [base $v]]
    drop C2 $dnet [lay::col $U($v) $cs m2]
    incr k
}
# dummy gate poly at both ends, one line through P2 and P1, tied to the VDD ring at the top
set lP [expr {double([P M3 l_um])}]
set pgx0 [expr {[lay::cx [lay::gate $U([lindex $rowP1 0]) 0]] - $ppitch}]
foreach k {0 1} {
    set gx [expr {$pgx0 + $k*($nP+1)*$ppitch}]
    dummy [expr {$gx-$lP/2}] [expr {$gx+$lP/2}] [expr {$yP2+0.35}] [expr {$p1top-0.1}] top [expr {$nr_y1-$ring_w/2}]
}
# gate bars: P1 = pg, P2 = pc; vias right of the last unit, down / up to the Cp tracks
set xe [lindex [dict get $U([lindex $rowP1 end]) bbox] 2]
set xbp [expr {$xe + $ppitch + 0.2}]
set yb1 [gbar [lmap u $rowP1 {set U($u)}] [lindex [dict get $U([lindex $rowP1 0]) bbox] 0] [expr {$xbp+0.2}] -1 0.3]
lay::via 1 2 $xbp $yb1; m2v $xbp $yb1 [ty Cp pg] pg; lay::via 2 3 $xbp [ty Cp pg]; mark Cp pg $xbp
set xbc [expr {$xbp + 0.7}]
set yb2 [gbar [lmap u $rowP2 {set U($u)}] [lindex [dict get $U([lindex $rowP2 0]) bbox] 0] [expr {$xbc+0.2}]]
lay::via 1 2 $xbc $yb2; m2v $xbc $yb2 [ty Cp pc] pc; lay::via 2 3 $xbc [ty Cp pc]; mark Cp pc $xbc

# small PMOS in the P2 band right of the rows: {name drain source gate}; gate down to C2, drain up to Cp,
# source up to the VDD rail (VDD) or to its Cp track
set smallP {{MPC pc VDD pc} {MIP sti VDD st} {MIP2 st2 VDD sti} {MKE k2 VDD enbn} {MK1 ng k2 st2} {MK3 nc k2 st2}
            {MEP enbn VDD EN_B} {MD1 pg VDD EN_B} {MD3 pc VDD EN_B}}
set x [expr {max($xbc + 1.0, $XL([lindex $lane_nets end]) + 0.8)}]
foreach s $smallP {
    lassign $s n dn sn gn
    set D [lay::mos $n pmos $x $yP2 N w [P $n w_um] l [P $n l_um] gate bottom]
    # the gate drop into C2 meets the small NMOS gate drops coming up from below: move right until clear
    set D0 $D; set tries 0
    while {[m2_clash [lay::cx [lay::gate $D 0]] [ty C2 $gn] [lay::cy [lay::gate $D 0]] $gn]} {
        if {[incr tries] > 40} { error "bias_layout: no clear x for the gate drop of $n" }
        set D [lay::shift $D 0.1 0]
    }
    if {$tries} {
        # lay::mos painted lengthened metal2 column stubs (M2.d) in the top cell at the first position: move them
        foreach c [dict get $D0 cols] { lay::setbox {*}[dict get $c m2]; erase metal2 }
        foreach c [dict get $D cols] { lay::rect metal2 {*}[dict get $c m2] }
    }
    drop Cp $dn [lay::col $D 0 m2]
    set c [lay::col $D 1 m2]
    if {$sn eq "VDD"} { m2v [lay::cx $c] [lay::cy $c] $yvdd VDD } else { drop Cp $sn $c }
    gdrop C2 $gn [lay::gate $D 0] -1
    set x [expr {[lindex [dict get $D bbox] 2] + 0.3}]
}
set xP_end $x

# ---------------------------------------------------------------------------------------------------
# risers, rings, rails, pins
# ---------------------------------------------------------------------------------------------------
foreach n $lane_nets {
    set chs {}
    foreach ch {C1 C2 Cp} { if {[info exists TX($ch,$n)]} { lappend chs $ch } }
    riser $n $XL($n) $chs
}
# MTR gate: VDD track (C1) up to the VDD rail on a riser left of the core ring
set xv [expr {[lindex [dict get $MSW bbox] 2] + 0.35}]
lay::via 2 4 $xv $yvdd
riser VDD $xv {C1} [list $yvdd]
# small-NMOS sources: VSS track (C1) to the outer ring's right side
set W [expr {max($xN_end, $xP_end + 0.31 + 0.6 + $ring_w) + $ring_gap + $ring_w}]
set W [expr {max($W, [lindex [dict get $RS bbox] 2] + $ring_gap + $ring_w)}]
set H [expr {$nr_y1 + 0.31 + 0.6 + $ring_gap}]
set H [expr {$H + $ring_w}]
lay::via 1 3 [expr {$W - $ring_w/2}] [ty C1 VSS]; mark C1 VSS [expr {$W - $ring_w/2}]
# pins on the edges
mark C1 EN_B 0.2
mark C2 IBIAS_OUT [expr {$W - 0.2}]
m2_check
draw_tracks

lay::ptap_ring 0 0 $W $H $ring_w
# n-well tap ring around all PMOS
set nr_x0 [expr {$ring_w + 0.31 + 0.6}]
set nr_x1 [expr {$W - $ring_w - 0.31 - 0.6}]
lay::ntap_ring $nr_x0 $nr_y0 $nr_x1 $nr_y1 $ring_w
# guard rings of the resistors (their B terminal, VSS) to the outer ring
foreach R [list $R1 $RS] {
    set rb [lay::term $R B m1]
    lay::rect metal1 [expr {[lay::cx $rb]-1.0}] [expr {$ring_w-0.05}] [expr {[lay::cx $rb]+1.0}] [expr {[lindex $rb 1]+0.3}]
}
# core ring to the outer ring (metal1 straps at both ends of its bottom side)
foreach xs [list [expr {$ir_x0 + 0.3}] [expr {$ir_x1 - 0.3}]] {
    lay::rect metal1 [expr {$xs-0.3}] [expr {$ring_w-0.05}] [expr {$xs+0.3}] [expr {$ir_y0+0.05}]
}
# rails: VSS metal2 over the outer ring's bottom, VDD metal2 over the n-well ring's top, full width
lay::rect metal2 0 0 $W $ring_w
lay::rect metal2 0 [expr {$nr_y1 - $ring_w}] $W $nr_y1
for {set xv 0.5} {$xv < $W - 0.4} {set xv [expr {$xv + 2.0}]} { lay::via 1 2 $xv [expr {$ring_w/2}] }
for {set xv [expr {$nr_x0 + 0.5}]} {$xv < $nr_x1 - 0.4} {set xv [expr {$xv + 2.0}]} { lay::via 1 2 $xv $yvdd }
# pin order = the schematic's: VDD VSS EN_B IBIAS_OUT
set y [ty C1 EN_B]; set y2 [ty C2 IBIAS_OUT]
lay::pin VDD metal2 0 [expr {$nr_y1 - $ring_w}] $W $nr_y1 1 power
lay::pin VSS metal2 0 0 $W $ring_w 2 ground
lay::pin EN_B metal3 0 [expr {$y-$w_m3/2}] 0.6 [expr {$y+$w_m3/2}] 3 in
lay::pin IBIAS_OUT metal3 [expr {$W-0.6}] [expr {$y2-$w_m3/2}] $W [expr {$y2+$w_m3/2}] 4 out

puts [format "bias: cell %.2f x %.2f um = %.5f mm2 (core rows %d + %d units, P rows %d + %d, RS %d x %s um)" $W $H \
    [expr {$W*$H*1e-6}] [llength $rowA] [llength $rowB] [llength $rowP1] [llength $rowP2] $rs_nseg [expr {double([P RS l_um])/$rs_nseg}]]
lay::write_gds $::env(LAYOUT_GDS)
