# blocks/bank/layout/bank_layout.tcl — layout generator of the 4-bit binary cap bank (cell bank).
# Run (from the repo root): tclsh scripts/gen_layout.tcl -block bank     -> build/bank/bank.gds
# Sign-off: make layout BLOCK=bank. Sourced inside batch Magic after scripts/lib/layout.tcl; every size is
# read from blocks/bank/xschem/bank.sch (lay::sch_devices): unit cap, caps per bit (m), switch W/ng, C_f
# halves, dummies, bias resistors, inverters.
#
# Floorplan (x right, y up; one p+ substrate-tap ring around everything = VSS; centre line x = XC):
#   unit rows   one row per pair of unit caps of a bit, LSB row at the bottom (bits 0 1 2 2 3 3 3 3 for
#               1/2/4/8 units): [CPa] |TANKP street| [CPb] tap [SWa] channel [SWb] tap [CNb] |TANKN street| [CNa]
#               The N half is the mirror image of the P half (FN). Each row is one self-contained pair of
#               branches: the bottom plates (Metal5) of CPa+CPb are one plane that continues over the upper
#               half of both switches (= Ai), the CN plates' plane over their lower half (= BNi); inside the
#               switches Metal3/Metal4 straps and via arrays join every A column (upper half) and every BN
#               column (lower half): the tank current goes down through via arrays spread over the switch,
#               never through a single cut. Rotating a row by 180 degrees about its centre maps P onto N.
#               A row with one unit (the LSB) puts the dummy CDP/CDN in the outer slot (both plates on its
#               tank net) and splits its switch into two half units, so that every row looks the same.
#   streets     TANKP and TANKN: one TopMetal1 street (14 um) per half between the two cap columns, from the
#               LSB row to the top edge (the pins). Each top plate reaches its street through a TopMetal2
#               bridge with TopVia2 arrays at both ends (Magic's MIM.e forbids TopMetal1 leaving a plate).
#   C_f rows    CFP (top plate TANKP) in the outer P column, CFN (TANKN) in the outer N column, each bottom
#               plate taken on a Metal5 tab under both streets to the opposite street (TopVia1 array):
#               CFP's tab over the upper half, CFN's over the lower half (the same 180-degree symmetry).
#   channel     between the switches: Metal2 lines Ai (left), Bi (centre), BNi (right) from the bias band to
#               each bit's rows: Ai/BNi via2 onto the row's straps, Bi via1 onto the switches' gate lines.
#   taps        a p+ tap stripe (VSS) beside each switch column, from the bottom to the top ring side.
#   bias band   above the VDD rail: RAi (left of the P tap) and RBi (mirrored), rppd in odd segment counts
#               (one end at the top to the Ai/BNi track, one at the bottom to the BBi track).
#   inverters   bottom left: MINi row on the VSS ring, input tracks (Metal3, the Bi pins at the left edge),
#               MIPi row inside an n-well tap ring whose top side carries the VDD rail (Metal2, full width).
# Pins: TANKP, TANKN on TopMetal1 at the top edge over the streets (14 um wide, symmetric about XC);
# B0..B3 on Metal3 at the left edge; VDD and VSS on Metal2 rails spanning the block's width.
# LAYOUT_FAULT (planted fault, faults/bank_msb_short): msb_short — a Metal3 bridge joins the A3 and BN3
# straps across the middle of the first MSB row's left switch (the MSB shorted in layout).

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set fault [expr {[info exists ::env(LAYOUT_FAULT)] ? $::env(LAYOUT_FAULT) : ""}]
if {$fault ni {"" msb_short}} { error "bank_layout: unknown LAYOUT_FAULT '$fault' (msb_short)" }
set sch [lay::sch_devices [file join $root blocks bank xschem bank.sch]]
proc P {name key} {
    if {![dict exists $::sch $name]} { error "bank_layout: the schematic has no device $name" }
    if {![dict exists $::sch $name $key]} { error "bank_layout: $name has no parameter $key in the schematic" }
    return [dict get $::sch $name $key]
}
set nbits 4

