# blocks/clkbuf_c/layout/clkbuf_c_layout.tcl — layout generator of the clock buffer rev C (cell clkbuf_c).
# Run (from the repo root): tclsh scripts/gen_layout.tcl -block clkbuf_c     -> build/clkbuf_c/clkbuf_c.gds
#   sign-off: tclsh scripts/signoff_block.tcl -block clkbuf_c
# Sourced inside batch Magic after scripts/lib/layout.tcl. Every device SIZE is read from
# blocks/clkbuf_c/xschem/clkbuf_c.sch (lay::sch_devices); the connectivity below is the schematic's (LVS checks it).
#
# Floorplan (x right, y up; origin = lower-left of the outer p+ ring = VSS):
#   bottom band   the seven slow rppd (one gencell each, even numbers of <= 50 um series segments, ends at the top):
#                 Rin Rin2 Rv under the signal path (left), Rf Rd Rrt Rrb under the slow section (right)
#   bus strip     six metal3 lines between the band and the rows (bottom to top): vs g nv (resistor ends under the
#                 path, carried right to the slow section), vc (from Rc3 in the path), EN (left-edge pin, also fed
#                 down from Mco), CLK (from the output inverter to a metal4 riser at the right edge -> pin at y 0.95;
#                 Rf's CLK end taps it from below). EN (static) lies between vc and CLK.
#   left: SIGNAL PATH  (the compact study's floorplan, branch clkc-study 01dfd68, docs/clkbuf_compact_study.md) in its
#                 own p+ ring: TANKP -> Cn1/Cp1 -> stage 1 -> Cn2/Cp2 -> stage 2 -> Cn3/Cp3 -> comparator -> Mi3 -> Mi4.
#                 One column per stage, no channel; per stage: the coupling-cap pair (Cn below Cp, straddling the N/P
#                 rows; bottom plates = gate nodes, Metal5 tab at the gate's height), the gate-node column x_s (tab via
#                 stacks; Mfb on Metal2 up, Mpb on Metal3 up), the stage NMOS/PMOS on one gate x with one drain column
#                 x_d (Metal2 strap N -> P); the next caps' top plates reach a TopMetal1 landing pad over that strap by
#                 a TopMetal2 T. Rows: N row (stage NMOS; Rc3 and Cd in its lower part) | p+ tap strip (VSS) | n-well
#                 tap ring (VDD; stage PMOS, Mfb, Mco) | top strip (pass NMOS Mpb, gate straight onto the VDD ring; pb
#                 line on metal3, carried right to the slow section).
#   right: SLOW SECTION (rev B's table-driven rows): NMOS row in its p+ ring | channel (metal3 tracks, constrained
#                 left-edge router) | PMOS row in an n-well tap ring | cap band (Cpb Cf | Cr Cc, TopMetal2 bridges).
#                 Sections: A bias (Mei M1 M1b Mo Mob / Meip Mbs Mbp Mbpo), B duty-loop OTA (Mma Mmb Mvo Msw / Mt2 Mea Meb).
#                 The bus nets and pb enter the channel on metal4 risers at its left end.
#   Both n-well rings have their top side on one y: the VDD metal2 rail runs over it, full width.
# Pins: TANKP, TANKN (equal metal3 lines from the left edge to the first landing, a VSS metal3 shield between them),
# EN metal3 on the left edge (bus strip); CLK metal3 on the right edge at y 0.95; VDD / VSS metal2 rails, full width.
# LAYOUT_FAULT: none defined for this block (any name is refused).

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set GEN clkbuf_c_layout
source [file join $root scripts lib rowchan.tcl]   ;# shared procs of the row-and-channel generators, chan::route
set fault [expr {[info exists ::env(LAYOUT_FAULT)] ? $::env(LAYOUT_FAULT) : ""}]
if {$fault ne ""} { error "clkbuf_c_layout: unknown LAYOUT_FAULT '$fault' (this block defines none)" }
set sch [lay::sch_devices [file join $root blocks clkbuf_c xschem clkbuf_c.sch]]
proc P {name key} {
    if {![dict exists $::sch $name]} { error "clkbuf_c_layout: device $name is not in clkbuf_c.sch" }
    return [dict get $::sch $name $key]
}

# ---- rules of this floorplan (um)
set ring_w   0.6    ;# tap ring width; also the rail width
set rw       $ring_w
set TP       0.7    ;# channel / bus pitch: 0.4 um via pads + 0.21 um spacing, rounded up
set w_m3     0.3
set gjog     0.55   ;# slow rows: gate pad centre to its via1
set dgap     1.0    ;# gap between MOS cells in a slow row
set sgap     1.6    ;# gap between slow sections
set seg_max  50.0   ;# longest rppd segment
set sep      0.61   ;# centre distance below which two verticals with 0.4 um via pads touch (0.4 + 0.21)
set w_narrow 0.5    ;# slow devices narrower than this: gate contact moved out (M1.b) to gate_to_polycont g2pc
set g2pc     0.32

# ---- slow section connectivity (the schematic's): MOS {D G S}, rppd {end1 end2} (body VSS), cap_cmim {top bottom}
set NETS [dict create \
    Mei {enb EN VSS}  M1 {g g VSS}  M1b {nv g VSS}  Mo {nv nv VSS}  Mob {pb nv VSS} \
    Msw {vss_sw EN VSS} Mma {md md VSS} Mmb {vc md VSS} Mvo {vc enb VSS} \
    Meip {enb EN VDD} Mbs {vs enb VDD} Mbp {pb pb VDD} Mbpo {pb EN VDD} \
    Mt2 {ce pb VDD} Mea {md fp ce} Meb {vc fr ce} \
    Rin {vs g} Rin2 {vs nv} Rv {g VSS} Rf {CLK fp} Rd {fp vss_sw} Rrt {VDD fr} Rrb {fr vss_sw} \
    Cpb {pb VDD} Cf {fp VSS} Cr {fr VSS} Cc {vc VSS}]
