# blocks/seq/layout/seq_layout.tcl — layout generator of the enable sequencer (cell seq).
# Run (from the repo root): tclsh scripts/gen_layout.tcl -block seq     -> build/seq/seq.gds
# Sourced inside batch Magic after scripts/lib/layout.tcl; device sizes are read from
# blocks/seq/xschem/seq.sch (lay::sch_devices), so the layout draws the schematic's W/L/ng/m.
#
# Floorplan (x right, y up; one p+ substrate-tap ring around everything = VSS):
#   left column   R1: the rppd split into 4 series segments of l/4 (one gencell, nx 4), both ends at the
#                 bottom (EN_B on the left segment, rc on the right one), jumpers on metal1
#   bottom right  logic: one NMOS row on the VSS side of the ring, a routing channel, one PMOS row inside an
#                 n-well tap ring (VDD); stages left to right I1 I2 MRN I3 I4 NAND(d2) NAND(EN_B) I5,
#                 each a P over N column: source on the left column to its rail, drain on the right
#                 column (metal2 strap N to P), gates joined by a metal1 line through the channel
#   top right     C1 (cap_cmim, 29.5 um wide so that its TopMetal1 plate stays under the 30 um slot
#                 rule): top plate (TopMetal1) = rc, bottom plate (Metal5) = VSS
# Channel tracks (bottom up): k0 metal2 stage-to-stage links + metal3 EN, k1 metal2 NAND nt link + metal3 EN_TAIL,
# k2 metal3 EN_B, k3 metal3 rc. Gate inputs arrive on the stage's left-column x (free in the channel)
# and jog on metal1 to the gate line.
# Pins: EN (left edge), EN_B and EN_TAIL (right edge) on metal3; VDD and VSS on metal2 rails spanning the
# block's width (VSS over the bottom side of the p+ ring, VDD over the top side of the n-well ring).
# LAYOUT_FAULT (planted faults, faults/seq_*): open_en_b — the EN_B link to the NAND gate is left out;
# i5n_narrow — I5N drawn 1.5 um wide instead of the schematic's width.

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set fault [expr {[info exists ::env(LAYOUT_FAULT)] ? $::env(LAYOUT_FAULT) : ""}]
if {$fault ni {"" open_en_b i5n_narrow}} { error "seq_layout: unknown LAYOUT_FAULT '$fault' (open_en_b, i5n_narrow)" }
set sch [lay::sch_devices [file join $root blocks seq xschem seq.sch]]
proc P {name key} { return [dict get $::sch $name $key] }

# ---- rules of this floorplan (um)
set ring_w   0.6    ;# tap ring width (psd/nsd + contacts + metal1); also the rail width
set ring_gap 0.7    ;# ring inner edge to devices
set st_gap   1.2    ;# gap between stage columns
set trk      0.6    ;# channel track pitch (0.3 um via pads + 0.21 um metal2 space, rounded)
set w_m1     0.26   ;# gate lines (= the gencell's gate pad width)
set w_m2     0.2    ;# drain straps and links (metal2 minimum)
set w_m3     0.3
set nseg     4      ;# R1 segments (even: both ends at the bottom); each adds one contact pair (~0.14 kohm)

lay::begin seq

# ---- R1 (rppd), left column
set rl [expr {[P R1 l_um]/$nseg}]
set x0 [expr {$ring_w + $ring_gap}]
set y0 [expr {$ring_w + $ring_gap}]
set R [lay::device R1 sg13g2::rppd $x0 $y0 N [list w [P R1 w_um] l [format %g $rl] nx $nseg]]
# series jumpers: top R1_{2i}-R1_{2i+1}, bottom R2_{2i+1}-R2_{2i+2}; the ends are R2_0 (EN_B) and
# R2_{n-1} (rc), both at the bottom
for {set i 0} {$i < $nseg-1} {incr i} {
    set side [expr {$i % 2 == 0 ? "R1" : "R2"}]
    foreach m {m1 m2} {
        set a [lay::term $R ${side}_$i $m]; set b [lay::term $R ${side}_[expr {$i+1}] $m]
        lay::rect [expr {$m eq "m1" ? "metal1" : "metal2"}] [lindex $a 0] [lindex $a 1] [lindex $b 2] [lindex $a 3]
    }
}
# the generator's end pads enclose their poly contact bar by only 0.025 um at the outer end (CntB.h1 asks
# 0.05 um, both DRC decks flag it): widen every pad's metal1 by 0.03 um in y
for {set i 0} {$i < $nseg} {incr i} {
    foreach side {R1 R2} {
        lassign [lay::term $R ${side}_$i m1] a b c d
        lay::rect metal1 $a [expr {$b-0.03}] $c [expr {$d+0.03}]
    }
}
set r_enb [lay::term $R R2_0 m2]
set r_rc  [lay::term $R R2_[expr {$nseg-1}] m2]