# ---- sizes from the schematic, checked
set wu [P CP0 w_um]; set lu [P CP0 l_um]
set cap_max 30.0    ;# Magic flags TopMetal1 wider than 30 um (Slt.c): a larger cap must be split into units
foreach i [lrange {0 1 2 3} 0 [expr {$nbits-1}]] {
    foreach c [list CP$i CN$i] {
        if {[P $c w_um] != $wu || [P $c l_um] != $lu} {
            error "bank_layout: $c is [P $c w_um] x [P $c l_um] um, the unit (CP0) is $wu x $lu um: every bit cap must be m units of the same size"
        }
    }
    if {[P CP$i m] != [P CN$i m]} { error "bank_layout: CP$i m = [P CP$i m] but CN$i m = [P CN$i m]" }
    set nu($i) [P CP$i m]
    set rows($i) [expr {($nu($i)+1)/2}]
    # switch: two devices per row, each W/(2 rows) with ng/(2 rows) fingers
    set nd [expr {2*$rows($i)}]
    if {[P MS$i ng] % $nd} { error "bank_layout: MS$i ng = [P MS$i ng] does not split into $nd equal devices ($rows($i) rows x 2)" }
    set sw_w($i) [expr {double([P MS$i w_um])/$nd}]
    set sw_ng($i) [expr {[P MS$i ng]/$nd}]
}
if {$wu > $cap_max || $lu > $cap_max} { error "bank_layout: unit cap $wu x $lu um exceeds $cap_max um (Magic Slt.c): use smaller units" }
set ndummy 0
foreach i [lrange {0 1 2 3} 0 [expr {$nbits-1}]] { if {$nu($i) % 2} { incr ndummy } }
foreach d {CDP CDN} {
    set have [expr {[dict exists $sch $d] ? [P $d m] : 0}]
    if {$have != $ndummy} { error "bank_layout: the layout needs $ndummy dummy unit cap(s) $d (rows with one unit), the schematic has $have" }
    if {$ndummy && ([P $d w_um] != $wu || [P $d l_um] != $lu)} { error "bank_layout: dummy $d must be the unit size $wu x $lu um" }
}
set cfw [P CFP w_um]; set cfl [P CFP l_um]; set cfm [P CFP m]
if {[P CFN m] != $cfm} { error "bank_layout: CFP m = $cfm but CFN m = [P CFN m]" }
if {$cfm ni {1 2}} { error "bank_layout: CFP/CFN m = $cfm: the C_f row takes 1 (outer column) or 2 (both cap columns) caps per side" }
if {$cfm == 2 && $cfw > $wu} { error "bank_layout: CFP/CFN m = 2 puts one cap in the inner column: width $cfw um must be <= the unit's $wu um" }
if {[P CFN w_um] != $cfw || [P CFN l_um] != $cfl} { error "bank_layout: CFP and CFN differ ([P CFP w_um] x [P CFP l_um] vs [P CFN w_um] x [P CFN l_um] um)" }
if {$cfw > $cap_max} { error "bank_layout: CFP/CFN width $cfw um exceeds $cap_max um (Magic Slt.c): split C_f into more halves" }
if {$cfl > $cap_max} { error "bank_layout: CFP/CFN length $cfl um exceeds $cap_max um (Magic Slt.c): split C_f further" }
# row order bottom-up: LSB first
set rowbits {}
foreach i [lrange {0 1 2 3} 0 [expr {$nbits-1}]] { for {set r 0} {$r < $rows($i)} {incr r} { lappend rowbits $i } }

# ---- rules of this floorplan (um)
set ring_w   0.6    ;# tap rings and rails
set ring_gap 1.0    ;# ring inner edge to content
set st_w     14.0   ;# TopMetal1 street = pin width (>= 6 um); 14 um: it carries the whole bank current (bank_q: 6 um put the bank term in 1/Q_t at 0.0184 > 0.016 at ss/85 C)
set tm1_sp   1.64   ;# TopMetal1 spacing (TM1.b): plate to street
set row_gap  0.8    ;# Metal5 plates of consecutive rows
set lp       0.65   ;# channel line pitch (0.4 via pads + 0.21 Metal2/3 spacing)
set chh      3.9    ;# channel half width (centre line to switch edge)
set tap_w    0.6
set tap_gap  0.5    ;# switch to tap stripe, tap stripe to cap
set m5_sp    0.6    ;# Metal5 plane to plane (wide metal)
set mid_gap  1.0    ;# A (upper) to BN (lower) straps and planes across a row's middle: less A-BN coupling
set trk      0.6    ;# horizontal track pitch (Metal3 0.3 + pads)
set w_m1     0.26
set w_m2     0.2
set w_m3     0.3
set seg_max  7.0    ;# longest rppd segment (bias band height)

# ---- helpers
# via array: paint via LVL over a rectangle and the metals on both sides enclosing it by e (levels 1-4)
proc varr {lvl x0 y0 x1 y1 {e 0.05}} {
    set lo [dict get {1 metal1 2 metal2 3 metal3 4 metal4} $lvl]
    set hi [dict get {1 metal2 2 metal3 3 metal4 4 metal5} $lvl]
    lay::rect $lo [expr {$x0-$e}] [expr {$y0-$e}] [expr {$x1+$e}] [expr {$y1+$e}]
    lay::rect $hi [expr {$x0-$e}] [expr {$y0-$e}] [expr {$x1+$e}] [expr {$y1+$e}]
    lay::rect via$lvl $x0 $y0 $x1 $y1
}
# bank switch: the kit nmos with metal1-only diffusion columns (viasrc/viadrn 0): Metal2 on every column
# along the whole finger doubles the source-drain metal coupling, which adds straight to the off-state
# capacitance (measured in extraction); the generator adds via1/via2 on each column's own half instead.
proc sw_dev {name x y orient w l ng} {
    set wf [expr {double($w)/$ng}]
    if {abs($wf/0.005 - round($wf/0.005)) > 1e-6} { error "bank_layout: $name w/ng = $wf um is off the 5 nm grid" }
    return [lay::device $name sg13g2::sg13_lv_nmos $x $y $orient \
        [list w [format %g $wf] l $l nf $ng m 1 topc 1 botc 1 viagate 0 viasrc 0 viadrn 0]]
}
# p+ tap stripe (psd + contacts + metal1), like a ring side
proc tap_bar {x0 y0 x1 y1} {
    lay::rect psd $x0 $y0 $x1 $y1
    lay::rect metal1 $x0 $y0 $x1 $y1
    lay::rect psc [expr {$x0+0.15}] [expr {$y0+0.15}] [expr {$x1-0.15}] [expr {$y1-0.15}]
}
proc mirror_x {x} { return [expr {2*$::XC - $x}] }

lay::begin bank

# ---- probe cell sizes (placed far away, then moved into place with lay::shift)
set far -1000
set probe [lay::device CP0_0 sg13g2::cap_cmim $far $far N [list w $wu l $lu]]
lassign [dict get $probe bbox] a b c d
set cw [expr {$c-$a}]; set ch [expr {$d-$b}]
set plate_in [expr {[lindex [lay::term $probe C1 m6] 0] - $a}]   ;# TopMetal1 plate inset in the cell
set sg [expr {max($tm1_sp - $plate_in, 0.6)}]                       ;# cell edge to street
set rp [expr {$ch + $row_gap}]

