# blocks/ablo_top/layout/ablo_top_layout.tcl — layout generator of the whole oscillator (cell ablo_top).
# Run (from the repo root): tclsh scripts/signoff_top.tcl      (builds the blocks, then this generator)
#   generator alone, blocks already built: tclsh scripts/gen_layout.tcl -block ablo_top -out build/ablo_top/ablo_top.gds
# Sourced inside batch Magic after scripts/lib/layout.tcl. The blocks are placed as instances of their own
# signed-off cells, nothing is flattened: the Magic database of each block (build/ablo_top/blocks/<b>/magic,
# written by its generator through scripts/gen_layout.tcl) and the spiral's GDS (blocks/spiral generator,
# build/ablo_top/blocks/spiral/spiral_ct.gds, from geometry/spiral.tcl). Block sizes and pin positions are
# read from those files, not typed here. Coordinates below are in the SPIRAL's frame (origin = the spiral's
# outer corner, its ports on y = -42 um); the spiral is placed so that the top cell's origin is the lower-left
# corner of the outline (spiral guard frame on the left, the bank's ring at the bottom).
#
# Floorplan (x right, y up):
#   top       the spiral (256 x 268 um cell); ports on its bottom edge: LA = TANKP (TopMetal1), LB = TANKN
#             (TopMetal1), LC = CT = VDD (TopMetal2); its guard frame (Metal1 over p+, SUB = VSS) is the top
#             cell's VSS ring on three sides.
#   column    on the tank axis x = 26 um (between LA and LB): the core directly under the ports (its p+ ring
#             abuts the guard frame, its TANKP/TANKN pins meet the LA/LB leads), the bank right under the core.
#             The tank route is mirror-symmetric about the axis and only TopMetal1: one plate per side joining
#             lead, core pin and the bar, and one bar per side straight down beside the core onto the bank's
#             street (same length, same width, same layer on both sides; the bars keep TopMetal1 spacing from
#             the core's tail-cap plate).
#   right     clkbuf (tank taps: TopMetal2 from the tank plates, equal layers), below it bias (mirrored, IBIAS_OUT
#             towards the column) and seq (mirrored, its outputs towards bias/column, EN to the right edge).
#   channel A between the column and the right blocks: vertical Metal4 (VDD strap, IBIAS, EN_TAIL, EN_B),
#             horizontal Metal3 signals, horizontal Metal2 rail extensions. IBIAS and EN_TAIL cross over the core
#             on TopMetal2 to the left strip and enter the core's left-edge pins on Metal3.
#   power     VSS: the spiral frame, a Metal4 spine on the left edge (the VSS pin), a Metal4 strap in channel A
#             (core side), a Metal4 strap on the right, a TopMetal1 band along the bottom; VDD: a TopMetal2 plate
#             from the spiral's CT port to a TopMetal2 strap on the right edge (the VDD pin), a Metal2/Metal3 band
#             along the bottom, a Metal4 strap in channel A. Every block's VDD/VSS rail is extended to a strap.
# GDS: Magic writes the top; then every block cell is replaced by its definition from the block's own GDS
# (scripts/lib/gds_cells.tcl), so the placed cells are the signed-off ones byte for byte.
# Pins: EN, CLK Metal3 on the right edge; BAND[3:0] Metal3 on the left edge; VSS Metal4 spine (left edge);
# VDD TopMetal2 strap (right edge); TANKP/TANKN TopMetal1 on the tank plates at the spiral's ports.
# LAYOUT_FAULT (planted faults, faults/top_*): ibias_open — the IBIAS TopMetal2 track over the core is cut
# (LVS names the net); tank_space — the TANKP plate is drawn 1.0 um from the TANKN plate (TopMetal1 space).

set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set fault [expr {[info exists ::env(LAYOUT_FAULT)] ? $::env(LAYOUT_FAULT) : ""}]
if {$fault ni {"" ibias_open tank_space}} { error "ablo_top_layout: unknown LAYOUT_FAULT '$fault' (ibias_open, tank_space)" }
source [file join $root blocks spiral layout gds.tcl]
set bdir [file join [file dirname $::env(LAYOUT_GDS)] blocks]
set blocks {seq bias core bank clkbuf}

# ---- rules of this floorplan (um)
set tm1_sp   1.64   ;# TopMetal1 space (TM1.b)
set tm2_w    2.0    ;# TopMetal2 signal track width (TM2.a 1.64 min)
set tm2_sp   2.5    ;# TopMetal2 track to track (Magic's TM2.b asks 2 um)
set m3_w     0.3    ;# Metal3 signal width
set m4_w     0.4    ;# Metal4 signal width
set core_bank_gap 0.0 ;# core ring abuts the bank ring (both VSS; the bank's streets end at its top edge, 2.3 um
                      ;# under the core's tail-cap TopMetal1: TM1.b 1.64 um, checked by both DRC decks)
