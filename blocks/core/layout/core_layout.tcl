# blocks/core/layout/core_layout.tcl — layout generator of the oscillator core (cell core).
# Run (from the repo root): tclsh scripts/gen_layout.tcl -block core     -> build/core/core.gds
#   sign-off: make layout BLOCK=core  (docs/layout_flow.md)
# Sourced inside batch Magic after scripts/lib/layout.tcl; every device size is read from
# blocks/core/xschem/core.sch (lay::sch_devices): the layout draws the schematic's W/L/ng.
#
# Floorplan (x right, y up; an outer p+ ring = VSS is the block outline; blocks/core/README.md, Layout):
#   top      TANKP / TANKN pins on TopMetal1 at the top edge, over two Metal5 risers (left = TANKP,
#            right = TANKN) that run down the two sides of the pair array
#   upper    the pair M1/M2 in its own p+ guard ring: 4 rows x 6 groups, each group one gencell of
#            NGRP fingers (NGRP = ng/12, even: sources = TAIL on both group ends), checkerboard
#              row 4  B A B A B A   (FS)     A = M1 (drain TANKP, gate TANKN)
#              ch 2   tracks N (low), P (high) on Metal4
#              row 3  A B A B A B   (N)      B = M2 (drain TANKN, gate TANKP)
#              spine  TAIL (Metal3 straps + Metal4 plate)
#              row 2  B A B A B A   (FS)
#              ch 1   tracks N (low), P (high) on Metal4
#              row 1  A B A B A B   (N)
#            common centroid in x and y; one dummy finger (MDP, all terminals VSS) at both ends of
#            every row. Each row pair (1-2, 3-4) maps onto itself under a mirror about its channel's
#            centre line with M1<->M2 swapped, and the whole array onto itself under the left-right
#            mirror with the swap, except the risers: TANKP and TANKN get the same wiring, layers and
#            lengths (the extracted C of both is reported by scripts/postlayout_core.tcl).
#            Per group: Metal2 columns (gencell) -> Via2 -> a Metal3 drain strap (half of the column
#            height next to the channel) -> a Metal3 riser -> Via3 -> its Metal4 track; the gate
#            contacts (channel side) joined by a Metal1 bar -> Metal1 riser -> Via1..3 -> the other
#            net's track (cross-coupling). TAIL: Metal3 strap over the other half of every row (all
#            source columns), Metal4 over it, Metal2+Metal3 bars down both sides of the array.
#            Tracks reach their Metal5 riser through a Via4 array; the riser takes a TopVia1 array up
#            to the pin. Current rating of the pin stack is printed (>= 15 mA tank current asked).
#   middle   TAIL pad: Metal4 bus between the two TAIL bars, a Via4/TopVia1 stack to a TopMetal1 pad,
#            TopVia2 -> a TopMetal2 bridge -> TopVia2 onto the CT top plate (docs/layout_flow.md caps)
#   lower    CT (cap_cmim, Metal5 bottom plate = VSS shields what is under it) over
#            the mirror (own p+ guard ring): MDM | MT(ng/2) | MR | MT(ng/2) | MDM in one row, gates
#            towards the logic, sources = VSS strap, drains = TAIL strap out to the TAIL bars, and
#            the logic (P-over-N columns as in seq): inverter MIP/MIN (EN_TAIL -> ENB), transmission
#            gate MGN/MGP (IBIAS -> GT), MPD (GT to VSS when EN_TAIL is low); PMOS in an n-well ring
#            whose top side carries the VDD rail.
# Pins: TANKP TANKN on TopMetal1 (top edge), VDD VSS on full-width Metal2 rails, IBIAS EN_TAIL on Metal3
# at the left edge. Port order = the schematic's .subckt line.
# LAYOUT_FAULT (planted faults): pair_missized — one M1 group (row 1, group 0) drawn with 2 fingers fewer
# than the schematic's (M1 236 um instead of 240 um); LVS must fail and Netgen name w.

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set fault [expr {[info exists ::env(LAYOUT_FAULT)] ? $::env(LAYOUT_FAULT) : ""}]
if {$fault ni {"" pair_missized}} { error "core_layout: unknown LAYOUT_FAULT '$fault' (pair_missized)" }
set sch [lay::sch_devices [file join $root blocks core xschem core.sch]]
proc P {name key} { return [dict get $::sch $name $key] }
proc G {v} { return [lay::g $v] }

# ---- rules of this floorplan (um)
set ring_w  0.6     ;# p+/n+ tap ring width; also the rail width
set ring_gap 0.7    ;# ring inner edge to devices
set grp_gap 0.6     ;# gap between gencells in a row (separate diffusions)
set nrow    4       ;# pair rows
set ngrp_row 6      ;# groups per row (3 of M1, 3 of M2)
set trk_w   1.4     ;# Metal4 track width (Via4 array 3 rows; 2.8 mA EM each, JMAXM4 2 mA/um)
set trk_s   0.5     ;# track spacing
set riser_w 8.0     ;# Metal5 riser / TopMetal1 pin width: 16 mA at JMAXM5 2 mA/um (>= 15 mA asked)
set pin_h   8.0     ;# TopMetal1 pin height at the top edge
set tbar_w  2.0     ;# TAIL side bars (Metal2 + Metal3), 4 mA each at 2 mA/um (tail current 2.2 mA)
set dstrap  0.85    ;# Metal3 strap height on the gencell's Metal2 columns (drain or TAIL half; 0.24 um
                    ;# between the two: M3.e, wide Metal3)
set drise_w 0.5     ;# Metal3 drain riser width
set w_m1    0.26    ;# gate lines / risers on Metal1
set ma_tv1  1.4     ;# mA per TopVia1, JMAXTVIA1 (SG13G2 process spec 2.15)
set ma_v    0.4     ;# mA per Via1..Via4, JMAXVIA*
set i_tank_ma 15.0  ;# tank current the pin stack must carry (brief)