# ---- x plan (P half; the N half mirrors it about XC). Offsets from XC first, XC fixed afterwards.
# switch width: the widest finger count (every row's devices are placed at the same edge)
set dw 0
foreach i [array names sw_w] {
    set pr [sw_dev SWPROBE$i $far [expr {$far+100+20*$i}] N $sw_w($i) [P MS$i l_um] $sw_ng($i)]
    set dw [expr {max($dw, [lindex [dict get $pr bbox] 2] - [lindex [dict get $pr bbox] 0])}]
    select cell SWPROBE$i; delete; select clear
    set ::lay::devs [lsearch -all -inline -not -exact $::lay::devs SWPROBE$i]
}
set o_swa1 [expr {-$chh}]
set o_swa0 [expr {$o_swa1 - $dw}]
set o_tap1 [expr {$o_swa0 - $tap_gap}]
set o_tap0 [expr {$o_tap1 - $tap_w}]
set o_cpb1 [expr {$o_tap0 - $tap_gap}]
set o_cpb0 [expr {$o_cpb1 - $cw}]
set o_st1  [expr {$o_cpb0 - $sg}]
set o_st0  [expr {$o_st1 - $st_w}]
set o_cpa1 [expr {$o_st0 - $sg}]
set cfcw [expr {$cfw + ($cw - $wu)}]       ;# C_f cell width (same Metal5 enclosure)
set o_out0 [expr {$o_cpa1 - max($cw, $cfcw)}]
set XC [lay::g [expr {$ring_w + $ring_gap - $o_out0}]]
set W [expr {2*$XC}]
foreach v {swa1 swa0 tap1 tap0 cpb1 cpb0 st1 st0 cpa1} { set x_$v [expr {$XC + [set o_$v]}] }
# (the cap probe is the first unit of CP0: place_cap moves it into its row)

# ---- bottom: inverters (MINi row on the ring, input tracks, MIPi row in an n-well ring)
set x0i [expr {$ring_w + $ring_gap + 0.9}]
set yN [expr {$ring_w + $ring_gap}]
set st_gap 1.2
set x $x0i
for {set i 0} {$i < $nbits} {incr i} {
    set N($i) [lay::mos MIN$i nmos $x $yN N w [P MIN$i w_um] l [P MIN$i l_um] ng [P MIN$i ng] m [P MIN$i m] gate top]
    set x [expr {[lindex [dict get $N($i) bbox] 2] + $st_gap}]
}
set xr_inv [expr {$x - $st_gap}]
set ntop 0
for {set i 0} {$i < $nbits} {incr i} { set ntop [expr {max($ntop, [lindex [lay::gate $N($i) 0] 3])}] }
for {set k 0} {$k < $nbits} {incr k} { set ky($k) [expr {$ntop + 0.55 + $k*$trk}] }
set nr_y0 [expr {$ky([expr {$nbits-1}]) + 0.6}]
set yP [expr {$nr_y0 + $ring_w + 0.7}]
for {set i 0} {$i < $nbits} {incr i} {
    set PM($i) [lay::mos MIP$i pmos [lindex [dict get $N($i) bbox] 0] $yP N w [P MIP$i w_um] l [P MIP$i l_um] ng [P MIP$i ng] m [P MIP$i m] \
        gate bottom gx [lay::cx [lay::gate $N($i) 0]]]
}
set ptop 0
for {set i 0} {$i < $nbits} {incr i} { set ptop [expr {max($ptop, [lindex [dict get $PM($i) bbox] 3])}] }
set nr_x0 [expr {$x0i - 0.9}]
set nr_x1 [expr {$xr_inv + 0.9}]
set y_vdd [expr {$ptop + 0.6 + $ring_w}]      ;# top of the n-well ring = top of the VDD rail
if {$nr_x1 + 0.31 > $x_tap0 - 1.0} { error "bank_layout: the inverters reach the P tap stripe" }
set gaps {}
proc colx {dev i} { return [lay::cx [lay::col $dev $i m2]] }
for {set i 0} {$i < $nbits} {incr i} {
    set n $N($i); set p $PM($i)
    set c [lay::col $n 0 m1]
    lay::rect metal1 [lindex $c 0] [expr {$ring_w - 0.05}] [lindex $c 2] [lindex $c 3]
    set g [lay::gate $n 0 m1]; set gx [lay::cx $g]
    lay::rect metal1 [expr {$gx-$w_m1/2}] [lay::cy $g] [expr {$gx+$w_m1/2}] [lay::cy [lay::gate $p 0 m1]]
    set c [lay::col $p 0 m1]
    lay::rect metal1 [lindex $c 0] [lindex $c 1] [lindex $c 2] [expr {$y_vdd - 0.05}]
    lappend gaps [list [expr {$gx - $w_m1/2 - 0.4}] [expr {$gx + $w_m1/2 + 0.4}]]
    # drain strap N -> P (right columns), the output BBi
    lay::wire metal2 $w_m2 [colx $n 1] [lay::cy [lay::col $n 1 m2]] [colx $n 1] [lay::cy [lay::col $p 1 m2]]
}
lay::ntap_ring $nr_x0 $nr_y0 $nr_x1 $y_vdd $ring_w $gaps