set blk_gap  3.0    ;# between other blocks (rings never touch, room for one Metal3 track)

# ---- block databases: copy each block's Magic cells into this run dir (Magic finds cells by name here).
# Gencell names are the kit's hashes of their parameters: a name in two blocks must be the same cell
# (only the timestamp and the port numbering may differ).
proc mag_body {f} {
    set h [open $f]; set t [read $h]; close $h
    regsub -line -all {^timestamp .*$} $t {} t
    regsub -line -all {^port \d+ } $t {port } t   ;# port numbers differ between blocks, the geometry may not
    return $t
}
foreach b $blocks {
    set md [file join $bdir $b magic]
    if {![file exists [file join $md $b.mag]]} {
        error "ablo_top_layout: no Magic database of block $b in $md (scripts/signoff_top.tcl builds the blocks first)"
    }
    foreach f [glob -directory $md *.mag] {
        set dst [file tail $f]
        if {[file exists $dst]} {
            if {[mag_body $dst] ne [mag_body $f]} { error "ablo_top_layout: cell [file rootname $dst] differs between two blocks ($f)" }
            continue
        }
        file copy $f $dst
    }
}
set spiral_gds [file join $bdir spiral spiral_ct.gds]
if {![file readable $spiral_gds]} { error "ablo_top_layout: no spiral GDS $spiral_gds (scripts/signoff_top.tcl builds it first)" }

# ---- block outlines and pins (from the .mag: the ring = the outermost Metal1 of the block's own cell)
proc mag_info {b} {
    set f [open $b.mag]; set t [read $f]; close $f
    set unit 0.005
    if {[regexp -line {^magscale (\d+) (\d+)} $t -> a c]} { set unit [expr {0.01*$a/$c}] }
    set pins [dict create]; set layer ""
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach line [split $t \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer eq "metal1" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set x0 [expr {min($x0,$a*$unit)}]; set y0 [expr {min($y0,$b*$unit)}]
            set x1 [expr {max($x1,$c*$unit)}]; set y1 [expr {max($y1,$d*$unit)}]
        }
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> ll a b c d name]} {
            dict set pins $name [list $ll [expr {$a*$unit}] [expr {$b*$unit}] [expr {$c*$unit}] [expr {$d*$unit}]]
        }
    }
    if {abs($x0) > 1e-6 || abs($y0) > 1e-6} { error "ablo_top_layout: block $b: its ring does not start at (0, 0) ($x0 $y0)" }
    return [dict create W $x1 H $y1 pins $pins]
}
foreach b $blocks {
    set B($b) [mag_info $b]
    load $b
    select top cell
    dict set B($b) bbox [lay::magic_box_um]
    select clear
}
proc W {b} { return [dict get $::B($b) W] }
proc H {b} { return [dict get $::B($b) H] }
# pin box of block b: {layer x0 y0 x1 y1} in the block's frame
proc bpin {b name} {
    if {![dict exists $::B($b) pins $name]} { error "ablo_top_layout: block $b has no pin $name" }
    return [dict get $::B($b) pins $name]
}
proc pcy {b name} { lassign [bpin $b $name] l x0 y0 x1 y1; return [expr {($y0+$y1)/2.0}] }
proc pcx {b name} { lassign [bpin $b $name] l x0 y0 x1 y1; return [expr {($x0+$x1)/2.0}] }

# ---- the spiral: geometry and ports from its GDS (frame = Metal1 8/0, ports = pin boxes 126/2, 134/2)
gds read $spiral_gds
if {[lsearch -exact [cellname list allcells] spiral_ct] < 0} { error "ablo_top_layout: no cell spiral_ct in $spiral_gds" }
set sg [gds::read $spiral_gds]
set fx0 1e9; set fy0 1e9; set fx1 -1e9; set fy1 -1e9
foreach r [gds::rects $sg spiral_ct 8 0] {
    lassign $r a b c d
    set fx0 [expr {min($fx0,$a)}]; set fy0 [expr {min($fy0,$b)}]; set fx1 [expr {max($fx1,$c)}]; set fy1 [expr {max($fy1,$d)}]
}
set ports [dict create]
foreach {L nm} {126 {LA LB} 134 {LC}} {
    set rs [lsort -real -index 0 [gds::rects $sg spiral_ct $L 2]]
    if {[llength $rs] != [llength $nm]} { error "ablo_top_layout: spiral GDS has [llength $rs] pin boxes on $L/2, expected [llength $nm]" }
    foreach n $nm r $rs { dict set ports $n $r }
}
lassign [dict get $ports LA] la0 yport la1 -
lassign [dict get $ports LB] lb0 - lb1 -
lassign [dict get $ports LC] lc0 - lc1 -
set ax [expr {($la0 + $lb1)/2.0}]      ;# tank axis (LA and LB are mirror images about it)
if {abs(($la1 - $la0) - ($lb1 - $lb0)) > 1e-6} { error "ablo_top_layout: LA and LB leads differ in width" }

