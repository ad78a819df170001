# blocks/clkbuf/layout/clkbuf_layout.tcl — layout generator of the clock buffer (cell clkbuf).
# Run (from the repo root): tclsh scripts/gen_layout.tcl -block clkbuf     -> build/clkbuf/clkbuf.gds
#   sign-off: make layout BLOCK=clkbuf (= tclsh scripts/signoff_block.tcl -block clkbuf)
# Sourced inside batch Magic after scripts/lib/layout.tcl. Every device SIZE is read from
# blocks/clkbuf/xschem/clkbuf.sch (lay::sch_devices); the connectivity table below is the schematic's
# (LVS checks it against the schematic).
#
# Floorplan (x right, y up; origin = lower-left of the outer p+ ring = VSS). Sections left to right:
#   C gain stage 1 | D gain stage 2 | E comparator | F output inverters | A bias | B duty-loop OTA + integrator
# Each section sits under its group of caps in the cap band (the coupling caps over the stage they feed); the
# tank inputs come in at the left edge next to Cn1/Cp1/Cd; the integrator cap Cc is in the far right corner.
#   bottom band   rppd, one gencell each, nseg series segments of <= 50 um (both ends at the top, top-aligned):
#                 Rin|Rin2 (matched pair, side by side) Rv | Rc3 (under the comparator) | Rf|Rd (CLK/2 divider,
#                 side by side, under the output stage) | Rrt|Rrb (VDD/4 divider, side by side)
#   NMOS row      in its own p+ guard ring (VSS); sources on metal1 to the ring's bottom side; gate pads on top
#   channel       NT metal3 tracks (pitch 0.7 um); every net between rows, resistors and caps meets here
#   PMOS row      inside an n-well tap ring (VDD); sources on metal1 to the ring's top side; gate pads at the bottom
#   cap band      the 11 cap_cmim; each top plate (TopMetal1) is reached through TopVia2 -> a TopMetal2 bridge ->
#                 TopVia2 onto a TopMetal1 pad below the cap -> TopVia1 -> Metal5 -> Via4 -> a Metal4 riser;
#                 bottom plates by a Metal5 tab (VSS caps: up to the outer ring; Cpb: down to the VDD rail)
#   TANKP/TANKN   two parallel metal3 lines in the cap band with a VSS metal3 shield between them, from the LEFT
#                 edge (the edge that faces the core) to the input caps Cn1/Cp1 (TANKP) and the load-matching cap Cd
#                 (TANKN), which sit at the left end of the cap band
# Routing: devices reach their net's track on a metal2 vertical (columns directly; gates through a metal1 jog
# and via1 beside the pad); resistors (from below) and caps (from above) on metal4 risers. Tracks are assigned
# by a constrained left-edge algorithm: a vertical from below must end on a lower track than a vertical of
# another net from above that it would otherwise touch. Metal2 and metal4 of different nets are checked for
# spacing before the GDS is written.
# Pins: TANKP, TANKN, EN metal3 on the left edge; CLK metal3 on the right edge at the bottom (a metal3 line above
# the outer ring's bottom side, fed by a metal4 riser from the CLK track: away from the integrator node vc);
# VDD / VSS metal2 rails over the n-well ring's top side / the outer ring's bottom side, full width.
# LAYOUT_FAULT: none defined for this block (any name is refused).

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set GEN clkbuf_layout
source [file join $root scripts lib rowchan.tcl]   ;# shared procs of the row-and-channel generators, chan::route
set fault [expr {[info exists ::env(LAYOUT_FAULT)] ? $::env(LAYOUT_FAULT) : ""}]
if {$fault ne ""} { error "clkbuf_layout: unknown LAYOUT_FAULT '$fault' (this block defines none)" }
set sch [lay::sch_devices [file join $root blocks clkbuf xschem clkbuf.sch]]
proc P {name key} {
    if {![dict exists $::sch $name]} { error "clkbuf_layout: device $name is not in clkbuf.sch" }
    return [dict get $::sch $name $key]
}