# ---- bias band above the VDD rail: BB tracks, resistors, A/BN tracks
set y_bx [expr {$y_vdd + 0.5}]                            ;# Metal2 <-> Metal3 hop above the rail
for {set k 0} {$k < $nbits} {incr k} { set y_bb($k) [expr {$y_vdd + 1.2 + $k*$trk}] }
set y_r0 [expr {$y_bb([expr {$nbits-1}]) + 0.8}]
# resistors: odd segment count (ends top and bottom), segment <= seg_max and on the 5 nm grid
proc nseg_of {l name} {
    for {set n 1} {$n <= 15} {incr n 2} {
        set s [expr {double($l)/$n}]
        if {$s <= $::seg_max + 1e-9 && abs($s/0.005 - round($s/0.005)) < 1e-6} { return $n }
    }
    error "bank_layout: $name l = $l um: no odd segment count <= 15 gives a segment <= $::seg_max um on the 5 nm grid"
}
set xr [expr {$x_tap0 - 0.8}]
set rtop 0
for {set i [expr {$nbits-1}]} {$i >= 0} {incr i -1} {
    foreach side {A B} {
        set name R$side$i
        set n [nseg_of [P $name l_um] $name]
        set sl [format %g [expr {double([P $name l_um])/$n}]]
        set nseg($name) $n
        # place at a far point, measure, then place for real (left of xr on P; mirrored on N)
        set pr [list w [P $name w_um] l $sl nx $n]
        if {$side eq "A"} {
            set R($name) [lay::device $name sg13g2::rppd $far [expr {$far+200+20*$i}] N $pr]
            set rw [expr {[lindex [dict get $R($name) bbox] 2] - [lindex [dict get $R($name) bbox] 0]}]
            set R($name) [lay::shift $R($name) [expr {$xr - $rw - [lindex [dict get $R($name) bbox] 0]}] [expr {$y_r0 - [lindex [dict get $R($name) bbox] 1]}]]
            set rwid($i) $rw
        } else {
            set xa [lindex [dict get $R(RA$i) bbox] 2]
            set R($name) [lay::device $name sg13g2::rppd [mirror_x $xa] $y_r0 FN $pr]
        }
        set rtop [expr {max($rtop, [lindex [dict get $R($name) bbox] 3])}]
    }
    set xr [expr {$xr - $rwid($i) - 1.0}]
}
if {$xr < $ring_w + $ring_gap - 1.0 + 0.5} { error "bank_layout: the bias resistors do not fit left of the P tap stripe" }
for {set k 0} {$k < $nbits} {incr k} { set y_at($k) [expr {$rtop + 0.6 + $k*$trk}] }
set y_row0 [lay::g [expr {$y_at([expr {$nbits-1}]) + 1.0}]]

# resistor series jumpers and end pads (as blocks/seq: metal1+metal2 jumpers, pads widened by 0.03 um)
foreach name [array names R] {
    set n $nseg($name); set d $R($name)
    for {set k 0} {$k < $n-1} {incr k} {
        set s [expr {$k % 2 == 0 ? "R1" : "R2"}]
        foreach m {m1 m2} {
            set a [lay::term $d ${s}_$k $m]; set b [lay::term $d ${s}_[expr {$k+1}] $m]
            lay::rect [expr {$m eq "m1" ? "metal1" : "metal2"}] [expr {min([lindex $a 0],[lindex $b 0])}] [lindex $a 1] [expr {max([lindex $a 2],[lindex $b 2])}] [lindex $a 3]
        }
    }
    if {$n == 1} { set labs {R1 R2} } else { set labs {}; for {set k 0} {$k < $n} {incr k} { lappend labs R1_$k R2_$k } }
    foreach t $labs {
        lassign [lay::term $d $t m1] a b c e
        lay::rect metal1 $a [expr {$b-0.03}] $c [expr {$e+0.03}]
    }
    # guard ring (B) of the resistor to VSS: a metal1 bar on its bottom side towards the tap stripe
    set rb [lay::term $d B m1]
    set side [string index $name 1]
    set yb0 [lindex $rb 1]
    if {$side eq "A"} {
        lay::rect metal1 [lindex $rb 0] $yb0 [expr {$x_tap0 + 0.1}] [expr {$yb0 + 0.16}]
    } else {
        lay::rect metal1 [expr {[mirror_x $x_tap0] - 0.1}] $yb0 [lindex $rb 2] [expr {$yb0 + 0.16}]
    }
}
# resistor ends: bottom = segment 0's R2, top = the last segment's R1 (odd count)
proc rend {name which} {
    set n $::nseg($name)
    if {$n == 1} { return [lay::term $::R($name) [expr {$which eq "bot" ? "R2" : "R1"}] m2] }
    return [lay::term $::R($name) [expr {$which eq "bot" ? "R2_0" : "R1_[expr {$n-1}]"}] m2]
}

# ---- channel line x positions
for {set i 0} {$i < $nbits} {incr i} {
    set xA($i)  [expr {$XC - 1.5 - $lp*$i}]
    set xBN($i) [expr {$XC + 1.5 + $lp*$i}]
    set xB($i)  [expr {$XC + ($i - ($nbits-1)/2.0)*$lp}]
}