# ---- schematic sizes and their checks
foreach d {M1 M2 MT MR MDP MDM CT} { if {![dict exists $sch $d]} { error "core_layout: core.sch has no device $d" } }
foreach k {w_um l_um ng} {
    if {[P M1 $k] != [P M2 $k]} { error "core_layout: M1 and M2 differ in $k ([P M1 $k] vs [P M2 $k]); the pair must match" }
}
set ngrp_dev [expr {$nrow * $ngrp_row / 2}]                      ;# groups per pair device (12)
if {[P M1 ng] % $ngrp_dev != 0 || ([P M1 ng] / $ngrp_dev) % 2 != 0} {
    error "core_layout: M1/M2 ng = [P M1 ng] must be a multiple of [expr {2*$ngrp_dev}] ($ngrp_dev groups of an even finger count)"
}
set nf_grp [expr {[P M1 ng] / $ngrp_dev}]
set wf_pair [expr {[P M1 w_um] / [P M1 ng]}]
set ndum_pair [expr {2 * $nrow}]
if {[P MDP ng] != $ndum_pair || abs([P MDP w_um]/[P MDP ng] - $wf_pair) > 1e-6 || [P MDP l_um] != [P M1 l_um]} {
    error "core_layout: MDP must be $ndum_pair fingers of the pair's finger (w = [expr {$ndum_pair*$wf_pair}]u l = [P M1 l_um]u ng = $ndum_pair), schematic has w = [P MDP w_um]u l = [P MDP l_um]u ng = [P MDP ng]"
}
set wf_mir [expr {[P MT w_um] / [P MT ng]}]
if {abs([P MR w_um]/[P MR ng] - $wf_mir) > 1e-6 || [P MR l_um] != [P MT l_um]} {
    error "core_layout: MR and MT must share the finger (w/ng, l) to be interdigitated: MR [P MR w_um]/[P MR ng] l [P MR l_um], MT [P MT w_um]/[P MT ng] l [P MT l_um]"
}
if {[P MT ng] < 2} { error "core_layout: MT ng = [P MT ng], need >= 2 (split either side of MR)" }
if {[P MDM ng] != 2 || abs([P MDM w_um]/2 - $wf_mir) > 1e-6 || [P MDM l_um] != [P MT l_um]} {
    error "core_layout: MDM must be 2 fingers of the mirror's finger (w = [expr {2*$wf_mir}]u l = [P MT l_um]u ng = 2), schematic has w = [P MDM w_um]u l = [P MDM l_um]u ng = [P MDM ng]"
}
if {min([P CT w_um], [P CT l_um]) > 30} { error "core_layout: CT [P CT w_um] x [P CT l_um] um: one side must be <= 30 um (Magic Slt.c on the TopMetal1 plate)" }

lay::begin core

# ---- small drawing helpers
proc R {layer x0 y0 x1 y1} { lay::rect $layer $x0 $y0 $x1 $y1 }
# contact region (Magic draws the cut array): via1..via4, via5 = TopVia1, via6 = TopVia2
proc V {lvl x0 y0 x1 y1} { lay::rect via$lvl $x0 $y0 $x1 $y1 }
# number of cuts Magic draws in a region of a given size along one axis (cut, space, border)
proc ncut {len cut sp brd} { return [expr {max(0, int(floor(($len - 2*$brd + $sp) / ($cut + $sp) + 1e-9)))}] }
proc stubs {dev} { return [dict get $dev cols] }
proc m2col {dev i} { return [lay::col $dev $i m2] }