set LOCAL {}
set ROWN {
    {{Mei N} {M1 N} {M1b FN} {Mo N} {Mob FN}}
    {{Mma N} {Mmb FN} {Mvo N} {Msw N}}
}
set ROWP {
    {{Meip N} {Mbs N} {Mbp N} {Mbpo N}}
    {{Mt2 N} {Mea N} {Meb FN}}
}
set CAPG {{Cpb Cf} {Cr Cc}}
set CAPS [concat {*}$CAPG]
set BANDL {Rin Rin2 Rv}          ;# under the signal path: their ends go on the bus strip
set BANDR {Rf Rd Rrt Rrb}        ;# under the slow section: ends straight up into its channel (Rf's CLK end: bus)
# the signal path (connectivity drawn by the path code below, the schematic's)
set PATHDEV {Cn1 Cp1 Mfb1 Mpb1 Mn1 Mp1 Cn2 Cp2 Mfb2 Mpb2 Mn2 Mp2 Cn3 Cp3 Rc3 Mpb3 Mn3 Mp3 Mco Mi3n Mi3p Mi4n Mi4p Cd}
set placed {}
foreach r [concat $ROWN $ROWP] { foreach d $r { lappend placed [lindex $d 0] } }
lappend placed {*}$BANDL {*}$BANDR {*}$CAPS {*}$PATHDEV
foreach d [dict keys $sch] { if {$d ni $placed} { error "clkbuf_c_layout: schematic device $d has no place in the floorplan" } }
foreach d $placed {
    if {![dict exists $sch $d]} { error "clkbuf_c_layout: floorplan device $d is not in the schematic" }
    if {[lsearch -all $placed $d] ne [lsearch $placed $d]} { error "clkbuf_c_layout: $d placed twice" }
    if {[P $d m] != 1 || [P $d ng] != 1} { error "clkbuf_c_layout: $d has m=[P $d m] ng=[P $d ng]; the floorplan draws m=1 ng=1" }
}
proc net {d i} { return [lindex [dict get $::NETS $d] $i] }

lay::begin clkbuf_c

# ---------------------------------------------------------------------------------------------------
# registries for the spacing checks and the channel
# ---------------------------------------------------------------------------------------------------
set REG(m2) {}; set REG(m3) {}; set REG(m4) {}
set PINS {}

# ---------------------------------------------------------------------------------------------------
# bottom band: resistors
# ---------------------------------------------------------------------------------------------------
# series segments of one rppd gencell joined by metal1/metal2 jumpers; end pads widened (CntB.h1)
proc res_jumpers {R n} {
    for {set i 0} {$i < $n-1} {incr i} {
        set side [expr {$i % 2 == 0 ? "R1" : "R2"}]
        foreach m {m1 m2} {
            set a [lay::term $R ${side}_$i $m]; set b [lay::term $R ${side}_[expr {$i+1}] $m]
            lay::rect [expr {$m eq "m1" ? "metal1" : "metal2"}] [lindex $a 0] [lindex $a 1] [lindex $b 2] [lindex $a 3]
        }
    }
    for {set i 0} {$i < $n} {incr i} {
        foreach side {R1 R2} {
            lassign [lay::term $R ${side}_$i m1] a b c dd
            lay::rect metal1 $a [expr {$b-0.03}] $c [expr {$dd+0.03}]
        }
    }
}
set yR [expr {$ring_w + 0.7}]
set RES {}
proc place_res {d x} {
    lassign [rsegs $d] n ls
    set R [lay::device $d sg13g2::rppd $x [expr {$::yR + $::seg_max - $ls}] FS [list w [P $d w_um] l $ls nx $n]]
    res_jumpers $R $n
    dict set R ends [list R2_0 R2_[expr {$n-1}]]
    dict set R nseg $n; dict set R lseg $ls
    lappend ::RES $d
    set ::DEV($d) $R
    return $R
}
set x [expr {$ring_w + 0.9}]
set hR 0
foreach d $BANDL {
    set R [place_res $d $x]
    set x [expr {[lindex [dict get $R bbox] 2] + 1.0}]
    set hR [expr {max($hR, [lindex [dict get $R bbox] 3])}]
}
set xbandL $x

# ---------------------------------------------------------------------------------------------------
# bus strip above the band (metal3 lines, bottom to top)
# ---------------------------------------------------------------------------------------------------
set BUSN {vs g nv vc EN CLK}
set k 0
foreach n $BUSN { set YB($n) [expr {$hR + 1.15 + $k*$TP}]; incr k }
set Y0 [expr {$YB(CLK) + 0.75}]          ;# signal-path ring and slow NMOS ring: outer edge of the bottom side
set BUSP [dict create]                   ;# net -> x points on its line
proc busp {n x} { dict lappend ::BUSP $n $x }

# ===================================================================================================
# SIGNAL PATH (left), in path-local heights + Y0
# ===================================================================================================
set NGS 1
set WN(1) [P Mn1 w_um]; set WN(2) [P Mn2 w_um]; set WN(3) [P Mn3 w_um]
set WP(1) [P Mp1 w_um]; set WP(2) [P Mp2 w_um]; set WP(3) [P Mp3 w_um]
set capw1 [expr {[P Cn1 w_um] + 1.2}]
foreach c {Cn1 Cp1 Cn2 Cp2 Cn3 Cp3} {
    if {[P $c w_um] != [P Cn1 w_um] || [P $c l_um] != [P $c w_um]} { error "clkbuf_c_layout: the path floorplan draws square coupling caps of one size ($c)" }
}
set capw $capw1
set dxs   6.05     ;# caps column left edge -> x_s (Via4 0.855 um from the MIM: MIM.i 0.81) for a 4.5 um cap
set dxs   [expr {$dxs + $capw - 5.7}]
set dl    2.29     ;# landing pad centre to the next caps column (TM1.b 1.64 um to its plates, + 0.5)
set jog   0.5
set cgap  0.9      ;# Cn_k to Cp_k (Metal5 bboxes)
set pitch [expr {$dxs + 1.44 + $jog + $dl}]
set yNt   [expr {$Y0 + 9.1}]    ;# top of every N-row device bbox
set yS0   [expr {$Y0 + 9.6}]    ;# p+ tap strip (VSS) bottom
set yP0   [expr {$Y0 + 10.9}]   ;# n-well ring, outer edge of its bottom side
set yFb   [expr {$Y0 + 11.9}]   ;# bottom of the pass PMOS / Mco
set yPb   [expr {$Y0 + 13.2}]   ;# bottom of the stage PMOS
set yL    [expr {$Y0 + 10.55}]  ;# landing stacks: TopVia1 (and the Via4..Via2 below it); TopVia2 stacked on it
set narrow {gate_to_polycont 0.32}