# ---- column: core under the ports, bank under the core, both centred on the tank axis
proc pin_axis {b} {
    set p [pcx $b TANKP]; set n [pcx $b TANKN]
    if {abs([lindex [bpin $b TANKP] 2] - [lindex [bpin $b TANKN] 2]) > 1e-6} { error "ablo_top_layout: $b TANKP/TANKN pins not at the same height" }
    return [expr {($p + $n)/2.0}]
}
set core_x [expr {$ax - [pin_axis core]}]
set core_y [expr {$fy0 - [H core]}]                  ;# the core's ring abuts the spiral's guard frame
set bank_x [expr {$ax - [pin_axis bank]}]
set bank_y [expr {$core_y - $core_bank_gap - [H bank]}]
# pin positions in the spiral frame
proc at {b name} {
    lassign [bpin $b $name] l x0 y0 x1 y1
    return [list $l [expr {$::X($b)+$x0}] [expr {$::Y($b)+$y0}] [expr {$::X($b)+$x1}] [expr {$::Y($b)+$y1}]]
}
set X(core) $core_x; set Y(core) $core_y; set X(bank) $bank_x; set Y(bank) $bank_y

# tank route (TANKP side; TANKN is its mirror about ax): plate from the leads' ends to the frame, bar down
# to the bank's street. The bar's inner edge keeps TopMetal1 space from the core's tail-cap plate (the
# core's cap_cmim instance CT: its cell box, read from core.mag).
set f [open core.mag]; set lines [split [read $f] \n]; close $f
set i [lsearch -regexp $lines {^use cap_cmim\S*\s+CT\s*$}]
if {$i < 0} { error "ablo_top_layout: core.mag has no cap_cmim instance CT (the tail cap)" }
set tr ""; set bx ""
foreach line [lrange $lines [expr {$i+1}] [expr {$i+4}]] {
    if {[regexp {^transform (.*)$} $line -> tr]} continue
    if {[regexp {^box (.*)$} $line -> bx]} break
}
if {[llength $tr] != 6 || [llength $bx] != 4} { error "ablo_top_layout: cannot read the transform/box of the core's CT instance" }
lassign $tr t0 t1 t2 t3 t4 t5; lassign $bx b0 b1 b2 b3
set ct_x0 [expr {$core_x + ($t2 + min($t0*$b0, $t0*$b2))*0.005}]
lassign [at bank TANKP] - sp0 - sp1 stop
lassign [at core TANKP] - cp0 - cp1 -
set bar_x0 $sp0
set bar_x1 [expr {min($ct_x0 - $tm1_sp - 0.06, $sp1)}]
set plate_x0 [expr {min($sp0, $cp0)}]
set plate_x1 $la1
set plate_y0 $yport
set plate_y1 $fy0
proc mx {x} { return [expr {2*$::ax - $x}] }
foreach {lbl x0 x1} [list LB [mx $plate_x1] [mx $plate_x0]] { if {abs($x0-$lb0) > 1e-6} { error "ablo_top_layout: the TANKN plate does not start at LB (mirror check)" } }
lassign [at bank TANKN] - sn0 - sn1 -
if {abs([mx $sp1] - $sn0) > 0.006 || abs([mx $cp1] - [lindex [at core TANKN] 1]) > 0.006} {
    error "ablo_top_layout: core or bank tank pins are not mirror images about the tank axis x = $ax"
}