# =====================================================================================================
# 1. logic (bottom left): NMOS row, channel, PMOS row in an n-well ring
# =====================================================================================================
set x0L [expr {$ring_w + 0.6 + 0.31 + 0.9 + 0.7}]   ;# n-well ring (0.9 out, n-well 0.31 more) clear of the outer p+ ring
set yN  [expr {$ring_w + $ring_gap}]
set st_gap 1.4
set x $x0L
set N(inv) [lay::mos MIN nmos $x $yN N w [P MIN w_um] l [P MIN l_um] ng [P MIN ng] gate top]
set x [expr {[lindex [dict get $N(inv) bbox] 2] + $st_gap}]
set N(tg) [lay::mos MGN nmos $x $yN N w [P MGN w_um] l [P MGN l_um] ng [P MGN ng] gate top]
set x [expr {[lindex [dict get $N(tg) bbox] 2] + $st_gap}]
set N(pd) [lay::mos MPD nmos $x $yN N w [P MPD w_um] l [P MPD l_um] ng [P MPD ng] gate top]
set xr_logic [lindex [dict get $N(pd) bbox] 2]
set ntop 0
foreach s {inv tg pd} { set ntop [expr {max($ntop, [lindex [lay::gate $N($s) 0] 3])}] }
set trk 0.6
for {set k 0} {$k < 4} {incr k} { set ky($k) [expr {$ntop + 0.6 + $k*$trk}] }
# k0 EN_TAIL, k1 ENB, k2 GT, k3 IBIAS (all Metal3)
set nr_y0 [expr {$ky(3) + 0.6}]
set yP [expr {$nr_y0 + $ring_w + 0.7}]
set Pd(inv) [lay::mos MIP pmos 0 $yP N w [P MIP w_um] l [P MIP l_um] ng [P MIP ng] gate bottom gx [lay::cx [lay::gate $N(inv) 0]]]
set Pd(tg)  [lay::mos MGP pmos 0 $yP N w [P MGP w_um] l [P MGP l_um] ng [P MGP ng] gate bottom gx [lay::cx [lay::gate $N(tg) 0]]]
set ptop [expr {max([lindex [dict get $Pd(inv) bbox] 3], [lindex [dict get $Pd(tg) bbox] 3])}]
set nr_x0 [expr {$x0L - 0.9}]
set nr_x1 [expr {[lindex [dict get $Pd(tg) bbox] 2] + 0.9}]
set nr_y1 [expr {$ptop + 0.6 + $ring_w}]
proc colx {dev i} { return [lay::cx [lay::col $dev $i m2]] }
# NMOS sources (inverter, MPD: left column) to the VSS ring on Metal1
foreach s {inv pd} {
    set c [lay::col $N($s) 0 m1]
    R metal1 [lindex $c 0] [expr {$ring_w - 0.05}] [lindex $c 2] [lindex $c 3]
}
# PMOS source of the inverter (left column) to the VDD side of the n-well ring
set c [lay::col $Pd(inv) 0 m1]
R metal1 [lindex $c 0] [lindex $c 1] [lindex $c 2] [expr {$nr_y1 - 0.05}]
# inverter gate line N pad -> P pad (Metal1), MGN gate stub up to k0, MGP gate stub down to k1, MPD to k1
set gi [lay::gate $N(inv) 0]; set gx_inv [lay::cx $gi]
R metal1 [expr {$gx_inv - $w_m1/2}] [lay::cy $gi] [expr {$gx_inv + $w_m1/2}] [lay::cy [lay::gate $Pd(inv) 0]]
set g [lay::gate $N(tg) 0]; set gx_tg [lay::cx $g]
R metal1 [expr {$gx_tg - $w_m1/2}] [lay::cy $g] [expr {$gx_tg + $w_m1/2}] [expr {$ky(0) + $w_m1/2}]
set g [lay::gate $Pd(tg) 0]
R metal1 [expr {$gx_tg - $w_m1/2}] [expr {$ky(1) - $w_m1/2}] [expr {$gx_tg + $w_m1/2}] [lay::cy $g]
set g [lay::gate $N(pd) 0]; set gx_pd [lay::cx $g]
R metal1 [expr {$gx_pd - $w_m1/2}] [lay::cy $g] [expr {$gx_pd + $w_m1/2}] [expr {$ky(1) + $w_m1/2}]
# n-well ring with Metal1 gaps where the inverter gate line and the MGP stub cross its bottom side
set gaps [list [list [expr {$gx_inv - 0.53}] [expr {$gx_inv + 0.53}]] [list [expr {$gx_tg - 0.53}] [expr {$gx_tg + 0.53}]]]
lay::ntap_ring $nr_x0 $nr_y0 $nr_x1 $nr_y1 $ring_w $gaps
# straps on Metal2: inverter drains (ENB), TG left (IBIAS) and right (GT) columns N to P, MPD drain up to k2
proc strap {x ya yb} { lay::wire metal2 0.2 $x $ya $x $yb }
strap [colx $N(inv) 1] [lay::cy [m2col $N(inv) 1]] [lay::cy [m2col $Pd(inv) 1]]
strap [colx $N(tg) 0] [lay::cy [m2col $N(tg) 0]] [lay::cy [m2col $Pd(tg) 0]]
strap [colx $N(tg) 1] [lay::cy [m2col $N(tg) 1]] [lay::cy [m2col $Pd(tg) 1]]
strap [colx $N(pd) 1] [lay::cy [m2col $N(pd) 1]] $ky(2)
# gate inputs: Metal1 jog from the gate line to a free x, Via1-2 stack to the Metal3 track
proc jog_in {gx xv y} {
    lay::wire metal1 $::w_m1 $gx $y $xv $y
    lay::via 1 3 $xv $y
}
set xin_inv [colx $N(inv) 0]                               ;# inverter source column x: free in the channel
jog_in $gx_inv $xin_inv $ky(0)                             ;# EN_TAIL -> inverter
set xin_mgn [expr {[lindex [dict get $N(tg) bbox] 0] - 0.6}]
jog_in $gx_tg $xin_mgn $ky(0)                              ;# EN_TAIL -> MGN
set xin_mgp [expr {[lindex [dict get $N(tg) bbox] 2] + 0.6}]
jog_in $gx_tg $xin_mgp $ky(1)                              ;# ENB -> MGP
set xin_mpd [colx $N(pd) 0]
jog_in $gx_pd $xin_mpd $ky(1)                              ;# ENB -> MPD
lay::via 2 3 [colx $N(inv) 1] $ky(1)                       ;# ENB from the inverter
lay::via 2 3 [colx $N(tg) 0] $ky(3)                        ;# IBIAS at the TG
lay::via 2 3 [colx $N(tg) 1] $ky(2)                        ;# GT from the TG
lay::via 2 3 [colx $N(pd) 1] $ky(2)                        ;# GT at MPD
set w_m3 0.3
lay::wire metal3 $w_m3 0 $ky(0) $xin_mgn $ky(0)                                  ;# EN_TAIL from the left edge
lay::wire metal3 $w_m3 [colx $N(inv) 1] $ky(1) $xin_mpd $ky(1)                   ;# ENB

# =====================================================================================================
# 2. pair array (its x extent sets the block width)
# =====================================================================================================
set side_w $riser_w                           ;# side region (riser over it, TAIL bar at its inner edge)
set pr_x0 [expr {$ring_w + 0.6}]              ;# pair ring outer left edge (inside the block ring)
set ax_dum [expr {$pr_x0 + $ring_w + 0.6 + $side_w + 0.6}]   ;# x of the left dummies
# row y positions are set once the lower part's height is known (CT): compute the lower part first