# ---- rules of this floorplan (um)
set ring_w   0.6    ;# tap ring width (psd/nsd + contacts + metal1); also the rail width
set TP       0.7    ;# channel track pitch: 0.4 um via pads + 0.21 um spacing, rounded up
set NT       13     ;# channel tracks (the generator stops if the nets need more)
set w_m3     0.3
set gjog     0.55   ;# gate pad centre to its via1 (clears the column metal2 of L = 0.13 um devices)
set dgap     1.0    ;# gap between MOS cells in a row
set sgap     1.6    ;# gap between sections
set seg_max  50.0   ;# longest rppd segment
set sep      0.61   ;# centre distance below which two verticals with 0.4 um via pads touch (0.4 + 0.21)
set w_narrow 0.5    ;# devices narrower than this: gate contact moved out (the kit gencell's sits 0.12 um from the
set g2pc     0.32   ;#   column metal, M1.b) to gate_to_polycont g2pc, and column metal1 grown to the 0.09 um2 M1.d

# ---- connectivity (the schematic's): MOS {D G S}, rppd {end1 end2} (body VSS), cap_cmim {top bottom}
set NETS [dict create \
    Mei {enb EN VSS}  M1 {g g VSS}  M1b {nv g VSS}  Mo {nv nv VSS}  Mob {pb nv VSS} \
    Mpb1 {pb VDD xp1} Mn1 {a xn1 VSS} Mpb2 {pb VDD xp2} Mn2 {b xn2 VSS} Mpb3 {pb VDD xp3} Mn3 {c xn3 VSS} \
    Mi3n {clkb c VSS} Mi4n {CLK clkb VSS} Msw {vss_sw EN VSS} Mma {md md VSS} Mmb {vc md VSS} Mvo {vc enb VSS} \
    Meip {enb EN VDD} Mbs {vs enb VDD} Mbp {pb pb VDD} Mbpo {pb EN VDD} \
    Mfb1 {a VSS xn1} Ml1 {sp1 pb VDD} Mp1 {a xp1 sp1} Mfb2 {b VSS xn2} Ml2 {sp2 pb VDD} Mp2 {b xp2 sp2} \
    Mp3 {c xp3 VDD} Mco {c EN VDD} Mi3p {clkb c VDD} Mi4p {CLK clkb VDD} Mt2 {ce pb VDD} Mea {md fp ce} Meb {vc fr ce} \
    Rin {vs g} Rin2 {vs nv} Rv {g VSS} Rc3 {vc xn3} Rf {CLK fp} Rd {fp vss_sw} Rrt {VDD fr} Rrb {fr vss_sw} \
    Cpb {pb VDD} Cn1 {TANKP xn1} Cp1 {TANKP xp1} Cn2 {a xn2} Cp2 {a xp2} Cn3 {b xn3} Cp3 {b xp3} \
    Cd {TANKN VSS} Cf {fp VSS} Cr {fr VSS} Cc {vc VSS}]
set LOCAL {sp1 sp2}   ;# nets joined by a metal1 bridge between abutting columns (no channel track)
# rows: sections of {device orientation}; N = the gencell's D column on the left, FN = S on the left.
# Sections left to right: C stage 1 | D stage 2 | E comparator | F output inverters | A bias | B duty-loop OTA
set ROWN {
    {{Mn1 N} {Mpb1 N}}
    {{Mn2 N} {Mpb2 N}}
    {{Mn3 N} {Mpb3 N}}
    {{Mi3n N} {Mi4n N}}
    {{Mei N} {M1 N} {M1b FN} {Mo N} {Mob FN}}
    {{Mma N} {Mmb FN} {Mvo N} {Msw N}}
}
set ROWP {
    {{Mfb1 N} {Ml1 FN} {Mp1 FN}}
    {{Mfb2 N} {Ml2 FN} {Mp2 FN}}
    {{Mp3 N} {Mco N}}
    {{Mi3p N} {Mi4p N}}
    {{Meip N} {Mbs N} {Mbp N} {Mbpo N}}
    {{Mt2 N} {Mea N} {Meb FN}}
}
# cap band: one group over each section, so that every coupling cap sits over the stage it feeds
set CAPG {{Cd Cn1 Cp1} {Cn2 Cp2} {Cn3 Cp3} {Cf} {Cpb} {Cr Cc}}
set CAPS [concat {*}$CAPG]
# bottom band, left to right: the bias resistors, Rc3 under the comparator, Rf|Rd under the output stage, Rrt|Rrb
set BAND {Rin Rin2 Rv Rc3 Rf Rd Rrt Rrb}
# every schematic device is placed exactly once
set placed {}
foreach r [concat $ROWN $ROWP] { foreach d $r { lappend placed [lindex $d 0] } }
lappend placed {*}$BAND
lappend placed {*}$CAPS
foreach d [dict keys $sch] { if {$d ni $placed} { error "clkbuf_layout: schematic device $d has no place in the floorplan" } }
foreach d $placed {
    if {![dict exists $sch $d]} { error "clkbuf_layout: floorplan device $d is not in the schematic" }
    if {[lsearch -all $placed $d] ne [lsearch $placed $d]} { error "clkbuf_layout: $d placed twice" }
    if {[P $d m] != 1 || [P $d ng] != 1} { error "clkbuf_layout: $d has m=[P $d m] ng=[P $d ng]; the floorplan draws m=1 ng=1" }
}
proc net {d i} { return [lindex [dict get $::NETS $d] $i] }
proc is_mos {d} { return [string match sg13_lv_* [P $d sym]] }