# ---- right region: clkbuf, then bias | seq (both mirrored)
set chA_x0 [expr {$bank_x + [W bank]}]   ;# channel A (below the core: right of the bank)
set x_vdd0 [expr {$chA_x0 + 2.4}]; set x_vdd1 [expr {$x_vdd0 + 3.0}]   ;# Metal4 VDD strap
set x_ibias [expr {$x_vdd1 + 1.6}]
set x_entail [expr {$x_ibias + 2.0}]
set x_enb [expr {$x_entail + 2.0}]
set x_tpk [expr {$x_enb + 3.0}]          ;# TANKP tap stack (TopMetal2 pad 2 um)
set x_tnk [expr {$x_tpk + $tm2_w + $tm2_sp}] ;# TANKN tap stack
set xr0 [expr {$x_tnk + 2.3}]            ;# left edge of the right blocks
set X(clkbuf) $xr0
set y_tm2 [list [expr {$yport + 2.0}] [expr {$yport + 2.0 + $tm2_w + $tm2_sp}]]        ;# TANKP / TANKN tap tracks (TopMetal2)
set y_sig [list [expr {$yport - 4.0}] [expr {$yport - 4.0 - $tm2_w - $tm2_sp}]]        ;# IBIAS / EN_TAIL tracks over the core
set vplate_y0 [expr {$yport - 4.0}]; set vplate_y1 [expr {$yport + 6.0}]   ;# VDD TopMetal2 plate from CT
set Y(clkbuf) [expr {$vplate_y0 - 6.0 - [H clkbuf]}]
set row2_top [expr {$Y(clkbuf) - $blk_gap}]
set X(bias) $xr0
set Y(bias) [expr {$row2_top - [H bias]}]
set X(seq) [expr {$X(bias) + [W bias] + 4.0}]
set Y(seq) [expr {$row2_top - [H seq]}]
set x_vss0 [expr {$X(seq) + [W seq] + 2.0}]; set x_vss1 [expr {$x_vss0 + 4.0}]   ;# right Metal4 VSS strap
set x_vddr0 [expr {$x_vss1 + 2.4}]; set x_vddr1 $fx1   ;# right TopMetal2 VDD strap (pin); 2.4 um: the Metal4 pads of its via stacks (x_vddr0 + 1.2) stay 3 um off the VSS strap
if {$x_vddr1 - $x_vddr0 < 6.0} { error "ablo_top_layout: the right blocks leave [expr {$x_vddr1-$x_vddr0}] um for the VDD strap (< 6 um): widen the floorplan" }
if {$X(clkbuf) + [W clkbuf] + 2.0 > $x_vss0} { error "ablo_top_layout: clkbuf reaches the right VSS strap" }
set ybot $bank_y                          ;# bottom of the outline
# bottom bands: VSS TopMetal1 (on the outline's bottom edge), VDD Metal2+Metal3 above it
set vssb_y0 $ybot; set vssb_y1 [expr {$ybot + 5.0}]
lassign [at bank VDD] - - bvdd0 - bvdd1
set vddb_y0 [expr {min($bvdd0, $vssb_y1 + 2.0)}]; set vddb_y1 [expr {$vddb_y0 + 4.0}]
if {$vddb_y1 > $bvdd1 + 3.4} { error "ablo_top_layout: the VDD band misses the bank's VDD rail" }
set band_clr 1.0   ;# bias/seq rings (Metal1, Metal2 rails) above the VDD band's Metal2/Metal3 (M2.b/M3.b 0.21 um)
if {min($Y(bias), $Y(seq)) < $vddb_y1 + $band_clr} {
    error "ablo_top_layout: bias/seq reach the bottom bands (bias at $Y(bias), seq at $Y(seq), VDD band top $vddb_y1 + $band_clr um)"
}

# ============================================================================== draw
lay::begin ablo_top
set SX [expr {-$fx0}]; set SY [expr {-$ybot}]    ;# spiral frame -> top cell (origin = outline's lower-left)
proc r {layer x0 y0 x1 y1} { lay::rect $layer [expr {$x0+$::SX}] [expr {$y0+$::SY}] [expr {$x1+$::SX}] [expr {$y1+$::SY}] }
proc w {layer wd args} {
    set pts {}
    foreach {x y} $args { lappend pts [expr {$x+$::SX}] [expr {$y+$::SY}] }
    lay::wire $layer $wd {*}$pts
}
proc v {from to x y} { lay::via $from $to [expr {$x+$::SX}] [expr {$y+$::SY}] }
proc pin {name layer x0 y0 x1 y1 idx dir} { lay::pin $name $layer [expr {$x0+$::SX}] [expr {$y0+$::SY}] [expr {$x1+$::SX}] [expr {$y1+$::SY}] $idx $dir }