# =====================================================================================================
# 3. mirror row (above the logic) — y fixed now, x centred later on the array axis
# =====================================================================================================
set mr_ring_y0 [expr {$nr_y1 + 0.9}]
set ymir [expr {$mr_ring_y0 + $ring_w + $ring_gap + 1.6}]   ;# room under the row for the GT/IBIAS lines
set nmt_a [expr {[P MT ng] / 2}]; set nmt_b [expr {[P MT ng] - $nmt_a}]
set lmir [P MT l_um]
set mir_gap 0.5
set DM(l) [lay::mos MDM_L nmos 0 $ymir N w $wf_mir l $lmir ng 1 gate bottom]
set x [expr {[lindex [dict get $DM(l) bbox] 2] + $mir_gap}]
set MTa [lay::mos MT_A nmos $x $ymir N w [expr {$wf_mir*$nmt_a}] l $lmir ng $nmt_a gate bottom]
set x [expr {[lindex [dict get $MTa bbox] 2] + $mir_gap}]
set MRd [lay::mos MR nmos $x $ymir N w [P MR w_um] l $lmir ng [P MR ng] gate bottom]
set x [expr {[lindex [dict get $MRd bbox] 2] + $mir_gap}]
set MTb [lay::mos MT_B nmos $x $ymir N w [expr {$wf_mir*$nmt_b}] l $lmir ng $nmt_b gate bottom]
set x [expr {[lindex [dict get $MTb bbox] 2] + $mir_gap}]
set DM(r) [lay::mos MDM_R nmos $x $ymir N w $wf_mir l $lmir ng 1 gate bottom]
set mir_w [lindex [dict get $DM(r) bbox] 2]

# =====================================================================================================
# 4. place the pair rows (x from ax_dum), then centre the mirror on the array axis
# =====================================================================================================
# CT geometry first (its height sets where the array starts): place it provisionally to learn its bbox
set ctw [P CT w_um]; set ctl [P CT l_um]
set C [lay::device CT sg13g2::cap_cmim 0 [expr {$ring_w + 0.9}] N [list w $ctw l $ctl wmax [expr {max($ctw,$ctl)}] lmax [expr {max($ctw,$ctl)}]]]
set cb [dict get $C bbox]
set cap_h [expr {[lindex $cb 3] - [lindex $cb 1]}]
set cap_wbb [expr {[lindex $cb 2] - [lindex $cb 0]}]
# TAIL pad zone above the cap: TopMetal1 pad 1.64 um beyond the plate, TopVia2 bridge
set tp_plate [lay::term $C C1 m6]
set pad_h 2.5    ;# half-size of the TAIL pad (TopMetal1 5 x 5 um: 2 x 2 TopVia2 cuts, ~0.3 ohm per end)
set y_pad [expr {[lindex $tp_plate 3] + 1.64 + $pad_h}]     ;# TAIL pad centre
set y_tbus $y_pad                                             ;# Metal4 TAIL bus centre
set pr_y0 [expr {max([lindex $cb 3], $y_pad + $pad_h) + 1.2}] ;# pair ring outer bottom edge
set y_row1 [expr {$pr_y0 + $ring_w + $ring_gap + 0.2}]

# one row: dummy, 6 groups, dummy; ORIENT N (channel above) or FS (channel below); PAT list of A/B
proc place_row {r y orient pat} {
    global ax_dum grp_gap nf_grp wf_pair fault
    set x $ax_dum
    set gate top   ;# FS flips it: the gate row always faces the channel
    set devs {}
    set d [lay::mos MDP_${r}L nmos $x $y $orient w $wf_pair l [P M1 l_um] ng 1 gate $gate]
    lappend devs [list DL $d]
    set x [expr {[lindex [dict get $d bbox] 2] + $grp_gap}]
    set i 0
    foreach t $pat {
        set dn [expr {$t eq "A" ? "M1" : "M2"}]
        set nf $nf_grp
        if {$fault eq "pair_missized" && $r == 1 && $i == 0} { set nf [expr {$nf_grp - 2}] }
        set d [lay::mos ${dn}_R${r}G$i nmos $x $y $orient w [expr {$wf_pair*$nf}] l [P $dn l_um] ng $nf gate $gate]
        lappend devs [list $t $d]
        set x [expr {[lindex [dict get $d bbox] 2] + $grp_gap}]
        incr i
    }
    set d [lay::mos MDP_${r}R nmos $x $y $orient w $wf_pair l [P M1 l_um] ng 1 gate $gate]
    lappend devs [list DR $d]
    return $devs
}
set patA {A B A B A B}; set patB {B A B A B A}
set rowdefs {}
# row 1 (N), channel 1, row 2 (FS), spine, row 3 (N), channel 2, row 4 (FS)
set row(1) [place_row 1 $y_row1 N $patA]
set rh [expr {[lindex [dict get [lindex $row(1) 1 1] bbox] 3] - $y_row1}]   ;# row height (gencell)
set ch_h [expr {2*$trk_w + $trk_s}]                                          ;# channel height
set spine_h 1.4
set y_row2 [expr {$y_row1 + $rh + $ch_h}]
set row(2) [place_row 2 $y_row2 FS $patB]
set y_row3 [expr {$y_row2 + $rh + $spine_h}]
set row(3) [place_row 3 $y_row3 N $patA]
set y_row4 [expr {$y_row3 + $rh + $ch_h}]
set row(4) [place_row 4 $y_row4 FS $patB]
set ax_r 0.0                                                  ;# right edge of the right dummies (widest row)
foreach r {1 2 3 4} { set ax_r [expr {max($ax_r, [lindex [dict get [lindex $row($r) end 1] bbox] 2])}] }
set axis [expr {($ax_dum + $ax_r) / 2.0}]
set tb_l1 [expr {$ax_dum - 0.6}];            set tb_l0 [expr {$tb_l1 - $tbar_w}]      ;# left TAIL bar
set tb_r0 [expr {$ax_r + 0.6}];              set tb_r1 [expr {$tb_r0 + $tbar_w}]      ;# right TAIL bar
set rs_l1 $tb_l1;                            set rs_l0 [expr {$rs_l1 - $riser_w}]      ;# left riser (TANKP)
set rs_r0 $tb_r0;                            set rs_r1 [expr {$rs_r0 + $riser_w}]      ;# right riser (TANKN)
set pr_x1 [expr {$rs_r1 + 0.6 + $ring_w}]
set pr_y1 [expr {$y_row4 + $rh + $ring_gap + 0.2 + $ring_w}]
set W [expr {$pr_x1 + 0.6 + $ring_w}]