# ---- logic stages: {name P-device N-device}
set stages {{I1 I1P I1N} {I2 I2P I2N} {MRN "" MRN} {I3 I3P I3N} {I4 I4P I4N} {NA NP2 NN2} {NB NP1 NN1} {I5 I5P I5N}}
set xl [expr {[lindex [dict get $R bbox] 2] + 2.6}]
set yN [expr {$ring_w + $ring_gap}]
set x $xl
foreach st $stages {
    lassign $st sname pn nn
    set w [P $nn w_um]
    if {$fault eq "i5n_narrow" && $nn eq "I5N"} { set w 1.5 }
    set N($sname) [lay::mos $nn nmos $x $yN N w $w l [P $nn l_um] ng [P $nn ng] m [P $nn m] gate top]
    set X($sname) $x
    set x [expr {[lindex [dict get $N($sname) bbox] 2] + $st_gap}]
}
set xr_logic [expr {$x - $st_gap}]
# channel tracks above the highest NMOS gate pad
set ntop 0
foreach st $stages { set ntop [expr {max($ntop, [lindex [lay::gate $N([lindex $st 0]) 0] 3])}] }
for {set k 0} {$k < 4} {incr k} { set ky($k) [expr {$ntop + 0.55 + $k*$trk}] }
# n-well ring: bottom side above the channel, PMOS row inside
set nr_y0 [expr {$ky(3) + 0.6}]
set yP [expr {$nr_y0 + $ring_w + 0.7}]
foreach st $stages {
    lassign $st sname pn nn
    if {$pn eq ""} continue
    # gate over gate (gx): the generator's cell width depends on w, so align on the gate, not on the cell
    set P_($sname) [lay::mos $pn pmos $X($sname) $yP N w [P $pn w_um] l [P $pn l_um] ng [P $pn ng] m [P $pn m] \
        gate bottom gx [lay::cx [lay::gate $N($sname) 0]]]
}
set ptop 0
foreach n [array names P_] { set ptop [expr {max($ptop, [lindex [dict get $P_($n) bbox] 3])}] }
set nr_x0 [expr {$xl - 0.9}]
set nr_x1 [expr {$xr_logic + 0.9}]
set nr_y1 [expr {$ptop + 0.6 + $ring_w}]

# ---- per stage: rails, gate line, drain strap
set gaps {}
foreach st $stages {
    lassign $st sname pn nn
    set n $N($sname)
    # NMOS source (left column) down to the VSS ring, except NN1 whose left column is the stack node nx
    if {$nn ne "NN1"} {
        set c [lay::col $n 0 m1]
        lay::rect metal1 [lindex $c 0] [expr {$ring_w - 0.05}] [lindex $c 2] [lindex $c 3]
    }
    set g [lay::gate $n 0 m1]
    set gx [lay::cx $g]
    # gate line: a plain rectangle from pad centre to pad centre (a wire's end extension would come within
    # 0.18 um of the diffusion columns next to the pads)
    set gtop [expr {$pn eq "" ? $ky(0) + $w_m1/2 : [lay::cy [lay::gate $P_($sname) 0 m1]]}]
    lay::rect metal1 [expr {$gx-$w_m1/2}] [lay::cy $g] [expr {$gx+$w_m1/2}] $gtop
    if {$pn ne ""} {
        set p $P_($sname)
        # PMOS source (left column) up to the VDD side of the n-well ring
        set c [lay::col $p 0 m1]
        lay::rect metal1 [lindex $c 0] [lindex $c 1] [lindex $c 2] [expr {$nr_y1 - 0.05}]
        lappend gaps [list [expr {$gx - $w_m1/2 - 0.4}] [expr {$gx + $w_m1/2 + 0.4}]]
    }
}
lay::ntap_ring $nr_x0 $nr_y0 $nr_x1 $nr_y1 $ring_w $gaps