proc mosat {name type w l orient gate ybot ci xt {xp {}} {off 0} {ng 1}} {
    set gxt [expr {$ci eq "g" ? $xt : $xt + $off}]
    set d [lay::mos $name $type [expr {$gxt - 1.0}] $ybot $orient w $w l $l ng $ng gate $gate xp $xp gx $gxt]
    if {$ci ne "g" && abs([lay::cx [lay::col $d $ci m2]] - $xt) > 1e-3} {
        error "clkbuf_c_layout: $name column $ci at [lay::cx [lay::col $d $ci m2]], expected $xt"
    }
    foreach c [dict get $d cols] {
        lassign [dict get $c m1] a b cc e
        if {($cc-$a)*($e-$b) < 0.09} {
            set need [expr {0.095/($cc-$a) - ($e-$b)}]
            if {$gate eq "bottom"} { lay::rect metal1 $a $b $cc [expr {$e+$need}] } else { lay::rect metal1 $a [expr {$b-$need}] $cc $e }
        }
    }
    return $d
}
# stage/inverter MOS: source columns without metal2 (viasrc 0) or with one via at their top end (-1)
proc mosd {name type l ng orient gate ybot gxt vs vd} {
    set w [P $name w_um]
    set wf [expr {double($w)/$ng}]
    set tb [expr {$gate eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set params [list w [format %g $wf] l $l nf $ng m 1 {*}$tb viagate 0 viasrc $vs viadrn $vd]
    set d [lay::device $name sg13g2::sg13_lv_$type [expr {$gxt - 1.0}] $ybot $orient $params]
    return [lay::shift $d [expr {$gxt - [lay::cx [lay::gate $d 0]]}] 0]
}
proc top {d} { return [lindex [dict get $d bbox] 3] }
proc gx {d} { return [lay::cx [lay::gate $d 0]] }
proc gy {d} { return [lay::cy [lay::gate $d 0]] }
proc colx {d i} { return [lay::cx [lay::col $d $i m1]] }

# ---- x plan
set xCd 1.2
set wcd [P Cd w_um]
set Xc(1) [expr {$xCd + $wcd + 0.4 + 1.64 + 0.95 + $dl}]   ;# TANKN landing 1.64 um from Cd's plate
for {set k 2} {$k <= 3} {incr k} { set Xc($k) [expr {$Xc([expr {$k-1}]) + $pitch}] }
foreach k {1 2 3} {
    set xs($k) [expr {$Xc($k) + $dxs}]
    set xA($k) [expr {$xs($k) + 1.185}]
    set xd($k) [expr {$xs($k) + 1.44}]
}
set xL(1) [expr {$Xc(1) - $dl}]
set xL(2) [expr {$xd(1) + $jog}]; set xL(3) [expr {$xd(2) + $jog}]
set xi1 [expr {$xd(3) + 1.7}]
set xi2 [expr {$xi1 + 1.5}]

# ---- devices
set NM(1) Mn1; set NM(2) Mn2; set NM(3) Mn3
set PM(1) Mp1; set PM(2) Mp2; set PM(3) Mp3
set CN(1) Cn1; set CN(2) Cn2; set CN(3) Cn3
set CP(1) Cp1; set CP(2) Cp2; set CP(3) Cp3
set PB(1) Mpb1; set PB(2) Mpb2; set PB(3) Mpb3
foreach k {1 2 3} {
    set hN [expr {$WN($k)/$NGS + 0.55}]
    # drain vias only at the column end that faces the other row (NMOS top, PMOS bottom): the output strap then
    # covers the gap between the rows, not the whole drain columns
    set D($NM($k)) [mosd $NM($k) nmos [P $NM($k) l_um] $NGS FN top [expr {$yNt - $hN}] $xA($k) 0 -1]
    set D($NM($k)) [lay::shift $D($NM($k)) 0 [expr {$yNt - [top $D($NM($k))]}]]
    set D($PM($k)) [mosd $PM($k) pmos [P $PM($k) l_um] $NGS FN top $yPb $xA($k) -1 +1]
    if {$k < 3} {
        set D(Mfb$k) [mosat Mfb$k pmos [P Mfb$k w_um] [P Mfb$k l_um] N bottom $yFb 0 $xs($k) $narrow 0.72]
    }
}
foreach k {1 2 3} {
    foreach d [list $NM($k) $PM($k)] {
        if {abs([colx $D($d) 1] - $xd($k)) > 1e-3 || abs([colx $D($d) 0] - ($xA($k) - 0.255)) > 1e-3} {
            error "clkbuf_c_layout: $d columns at [colx $D($d) 0] / [colx $D($d) 1], expected [expr {$xA($k)-0.255}] / $xd($k)"
        }
    }
    if {$k < 3 && abs([colx $D(Mfb$k) 1] - $xd($k)) > 1e-3} { error "clkbuf_c_layout: Mfb$k col1 at [colx $D(Mfb$k) 1], expected $xd($k)" }
}
set D(Mco) [mosat Mco pmos [P Mco w_um] [P Mco l_um] FN bottom $yFb 1 $xd(3) $narrow -0.255]
set hN [expr {[P Mi3n w_um] + 0.55}]
set D(Mi3n) [mosd Mi3n nmos [P Mi3n l_um] 1 FN top [expr {$yNt - $hN}] $xi1 0 100]
set hN [expr {[P Mi4n w_um] + 0.55}]
set D(Mi4n) [mosd Mi4n nmos [P Mi4n l_um] 1 FN top [expr {$yNt - $hN}] $xi2 0 100]
set ycj [lay::cy [lay::col $D(Mco) 1 m1]]
set D(Mi3p) [mosd Mi3p pmos [P Mi3p l_um] 1 FN bottom [expr {$ycj - 0.15}] $xi1 0 100]
set ybj [expr {$ycj + 0.75}]
set D(Mi4p) [mosd Mi4p pmos [P Mi4p l_um] 1 FN bottom [expr {$ybj - 0.15}] $xi2 0 100]
if {$ybj < [lindex [lay::col $D(Mi3p) 1 m1] 1] + 0.1} { error "clkbuf_c_layout: clkb jog below Mi3p's drain column" }
set ptopP 0
foreach d [list Mp1 Mp2 Mp3 Mi3p Mi4p] { set ptopP [expr {max($ptopP, [top $D($d)])}] }
set yT1min [expr {$ptopP + 0.45 + $rw}]       ;# lowest top side of the path's n-well ring

# caps: Cn_k bottom edge covers the N gate pad height, Cp_k top edge covers the P gate pad height
set ygn [gy $D(Mn1)]
set ycn0 [expr {$ygn - 0.55}]
set ycp1 [expr {max([gy $D(Mp1)], [gy $D(Mp3)]) + 0.28}]
set ycp0 [expr {$ycp1 - $capw}]
set ycn0 [expr {min($ycn0, $ycp0 - $capw - $cgap)}]
if {$ycp0 - ($ycn0 + $capw) < 0.24 - 1e-6} { error "clkbuf_c_layout: Cn/Cp overlap" }
foreach k {1 2 3} {
    set D($CN($k)) [lay::device $CN($k) sg13g2::cap_cmim $Xc($k) $ycn0 N [list w [P $CN($k) w_um] l [P $CN($k) l_um]]]
    set D($CP($k)) [lay::device $CP($k) sg13g2::cap_cmim $Xc($k) $ycp0 N [list w [P $CP($k) w_um] l [P $CP($k) l_um]]]
}
set D(Cd) [lay::device Cd sg13g2::cap_cmim $xCd [expr {$Y0 + 1.1}] N [list w [P Cd w_um] l [P Cd l_um]]]
# Rc3 (comparator gate bias from vc): rppd as 4 series segments in the N row, under Cn3
set rs_nx 4
set ls [expr {double([P Rc3 l_um])/$rs_nx}]
if {abs($ls/0.005 - round($ls/0.005)) > 1e-6} { error "clkbuf_c_layout: Rc3 l/$rs_nx off the grid" }
set D(Rc3) [lay::device Rc3 sg13g2::rppd $Xc(3) [expr {$Y0 + 1.1}] FS [list w [P Rc3 w_um] l [format %g $ls] nx $rs_nx]]
if {[top $D(Rc3)] > $yS0 - 0.3} { error "clkbuf_c_layout: Rc3 reaches the tap strip ([top $D(Rc3)])" }
res_jumpers $D(Rc3) $rs_nx

# path outline in x
set xnw1 [expr {[lindex [dict get $D(Mi4p) bbox] 2] + 0.55}]      ;# path n-well ring, outer right edge
set x_enr [expr {$xnw1 + 0.35}]                                   ;# EN riser from Mco's line down to the bus
set Wp [expr {$x_enr + 0.15 + 0.3 + $rw}]                         ;# path ring, outer right edge
set xnw0 [expr {$Xc(1) + $capw - 1.25}]                           ;# path n-well ring, outer left edge
if {$xnw0 + $rw + 0.3 > [lindex [dict get $D(Mfb1) bbox] 0]} { error "clkbuf_c_layout: n-well ring left side runs into Mfb1" }

# ===================================================================================================
# SLOW SECTION (right): band resistors under it, NMOS row
# ===================================================================================================
set rx0 [expr {$Wp + 0.6}]                           ;# slow inner rings' left outer edge
set x [expr {max($xbandL, $rx0 + 0.3)}]
foreach d $BANDR {
    set R [place_res $d $x]
    set x [expr {[lindex [dict get $R bbox] 2] + 1.0}]
    if {abs([lindex [dict get $R bbox] 3] - $hR) > 1e-3} { error "clkbuf_c_layout: $d top [lindex [dict get $R bbox] 3], band top $hR" }
}
set bandR $x
set nr0 $Y0
set yN [expr {$nr0 + $ring_w + 0.7}]
# metal4 risers that cross the whole channel (a resistor's VDD end up to the rail): no cap riser next to them
set THRUX {}
foreach d $BANDR {
    foreach lab [dict get $DEV($d) ends] n [dict get $NETS $d] {
        if {$n eq "VDD"} { lappend THRUX [lay::cx [lay::term $DEV($d) $lab m2]] }
    }
}
set x [expr {$rx0 + 1.9}]
set gxs {}
foreach grp $CAPG {
    lappend gxs $x
    foreach d $grp {
        # top-plate riser at the cap centre - 2 um: keep it 0.8 um from any crossing riser
        set ok 0
        while {!$ok} {
            set xt [expr {$x + ([P $d w_um] + 1.2)/2.0 - 2.0}]
            set ok 1
            foreach xx $THRUX { if {abs($xx - $xt) < 0.8} { set ok 0 } }
            if {!$ok} { set x [expr {$x + 0.1}] }
        }
        set CX($d) $x; set x [expr {$x + [P $d w_um] + 1.2 + 2.4}]
    }
}
lassign [chan::place_nrow $gxs $yN] sx rowN_end yv_max
set nr1 [expr {$yv_max + 0.2 + 0.25 + $ring_w}]
set ych [expr {$nr1 + 0.55}]
proc ty {k} { return [expr {$::ych + $k*$::TP}] }
set hPmax 0
foreach s $ROWP { foreach dd $s { set hPmax [expr {max($hPmax, [P [lindex $dd 0] w_um] + 0.8)}] } }
# common top side of both n-well rings (VDD rail): the higher of the path's and the slow section's minimum
set NTmin 10
set pr1 [expr {max($yT1min, [ty [expr {$NTmin-1}]] + 0.55 + $ring_w + 0.85 + $hPmax + 0.6 + $ring_w)}]
set yP  [expr {$pr1 - $ring_w - 0.6 - $hPmax}]
set pr0 [expr {$yP - $ring_w - 0.85}]
set NT [expr {int(floor(($pr0 - 0.55 - $ych)/$TP + 1e-6)) + 1}]
set yT1 $pr1
set yT0 [expr {$yT1 - $rw}]

# ---- slow PMOS row
lassign [chan::place_prow $sx $yP $pr0] rowP_end ptop
if {$ptop + 0.6 + $ring_w > $pr1 + 1e-6} { foreach s $ROWP { foreach dd $s { set d [lindex $dd 0]; puts "clkbuf_c: $d w [P $d w_um] l [P $d l_um] bbox [dict get $DEV($d) bbox]" } }; error "clkbuf_c_layout: slow PMOS top $ptop above the n-well ring top side (yP $yP hPmax $hPmax)" }

# ===================================================================================================
# SIGNAL PATH: top strip (pass NMOS, pb line) now that the n-well top is fixed
# ===================================================================================================
set yMpb [expr {$yT1 + 0.31 + 0.45}]
foreach k {1 2 3} {
    set D($PB($k)) [mosat $PB($k) nmos [P $PB($k) w_um] [P $PB($k) l_um] N bottom $yMpb 0 $xs($k) $narrow 0.72]
    if {abs([colx $D($PB($k)) 1] - $xd($k)) > 1e-3} { error "clkbuf_c_layout: $PB($k) col1 not on x_d" }
}
set ypb [expr {[top $D(Mpb1)] + 0.45}]        ;# pb line (metal3)
set Hp [expr {$ypb + 0.15 + 0.45 + $rw}]      ;# path ring, outer top edge

# ---- cap plates: bottom plates (gate nodes) by a Metal5 tab to x_s; top plates by a TopMetal2 T to a landing pad
proc stack_tab {C xs y} {
    set b [dict get $C bbox]
    lay::rect metal5 [expr {[lindex $b 2] - 0.1}] [expr {$y-0.2}] [expr {$xs+0.2}] [expr {$y+0.2}]
    lay::via 1 5 $xs $y
}
foreach k {1 2 3} {
    stack_tab $D($CN($k)) $xs($k) $ygn
    stack_tab $D($CP($k)) $xs($k) [gy $D($PM($k))]
    set xc [lay::cx [lay::term $D($CN($k)) C1 m6]]
    set yn [lay::cy [lay::term $D($CN($k)) C1 m6]]; set yp [lay::cy [lay::term $D($CP($k)) C1 m6]]
    set yt $yL
    lay::via 6 7 $xc $yn
    lay::via 6 7 $xc $yp
    lay::wire metal7 2.0 $xc $yn $xc $yp
    lay::wire metal7 2.0 $xL($k) $yt $xc $yt
    lay::via 6 7 $xL($k) $yt
    lay::via 4 6 $xL($k) $yL
    lay::rect metal6 [expr {$xL($k)-0.95}] [expr {min($yL-0.82,$yt-0.95)}] [expr {$xL($k)+0.95}] [expr {$yt+0.95}]
    if {$k == 1} {
        lay::via 3 4 $xL($k) $yL
        lay::rect metal3 0 [expr {$yL-0.15}] $xL($k) [expr {$yL+0.15}]
    } else {
        lay::via 2 4 $xL($k) $yL
        set xdp $xd([expr {$k-1}])
        if {$xL($k) != $xdp} { lay::rect metal2 [expr {$xdp-0.1}] [expr {$yL-0.2}] $xL($k) [expr {$yL+0.2}] }
    }
}
# Cd: top plate TANKN by a TopMetal2 arm to a landing right of it; bottom plate to the outer ring's left side
set tp [lay::term $D(Cd) C1 m6]
set xcd [lay::cx $tp]; set ycd [lay::cy $tp]
set xLN $xL(1)
set ytn [expr {$ycd - 1.9}]
lay::via 6 7 $xcd $ycd
lay::via 6 7 $xLN $ycd
lay::wire metal7 2.0 $xcd $ycd $xLN $ycd
lay::via 3 6 $xLN $ytn
lay::rect metal6 [expr {$xLN-0.95}] [expr {min($ytn-0.82,$ycd-0.95)}] [expr {$xLN+0.95}] [expr {$ycd+0.95}]
lay::rect metal3 0 [expr {$ytn-0.15}] $xLN [expr {$ytn+0.15}]
set b [dict get $D(Cd) bbox]
lay::rect metal5 0.1 [expr {$ycd-0.2}] [expr {[lindex $b 0]+0.1}] [expr {$ycd+0.2}]
lay::via 1 5 0.3 $ycd
# VSS metal3 shield between the TANKN and TANKP lines, as long as they are, tied to the left ring side
set y_sh [expr {($ytn + $yL)/2.0}]
lay::rect metal3 0.1 [expr {$y_sh-0.15}] [expr {$xL(1)+0.2}] [expr {$y_sh+0.15}]
lay::via 1 3 0.3 $y_sh

# ---- per stage wiring
set nwgaps {}; set stgaps {}
foreach k {1 2 3} {
    set n $D($NM($k)); set p $D($PM($k))
    set g [lay::gate $n 0 m1]
    lay::rect metal1 [expr {$xs($k)-0.2}] [lindex $g 1] [lindex $g 2] [lindex $g 3]
    set g [lay::gate $p 0 m1]
    lay::rect metal1 [expr {$xs($k)-0.2}] [lindex $g 1] [lindex $g 2] [lindex $g 3]
    # NMOS source (column 0) down to the path ring; PMOS source up to the VDD rail on metal2
    set c [lay::col $n 0 m1]
    lay::rect metal1 [lindex $c 0] [expr {$Y0 + $rw - 0.05}] [lindex $c 2] [lindex $c 3]
    set c [lay::col $p 0 m1]
    lay::rect metal2 [expr {[lay::cx $c]-0.1}] [expr {[lindex $c 3]-0.25}] [expr {[lay::cx $c]+0.1}] [expr {$yT0 + $rw/2}]
    # output strap: N drain (via1 at its column's top end) to P drain (via1 at its column's bottom end) on metal2
    set cn [lay::col $n 1 m1]; set cp [lay::col $p 1 m1]
    lay::rect metal2 [expr {$xd($k)-0.1}] [expr {[lindex $cn 3]-0.4}] [expr {$xd($k)+0.1}] [expr {[lindex $cp 1]+0.4}]
    # pass NMOS in the top strip: gate down to the ring's top side (VDD); xp on metal3 from the stack
    set pb $D($PB($k))
    set g [lay::gate $pb 0 m1]
    set gxc [lay::cx $g]
    lay::rect metal1 [expr {$gxc-0.13}] [expr {$yT1 - 0.1}] [expr {$gxc+0.13}] [lindex $g 3]
    set cpb [lay::col $pb 0 m2]
    set yv [lay::cy $cpb]
    lay::via 2 3 $xs($k) $yv
    lay::rect metal3 [expr {$xs($k)-0.15}] [gy $p] [expr {$xs($k)+0.15}] $yv
    set c1 [lay::col $pb 1 m2]
    lay::rect metal2 [expr {$xd($k)-0.1}] [lindex $c1 1] [expr {$xd($k)+0.1}] $ypb
    lay::via 2 3 $xd($k) $ypb
    if {$k < 3} {
        set f $D(Mfb$k)
        set c0 [lay::col $f 0 m2]
        lay::rect metal2 [expr {$xs($k)-0.1}] $ygn [expr {$xs($k)+0.1}] [lindex $c0 3]
        set g [lay::gate $f 0 m1]
        set gxc [lay::cx $g]
        lay::rect metal1 [expr {$gxc-0.13}] [expr {$yS0 + $rw - 0.1}] [expr {$gxc+0.13}] [lindex $g 3]
        lappend nwgaps [list [expr {$gxc - 0.5}] [expr {$gxc + 0.5}]]
    }
}

# comparator: xn3 from Rc3's right end on metal2 to the Cn3 tab stack; vc from its left end on metal4 down to the bus
set ends [list R2_0 R2_[expr {$rs_nx-1}]]
set e1 [lay::term $D(Rc3) [lindex $ends 1] m2]
set x1 [lay::cx $e1]; set y1 [lay::cy $e1]
lay::rect metal2 [expr {$x1-0.1}] $y1 [expr {$x1+0.1}] $ygn
lay::rect metal2 [expr {$x1-0.1}] [expr {$ygn-0.1}] $xs(3) [expr {$ygn+0.1}]
set e0 [lay::term $D(Rc3) [lindex $ends 0] m2]
set x0 [lay::cx $e0]; set y0 [lay::cy $e0]
lay::via 2 4 $x0 $y0
lay::rect metal4 [expr {$x0-0.15}] $YB(vc) [expr {$x0+0.15}] $y0
lay::via 3 4 $x0 $YB(vc)
reg m4 [expr {$x0-0.2}] [expr {$YB(vc)-0.2}] [expr {$x0+0.2}] [expr {$y0+0.2}] vc
busp vc $x0
set rb [dict get $D(Rc3) bbox]
lay::rect metal1 [expr {[lay::cx $rb]-1.0}] [expr {$Y0 + $rw-0.05}] [expr {[lay::cx $rb]+1.0}] [expr {[lindex $rb 1]+0.5}]

# Mco: source column up to Mp3's source column (VDD) on metal1; gate (EN): metal1 jog left, metal2 down to yL,
# metal3 right past the inverters, metal4 down to the EN bus line
set m $D(Mco)
set cs [lay::col $m 0 m1]; set csp [lay::col $D(Mp3) 0 m1]
lay::rect metal1 [lindex $cs 0] [lindex $cs 1] [lindex $cs 2] [lindex $csp 1]
set cs [lay::col $m 0 m2]
lay::rect metal2 [expr {[lay::cx $cs]-0.15}] [expr {[lay::cy $cs]-0.375}] [expr {[lay::cx $cs]+0.15}] [expr {[lay::cy $cs]+0.375}]
set g [lay::gate $m 0 m1]
set xen [expr {$xs(3) + 0.3}]
lay::rect metal1 [expr {$xen-0.2}] [lindex $g 1] [lindex $g 2] [lindex $g 3]
lay::via 1 2 $xen [lay::cy $g]
lay::rect metal2 [expr {$xen-0.1}] $yL [expr {$xen+0.1}] [lay::cy $g]
lay::via 2 3 $xen $yL
lay::rect metal3 [expr {$xen-0.2}] [expr {$yL-0.15}] [expr {$x_enr+0.2}] [expr {$yL+0.15}]
lay::via 3 4 $x_enr $yL
lay::rect metal4 [expr {$x_enr-0.15}] $YB(EN) [expr {$x_enr+0.15}] $yL
lay::via 3 4 $x_enr $YB(EN)
reg m4 [expr {$x_enr-0.2}] [expr {$YB(EN)-0.2}] [expr {$x_enr+0.2}] [expr {$yL+0.2}] EN
busp EN $x_enr

# inverters: sources to the rails, gate lines on metal1 (gaps in the tap strip and the n-well ring), drain straps
foreach {dn dp xg} [list Mi3n Mi3p $xi1 Mi4n Mi4p $xi2] {
    set n $D($dn); set p $D($dp)
    set c [lay::col $n 0 m1]
    lay::rect metal1 [lindex $c 0] [expr {$Y0 + $rw - 0.05}] [lindex $c 2] [lindex $c 3]
    set c [lay::col $p 0 m1]
    lay::rect metal1 [lindex $c 0] [lindex $c 1] [lindex $c 2] [expr {$yT0 + 0.1}]
    set gn [lay::gate $n 0 m1]; set gp [lay::gate $p 0 m1]
    lay::rect metal1 [expr {$xg-0.13}] [lindex $gn 1] [expr {$xg+0.13}] [lindex $gp 3]
    lappend nwgaps [list [expr {$xg - 0.35}] [expr {$xg + 0.35}]]
    lappend stgaps [list [expr {$xg - 0.35}] [expr {$xg + 0.35}]]
    set cn [lay::col $n 1 m2]; set cp [lay::col $p 1 m2]
    set xdd [lay::cx $cn]
    lay::rect metal2 [expr {$xdd-0.1}] [lindex $cn 1] [expr {$xdd+0.1}] [lindex $cp 3]
}
set cd [lay::col $D(Mco) 1 m1]; set g [lay::gate $D(Mi3p) 0 m1]
lay::rect metal1 [lindex $cd 0] [lindex $g 1] [lindex $g 2] [lindex $g 3]
set cd [lay::col $D(Mi3p) 1 m1]; set g [lay::gate $D(Mi4p) 0 m1]
lay::rect metal1 [lindex $cd 0] [lindex $g 1] [lindex $g 2] [lindex $g 3]
# CLK: Mi4n's drain strap continued down on metal2 to the CLK bus line
set cn [lay::col $D(Mi4n) 1 m2]
set xclk [lay::cx $cn]
lay::rect metal2 [expr {$xclk-0.1}] $YB(CLK) [expr {$xclk+0.1}] [lindex $cn 1]
lay::via 2 3 $xclk $YB(CLK)
busp CLK $xclk

# path p+ tap strip between the N row and the n-well ring (VSS), metal1 gaps where the inverter gate lines cross
set a0 0.15; set a1 [expr {$Wp - 0.15}]
lay::rect psd 0 $yS0 $Wp [expr {$yS0 + $rw}]
set segs [list [list 0 $Wp]]
foreach gp [lsort -real -index 0 $stgaps] {
    lassign $gp ga gb
    set last [lindex $segs end]
    set segs [lreplace $segs end end [list [lindex $last 0] $ga] [list $gb [lindex $last 1]]]
}
foreach sg $segs {
    lassign $sg sa sb
    lay::rect metal1 $sa $yS0 $sb [expr {$yS0 + $rw}]
    set ca [expr {max($sa+0.2, $a0)}]; set cb [expr {min($sb-0.2, $a1)}]
    if {$cb - $ca >= 0.16} { lay::rect psc $ca [expr {$yS0 + 0.15}] $cb [expr {$yS0 + $rw - 0.15}] }
}
lay::ntap_ring $xnw0 $yP0 $xnw1 $yT1 $rw $nwgaps
lay::ptap_ring 0 $Y0 $Wp $Hp $rw
for {set xv [expr {$xnw0 + 0.5}]} {$xv < $xnw1 - 0.4} {set xv [expr {$xv + 2.0}]} {
    set ok 1
    foreach k {1 2 3} { if {abs($xv - $xs($k)) < 0.6} { set ok 0 } }
    if {$ok} { lay::via 1 2 $xv [expr {$yT0 + $rw/2}] }
}

# ===================================================================================================
# SLOW SECTION: cap band, outline, terminals, channel
# ===================================================================================================
set y_v2 [expr {max($pr1 + 1.6, $ypb + 0.8)}]        ;# TopVia2 / TopVia1 row of the top-plate pads
set yC   [expr {$y_v2 + 0.95 + 1.64 - 0.8 + 0.35}]
set ctop 0
foreach d $CAPS {
    set C [lay::device $d sg13g2::cap_cmim $CX($d) $yC N [list w [P $d w_um] l [P $d l_um]]]
    set DEV($d) $C
    set b [dict get $C bbox]
    set ctop [expr {max($ctop, [lindex $b 3])}]
    if {abs([lindex $b 2] - $CX($d) - [P $d w_um] - 1.2) > 1e-3} { error "clkbuf_c_layout: $d is [expr {[lindex $b 2]-$CX($d)}] um wide, not w + 1.2" }
    set capR [expr {[lindex $b 2] + 2.4}]
}
set W [expr {max(max($bandR + 0.6, $rowN_end), max($rowP_end, $capR)) + 1.2 + $ring_w}]
set H [expr {max($ctop + 2.2, $Hp + 0.6) + $ring_w}]
set rx1 [expr {$W - $ring_w - 0.6}]
set x_r [expr {$W - 1.0}]                            ;# CLK riser to the pin line

# ---- MOS terminals (rev B's rows)
chan::mos_terms {}
# ---- resistor terminals: under the path onto their bus line; under the slow section up into the channel
set EXTRA4 [list $x_r]            ;# metal4 verticals that are no channel pins (the channel entries keep clear of them)
foreach d $RES {
    set R $DEV($d)
    lassign [dict get $R ends] e0 e1
    foreach lab [list $e0 $e1] n [dict get $NETS $d] {
        set p2 [lay::term $R $lab m2]
        set x [lay::cx $p2]; set y [lay::cy $p2]
        if {$n eq "VSS"} {
            set p1 [lay::term $R $lab m1]
            set rb [dict get $R bbox]
            if {$lab eq $e0} { lay::rect metal1 [expr {[lindex $rb 0]+0.3}] [lindex $p1 1] [lindex $p1 2] [lindex $p1 3] } \
            else             { lay::rect metal1 [lindex $p1 0] [lindex $p1 1] [expr {[lindex $rb 2]-0.3}] [lindex $p1 3] }
            lay::rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
            continue
        }
        lay::via 2 4 $x $y
        reg m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] $n
        if {$d in $BANDL || $n eq "CLK"} {
            if {![info exists YB($n)]} { error "clkbuf_c_layout: $d end $n under the path has no bus line" }
            lay::rect metal4 [expr {$x-0.15}] $y [expr {$x+0.15}] $YB($n)
            lay::via 3 4 $x $YB($n)
            reg m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$YB($n)+0.2}] $n
            busp $n $x
            lappend EXTRA4 $x
        } elseif {$n eq "VDD"} {
            set ye [expr {$pr1 - $ring_w/2}]
            lay::rect metal4 [expr {$x-0.15}] $y [expr {$x+0.15}] $ye
            lay::via 2 4 $x $ye
            reg m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$ye+0.2}] VDD
            pin VDD $x m4 thru
        } else {
            pin $n $x m4 below
            set RISER($n,$x) [list $y below]
        }
    }
    set rb [dict get $R bbox]
    set cx [lay::cx $rb]
    lay::rect metal1 [expr {$cx-1.0}] [expr {$ring_w-0.05}] [expr {$cx+1.0}] [expr {[lindex $rb 1]+0.5}]
}