# =====================================================================================================
# 5. pair wiring
# =====================================================================================================
# net of a group's drain / gate (swap = the other device)
proc dnet {t} { return [expr {$t eq "A" ? "P" : "N"}] }
proc gnet {t} { return [expr {$t eq "A" ? "N" : "P"}] }
# channel c (1 between rows 1-2, 2 between rows 3-4): track centres; lower = N, upper = P
foreach c {1 2} lo {1 3} {
    set ylo [expr {[set y_row$lo] + $rh}]
    set tk($c,N) [expr {$ylo + $trk_w/2}]
    set tk($c,P) [expr {$ylo + $trk_w + $trk_s + $trk_w/2}]
}
array set rowch {1 1 2 1 3 2 4 2}        ;# row -> its channel
array set rowdir {1 1 2 -1 3 1 4 -1}     ;# +1: channel above the row
array set rowslot {1 0 2 1 3 0 4 1}      ;# 0: lower row of its channel, 1: upper
set n_via2 0
foreach r {1 2 3 4} {
    set dir $rowdir($r); set c $rowch($r); set up $rowslot($r)
    # TAIL strap (Metal3) over the half of the columns away from the channel, full row + to the bars
    set s0 [dict get [lindex [dict get [lindex $row($r) 1 1] cols] 0] m2]
    set sb0 [lindex $s0 1]; set sb1 [lindex $s0 3]
    if {$dir > 0} {
        set ty0 $sb0; set ty1 [expr {$sb0 + $dstrap}]; set dy0 [expr {$sb1 - $dstrap}]; set dy1 $sb1
    } else {
        set ty0 [expr {$sb1 - $dstrap}]; set ty1 $sb1; set dy0 $sb0; set dy1 [expr {$sb0 + $dstrap}]
    }
    set tyS($r) [list $ty0 $ty1]
    R metal3 $tb_l0 $ty0 $tb_r1 $ty1
    R metal4 $tb_l0 $ty0 $tb_r1 $ty1
    V 3 [expr {$tb_l0 + 0.1}] [expr {$ty0 + 0.1}] [expr {$tb_l1 - 0.1}] [expr {$ty1 - 0.1}]
    V 3 [expr {$tb_r0 + 0.1}] [expr {$ty0 + 0.1}] [expr {$tb_r1 - 0.1}] [expr {$ty1 - 0.1}]
    V 3 [expr {$tb_l1 + 0.3}] [expr {$ty0 + 0.1}] [expr {$tb_r0 - 0.3}] [expr {$ty1 - 0.1}]
    foreach e $row($r) {
        lassign $e t d
        if {$t in {DL DR}} {
            # dummy: gate, source, drain and its Metal1 to the VSS ring through the side region
            set bb [dict get $d bbox]
            set c0 [lay::col $d 0 m1]; set c1 [lay::col $d 1 m1]; set gp [lay::gate $d 0 m1]
            R metal1 [lindex $c0 0] [expr {min([lindex $c0 1], [lindex $gp 1])}] [lindex $c1 2] [expr {max([lindex $c0 3], [lindex $gp 3])}]
            set ym [expr {($ty0 + $ty1) / 2.0}]
            if {$t eq "DL"} {
                R metal1 [expr {$pr_x0 + 0.1}] [expr {$ym - 0.3}] [lindex $c0 2] [expr {$ym + 0.3}]
            } else {
                R metal1 [lindex $c1 0] [expr {$ym - 0.3}] [expr {$pr_x1 - 0.1}] [expr {$ym + 0.3}]
            }
            continue
        }
        set cols [dict get $d cols]
        set nc [llength $cols]
        # Via2: even columns (group ends = sources) into the TAIL strap, odd columns into the drain strap
        for {set i 0} {$i < $nc} {incr i} {
            lassign [dict get [lindex $cols $i] m2] a b cc dd
            if {$i % 2 == 0} { V 2 $a [expr {$ty0 + 0.06}] $cc [expr {$ty1 - 0.06}] } else { V 2 $a [expr {$dy0 + 0.06}] $cc [expr {$dy1 - 0.06}] }
            incr n_via2
        }
        set x_d0 [lindex [dict get [lindex $cols 1] m2] 0]
        set x_d1 [lindex [dict get [lindex $cols [expr {$nc-2}]] m2] 2]
        R metal3 $x_d0 $dy0 $x_d1 $dy1
        # group geometry along x: risers at mirrored slots (lower row left of centre, upper row right)
        lassign [dict get $d bbox] gx0 gy0 gx1 gy1
        set gc [expr {($gx0 + $gx1) / 2.0}]
        set half [expr {($gx1 - $gx0) / 2.0}]
        set xdr [expr {$up ? $gc + 0.38*$half : $gc - 0.38*$half}]      ;# drain riser x
        set xgr [expr {$up ? $gc + 0.11*$half : $gc - 0.11*$half}]      ;# gate riser x
        # drain riser: strap -> own track (Metal3), Via3 in the track
        set ytk $tk($c,[dnet $t])
        set ys [expr {$dir > 0 ? $dy0 : $dy1}]
        set ye [expr {$ytk + $dir*($trk_w/2 - 0.05)}]
        R metal3 [expr {$xdr - $drise_w/2}] [expr {min($ys,$ye)}] [expr {$xdr + $drise_w/2}] [expr {max($ys,$ye)}]
        V 3 [expr {$xdr - 0.1}] [expr {$ytk - $trk_w/2 + 0.1}] [expr {$xdr + 0.1}] [expr {$ytk + $trk_w/2 - 0.1}]
        # gate bar (Metal1 over all gate contacts), riser to the other net's track, Via1-3 stack there
        set gs [dict get $d gates]
        set g0 [dict get [lindex $gs 0] m1]; set gl [dict get [lindex $gs end] m1]
        R metal1 [lindex $g0 0] [lindex $g0 1] [lindex $gl 2] [lindex $g0 3]
        set ytg $tk($c,[gnet $t])
        set yg [lay::cy $g0]
        R metal1 [expr {$xgr - $w_m1/2}] [expr {min($yg,$ytg)}] [expr {$xgr + $w_m1/2}] [expr {max($yg,$ytg)}]
        lay::via 1 4 $xgr $ytg
    }
}
# tracks (Metal4): P from the left riser to the right end of the array, N from the left end to the right riser
foreach c {1 2} {
    R metal4 $rs_l0 [expr {$tk($c,P) - $trk_w/2}] $ax_r [expr {$tk($c,P) + $trk_w/2}]
    R metal4 $ax_dum [expr {$tk($c,N) - $trk_w/2}] $rs_r1 [expr {$tk($c,N) + $trk_w/2}]
    # Via4 arrays into the risers
    V 4 [expr {$rs_l0 + 0.15}] [expr {$tk($c,P) - $trk_w/2 + 0.15}] [expr {$rs_l1 - 0.15}] [expr {$tk($c,P) + $trk_w/2 - 0.15}]
    V 4 [expr {$rs_r0 + 0.15}] [expr {$tk($c,N) - $trk_w/2 + 0.15}] [expr {$rs_r1 - 0.15}] [expr {$tk($c,N) + $trk_w/2 - 0.15}]
}
# TAIL spine between rows 2 and 3: Metal4 plate joining their TAIL straps
R metal4 $tb_l0 [lindex $tyS(2) 0] $tb_r1 [lindex $tyS(3) 1]
R metal3 $tb_l0 [lindex $tyS(2) 0] $tb_r1 [lindex $tyS(3) 1]
# TAIL side bars (Metal2 + Metal3, Via2 array), from the TAIL bus below the array to row 4's strap
set ytb0 [expr {$y_tbus - 2.0}]
set ytb1 [lindex $tyS(4) 1]
foreach {a b} [list $tb_l0 $tb_l1 $tb_r0 $tb_r1] {
    R metal3 $a $ytb0 $b $ytb1
    R metal2 $a $ytb0 $b $ytb1
}
# the Metal2 bars must not touch the dummies' Metal1-only VSS straps (different layers) nor any column:
# Via2 along the bars, in the stretches between the rows' straps (metal2 only joins metal3 there)
# (the Via2 region of each bar is drawn once, below, from the mirror's TAIL strap up)
# risers (Metal5) from the top edge down to the lowest track
set yrs0 [expr {$tk(1,N) - $trk_w/2}]