# place CELL as instance INST with its ring origin at (ox, oy) (spiral frame), orientation N or FN
proc place {cell inst ox oy orient} {
    load $cell
    select top cell
    set bb [lay::magic_box_um]
    select clear
    load $::lay::top
    lassign $bb bx0 by0 bx1 by1
    set ox [expr {$ox+$::SX}]; set oy [expr {$oy+$::SY}]
    if {$orient eq "N"} {
        set tx [expr {$ox + $bx0}]
    } elseif {$orient eq "FN"} {
        if {$cell eq "spiral_ct"} { error "place: the spiral is placed N only" }
        set tx [expr {$ox + [W $cell] - $bx1}]
    } else { error "place: orientation $orient (N or FN)" }
    set ty [expr {$oy + $by0}]
    ::magic::box values [lay::g $tx]um [lay::g $ty]um [lay::g $tx]um [lay::g $ty]um
    getcell $cell
    identify $inst
    select cell $inst
    if {$orient eq "FN"} { sideways }
    move to [lay::g $tx]um [lay::g $ty]um
    select cell $inst
    set got [lmap v [lay::magic_box_um] {lay::g $v}]
    set want [list [lay::g $tx] [lay::g $ty] [lay::g [expr {$tx+$bx1-$bx0}]] [lay::g [expr {$ty+$by1-$by0}]]]
    if {$got ne $want} { error "place $inst: Magic placed it at {$got}, expected {$want}" }
    select clear
    puts [format "ablo_top: %-7s %-6s origin (%.3f, %.3f) %s, %.2f x %.2f um" $inst $cell $ox $oy $orient [expr {$bx1-$bx0}] [expr {$by1-$by0}]]
}
place spiral_ct XL1 0 0 N
foreach {b inst o} {core x_core N bank x_bank N clkbuf x_clk N bias x_bias FN seq x_seq FN} {
    place $b $inst $X($b) $Y($b) $o
}
# pin of a placed block in the spiral frame, orientation applied: {layer x0 y0 x1 y1}
set ORI [dict create core N bank N clkbuf N bias FN seq FN]
proc P {b name} {
    lassign [bpin $b $name] l x0 y0 x1 y1
    if {[dict get $::ORI $b] eq "FN"} { lassign [list [expr {[W $b]-$x1}] [expr {[W $b]-$x0}]] x0 x1 }
    return [list $l [expr {$::X($b)+$x0}] [expr {$::Y($b)+$y0}] [expr {$::X($b)+$x1}] [expr {$::Y($b)+$y1}]]
}
proc Pcy {b name} { lassign [P $b $name] l x0 y0 x1 y1; return [expr {($y0+$y1)/2.0}] }
proc Pcx {b name} { lassign [P $b $name] l x0 y0 x1 y1; return [expr {($x0+$x1)/2.0}] }

# ---- tank route (TopMetal1, mirror-symmetric about x = ax)
set px1 $plate_x1
if {$fault eq "tank_space"} { set px1 [expr {[mx $plate_x1] - 1.0}] }   ;# TANKP plate 1.0 um from TANKN's
foreach side {P N} {
    if {$side eq "P"} {
        r metal6 $plate_x0 $plate_y0 $px1 $plate_y1
        r metal6 $bar_x0 [expr {$stop - 2.0}] $bar_x1 $plate_y1
    } else {
        r metal6 [mx $plate_x1] $plate_y0 [mx $plate_x0] $plate_y1
        r metal6 [mx $bar_x1] [expr {$stop - 2.0}] [mx $bar_x0] $plate_y1
    }
}
set tank_len [expr {$plate_y1 - ($stop - 2.0)}]
# probe points of the tank route (top-cell coordinates, TopMetal1), for scripts/tank_route_rc.tcl: the spiral's
# port end, the core's tank pin, the bank's street top; written beside the GDS
set cpx [expr {($cp0 + $cp1)/2.0}]
set probes [dict create \
    P_spiral [list [expr {($la0+$la1)/2.0+$SX}] [expr {$yport+0.5+$SY}]] \
    P_core   [list [expr {$cpx+$SX}] [expr {$plate_y1-0.5+$SY}]] \
    P_bank   [list [expr {($bar_x0+$bar_x1)/2.0+$SX}] [expr {$stop-1.0+$SY}]] \
    N_spiral [list [expr {($lb0+$lb1)/2.0+$SX}] [expr {$yport+0.5+$SY}]] \
    N_core   [list [expr {[mx $cpx]+$SX}] [expr {$plate_y1-0.5+$SY}]] \
    N_bank   [list [expr {[mx [expr {($bar_x0+$bar_x1)/2.0}]]+$SX}] [expr {$stop-1.0+$SY}]]]
set f [open [file join [file dirname $::env(LAYOUT_GDS)] ablo_top_probes.tcl] w]
puts $f "# tank-route probe points (um, top cell, TopMetal1), written by ablo_top_layout.tcl\nset probes {$probes}"
close $f
puts [format "ablo_top: tank route per side: plate %.2f x %.2f um, bar %.2f x %.2f um (TopMetal1), bars at x %.3f..%.3f / %.3f..%.3f" \
    [expr {$plate_x1-$plate_x0}] [expr {$plate_y1-$plate_y0}] [expr {$bar_x1-$bar_x0}] $tank_len $bar_x0 $bar_x1 [mx $bar_x1] [mx $bar_x0]]