lay::begin clkbuf

# ---------------------------------------------------------------------------------------------------
# registries for the spacing checks and the channel
# ---------------------------------------------------------------------------------------------------
set REG(m2) {}; set REG(m4) {}   ;# spacing registry (reg, reg_check: scripts/lib/rowchan.tcl)
set PINS {}                     ;# channel pins {net x layer side} (pin: scripts/lib/rowchan.tcl)

# ---------------------------------------------------------------------------------------------------
# bottom band: resistors
# ---------------------------------------------------------------------------------------------------
set yR [expr {$ring_w + 0.7}]
set RES {}
proc place_res {d x} {
    lassign [rsegs $d] n ls
    # FS: the gencell's ends (R2_*) go to the top, towards the NMOS row; shorter segments sit higher so that
    # every resistor's ends are at the band's top
    set R [lay::device $d sg13g2::rppd $x [expr {$::yR + $::seg_max - $ls}] FS [list w [P $d w_um] l $ls nx $n]]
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
            lay::rect metal1 $a [expr {$b-0.03}] $c [expr {$dd+0.03}]   ;# end pads: CntB.h1 (docs/layout_flow.md)
        }
    }
    dict set R ends [list R2_0 R2_[expr {$n-1}]]
    dict set R nseg $n; dict set R lseg $ls
    lappend ::RES $d
    set ::DEV($d) $R
    return $R
}

# ---------------------------------------------------------------------------------------------------
# x placement: the band left to right, then the rows section by section (not aligned: risers reach any track)
# ---------------------------------------------------------------------------------------------------
set x [expr {$ring_w + 0.9}]
set hR 0
foreach d $BAND {
    set R [place_res $d $x]
    set x [expr {[lindex [dict get $R bbox] 2] + 1.0}]
    set hR [expr {max($hR, [lindex [dict get $R bbox] 3])}]
}
set bandR $x

# NMOS ring bottom above the band (the resistor ends' via stacks sit inside the gencells)
set nr0 [expr {$hR + 0.8}]
set yN [expr {$nr0 + $ring_w + 0.7}]
# NMOS row, section by section (rows and band are not aligned: risers reach any track)
set rx0 [expr {$ring_w + 0.6}]                       ;# inner rings' left outer edge
# cap x positions first (a gencell cap is w + 1.2 um wide): each row section starts under its cap group
set x [expr {$ring_w + 2.5}]
set gx {}
foreach grp $CAPG {
    lappend gx $x
    foreach d $grp { set CX($d) $x; set x [expr {$x + [P $d w_um] + 1.2 + 2.4}] }
}
lassign [chan::place_nrow $gx $yN] sx rowN_end yv_max

# ---------------------------------------------------------------------------------------------------
# vertical plan above the NMOS row: NMOS ring top, channel, n-well ring, PMOS row
# ---------------------------------------------------------------------------------------------------
set nr1 [expr {$yv_max + 0.2 + 0.25 + $ring_w}]     ;# NMOS ring, outer edge of its top side
set ych [expr {$nr1 + 0.55}]                         ;# track 0
proc ty {k} { return [expr {$::ych + $k*$::TP}] }
set pr0 [expr {[ty [expr {$NT-1}]] + 0.55}]          ;# n-well ring, outer edge of its bottom side
set yP  [expr {$pr0 + $ring_w + 0.85}]
lassign [chan::place_prow $sx $yP $pr0] rowP_end ptop
set pr1 [expr {$ptop + 0.6 + $ring_w}]               ;# n-well ring, outer edge of its top side (VDD rail)