# =====================================================================================================
# 6. block outline, pins, TAIL pad and bridge, CT placement, mirror placement
# =====================================================================================================
set H [expr {$pr_y1 + 0.6 + $ring_w}]
R metal5 $rs_l0 $yrs0 $rs_l1 $H
R metal5 $rs_r0 $yrs0 $rs_r1 $H
# pins: TopMetal1 over the riser tops, TopVia1 array (TopMetal1 0.32 um round the TopVia1 region)
set py0 [expr {$H - $pin_h}]
foreach {a b} [list $rs_l0 $rs_l1 $rs_r0 $rs_r1] {
    R metal6 $a $py0 $b $H
    V 5 [expr {$a + 0.4}] [expr {$py0 + 0.4}] [expr {$b - 0.4}] [expr {$H - 0.4}]
}
lay::ptap_ring $pr_x0 $pr_y0 $pr_x1 $pr_y1 $ring_w
lay::ptap_ring 0 0 $W $H $ring_w
# pair ring to the outer ring (Metal1 straps, left and right)
foreach yy [list [expr {$pr_y0 + 1.0}] [expr {($pr_y0 + $pr_y1)/2}] [expr {$pr_y1 - 1.0}]] {
    R metal1 0 [expr {$yy - 0.3}] $pr_x0 [expr {$yy + 0.3}]
    R metal1 $pr_x1 [expr {$yy - 0.3}] $W [expr {$yy + 0.3}]
}
# CT: centre it on the axis, keep it clear of the TAIL bars' stubs below? (Metal5 plate over Metal1-4 only)
set C [lay::shift $C [expr {$axis - $cap_wbb/2 - [lindex $cb 0]}] 0]
set cb [dict get $C bbox]
if {[lindex $cb 0] < $ring_w + 0.6 || [lindex $cb 2] > $W - $ring_w - 0.6} { error "core_layout: CT ([lindex $cb 0]..[lindex $cb 2]) does not fit between the ring sides (0..$W)" }
set tp_plate [lay::term $C C1 m6]
# TAIL bus (Metal4) between the TAIL bars at y_tbus, Via3 into the bars; pad stack at the axis
R metal4 $tb_l0 [expr {$y_tbus - 2.0}] $tb_r1 [expr {$y_tbus + 2.0}]
V 3 [expr {$tb_l0 + 0.1}] [expr {$y_tbus - 1.9}] [expr {$tb_l1 - 0.1}] [expr {$y_tbus + 1.9}]
V 3 [expr {$tb_r0 + 0.1}] [expr {$y_tbus - 1.9}] [expr {$tb_r1 - 0.1}] [expr {$y_tbus + 1.9}]
R metal5 [expr {$axis - $pad_h}] [expr {$y_tbus - 2.0}] [expr {$axis + $pad_h}] [expr {$y_tbus + 2.0}]
V 4 [expr {$axis - $pad_h + 0.1}] [expr {$y_tbus - 1.9}] [expr {$axis + $pad_h - 0.1}] [expr {$y_tbus + 1.9}]
R metal6 [expr {$axis - $pad_h}] [expr {$y_tbus - $pad_h}] [expr {$axis + $pad_h}] [expr {$y_tbus + $pad_h}]
V 5 [expr {$axis - $pad_h + 0.35}] [expr {$y_tbus - 1.9}] [expr {$axis + $pad_h - 0.35}] [expr {$y_tbus + 1.9}]
# bridge: TopVia2 (4 x 4 um regions: 2 x 2 cuts) on the pad and on the plate, TopMetal2 between
set yv2 [expr {[lindex $tp_plate 3] - 2.6}]
V 6 [expr {$axis - 2.0}] [expr {$y_tbus - 2.0}] [expr {$axis + 2.0}] [expr {$y_tbus + 2.0}]
V 6 [expr {$axis - 2.0}] [expr {$yv2 - 2.0}] [expr {$axis + 2.0}] [expr {$yv2 + 2.0}]
R metal7 [expr {$axis - 2.1}] [expr {$yv2 - 2.1}] [expr {$axis + 2.1}] [expr {$y_tbus + 2.1}]
# CT bottom plate (Metal5) = VSS: tab to the right ring side, Via stack down to its Metal1
set bp [lay::term $C C2 m5]
set xs [expr {$W - $ring_w/2}]
set ys [lay::cy $bp]
R metal5 [lindex $bp 2] [expr {$ys - 1.0}] [expr {$xs + 0.3}] [expr {$ys + 1.0}]
foreach dy {-0.5 0.5} { lay::via 1 5 $xs [expr {$ys + $dy}] }