# ---- clkbuf tank taps: TopVia2 on each plate -> TopMetal2 track -> down at the clkbuf's left edge -> Metal3 pin
lassign $y_tm2 ytp ytn
set xtp [expr {($bar_x0 + $bar_x1)/2.0}]
set xtn [mx $xtp]
v 6 7 $xtp $ytp
v 6 7 $xtn $ytn
set yck_p [Pcy clkbuf TANKP]; set yck_n [Pcy clkbuf TANKN]
w metal7 $tm2_w $xtp $ytp $x_tpk $ytp $x_tpk $yck_p
w metal7 $tm2_w $xtn $ytn $x_tnk $ytn $x_tnk $yck_n
v 3 7 $x_tpk $yck_p
v 3 7 $x_tnk $yck_n
w metal3 $m3_w $x_tpk $yck_p $X(clkbuf) $yck_p
w metal3 $m3_w $x_tnk $yck_n $X(clkbuf) $yck_n

# ---- VDD: TopMetal2 plate from the spiral's CT port to the right edge, strap down the right edge
r metal7 $lc0 $vplate_y0 $x_vddr1 $vplate_y1
r metal7 $lc0 $yport $lc1 $vplate_y1
set vstrap_y0 $vddb_y0
r metal7 $x_vddr0 $vstrap_y0 $x_vddr1 $vplate_y1
# ---- VSS: left spine (Metal4) from the frame to the bottom band; channel-A strap (core side); right strap
set sp_x0 $fx0; set sp_x1 [expr {$bank_x - 0.6}]
r metal4 $sp_x0 $ybot $sp_x1 [expr {$fy0 + 4.0}]
foreach yy [list [expr {$fy0 + 1.0}] [expr {$fy0 + 3.0}]] { foreach xx [list [expr {$sp_x0+1.0}] [expr {$sp_x1-1.0}]] { v 1 4 $xx $yy } }
set xA0 [expr {[mx $bar_x0] + 2.0}]; set xA1 [expr {$xA0 + 3.0}]     ;# channel-A VSS strap, above the bank only
r metal4 $xA0 [expr {$core_y + 0.1}] $xA1 [expr {$fy0 + 4.0}]
foreach yy [list [expr {$fy0 + 1.0}] [expr {$fy0 + 3.0}]] { v 1 4 [expr {($xA0+$xA1)/2.0}] $yy }
r metal4 $x_vss0 $ybot $x_vss1 [expr {$Y(clkbuf) + 1.0}]
# bottom bands
r metal6 $fx0 $vssb_y0 $x_vss1 $vssb_y1
foreach xx [list [expr {$sp_x0+2.4}] [expr {($x_vss0+$x_vss1)/2.0}]] { v 4 6 $xx [expr {($vssb_y0+$vssb_y1)/2.0}] }
set bx1 [expr {$bank_x + [W bank]}]
r metal2 $bx1 $vddb_y0 $x_vddr1 $vddb_y1
r metal3 [expr {$bx1 + 1.0}] $vddb_y0 $x_vddr1 $vddb_y1
foreach xx [list [expr {$x_vddr0 + 1.2}] [expr {$x_vddr1 - 1.2}]] { v 2 7 $xx [expr {($vddb_y0+$vddb_y1)/2.0}] }
# channel-A VDD strap: core VDD rail down to the VDD band
lassign [P core VDD] - - cvdd0 - cvdd1
set ycv [expr {($cvdd0+$cvdd1)/2.0}]
r metal4 $x_vdd0 $vddb_y0 $x_vdd1 [expr {$ycv + 0.5}]
r metal2 [expr {$core_x + [W core]}] $cvdd0 $x_vdd1 $cvdd1
v 2 4 [expr {($x_vdd0+$x_vdd1)/2.0}] $ycv
v 2 4 [expr {($x_vdd0+$x_vdd1)/2.0}] [expr {($vddb_y0+$vddb_y1)/2.0}]