# ---------------------------------------------------------------------------------------------------
# cap band
# ---------------------------------------------------------------------------------------------------
set y_tn [expr {$pr1 + 0.31 + 0.7}]                  ;# TANKN line
set y_sh [expr {$y_tn + $TP}]                        ;# VSS shield line between them
set y_tp [expr {$y_sh + $TP}]                        ;# TANKP line
set y_v2 [expr {$y_tp + 1.6}]                        ;# TopVia2 / TopVia1 row of the top-plate pads
set yC   [expr {$y_v2 + 0.95 + 1.64 - 0.8 + 0.35}]   ;# cap bboxes (Metal5 plate) bottom: pad 1.64 um from the plate
                                                     ;# (and from the 1.9 um TopMetal1 of TopVia2 on a 2 um cap)
set ctop 0
foreach d $CAPS {
    set C [lay::device $d sg13g2::cap_cmim $CX($d) $yC N [list w [P $d w_um] l [P $d l_um]]]
    set DEV($d) $C
    set b [dict get $C bbox]
    set ctop [expr {max($ctop, [lindex $b 3])}]
    if {abs([lindex $b 2] - $CX($d) - [P $d w_um] - 1.2) > 1e-3} { error "clkbuf_layout: $d is [expr {[lindex $b 2]-$CX($d)}] um wide, not w + 1.2" }
    set capR [expr {[lindex $b 2] + 2.4}]
}

# ---------------------------------------------------------------------------------------------------
# block outline
# ---------------------------------------------------------------------------------------------------
set W [expr {max(max($bandR, $rowN_end), max($rowP_end, $capR)) + 1.2 + $ring_w}]
set H [expr {$ctop + 2.2 + $ring_w}]
set rx1 [expr {$W - $ring_w - 0.6}]                  ;# inner rings' right outer edge

# ---------------------------------------------------------------------------------------------------
# MOS terminals
# ---------------------------------------------------------------------------------------------------
chan::mos_terms $LOCAL
# ---------------------------------------------------------------------------------------------------
# resistor terminals: ends up on metal4 risers (VSS end onto its own guard ring, VDD end to the rail)
# ---------------------------------------------------------------------------------------------------
foreach d $RES {
    set R $DEV($d)
    lassign [dict get $R ends] e0 e1
    foreach lab [list $e0 $e1] n [dict get $NETS $d] {
        set p2 [lay::term $R $lab m2]
        set x [lay::cx $p2]; set y [lay::cy $p2]
        if {$n eq "VSS"} {
            # onto the gencell's guard ring side next to this end (the outermost segment)
            set p1 [lay::term $R $lab m1]
            set rb [dict get $R bbox]
            if {$lab eq $e0} { lay::rect metal1 [expr {[lindex $rb 0]+0.3}] [lindex $p1 1] [lindex $p1 2] [lindex $p1 3] } \
            else             { lay::rect metal1 [lindex $p1 0] [lindex $p1 1] [expr {[lindex $rb 2]-0.3}] [lindex $p1 3] }
            lay::rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]   ;# M2.d: the lone end pad
            continue
        }
        lay::via 2 4 $x $y
        reg m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] $n
        if {$n eq "VDD"} {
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
    # guard ring (body, VSS) to the outer ring's bottom side
    set rb [dict get $R bbox]
    set cx [lay::cx $rb]
    lay::rect metal1 [expr {$cx-1.0}] [expr {$ring_w-0.05}] [expr {$cx+1.0}] [expr {[lindex $rb 1]+0.5}]   ;# (long for a short one)
}