# drain straps (metal2, on the right column): N drain to P drain, or to the top track for MRN
proc strap {x ya yb} { lay::wire metal2 $::w_m2 $x $ya $x $yb }
proc colx {dev i} { return [lay::cx [lay::col $dev $i m2]] }
foreach st {I1 I2 I3 I4 NB I5} {
    strap [colx $N($st) 1] [lay::cy [lay::col $N($st) 1 m2]] [lay::cy [lay::col $P_($st) 1 m2]]
}
strap [colx $N(MRN) 1] [lay::cy [lay::col $N(MRN) 1 m2]] $ky(3)
# NAND: NP2 drain (nt) down to track 1, then along to the NB strap; NN2 drain (nx) to NN1 source on metal1
strap [colx $P_(NA) 1] [lay::cy [lay::col $P_(NA) 1 m2]] $ky(1)
lay::wire metal2 $w_m2 [colx $P_(NA) 1] $ky(1) [colx $N(NB) 1] $ky(1)
set a [lay::col $N(NA) 1 m1]; set b [lay::col $N(NB) 0 m1]
lay::rect metal1 [lindex $a 0] [expr {[lay::cy $a]-0.15}] [lindex $b 2] [expr {[lay::cy $a]+0.15}]

# gate input arriving on metal2 at the stage's left-column x on track k: via1 + metal1 jog to the gate line
proc gate_in {st k {from 2}} {
    set lx [colx $::N($st) 0]
    set gx [lay::cx [lay::gate $::N($st) 0 m1]]
    lay::via 1 $from $lx $::ky($k)
    lay::wire metal1 $::w_m1 $lx $::ky($k) $gx $::ky($k)
}
# stage-to-stage links on metal2, track 0: drain strap of A -> left column of B
proc link {a b} {
    lay::wire metal2 $::w_m2 [colx $::N($a) 1] $::ky(0) [colx $::N($b) 0] $::ky(0)
    gate_in $b 0
}
link I1 I2            ;# enn
link I3 I4            ;# d1
link I4 NA            ;# d2
link NB I5            ;# nt
# enn also drives MRN: metal1 from I2's gate line along track 0 to MRN's gate line
lay::wire metal1 $w_m1 [lay::cx [lay::gate $N(I2) 0 m1]] $ky(0) [lay::cx [lay::gate $N(MRN) 0 m1]] $ky(0)

# ---- long nets on metal3
set xW $ring_w                    ;# metal3 pins reach the block edges
# EN: left edge -> I1 gate (track 0)
gate_in I1 0 3
lay::wire metal3 $w_m3 0 $ky(0) [colx $N(I1) 0] $ky(0)
# EN_B (track 2): R1 end, I2 drain, NAND(EN_B) gate, right edge
set xe [lay::cx $r_enb]
lay::wire metal2 $w_m2 $xe [lay::cy $r_enb] $xe $ky(2)
lay::via 2 3 $xe $ky(2)
lay::via 2 3 [colx $N(I2) 1] $ky(2)
if {$fault ne "open_en_b"} { gate_in NB 2 3 }
# rc (track 3): R1 end, MRN drain, I3 gate, riser to C1
set xc [lay::cx $r_rc]
lay::wire metal2 $w_m2 $xc [lay::cy $r_rc] $xc $ky(3)
lay::via 2 3 $xc $ky(3)
lay::via 2 3 [colx $N(MRN) 1] $ky(3)
gate_in I3 3 3
set x_riser [expr {[lindex [dict get $R bbox] 2] + 1.3}]
lay::wire metal3 $w_m3 $xc $ky(3) [colx $N(I3) 0] $ky(3)
# EN_TAIL: I5 drain -> right edge (track 1: track 0 has I5's gate input pad next to the strap)
lay::via 2 3 [colx $N(I5) 1] $ky(1)