# ---- cap terminals (slow caps)
foreach d $CAPS {
    set C $DEV($d)
    set b [dict get $C bbox]
    lassign [dict get $NETS $d] nt nb
    set tp [lay::term $C C1 m6]
    set xc [lay::cx $tp]; set yc [lay::cy $tp]
    set xt [expr {$xc - 2.0}]
    lay::via 6 7 $xc $yc
    lay::wire metal7 2.0 $xc $yc $xc $y_v2
    lay::via 6 7 $xc $y_v2
    lay::rect metal6 [expr {$xt-0.82}] [expr {$y_v2-0.95}] [expr {$xc+0.95}] [expr {$y_v2+0.95}]
    lay::via 4 6 $xt $y_v2
    reg m4 [expr {$xt-0.2}] [expr {$y_v2-0.2}] [expr {$xt+0.2}] [expr {$y_v2+0.2}] $nt
    pin $nt $xt m4 above
    set RISER($nt,$xt) [list $y_v2 above]
    set bp [lay::term $C C2 m5]
    set xb [expr {[lindex $b 2] + 0.45}]
    set yb [lay::cy $bp]
    if {$nb eq "VSS"} {
        set xs5 [expr {$xc + 1.2}]
        lay::rect metal5 [expr {$xs5-0.5}] [lindex $bp 3] [expr {$xs5+0.5}] [expr {$H - $ring_w/2 + 0.3}]
        lay::via 1 5 $xs5 [expr {$H - $ring_w/2}]
    } elseif {$nb eq "VDD"} {
        set ye [expr {$pr1 - $ring_w/2}]
        lay::rect metal5 [expr {[lindex $bp 2]-0.1}] [expr {$ye-0.3}] [expr {$xb+0.3}] [expr {$yb+0.5}]
        lay::via 2 5 $xb $ye
        reg m4 [expr {$xb-0.2}] [expr {$ye-0.2}] [expr {$xb+0.2}] [expr {$ye+0.2}] VDD
    } else {
        error "clkbuf_c_layout: cap $d bottom plate on $nb (the floorplan takes VSS or VDD)"
    }
}