# block rails -> straps
proc rail_ext {b name x_to} {
    lassign [P $b $name] l x0 y0 x1 y1
    if {$x_to > $x1} { r metal2 $x1 $y0 $x_to $y1 } else { r metal2 $x_to $y0 $x0 $y1 }
    return [expr {($y0+$y1)/2.0}]
}
# core VSS rail: left to the spine, right to the channel-A strap
set y [rail_ext core VSS $sp_x1]; v 2 4 [expr {$sp_x1 - 0.5}] $y
set y [rail_ext core VSS $xA1];   v 2 4 [expr {($xA0+$xA1)/2.0}] $y
# bank: VSS ring left side to the spine (Metal1 stubs + stacks), VSS rail right to the bottom band
for {set yy [expr {$bank_y + 12.0}]} {$yy < $bank_y + [H bank] - 2.0} {set yy [expr {$yy + 12.0}]} {
    r metal1 [expr {$sp_x1 - 0.8}] [expr {$yy - 0.3}] [expr {$bank_x + 0.6}] [expr {$yy + 0.3}]
    v 1 4 [expr {$sp_x1 - 0.5}] $yy
}
set y [rail_ext bank VSS [expr {$bx1 + 3.0}]]
r metal2 [expr {$bx1 + 1.0}] [expr {$y - 0.3}] [expr {$bx1 + 3.0}] [expr {$vssb_y1 - 0.5}]
v 2 6 [expr {$bx1 + 2.0}] [expr {$vssb_y1 - 1.3}]
# clkbuf: VDD right to the TopMetal2 strap, VSS right to the Metal4 strap
set y [rail_ext clkbuf VDD [expr {$x_vddr0 + 2.0}]]; v 2 7 [expr {$x_vddr0 + 1.2}] $y
set y [rail_ext clkbuf VSS [expr {$x_vss1}]];        v 2 4 [expr {($x_vss0+$x_vss1)/2.0}] $y
# bias (mirrored): VDD left to the channel-A strap, VSS right (under seq's row it is free) to the right strap
set y [rail_ext bias VDD $x_vdd0]; v 2 4 [expr {($x_vdd0+$x_vdd1)/2.0}] $y
set y [rail_ext bias VSS $x_vss1]; v 2 4 [expr {($x_vss0+$x_vss1)/2.0}] $y
# seq (mirrored): VDD right to the TopMetal2 strap, VSS right to the Metal4 strap
set y [rail_ext seq VDD [expr {$x_vddr0 + 2.0}]]; v 2 7 [expr {$x_vddr0 + 1.2}] $y
set y [rail_ext seq VSS $x_vss1]; v 2 4 [expr {($x_vss0+$x_vss1)/2.0}] $y

# ---- signals
# EN_B: seq (left edge) -> bias EN_B (right edge) and up the row gap -> channel A -> clkbuf EN
set xg0 [expr {$X(bias) + [W bias] + 1.3}]; set xg1 [expr {$xg0 + 1.4}]   ;# verticals in the bias|seq gap
set yg_enb [expr {$row2_top + 1.9}]; set yg_ent [expr {$row2_top + 1.0}]    ;# row-gap tracks
set y_seq_enb [Pcy seq EN_B]; set y_bias_enb [Pcy bias EN_B]
w metal3 $m3_w $X(seq) $y_seq_enb $xg0 $y_seq_enb
v 3 4 $xg0 $y_seq_enb
w metal4 $m4_w $xg0 $y_seq_enb $xg0 $yg_enb
v 3 4 $xg0 $y_bias_enb
w metal3 $m3_w $xg0 $y_bias_enb [expr {$X(bias) + [W bias]}] $y_bias_enb
v 3 4 $xg0 $yg_enb
w metal3 $m3_w $xg0 $yg_enb $x_enb $yg_enb
v 3 4 $x_enb $yg_enb
set y_ck_en [Pcy clkbuf EN]
w metal4 $m4_w $x_enb $yg_enb $x_enb $y_ck_en
v 3 4 $x_enb $y_ck_en
w metal3 $m3_w $x_enb $y_ck_en $X(clkbuf) $y_ck_en
# EN_TAIL: seq (left edge) -> row gap -> channel A -> up -> TopMetal2 over the core -> left strip -> core pin
lassign $y_sig y_ib y_et
set x_left_ib [expr {$sp_x1 + 5.0}]; set x_left_et [expr {$x_left_ib + 4.5}]
set y_seq_ent [Pcy seq EN_TAIL]
w metal3 $m3_w $X(seq) $y_seq_ent $xg1 $y_seq_ent
v 3 4 $xg1 $y_seq_ent
w metal4 $m4_w $xg1 $y_seq_ent $xg1 $yg_ent
v 3 4 $xg1 $yg_ent
w metal3 $m3_w $xg1 $yg_ent $x_entail $yg_ent
v 3 4 $x_entail $yg_ent
w metal4 $m4_w $x_entail $yg_ent $x_entail $y_et
v 4 7 $x_entail $y_et
w metal7 $tm2_w $x_entail $y_et $x_left_et $y_et
v 4 7 $x_left_et $y_et
set y_core_ent [Pcy core EN_TAIL]
w metal4 $m4_w $x_left_et $y_et $x_left_et $y_core_ent
v 3 4 $x_left_et $y_core_ent
w metal3 $m3_w $x_left_et $y_core_ent $core_x $y_core_ent
# IBIAS: bias IBIAS_OUT (left edge, mirrored) -> channel A -> up -> TopMetal2 over the core -> core IBIAS
set y_bias_ib [Pcy bias IBIAS_OUT]
w metal3 $m3_w $X(bias) $y_bias_ib $x_ibias $y_bias_ib
v 3 4 $x_ibias $y_bias_ib
w metal4 $m4_w $x_ibias $y_bias_ib $x_ibias $y_ib
v 4 7 $x_ibias $y_ib
if {$fault eq "ibias_open"} {
    set xcut [expr {($core_x + [W core]/2.0)}]
    w metal7 $tm2_w $x_ibias $y_ib [expr {$xcut + 2.0}] $y_ib
    w metal7 $tm2_w [expr {$xcut - 2.0}] $y_ib $x_left_ib $y_ib
} else {
    w metal7 $tm2_w $x_ibias $y_ib $x_left_ib $y_ib
}
v 4 7 $x_left_ib $y_ib
set y_core_ib [Pcy core IBIAS]
w metal4 $m4_w $x_left_ib $y_ib $x_left_ib $y_core_ib
v 3 4 $x_left_ib $y_core_ib
w metal3 $m3_w $x_left_ib $y_core_ib $core_x $y_core_ib
# EN: seq (mirrored: right edge) -> right edge of the outline
lassign [P seq EN] - - - sx1 -
set y_en [Pcy seq EN]
w metal3 $m3_w $sx1 $y_en [expr {$x_vddr1 - $m3_w/2.0}] $y_en
# CLK: clkbuf right edge -> right edge of the outline
lassign [P clkbuf CLK] - - - cx1 -
set y_clk [Pcy clkbuf CLK]
w metal3 $m3_w $cx1 $y_clk [expr {$x_vddr1 - $m3_w/2.0}] $y_clk
# BAND[i] = bank B<i>: left edge of the bank -> left edge of the outline
foreach i {0 1 2 3} {
    set y_b($i) [Pcy bank B$i]
    w metal3 $m3_w [expr {$fx0 + $m3_w/2.0}] $y_b($i) $bank_x $y_b($i)   ;# wire ends extend w/2: stop at the edge
}