# mirror: shift the row so that MR sits on the array axis
set dxm [expr {$axis - [lay::cx [dict get $MRd bbox]]}]
foreach v {MTa MRd MTb} { set $v [lay::shift [set $v] $dxm 0] }
foreach s {l r} { set DM($s) [lay::shift $DM($s) $dxm 0] }
set mx0 [expr {[lindex [dict get $DM(l) bbox] 0] - $ring_gap - $ring_w}]
set mx1 [expr {[lindex [dict get $DM(r) bbox] 2] + $ring_gap + $ring_w}]
set my1 [expr {[lindex [dict get $MTa bbox] 3] + $ring_gap + $ring_w}]
if {$mx0 < $tb_l1 + 0.4 || $mx1 > $tb_r0 - 0.4} { error "core_layout: mirror ring ($mx0..$mx1) collides with the TAIL bars ($tb_l1, $tb_r0)" }
lay::ptap_ring $mx0 $mr_ring_y0 $mx1 $my1 $ring_w
# mirror ring to the outer ring (Metal1, both sides, under the TAIL bars)
set ym [expr {$mr_ring_y0 + $ring_w/2 + 0.6}]
R metal1 0 [expr {$ym - 0.3}] [expr {$mx0 + 0.3}] [expr {$ym + 0.3}]
R metal1 [expr {$mx1 - 0.3}] [expr {$ym - 0.3}] $W [expr {$ym + 0.3}]
# mirror straps: VSS (Metal3, half of the columns next to the gates = bottom) and TAIL (top half)
set s0 [dict get [lindex [dict get $MTa cols] 0] m2]
set mb0 [lindex $s0 1]; set mb1 [lindex $s0 3]
set mh [expr {($mb1 - $mb0 - 0.24) / 2.0}]   ;# 0.24 um between the straps (M3.e)
set vy0 $mb0; set vy1 [expr {$mb0 + $mh}]; set ty0m [expr {$mb1 - $mh}]; set ty1m $mb1
R metal3 $mx0 $vy0 $mx1 $vy1
R metal3 $tb_l0 $ty0m $tb_r1 $ty1m
# TAIL bars reach down to the mirror's TAIL strap
foreach {a b} [list $tb_l0 $tb_l1 $tb_r0 $tb_r1] {
    R metal3 $a $ty0m $b $ytb0
    R metal2 $a $ty0m $b $ytb0
    V 2 [expr {$a + 0.1}] [expr {$ty0m + 0.1}] [expr {$b - 0.1}] [expr {$ytb1 - 0.1}]
}
# VSS strap down to the mirror ring's sides (Via stacks on the ring's Metal1)
foreach {xa xb} [list $mx0 [expr {$mx0 + $ring_w}] [expr {$mx1 - $ring_w}] $mx1] {
    R metal2 $xa $vy0 $xb $vy1
    V 1 [expr {$xa + 0.1}] [expr {$vy0 + 0.1}] [expr {$xb - 0.1}] [expr {$vy1 - 0.1}]
    V 2 [expr {$xa + 0.1}] [expr {$vy0 + 0.1}] [expr {$xb - 0.1}] [expr {$vy1 - 0.1}]
}
# Via2 per column: MT even = VSS, odd = TAIL; dummies: both VSS; MR: col 0 VSS, col 1 IBIAS (none)
proc mir_vias {dev role} {
    global vy0 vy1 ty0m ty1m
    set i 0
    foreach c [dict get $dev cols] {
        lassign [dict get $c m2] a b cc dd
        set isv [expr {$role eq "dummy" || ($role eq "mt" && $i % 2 == 0) || ($role eq "mr" && $i == 0)}]
        set ist [expr {$role eq "mt" && $i % 2 == 1}]
        if {$isv} { V 2 $a [expr {$vy0 + 0.06}] $cc [expr {$vy1 - 0.06}] }
        if {$ist} { V 2 $a [expr {$ty0m + 0.06}] $cc [expr {$ty1m - 0.06}] }
        incr i
    }
}
mir_vias $DM(l) dummy; mir_vias $DM(r) dummy; mir_vias $MTa mt; mir_vias $MTb mt; mir_vias $MRd mr
# mirror dummy gates to their (VSS) columns on Metal1
foreach s {l r} {
    set d $DM($s)
    set c0 [lay::col $d 0 m1]; set c1 [lay::col $d 1 m1]; set gp [lay::gate $d 0 m1]
    R metal1 [lindex $c0 0] [lindex $gp 1] [lindex $c1 2] [lindex $c0 3]
}
# MT gate bars (Metal1) and the GT line under the row (Metal3), Via1-3 stacks at both MT halves
set yGT [expr {[lindex [lay::gate $MTa 0 m1] 1] - 0.9}]
set yIB [expr {$yGT - 0.7}]
foreach d [list $MTa $MTb] {
    set gs [dict get $d gates]
    set g0 [dict get [lindex $gs 0] m1]; set gl [dict get [lindex $gs end] m1]
    R metal1 [lindex $g0 0] [lindex $g0 1] [lindex $gl 2] [lindex $g0 3]
    foreach gg [list [lindex $gs 1] [lindex $gs end-1]] {
        set gx [lay::cx [dict get $gg m1]]
        R metal1 [expr {$gx - $w_m1/2}] $yGT [expr {$gx + $w_m1/2}] [lindex $g0 3]
        lay::via 1 3 $gx $yGT
    }
}
set xg_a [lay::cx [dict get [lindex [dict get $MTa gates] 1] m1]]
set xg_b [lay::cx [dict get [lindex [dict get $MTb gates] end-1] m1]]
lay::wire metal3 0.4 $xg_a $yGT $xg_b $yGT
# MR: gate and drain (col 1) = IBIAS: Metal2 from the drain column down to yIB; gate pad Metal1 to it
set mrc1 [dict get [lindex [dict get $MRd cols] 1] m2]
set x_ibm [lay::cx $mrc1]
lay::wire metal2 0.3 $x_ibm [lindex $mrc1 1] $x_ibm $yIB
set gmr [lay::gate $MRd 0 m1]
R metal1 [lindex $gmr 0] [expr {$yIB + 0.45}] [lindex $gmr 2] [lindex $gmr 3]
R metal1 [lindex $gmr 0] [expr {$yIB + 0.45}] [expr {$x_ibm + 0.2}] [expr {$yIB + 0.85}]
lay::via 1 2 $x_ibm [expr {$yIB + 0.65}]
# logic -> mirror: IBIAS (k3) and GT (k2) along Metal3, up on Metal3 beside the logic
set x_ib_up $x_ibm
set x_gt_up [expr {$x_ibm + 1.2}]
if {$x_ib_up < $xr_logic + 1.0} { error "core_layout: IBIAS riser x $x_ib_up runs into the logic (right edge $xr_logic)" }
lay::wire metal3 $w_m3 0 $ky(3) $x_ib_up $ky(3) $x_ib_up $yIB
lay::via 2 3 $x_ib_up $yIB
lay::wire metal3 $w_m3 [colx $N(tg) 1] $ky(2) $x_gt_up $ky(2) $x_gt_up $yGT $xg_b $yGT