# ---- unit rows
set yr $y_row0
set row_ys {}
set kunit [dict create]
set kdum 0
set first_msb_row -1
set top_gate_y [dict create]; set a_tap_y [dict create]; set bn_tap_y [dict create]
proc unitname {pfx i} {
    set k [expr {[dict exists $::kunit $pfx$i] ? [dict get $::kunit $pfx$i] : 0}]
    dict set ::kunit $pfx$i [expr {$k+1}]
    return ${pfx}${i}_$k
}
proc place_cap {name x y orient w l} {
    if {$name eq "CP0_0"} {
        # the probe: move it into place
        set d [lay::shift $::probe [expr {$x - [lindex [dict get $::probe bbox] 0]}] [expr {$y - [lindex [dict get $::probe bbox] 1]}]]
        if {$orient ne "N"} { error "bank_layout: CP0_0 must be placed N" }
        return $d
    }
    return [lay::device $name sg13g2::cap_cmim $x $y $orient [list w $w l $l]]
}
# TopMetal2 bridge: plate (TopMetal1 of the cap) <-> street, TopVia2 arrays at both ends
proc bridge {cap street_x0 street_x1} {
    set p [lay::term $cap C1 m6]
    lassign $p px0 py0 px1 py1
    set h [expr {$py1 - $py0 - 0.2}]
    set yb0 [expr {$py0 + 0.1}]; set yb1 [expr {$yb0 + $h}]
    # TopVia2 areas: 5.9 um wide = 3 columns of cuts (Magic's cifout: 0.9 um cuts, 1.06 um apart, 0.5 um in)
    set vw 5.9
    if {$px1 - $px0 < $vw + 0.2} { error "bank_layout: cap plate [expr {$px1-$px0}] um too narrow for the bridge's TopVia2 area" }
    if {$px1 < $street_x0} {
        # plate left of the street: vias at the plate's right edge
        set va0 [expr {$px1 - 0.1 - $vw}]; set va1 [expr {$px1 - 0.1}]
    } else {
        set va0 [expr {$px0 + 0.1}]; set va1 [expr {$px0 + 0.1 + $vw}]
    }
    lay::rect via6 $va0 $yb0 $va1 $yb1
    # on the street as many columns as fit (it carries the current of both caps of the row)
    set sm [expr {($street_x0 + $street_x1)/2.0}]
    set nsc [expr {int(floor(($street_x1 - $street_x0 - 0.1 - 1.0 + 1.06)/1.96))}]
    set sw [expr {$nsc*0.9 + ($nsc-1)*1.06 + 1.0}]
    lay::rect via6 [expr {$sm - $sw/2}] $yb0 [expr {$sm + $sw/2}] $yb1
    lay::rect metal7 [expr {min($va0, $sm - $sw/2)}] $yb0 [expr {max($va1, $sm + $sw/2)}] $yb1
}
set nrows [llength $rowbits]
for {set r 0} {$r < $nrows} {incr r} {
    set i [lindex $rowbits $r]
    lappend row_ys $yr
    # units left to place for this bit decide a single-unit row
    set placed [expr {[dict exists $kunit CP$i] ? [dict get $kunit CP$i] : 0}]
    set two [expr {$nu($i) - $placed >= 2}]
    # caps: inner column (b) always a unit; outer column (a) a unit or the dummy
    set cpb [place_cap [unitname CP $i] $x_cpb0 $yr N $wu $lu]
    set cnb [place_cap [unitname CN $i] [mirror_x $x_cpb1] $yr FN $wu $lu]
    if {$two} {
        set cpa [place_cap [unitname CP $i] [expr {$x_cpa1 - $cw}] $yr N $wu $lu]
        set cna [place_cap [unitname CN $i] [mirror_x $x_cpa1] $yr FN $wu $lu]
    } else {
        set cpa [place_cap CDP_$kdum [expr {$x_cpa1 - $cw}] $yr N $wu $lu]
        set cna [place_cap CDN_$kdum [mirror_x $x_cpa1] $yr FN $wu $lu]
        incr kdum
    }
    foreach c [list $cpa $cpb] { bridge $c $x_st0 $x_st1 }
    foreach c [list $cna $cnb] { bridge $c [mirror_x $x_st1] [mirror_x $x_st0] }
    set ytop [expr {$yr + $ch}]
    if {$two} {
        # one bottom plate under the street: A (P half) and BN (N half)
        lay::rect metal5 $x_cpa1 $yr $x_cpb0 $ytop
        lay::rect metal5 [mirror_x $x_cpb0] $yr [mirror_x $x_cpa1] $ytop
    } else {
        # dummy: bottom plate to its own street (TopVia1 array), separate from the unit's plate
        foreach {m0 m1 s0 s1} [list $x_cpa1 [expr {$x_cpb0 - $m5_sp}] $x_st0 $x_st1 \
                                   [mirror_x [expr {$x_cpb0 - $m5_sp}]] [mirror_x $x_cpa1] [mirror_x $x_st1] [mirror_x $x_st0]] {
            lay::rect metal5 $m0 $yr $m1 $ytop
            lay::rect via5 [expr {$s0 + 0.4}] [expr {$yr + 0.6}] [expr {$s1 - 0.4}] [expr {$ytop - 0.6}]
        }
    }
    # switches: SWa (N) and SWb (FN) centred in the row
    set wdev $sw_w($i); set ngd $sw_ng($i)
    set lg [P MS$i l_um]
    set ka [expr {[dict exists $kunit MS$i] ? [dict get $kunit MS$i] : 0}]
    set sa [sw_dev MS${i}_$ka $far $far N $wdev $lg $ngd]
    set dh [expr {[lindex [dict get $sa bbox] 3] - [lindex [dict get $sa bbox] 1]}]
    set dwi [expr {[lindex [dict get $sa bbox] 2] - [lindex [dict get $sa bbox] 0]}]
    set ydev [lay::g [expr {$yr + ($ch - $dh)/2.0}]]
    set sa [lay::shift $sa [expr {$x_swa1 - $dwi - [lindex [dict get $sa bbox] 0]}] [expr {$ydev - [lindex [dict get $sa bbox] 1]}]]
    set sb [sw_dev MS${i}_[expr {$ka+1}] [mirror_x $x_swa1] $ydev FN $wdev $lg $ngd]
    dict set kunit MS$i [expr {$ka+2}]
    set ym [expr {$yr + $ch/2.0}]
    # A columns: even as placed (SWa: the P side's outer column first; SWb: the mirror), BN: odd. Each column
    # is metal1 only; via1 + via2 (stacked, one array per column) on its own half: A upper, BN lower.
    set hg [expr {$mid_gap/2.0}]
    set cy0 1e9; set cy1 -1e9
    foreach d [list $sa $sb] {
        set nc [llength [dict get $d cols]]
        for {set k 0} {$k < $nc} {incr k} {
            lassign [lay::col $d $k m1] a b c e
            set cy0 [expr {min($cy0,$b)}]; set cy1 [expr {max($cy1,$e)}]
            set xm [expr {($a+$c)/2.0}]
            if {$k % 2 == 0} { set v0 [expr {$ym + $hg + 0.15}]; set v1 [expr {$e - 0.06}] } else { set v0 [expr {$b + 0.06}]; set v1 [expr {$ym - $hg - 0.15}] }
            lay::rect metal2 [expr {$xm - 0.1}] [expr {$v0 - 0.05}] [expr {$xm + 0.1}] [expr {$v1 + 0.05}]
            lay::rect via1 [expr {$xm - 0.1}] $v0 [expr {$xm + 0.1}] $v1
            lay::rect via2 [expr {$xm - 0.1}] $v0 [expr {$xm + 0.1}] $v1
        }
    }
    # Metal3 + Metal4 straps over each device only (A upper half, BN lower half), via3 and via4 arrays up to
    # the Metal5 planes, which join the two devices across the channel
    foreach d [list $sa $sb] {
        lassign [dict get $d bbox] dx0 - dx1 -
        foreach {y0 y1} [list [expr {$ym + $hg}] $cy1 $cy0 [expr {$ym - $hg}]] {
            lay::rect metal3 $dx0 $y0 $dx1 $y1
            lay::rect metal4 $dx0 $y0 $dx1 $y1
            lay::rect via3 [expr {$dx0 + 0.1}] [expr {$y0 + 0.1}] [expr {$dx1 - 0.1}] [expr {$y1 - 0.1}]
            lay::rect via4 [expr {$dx0 + 0.1}] [expr {$y0 + 0.1}] [expr {$dx1 - 0.1}] [expr {$y1 - 0.1}]
        }
    }
    set sx0 [lindex [dict get $sa bbox] 0]; set sx1 [lindex [dict get $sb bbox] 2]
    if {$fault eq "msb_short" && $i == $nbits-1 && $first_msb_row < 0} {
        set first_msb_row $r
        lay::rect metal3 $sx0 [expr {$ym - $hg - 0.05}] [expr {$sx0 + 1.0}] [expr {$ym + $hg + 0.05}]
    }
    # Metal5 planes: A (upper) from CPb to near CNb; BN (lower) from near CPb to CNb
    lay::rect metal5 $x_cpb1 [expr {$ym + $hg}] [expr {[mirror_x $x_cpb1] - $mid_gap}] $ytop
    lay::rect metal5 [expr {$x_cpb1 + $mid_gap}] $yr [mirror_x $x_cpb1] [expr {$ym - $hg}]
    # gate lines (metal1) along the top and bottom gate contact rows of both devices, across the channel
    set gts {}
    foreach d [list $sa $sb] { foreach g [dict get $d gates] { lappend gts [dict get $g m1] } }
    set gys [lsort -real [lmap g $gts {lay::cy $g}]]
    set ybot [lindex $gys 0]; set ytp [lindex $gys end]
    foreach yg [list $ybot $ytp] {
        set row {}
        foreach g $gts { if {abs([lay::cy $g] - $yg) < 0.01} { lappend row $g } }
        set gx0 [tcl::mathfunc::min {*}[lmap g $row {lindex $g 0}]]
        set gx1 [tcl::mathfunc::max {*}[lmap g $row {lindex $g 2}]]
        set g0 [lindex $row 0]
        lay::rect metal1 $gx0 [lindex $g0 1] $gx1 [lindex $g0 3]
        lay::via 1 2 $xB($i) $yg
    }
    dict set top_gate_y $i $ytp
    # channel taps: Ai onto the A strap, BNi onto the BN strap (via2)
    # channel taps: Ai / BNi lines up to their Metal5 plane (via2..via4 stack)
    set ya [expr {($ym + $hg + $ytop)/2.0}]; set yb [expr {($yr + $ym - $hg)/2.0}]
    lay::via 2 5 $xA($i) $ya
    lay::via 2 5 $xBN($i) $yb
    dict set a_tap_y $i $ya
    dict set bn_tap_y $i $yb
    set yr [expr {$yr + $rp}]
}
set y_rows_top [expr {$yr - $row_gap}]