# ---------------------------------------------------------------------------------------------------
# cap terminals
# ---------------------------------------------------------------------------------------------------
# top plate: TopVia2 on the plate, a TopMetal2 bridge down to a TopMetal1 pad below the cap (TopVia2), TopVia1
# beside it, Metal5, Via4, Metal4 at x_tv1 = cap centre - 2 um (left of the cap's bottom-plate tab)
set TANKX {}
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
    if {$nt in {TANKP TANKN}} {
        set yl [expr {$nt eq "TANKP" ? $y_tp : $y_tn}]
        lay::rect metal4 [expr {$xt-0.15}] $yl [expr {$xt+0.15}] $y_v2
        lay::via 3 4 $xt $yl
        reg m4 [expr {$xt-0.2}] [expr {$yl-0.2}] [expr {$xt+0.2}] [expr {$y_v2+0.2}] $nt
        dict lappend TANKX $nt $xt
    } else {
        pin $nt $xt m4 above
        set RISER($nt,$xt) [list $y_v2 above]
    }
    # bottom plate: Metal5 tab to the right (Via4 >= 0.81 um from the MIM: MIM.i)
    set bp [lay::term $C C2 m5]
    set xb [expr {[lindex $b 2] + 0.45}]
    set yb [lay::cy $bp]
    if {$nb eq "VSS"} {
        # up to the outer ring's top side
        set xs [expr {$xc + 1.2}]
        lay::rect metal5 [expr {$xs-0.5}] [lindex $bp 3] [expr {$xs+0.5}] [expr {$H - $ring_w/2 + 0.3}]
        lay::via 1 5 $xs [expr {$H - $ring_w/2}]
    } elseif {$nb eq "VDD"} {
        set ye [expr {$pr1 - $ring_w/2}]
        lay::rect metal5 [expr {[lindex $bp 2]-0.1}] [expr {$ye-0.3}] [expr {$xb+0.3}] [expr {$yb+0.5}]
        lay::via 2 5 $xb $ye
        reg m4 [expr {$xb-0.2}] [expr {$ye-0.2}] [expr {$xb+0.2}] [expr {$ye+0.2}] VDD
    } else {
        lay::rect metal5 [lindex $bp 2] [expr {$yb-0.5}] [expr {$xb+0.3}] [expr {$yb+0.5}]
        lay::via 4 5 $xb $yb
        reg m4 [expr {$xb-0.2}] [expr {$yb-0.2}] [expr {$xb+0.2}] [expr {$yb+0.2}] $nb
        pin $nb $xb m4 above
        set RISER($nb,$xb) [list $yb above]
    }
}

# ---------------------------------------------------------------------------------------------------
# channel: track assignment (left edge with vertical constraints), then verticals and tracks
# ---------------------------------------------------------------------------------------------------
# rail taps for the gates tied to the other rail: VSS from the NMOS ring's top side (below), VDD from the n-well
# ring's bottom side (above), at the nearest x that keeps clear of the verticals coming from the same side
chan::rail_taps $nr1 $pr0 $ring_w $rx0 $rx1 $sep
pin EN 0 m3 edge
# CLK leaves along the bottom of the block: a metal4 riser from its track down through the NMOS row and the
# resistor band to a metal3 line above the outer ring's bottom side, out to the right edge (away from the duty
# loop's integrator vc, which stays in the channel)
set y_clk [expr {$ring_w + 0.35}]
set xc0 [lay::cx [lay::col $DEV(Mi4n) 1 m2]]
set x_clk ""
for {set k 0} {$k < 400 && $x_clk eq ""} {incr k} {
    foreach xt [list [expr {$xc0 + $k*0.05}] [expr {$xc0 - $k*0.05}]] {
        set ok 1
        foreach p $PINS {
            lassign $p n x m sd
            if {$m eq "m4" && $n ne "CLK" && ($sd eq "below" || $sd eq "thru") && abs($x-$xt) < $sep} { set ok 0; break }
        }
        foreach d $RES {
            lassign [dict get $DEV($d) bbox] a b c e
            if {$xt > $a - 0.5 && $xt < $c + 0.5 && [lindex [dict get $DEV($d) bbox] 1] < $y_clk + 1} { set ok 0 }
        }
        if {$ok} { set x_clk $xt; break }
    }
}
if {$x_clk eq ""} { error "clkbuf_layout: no free x for the CLK riser" }
lay::via 3 4 $x_clk $y_clk
reg m4 [expr {$x_clk-0.2}] [expr {$y_clk-0.2}] [expr {$x_clk+0.2}] [expr {$y_clk+0.2}] CLK
lay::rect metal3 [expr {$x_clk-0.2}] [expr {$y_clk-$w_m3/2}] $W [expr {$y_clk+$w_m3/2}]
pin CLK $x_clk m4 below
set RISER(CLK,$x_clk) [list $y_clk below]
set TRK [chan::route clkbuf_layout clkbuf $NT $sep $w_m3 {EN}]
reg_check m2
reg_check m4