# ---- C1 above the logic
set cap_x [expr {$x_riser + 2.2}]
set cap_y [expr {$nr_y1 + 0.31 + 1.0}]
# the kit's Magic generator stops at 30 um per side (wmax/lmax): the schematic's 45.15 um length is allowed
# here explicitly; the width (29.5 um) keeps the TopMetal1 plate under the 30 um slot rule (Slt.c)
set C [lay::device C1 sg13g2::cap_cmim $cap_x $cap_y N [list w [P C1 w_um] l [P C1 l_um] wmax 30 lmax [P C1 l_um]]]
set cb [dict get $C bbox]
# rc riser: metal3 track -> metal4 up beside C1 -> Via4 -> Metal5 -> TopVia1 -> a TopMetal1 pad -> TopVia2 ->
# a TopMetal2 bridge -> TopVia2 onto the top plate. TopMetal1 never crosses the MIM edge: Magic's MIM.e
# treats any TopMetal1 leaving the plate as unrelated metal within 0.6 um of the MIM (the kit's own arrayed
# caps show it too); the KLayout deck has no such rule. The pad keeps 1.64 um (TM1.b) from the plate.
set top_plate [lay::term $C C1 m6]
set yv [expr {[lindex $cb 1] + 4.0}]
set xp [expr {[lindex $top_plate 0] - 1.64 - 1.0}]     ;# TopMetal1 pad centre (pad 2 um wide)
if {$xp - 1.0 < $x_riser - 0.82} { error "seq_layout: no room for the rc TopMetal1 pad left of C1" }
lay::via 3 4 $x_riser $ky(3)
lay::wire metal4 0.3 $x_riser $ky(3) $x_riser $yv
lay::via 4 6 $x_riser $yv
set yb [expr {$yv + 2.5}]                               ;# TopVia2 row, above the TopVia1
set xc1 [expr {[lindex $top_plate 0] + 1.5}]            ;# TopVia2 on the plate
lay::rect metal6 [expr {$x_riser-0.82}] [expr {$yv-0.82}] [expr {$xp+1.0}] [expr {$yb+1.0}]
lay::via 6 7 $xp $yb
lay::via 6 7 $xc1 $yb
lay::wire metal7 2.0 $xp $yb $xc1 $yb

# ---- outer p+ ring (VSS) and the block size
set W [expr {max([lindex $cb 2], $nr_x1 + 0.31) + $ring_gap + $ring_w}]
set H [expr {max([lindex $cb 3], [lindex [dict get $R bbox] 3]) + $ring_gap + $ring_w}]
lay::ptap_ring 0 0 $W $H $ring_w
# R1's own guard ring (its B terminal, VSS) to the outer ring
set rb [lay::term $R B m1]
lay::rect metal1 [expr {[lay::cx $rb]-1.0}] [expr {$ring_w-0.05}] [expr {[lay::cx $rb]+1.0}] [expr {[lindex $rb 1]+0.3}]
# C1 bottom plate (Metal5) = VSS: tab to the right ring side, via stack down to its metal1
set bp [lay::term $C C2 m5]
set xs [expr {$W - $ring_w/2}]
set ys [expr {[lay::cy $bp]}]
lay::rect metal5 [lindex $bp 2] [expr {$ys-0.5}] [expr {$xs+0.15}] [expr {$ys+0.5}]
lay::via 1 5 $xs $ys

# ---- rails on metal2 over the ring sides, and pins
lay::rect metal2 0 0 $W $ring_w
# VDD rail: metal2 over the n-well ring's top side, run out to both block edges (over R1's body, where
# there is no metal2) so that the top level reaches it from either side, like VSS
lay::rect metal2 0 [expr {$nr_y1 - $ring_w}] $W $nr_y1
for {set xv [expr {$nr_x0 + 0.5}]} {$xv < $nr_x1 - 0.4} {set xv [expr {$xv + 2.0}]} { lay::via 1 2 $xv [expr {$nr_y1 - $ring_w/2}] }
for {set xv 0.5} {$xv < $W - 0.4} {set xv [expr {$xv + 2.0}]} { lay::via 1 2 $xv [expr {$ring_w/2}] }
lay::wire metal3 $w_m3 $xe $ky(2) $W $ky(2)
lay::wire metal3 $w_m3 [colx $N(I5) 1] $ky(1) $W $ky(1)
# pin order = the schematic's: VDD VSS EN EN_B EN_TAIL
lay::pin VDD metal2 0 [expr {$nr_y1 - $ring_w}] $W $nr_y1 1 power
lay::pin VSS metal2 0 0 $W $ring_w 2 ground
lay::pin EN metal3 0 [expr {$ky(0)-$w_m3/2}] 0.6 [expr {$ky(0)+$w_m3/2}] 3 in
lay::pin EN_B metal3 [expr {$W-0.6}] [expr {$ky(2)-$w_m3/2}] $W [expr {$ky(2)+$w_m3/2}] 4 out
lay::pin EN_TAIL metal3 [expr {$W-0.6}] [expr {$ky(1)-$w_m3/2}] $W [expr {$ky(1)+$w_m3/2}] 5 out

puts [format "seq: cell %.2f x %.2f um = %.5f mm2 (R1 %d x %s um, C1 %s x %s um)" $W $H [expr {$W*$H*1e-6}] $nseg $rl [P C1 w_um] [P C1 l_um]]
lay::write_gds $::env(LAYOUT_GDS)