# ---- C_f row
set ycf [expr {$y_rows_top + $row_gap}]
if {$cfm == 1} {
# one cap per side: CFP outer P column, CFN outer N column, tabs to the opposite street
set cfp [lay::device CFP sg13g2::cap_cmim [expr {$x_cpa1 - $cfcw}] $ycf N [list w $cfw l $cfl]]
set cfn [lay::device CFN sg13g2::cap_cmim [mirror_x $x_cpa1] $ycf FN [list w $cfw l $cfl]]
set cfh [expr {[lindex [dict get $cfp bbox] 3] - $ycf}]
bridge $cfp $x_st0 $x_st1
bridge $cfn [mirror_x $x_st1] [mirror_x $x_st0]
set ymf [expr {$ycf + $cfh/2.0}]
set ycf1 [expr {$ycf + $cfh}]
# CFP bottom plate (TANKN): upper half, under both streets to the N street
lay::rect metal5 $x_cpa1 [expr {$ymf + 0.3}] [expr {[mirror_x $x_st0] - 0.2}] $ycf1
lay::rect via5 [expr {[mirror_x $x_st1] + 0.4}] [expr {$ymf + 0.9}] [expr {[mirror_x $x_st0] - 0.4}] [expr {$ycf1 - 0.6}]
# CFN bottom plate (TANKP): lower half, to the P street
lay::rect metal5 [expr {$x_st0 + 0.2}] $ycf [mirror_x $x_cpa1] [expr {$ymf - 0.3}]
lay::rect via5 [expr {$x_st0 + 0.4}] [expr {$ycf + 0.6}] [expr {$x_st1 - 0.4}] [expr {$ymf - 0.9}]
} else {
# two caps per side (m = 2), one in each cap column: CFP_0 outer / CFP_1 inner P column, CFN_* mirrored.
# Bottom plates: CFP's (TANKN) one Metal5 plane over the upper half from the outer P cap under the P street
# and the inner P cap into the channel region, up to a TopMetal1 island (TopVia1 array); the island reaches
# the inner N cap's top plate (TANKN) and the N street by a TopMetal2 bridge (the inner N cap's own bridge,
# extended). CFN's (TANKP) the 180-degree image over the lower half. The row is one cap tall.
set cfp0 [lay::device CFP_0 sg13g2::cap_cmim [expr {$x_cpa1 - $cfcw}] $ycf N [list w $cfw l $cfl]]
set cfp1 [lay::device CFP_1 sg13g2::cap_cmim [expr {$x_cpb1 - $cfcw}] $ycf N [list w $cfw l $cfl]]
set cfn0 [lay::device CFN_0 sg13g2::cap_cmim [mirror_x $x_cpa1] $ycf FN [list w $cfw l $cfl]]
set cfn1 [lay::device CFN_1 sg13g2::cap_cmim [mirror_x $x_cpb1] $ycf FN [list w $cfw l $cfl]]
set cfh [expr {[lindex [dict get $cfp0 bbox] 3] - $ycf}]
foreach c [list $cfp0 $cfp1] { bridge $c $x_st0 $x_st1 }
foreach c [list $cfn0 $cfn1] { bridge $c [mirror_x $x_st1] [mirror_x $x_st0] }
set ymf [expr {$ycf + $cfh/2.0}]
set ycf1 [expr {$ycf + $cfh}]
set iw 4.0                                                    ;# TopMetal1 island width
set xt1 [expr {[mirror_x $x_cpb1] - $m5_sp}]                  ;# upper plane's right end (inner N cap's Metal5 - space)
set xi1 [expr {min($xt1 - 0.2, [lindex [lay::term $cfn1 C1 m6] 0] - $tm1_sp)}]
set xi0 [expr {$xi1 - $iw}]
if {[mirror_x $xi0] + $tm1_sp > $xi0 - 2.5} { error "bank_layout: the channel region is too narrow for the two C_f islands" }
set yu0 [expr {$ymf + 0.3}]; set yl1 [expr {$ymf - 0.3}]
# CFP bottom plates (TANKN): upper half, outer P cap -> island
lay::rect metal5 $x_cpa1 $yu0 $xt1 $ycf1
lay::rect metal6 $xi0 $yu0 $xi1 $ycf1
lay::rect via5 [expr {$xi0 + 0.4}] [expr {$yu0 + 0.6}] [expr {$xi1 - 0.4}] [expr {$ycf1 - 0.6}]
lassign [lay::term $cfn1 C1 m6] npx0 npy0 npx1 npy1
lay::rect via6 [expr {$xi0 + 0.1}] [expr {$yu0 + 0.1}] [expr {$xi1 - 0.1}] [expr {$ycf1 - 0.1}]
lay::rect metal7 [expr {$xi0 + 0.1}] [expr {$yu0 + 0.1}] [expr {$npx1 - 0.1}] [expr {min($ycf1, $npy1) - 0.1}]
# CFN bottom plates (TANKP): lower half, outer N cap -> island (mirror)
lay::rect metal5 [mirror_x $xt1] $ycf [mirror_x $x_cpa1] $yl1
lay::rect metal6 [mirror_x $xi1] $ycf [mirror_x $xi0] $yl1
lay::rect via5 [expr {[mirror_x $xi1] + 0.4}] [expr {$ycf + 0.6}] [expr {[mirror_x $xi0] - 0.4}] [expr {$yl1 - 0.6}]
lassign [lay::term $cfp1 C1 m6] ppx0 ppy0 ppx1 ppy1
lay::rect via6 [expr {[mirror_x $xi1] + 0.1}] [expr {$ycf + 0.1}] [expr {[mirror_x $xi0] - 0.1}] [expr {$yl1 - 0.1}]
lay::rect metal7 [expr {$ppx0 + 0.1}] [expr {max($ycf, $ppy0) + 0.1}] [expr {[mirror_x $xi0] - 0.1}] [expr {$yl1 - 0.1}]
}