# ---- pins (index = position in ablo_top.sch's .subckt: EN BAND[3] BAND[2] BAND[1] BAND[0] VDD VSS TANKP TANKN CLK)
set hp [expr {$m3_w/2.0}]
pin EN metal3 [expr {$x_vddr1 - 0.6}] [expr {$y_en - $hp}] $x_vddr1 [expr {$y_en + $hp}] 1 in
foreach i {3 2 1 0} idx {2 3 4 5} {
    pin BAND\[$i\] metal3 $fx0 [expr {$y_b($i) - $hp}] [expr {$fx0 + 0.6}] [expr {$y_b($i) + $hp}] $idx in
}
pin VDD metal7 $x_vddr0 $vstrap_y0 $x_vddr1 $vplate_y1 6 power
pin VSS metal4 $sp_x0 $ybot $sp_x1 [expr {$fy0 + 4.0}] 7 ground
pin TANKP metal6 $plate_x0 $plate_y0 $plate_x1 $plate_y1 8 inout
pin TANKN metal6 [mx $plate_x1] $plate_y0 [mx $plate_x0] $plate_y1 9 inout
pin CLK metal3 [expr {$x_vddr1 - 0.6}] [expr {$y_clk - $hp}] $x_vddr1 [expr {$y_clk + $hp}] 10 out

set ox0 $fx0; set ox1 $fx1; set oy0 $ybot; set oy1 $fy1
puts [format "ablo_top: outline %.2f x %.2f um = %.5f mm2 (spiral frame %.2f..%.2f, bank bottom %.2f)" \
    [expr {$ox1-$ox0}] [expr {$oy1-$oy0}] [expr {($ox1-$ox0)*($oy1-$oy0)*1e-6}] $fx0 $fx1 $ybot]
lay::write_gds $::env(LAYOUT_GDS)
# the block cells exactly as signed off: Magic's database is not their GDS (the .mag drops the rppd
# contact-bar hints, a GDS read drops the spiral's IND layers), so every cell that a block's (or the spiral's)
# GDS defines is taken from that GDS, byte for byte, with its GDS-only layers (EXTBlock, IND pins and texts)
source [file join $root scripts lib gds_cells.tcl]
set g $::env(LAYOUT_GDS)
set nrep 0
foreach d [concat [lmap b $blocks {file join $bdir $b $b.gds}] [list $spiral_gds]] {
    set done [gdscells::replace $g $g.rep $d]
    file rename -force $g.rep $g
    incr nrep [llength $done]
}
puts "ablo_top: $nrep block cells taken from the blocks' own GDS files"