# ---- entries into the channel: the bus nets (from their line, below) and pb (from its line in the top strip, above)
# at the channel's left end, each at the first x clear of every other metal4 vertical
proc free_x {x0 {skip ""}} {
    for {set k 0} {$k < 2000} {incr k} {
        set xt [expr {$x0 + $k*0.05}]
        set ok 1
        foreach p $::PINS {
            lassign $p n x m sd
            if {$m eq "m4" && $n ne $skip && abs($x-$xt) < $::sep} { set ok 0; break }
        }
        foreach x $::EXTRA4 { if {abs($x-$xt) < $::sep} { set ok 0; break } }
        if {$ok} { return [lay::g $xt] }
    }
    error "clkbuf_c_layout: no free x for a channel entry from $x0"
}
set xe [expr {$rx0 + 0.6}]
foreach n {pb vs g nv vc EN} {
    set xe [free_x $xe]
    if {$n eq "pb"} {
        pin pb $xe m4 above
        set RISER(pb,$xe) [list $ypb above]
        lay::via 3 4 $xe $ypb
        reg m4 [expr {$xe-0.2}] [expr {$ypb-0.2}] [expr {$xe+0.2}] [expr {$ypb+0.2}] pb
        set xpb $xe
    } else {
        pin $n $xe m4 below
        set RISER($n,$xe) [list $YB($n) below]
        lay::via 3 4 $xe $YB($n)
        reg m4 [expr {$xe-0.2}] [expr {$YB($n)-0.2}] [expr {$xe+0.2}] [expr {$YB($n)+0.2}] $n
        busp $n $xe
    }
    lappend EXTRA4 $xe
    set xe [expr {$xe + $TP}]
}
# pb line from the first pass NMOS to its entry
lay::rect metal3 [expr {$xd(1)-0.2}] [expr {$ypb-0.15}] [expr {$xpb+0.2}] [expr {$ypb+0.15}]