# =====================================================================================================
# 7. rails and pins
# =====================================================================================================
lay::rect metal2 0 0 $W $ring_w
for {set xv 0.5} {$xv < $W - 0.4} {set xv [expr {$xv + 2.0}]} { lay::via 1 2 $xv [expr {$ring_w/2}] }
lay::rect metal2 0 [expr {$nr_y1 - $ring_w}] $W $nr_y1
for {set xv [expr {$nr_x0 + 0.5}]} {$xv < $nr_x1 - 0.4} {set xv [expr {$xv + 2.0}]} { lay::via 1 2 $xv [expr {$nr_y1 - $ring_w/2}] }
# pin order = the schematic's: TANKP TANKN VDD VSS IBIAS EN_TAIL
lay::pin TANKP metal6 $rs_l0 $py0 $rs_l1 $H 1 inout
lay::pin TANKN metal6 $rs_r0 $py0 $rs_r1 $H 2 inout
lay::pin VDD metal2 0 [expr {$nr_y1 - $ring_w}] $W $nr_y1 3 power
lay::pin VSS metal2 0 0 $W $ring_w 4 ground
lay::pin IBIAS metal3 0 [expr {$ky(3)-$w_m3/2}] 0.6 [expr {$ky(3)+$w_m3/2}] 5 in
lay::pin EN_TAIL metal3 0 [expr {$ky(0)-$w_m3/2}] 0.6 [expr {$ky(0)+$w_m3/2}] 6 in

# ---- report: size, pin x, pin-stack current rating
set ntv1 [expr {[ncut [expr {$riser_w - 0.8}] 0.42 0.42 0.1] * [ncut [expr {$pin_h - 0.8}] 0.42 0.42 0.1]}]
set nv4 [expr {2 * [ncut [expr {$riser_w - 0.3}] 0.19 0.22 0.005] * [ncut [expr {$trk_w - 0.3}] 0.19 0.22 0.005]}]
puts [format "core: cell %.2f x %.2f um = %.5f mm2; pair axis x = %.2f um" $W $H [expr {$W*$H*1e-6}] $axis]
puts [format "core: TANKP TopMetal1 x %.2f..%.2f (centre %.2f), TANKN x %.2f..%.2f (centre %.2f), y %.2f..%.2f um" \
    $rs_l0 $rs_l1 [expr {($rs_l0+$rs_l1)/2}] $rs_r0 $rs_r1 [expr {($rs_r0+$rs_r1)/2}] $py0 $H]
puts [format "core: pin stack per tank pin: %d TopVia1 (%.1f mA), Metal5 riser %.1f um (%.1f mA), %d Via4 to 2 tracks (%.1f mA); need %.1f mA" \
    $ntv1 [expr {$ntv1*$ma_tv1}] $riser_w [expr {2.0*$riser_w}] $nv4 [expr {$nv4*$ma_v}] $i_tank_ma]
if {$ntv1*$ma_tv1 < $i_tank_ma || 2.0*$riser_w < $i_tank_ma || $nv4*$ma_v < $i_tank_ma} { error "core_layout: the tank pin stack is rated under $i_tank_ma mA" }
puts [format "core: pair %d rows x %d groups of %d fingers (w %.3g um each), CT %s x %s um" $nrow $ngrp_row $nf_grp $wf_pair $ctw $ctl]
lay::write_gds $::env(LAYOUT_GDS)