# ---- outer ring, streets, tap stripes
set H [lay::g [expr {$ycf1 + $ring_gap + $ring_w}]]
lay::ptap_ring 0 0 $W $H $ring_w
lay::rect metal6 $x_st0 $y_row0 $x_st1 $H
lay::rect metal6 [mirror_x $x_st1] $y_row0 [mirror_x $x_st0] $H
tap_bar $x_tap0 [expr {$ring_w - 0.05}] $x_tap1 [expr {$H - $ring_w + 0.05}]
tap_bar [mirror_x $x_tap1] [expr {$ring_w - 0.05}] [mirror_x $x_tap0] [expr {$H - $ring_w + 0.05}]

# ---- channel lines and bias routing
set kB {}
for {set i 0} {$i < $nbits} {incr i} {
    # rows of bit i
    set ys {}
    for {set r 0} {$r < $nrows} {incr r} { if {[lindex $rowbits $r] == $i} { lappend ys $r } }
    set ytopA [dict get $a_tap_y $i]; set ytopBN [dict get $bn_tap_y $i]; set ytopB [dict get $top_gate_y $i]
    # Ai / BNi: track k = i above the resistors, from the channel line to the resistor's top end
    lay::wire metal2 $w_m2 $xA($i) $y_at($i) $xA($i) $ytopA
    lay::wire metal2 $w_m2 $xBN($i) $y_at($i) $xBN($i) $ytopBN
    lay::via 2 3 $xA($i) $y_at($i)
    lay::via 2 3 $xBN($i) $y_at($i)
    foreach {name xl} [list RA$i $xA($i) RB$i $xBN($i)] {
        set t [rend $name top]
        set xt [lay::cx $t]
        lay::wire metal2 $w_m2 $xt [lay::cy $t] $xt $y_at($i)
        lay::via 2 3 $xt $y_at($i)
        lay::wire metal3 $w_m3 $xt $y_at($i) $xl $y_at($i)
        # bottom end to the BBi track
        set b [rend $name bot]
        set xb [lay::cx $b]
        lay::wire metal2 $w_m2 $xb [lay::cy $b] $xb $y_bb($i)
        lay::via 2 3 $xb $y_bb($i)
    }
    # BBi: inverter drain strap -> via2 in the PMOS row top -> Metal3 over the rail -> Metal2 up to track
    set xd [colx $PM($i) 1]
    set yd [expr {[lindex [lay::col $PM($i) 1 m2] 3] - 0.2}]
    lay::via 2 3 $xd $yd
    lay::wire metal3 $w_m3 $xd $yd $xd $y_bx
    lay::via 2 3 $xd $y_bx
    lay::wire metal2 $w_m2 $xd $y_bx $xd $y_bb($i)
    lay::via 2 3 $xd $y_bb($i)
    set xl [expr {min($xd, [lay::cx [rend RA$i bot]])}]
    lay::wire metal3 $w_m3 $xl $y_bb($i) [lay::cx [rend RB$i bot]] $y_bb($i)
    # Bi: channel line down to the hop above the rail, Metal3 down to its input track (B3 lowest)
    set k [expr {$nbits - 1 - $i}]
    lay::wire metal2 $w_m2 $xB($i) $y_bx $xB($i) $ytopB
    lay::via 2 3 $xB($i) $y_bx
    lay::wire metal3 $w_m3 $xB($i) $y_bx $xB($i) $ky($k)
    # input track from the left edge to the channel line; gate input of the inverter on it
    lay::wire metal3 $w_m3 0 $ky($k) $xB($i) $ky($k)
    set lx [colx $N($i) 0]
    set gx [lay::cx [lay::gate $N($i) 0 m1]]
    lay::via 1 3 $lx $ky($k)
    lay::wire metal1 $w_m1 $lx $ky($k) $gx $ky($k)
    dict set pin_y B$i $ky($k)
}