# ---- rail taps for gates tied to the other rail (none expected in the slow rows; kept general)
chan::rail_taps $nr1 $pr0 $ring_w $rx0 $rx1 $sep

# ---- channel: track assignment (left edge with vertical constraints), then verticals and tracks
set TRK [chan::route clkbuf_c_layout clkbuf_c $NT $sep $w_m3 {}]

# ---- bus lines; CLK on to the right edge: metal4 riser down to the pin line at y 0.95
set y_clk [expr {$ring_w + 0.35}]
lay::via 3 4 $x_r $YB(CLK)
lay::rect metal4 [expr {$x_r-0.15}] $y_clk [expr {$x_r+0.15}] $YB(CLK)
lay::via 3 4 $x_r $y_clk
reg m4 [expr {$x_r-0.2}] [expr {$y_clk-0.2}] [expr {$x_r+0.2}] [expr {$YB(CLK)+0.2}] CLK
busp CLK $x_r
lay::rect metal3 [expr {$x_r-0.2}] [expr {$y_clk-$w_m3/2}] $W [expr {$y_clk+$w_m3/2}]
foreach n $BUSN {
    if {![dict exists $BUSP $n]} { error "clkbuf_c_layout: bus net $n has no points" }
    set xs_ [dict get $BUSP $n]
    if {[llength $xs_] < 2} { error "clkbuf_c_layout: bus net $n has a single point ($xs_)" }
    set a [expr {[tcl::mathfunc::min {*}$xs_] - 0.2}]; set b [expr {[tcl::mathfunc::max {*}$xs_] + 0.2}]
    if {$n eq "EN"} { set a 0 }
    lay::rect metal3 $a [expr {$YB($n)-$w_m3/2}] $b [expr {$YB($n)+$w_m3/2}]
}
puts "clkbuf_c: bus points [lmap n $BUSN {list $n [lsort -real [dict get $BUSP $n]]}]"
reg_check m2
reg_check m4