# ---------------------------------------------------------------------------------------------------
# TANKP / TANKN lines: metal3 from the left edge to the last pad of each net, with a VSS metal3 shield between
# them (tied to the outer ring's left side) so that the two tank pins do not couple to each other
# ---------------------------------------------------------------------------------------------------
set xend 0
foreach n {TANKP TANKN} y [list $y_tp $y_tn] {
    set xe [expr {[tcl::mathfunc::max {*}[dict get $TANKX $n]] + 0.2}]
    set xend [expr {max($xend, $xe)}]
    lay::rect metal3 0 [expr {$y-$w_m3/2}] $xe [expr {$y+$w_m3/2}]
}
lay::rect metal3 [expr {$ring_w/2 - 0.2}] [expr {$y_sh-$w_m3/2}] [expr {$xend+0.4}] [expr {$y_sh+$w_m3/2}]
lay::via 1 3 [expr {$ring_w/2}] $y_sh
puts [format "clkbuf: tank lines TANKP %.2f um, TANKN %.2f um long, VSS shield between" \
    [expr {[tcl::mathfunc::max {*}[dict get $TANKX TANKP]] + 0.2}] [expr {[tcl::mathfunc::max {*}[dict get $TANKX TANKN]] + 0.2}]]

# ---------------------------------------------------------------------------------------------------
# rings, rails, pins
# ---------------------------------------------------------------------------------------------------
lay::ptap_ring 0 0 $W $H $ring_w
lay::ptap_ring $rx0 $nr0 $rx1 $nr1 $ring_w
lay::ntap_ring $rx0 $pr0 $rx1 $pr1 $ring_w
# NMOS ring to the outer ring (metal1 at both ends)
lay::rect metal1 [expr {$ring_w-0.05}] [expr {$nr0+0.1}] [expr {$rx0+0.05}] [expr {$nr0+$ring_w-0.1}]
lay::rect metal1 [expr {$rx1-0.05}] [expr {$nr0+0.1}] [expr {$W-$ring_w+0.05}] [expr {$nr0+$ring_w-0.1}]
lay::rect metal2 0 0 $W $ring_w
lay::rect metal2 0 [expr {$pr1 - $ring_w}] $W $pr1
for {set xv 0.5} {$xv < $W - 0.4} {set xv [expr {$xv + 2.0}]} { lay::via 1 2 $xv [expr {$ring_w/2}] }
for {set xv [expr {$rx0 + 0.5}]} {$xv < $rx1 - 0.4} {set xv [expr {$xv + 2.0}]} { lay::via 1 2 $xv [expr {$pr1 - $ring_w/2}] }
# pin order = the schematic's: TANKP TANKN EN CLK VDD VSS
set yen [ty [dict get $TRK EN]]; set yclk $y_clk
lay::pin TANKP metal3 0 [expr {$y_tp-$w_m3/2}] 0.6 [expr {$y_tp+$w_m3/2}] 1 in
lay::pin TANKN metal3 0 [expr {$y_tn-$w_m3/2}] 0.6 [expr {$y_tn+$w_m3/2}] 2 in
lay::pin EN metal3 0 [expr {$yen-$w_m3/2}] 0.6 [expr {$yen+$w_m3/2}] 3 in
lay::pin CLK metal3 [expr {$W-0.6}] [expr {$yclk-$w_m3/2}] $W [expr {$yclk+$w_m3/2}] 4 out
lay::pin VDD metal2 0 [expr {$pr1 - $ring_w}] $W $pr1 5 power
lay::pin VSS metal2 0 0 $W $ring_w 6 ground

puts [format "clkbuf: cell %.2f x %.2f um = %.5f mm2; resistors %s" $W $H [expr {$W*$H*1e-6}] \
    [join [lmap d $RES {format "%s %dx%s" $d [dict get $DEV($d) nseg] [dict get $DEV($d) lseg]}] ", "]]
puts [format "clkbuf: TANKP y %.3f, TANKN y %.3f, EN y %.3f (left edge); CLK y %.3f (right edge, x %.2f)" $y_tp $y_tn $yen $yclk $W]
lay::write_gds $::env(LAYOUT_GDS)