# ---- rails and pins
lay::rect metal2 0 0 $W $ring_w
lay::rect metal2 0 [expr {$y_vdd - $ring_w}] $W $y_vdd
for {set xv [expr {$nr_x0 + 0.5}]} {$xv < $nr_x1 - 0.4} {set xv [expr {$xv + 2.0}]} { lay::via 1 2 $xv [expr {$y_vdd - $ring_w/2}] }
for {set xv 0.5} {$xv < $W - 0.4} {set xv [expr {$xv + 2.0}]} {
    # VSS rail straps, except under the Metal2 ends of the tap stripes (they are metal1 there anyway)
    lay::via 1 2 $xv [expr {$ring_w/2}]
}
# pin order = the schematic's: TANKP TANKN B0 B1 B2 B3 VDD VSS
lay::pin TANKP metal6 $x_st0 [expr {$H - 2.0}] $x_st1 $H 1 inout
lay::pin TANKN metal6 [mirror_x $x_st1] [expr {$H - 2.0}] [mirror_x $x_st0] $H 2 inout
for {set i 0} {$i < $nbits} {incr i} {
    set y [dict get $pin_y B$i]
    lay::pin B$i metal3 0 [expr {$y - $w_m3/2}] 0.6 [expr {$y + $w_m3/2}] [expr {3+$i}] in
}
lay::pin VDD metal2 0 [expr {$y_vdd - $ring_w}] $W $y_vdd [expr {3+$nbits}] power
lay::pin VSS metal2 0 0 $W $ring_w [expr {4+$nbits}] ground

puts [format "bank: cell %.2f x %.2f um = %.5f mm2; unit cap %s x %s um, %d rows (bits %s), C_f %s x %s x %s um per side, centre x %.3f" \
    $W $H [expr {$W*$H*1e-6}] $wu $lu $nrows $rowbits $cfm $cfw $cfl $XC]
puts [format "bank: streets TANKP x %.3f..%.3f, TANKN x %.3f..%.3f (TopMetal1, top edge y %.3f)" $x_st0 $x_st1 [mirror_x $x_st1] [mirror_x $x_st0] $H]
lay::write_gds $::env(LAYOUT_GDS)