# ---------------------------------------------------------------------------------------------------
# rings, rails, pins
# ---------------------------------------------------------------------------------------------------
lay::ptap_ring 0 0 $W $H $ring_w
lay::ptap_ring $rx0 $nr0 $rx1 $nr1 $ring_w
lay::ntap_ring $rx0 $pr0 $rx1 $pr1 $ring_w
# slow NMOS ring to the path ring (left) and to the outer ring (right), metal1
lay::rect metal1 [expr {$Wp-0.05}] [expr {$nr0+0.1}] [expr {$rx0+0.05}] [expr {$nr0+$ring_w-0.1}]
lay::rect metal1 [expr {$rx1-0.05}] [expr {$nr0+0.1}] [expr {$W-$ring_w+0.05}] [expr {$nr0+$ring_w-0.1}]
lay::rect metal2 0 0 $W $ring_w
lay::rect metal2 0 $yT0 $W $yT1
for {set xv 0.5} {$xv < $W - 0.4} {set xv [expr {$xv + 2.0}]} { lay::via 1 2 $xv [expr {$ring_w/2}] }
for {set xv [expr {$rx0 + 0.5}]} {$xv < $rx1 - 0.4} {set xv [expr {$xv + 2.0}]} { lay::via 1 2 $xv [expr {$pr1 - $ring_w/2}] }
# pin order = the schematic's: TANKP TANKN EN CLK VDD VSS
lay::pin TANKP metal3 0 [expr {$yL-0.15}] 0.6 [expr {$yL+0.15}] 1 in
lay::pin TANKN metal3 0 [expr {$ytn-0.15}] 0.6 [expr {$ytn+0.15}] 2 in
lay::pin EN metal3 0 [expr {$YB(EN)-$w_m3/2}] 0.6 [expr {$YB(EN)+$w_m3/2}] 3 in
lay::pin CLK metal3 [expr {$W-0.6}] [expr {$y_clk-$w_m3/2}] $W [expr {$y_clk+$w_m3/2}] 4 out
lay::pin VDD metal2 0 $yT0 $W $yT1 5 power
lay::pin VSS metal2 0 0 $W $ring_w 6 ground

puts [format "clkbuf_c: cell %.3f x %.3f um = %.5f mm2; path %.2f x %.2f um (x 0..%.2f, y %.2f..%.2f); stage pitch %.2f um" \
    $W $H [expr {$W*$H*1e-6}] $Wp [expr {$Hp-$Y0}] $Wp $Y0 $Hp $pitch]
puts [format "clkbuf_c: resistors %s" [join [lmap d $RES {format "%s %dx%s" $d [dict get $DEV($d) nseg] [dict get $DEV($d) lseg]}] ", "]]
puts [format "clkbuf_c: TANKP y %.3f, TANKN y %.3f (%.2f um each, VSS shield y %.3f), EN y %.3f (left edge); CLK y %.3f (right edge); VDD rail y %.2f..%.2f" \
    $yL $ytn $xL(1) $y_sh $YB(EN) $y_clk $yT0 $yT1]
lay::write_gds $::env(LAYOUT_GDS)
