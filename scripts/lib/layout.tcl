# scripts/lib/layout.tcl — Magic-side layout library for the block generators (blocks/<block>/layout/*.tcl).
# Sourced INSIDE Magic (batch: magic -dnull -noconsole -rcfile <kit magicrc>) by scripts/gen_layout.tcl,
# which runs a block's generator in build/<block>/magic (scratch, gencell .mag files land there).
# All coordinates are microns, snapped to the 5 nm grid. docs/layout_flow.md explains the conventions.
#
#   lay::begin CELL                    start (or restart) the top cell CELL and make it the edit cell
#   lay::mos NAME TYPE X Y ORIENT w W l L ?ng NG? ?m M? ?gate top|bottom|both? ?gx GX? ?xp PARAMS? -> device dict
#        TYPE nmos|pmos (kit sg13_lv_*), schematic parameters: w = TOTAL width (xschem/kit convention),
#        ng fingers (gencell w = W/ng per finger); the gate contact row is on the `gate` side(s);
#        gx: shift the device in x so that its first gate contact is centred on x = GX.
#        xp: extra gencell parameters {key value ...} passed as they are (e.g. gate_to_polycont 0.3: the kit
#        generator's gate contact sits too close to the column metal of very narrow devices, M1.b).
#        Source/drain columns reach metal2 (stubs lengthened to the 0.144 um2 minimum area), gates metal1.
#   lay::device NAME GENCELL X Y ORIENT PARAMS     any kit gencell (rppd, cap_cmim, ...) -> device dict
#        The bounding box of the placed instance has its lower-left corner at (X, Y); ORIENT is
#        N (as drawn), FN (mirrored left-right), FS (mirrored top-bottom), S (rotated 180).
#        Device dict: name, cell, bbox {x0 y0 x1 y1}, term {LABEL {m1 {x0 y0 x1 y1} m2 {...} pt {x y}}}
#        (LABEL = the gencell's terminal label: D S G for one finger, D0 S1 G0 ... for several;
#        each terminal gives the bounding box of its metal on every metal it reaches, and the label point).
#   lay::shift DEV DX DY               move a placed device, returns the updated dict (e.g. to align gates)
#   lay::col DEV I ?LAYER?             MOS source/drain column I (0 = leftmost as placed), default metal2
#   lay::gate DEV I ?LAYER?            MOS gate contact I (by x, then y), default metal1
#   lay::term DEV LABEL ?LAYER?        bbox of a terminal on LAYER (m1..m6; default the highest it reaches)
#   lay::cx BOX / lay::cy BOX          centre of a box
#   lay::rect LAYER X0 Y0 X1 Y1        paint one rectangle (any Magic type)
#   lay::wire LAYER W X0 Y0 X1 Y1 ...  Manhattan path of width W through the points (ends extended W/2)
#   lay::via FROM TO X Y               via stack centred at (X,Y) from metal FROM to metal TO (1..7,
#                                      6 = TopMetal1, 7 = TopMetal2); one cut per level, pads sized per level
#   lay::ptap_ring X0 Y0 X1 Y1 ?W? ?GAPS?  closed p+ substrate-tap ring (psd + contacts + metal1), outer
#                                      edge given, W default 0.6 um; GAPS: bottom-side x intervals without metal1
#   lay::ntap_ring X0 Y0 X1 Y1 ?W? ?GAPS?  the same in n+ inside an n-well covering the ring and its inside
#   lay::pin NAME LAYER X0 Y0 X1 Y1 INDEX DIR   label + port on LAYER (metal1..metal7); INDEX = position in
#                                      the schematic's pin list (1-based); DIR in|out|inout|power|ground
#   lay::marker L D X0 Y0 X1 Y1 ?CELL? a GDS-only box on layer L/D in CELL (default top; layers Magic cannot
#                                      write; lay::device adds EXTBlock 111/0 to every rppd cell by itself)
#   lay::write_gds PATH                write the edit cell (with its gencell children) to PATH, and save the
#                                      Magic database (.mag) of every cell in Magic's current directory
# Any error stops the generator (gen_layout.tcl prints it and writes no GDS).
namespace eval lay {
    variable grid 0.005     ;# um, manufacturing grid
    variable top ""
    variable devs {}        ;# placed instance names (checked unique)
    # Magic types that carry each metal (contacts count on both metals they join)
    variable metal_types [dict create \
        m1 {metal1 rmetal1 ndiffc pdiffc polycont psubdiffcont nsubdiffcont ptapdiffcont ntapdiffcont via1} \
        m2 {metal2 rmetal2 via1 via2} m3 {metal3 rmetal3 via2 via3} m4 {metal4 rmetal4 via3 via4} \
        m5 {metal5 rmetal5 via4 via5 mimcap} m6 {metal6 rmetal6 via5 via6 mimcapcontact}]
    variable markers {}     ;# GDS-only boxes {L D x0 y0 x1 y1} added by gen_layout.tcl after Magic
    variable metal_name [dict create 1 metal1 2 metal2 3 metal3 4 metal4 5 metal5 6 metal6 7 metal7]
}

proc lay::g {v} {
    variable grid
    return [format %.3f [expr {round(double($v)/$grid)*$grid}]]
}
proc lay::setbox {x0 y0 x1 y1} {
    foreach v {x0 y0 x1 y1} { set $v [g [set $v]] }
    if {$x1 < $x0} { lassign [list $x1 $x0] x0 x1 }
    if {$y1 < $y0} { lassign [list $y1 $y0] y0 y1 }
    ::magic::box values ${x0}um ${y0}um ${x1}um ${y1}um
}
proc lay::cx {b} { return [expr {([lindex $b 0]+[lindex $b 2])/2.0}] }
proc lay::cy {b} { return [expr {([lindex $b 1]+[lindex $b 3])/2.0}] }

proc lay::begin {cell} {
    variable top $cell
    variable devs {}
    variable markers {}
    variable pins
    array unset pins
    load $cell
    catch {::magic::snap internal}   ;# box coordinates on the 5 nm internal grid (returns an empty error in batch)
    ::magic::box values 0 0 0 0
}

proc lay::rect {layer x0 y0 x1 y1} {
    if {abs($x1-$x0) < 1e-9 || abs($y1-$y0) < 1e-9} { error "lay::rect: empty $layer rectangle ($x0 $y0 $x1 $y1)" }
    setbox $x0 $y0 $x1 $y1
    paint $layer
}

proc lay::wire {layer w args} {
    if {[llength $args] < 4 || [llength $args] % 2} { error "lay::wire: need at least two x y points, got '$args'" }
    set h [expr {$w/2.0}]
    foreach {x0 y0} [lrange $args 0 1] break
    foreach {x1 y1} [lrange $args 2 end] {
        if {abs($x1-$x0) > 1e-9 && abs($y1-$y0) > 1e-9} { error "lay::wire: segment ($x0,$y0)-($x1,$y1) is not Manhattan" }
        rect $layer [expr {min($x0,$x1)-$h}] [expr {min($y0,$y1)-$h}] [expr {max($x0,$x1)+$h}] [expr {max($y0,$y1)+$h}]
        set x0 $x1; set y0 $y1
    }
}

# via stack from metal FROM to metal TO (1..7; 6 = TopMetal1, 7 = TopMetal2). Per cut level l (via l joins
# metal l and l+1): Magic's cut box and the pads it needs below and above. Levels 1-4: 0.2 um box (Magic
# draws the 0.19 um cut), 0.4 um pads (0.1 um all round covers V1.c1, M2.c1 ..., and 0.16 um2 the minimum
# areas). Level 5 (TopVia1): 0.62 um box, TopMetal1 pad 1.64 um (TM1.a; TV1.d asks 0.32 um round the box).
# Level 6 (TopVia2): 1.9 um box, TopMetal2 pad 2.0 um (TM2.a). Each metal's pad is the largest it needs.
proc lay::via {from to x y} {
    variable metal_name
    if {$from > $to} { lassign [list $to $from] from to }
    if {$from < 1 || $to > 7 || $from == $to} { error "lay::via: metals $from..$to, need 1 <= from < to <= 7" }
    set box   {- 0.2 0.2 0.2 0.2 0.62 1.9}
    set below {- 0.4 0.4 0.4 0.4 0.62 1.9}
    set above {- 0.4 0.4 0.4 0.4 1.64 2.0}
    for {set m $from} {$m <= $to} {incr m} {
        set p 0.0
        if {$m < $to} { set p [expr {max($p, [lindex $below $m])}] }
        if {$m > $from} { set p [expr {max($p, [lindex $above [expr {$m-1}]])}] }
        set h [expr {$p/2.0}]
        rect [dict get $metal_name $m] [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    }
    for {set l $from} {$l < $to} {incr l} {
        set h [expr {[lindex $box $l]/2.0}]
        rect via$l [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    }
}

# ---- devices ---------------------------------------------------------------------------------------
# reads the rectangles and labels of a saved .mag (internal units, 5 nm with magscale 1 2)
proc lay::read_mag {file} {
    set f [open $file]; set txt [read $f]; close $f
    set unit 0.01   ;# no magscale line: internal unit = lambda = 10 nm
    if {[regexp -line {^magscale (\d+) (\d+)} $txt -> a b]} { set unit [expr {0.01*$a/$b}] }
    set rects {}; set labels {}; set layer ""
    foreach line [split $txt \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend rects [list $layer [expr {$a*$unit}] [expr {$b*$unit}] [expr {$c*$unit}] [expr {$d*$unit}]]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> ll a b c d name]} {
            lappend labels [list $name $ll [expr {($a+$c)*$unit/2.0}] [expr {($b+$d)*$unit/2.0}]]
        }
    }
    return [list $rects $labels]
}
# bounding box of the connected group of rects (touching or overlapping) that contains point (x,y)
proc lay::group_bbox {rects x y} {
    set eps 1e-6
    set in {}; set rest {}
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        if {$x >= $x0-$eps && $x <= $x1+$eps && $y >= $y0-$eps && $y <= $y1+$eps} { lappend in $r } else { lappend rest $r }
    }
    if {![llength $in]} { return {} }
    set grew 1
    while {$grew} {
        set grew 0; set keep {}
        foreach r $rest {
            lassign $r a0 b0 a1 b1
            set hit 0
            foreach q $in {
                lassign $q c0 d0 c1 d1
                if {$a0 <= $c1+$eps && $c0 <= $a1+$eps && $b0 <= $d1+$eps && $d0 <= $b1+$eps} { set hit 1; break }
            }
            if {$hit} { lappend in $r; set grew 1 } else { lappend keep $r }
        }
        set rest $keep
    }
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach q $in {
        lassign $q a b c d
        set x0 [expr {min($x0,$a)}]; set y0 [expr {min($y0,$b)}]; set x1 [expr {max($x1,$c)}]; set y1 [expr {max($y1,$d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}
# child -> parent coordinates for orientation ORIENT and translation (tx, ty)
proc lay::xf {orient tx ty x y} {
    switch -- $orient {
        N  { return [list [expr {$x+$tx}] [expr {$y+$ty}]] }
        FN { return [list [expr {-$x+$tx}] [expr {$y+$ty}]] }
        FS { return [list [expr {$x+$tx}] [expr {-$y+$ty}]] }
        S  { return [list [expr {-$x+$tx}] [expr {-$y+$ty}]] }
    }
}
proc lay::xf_box {orient tx ty b} {
    lassign $b x0 y0 x1 y1
    lassign [xf $orient $tx $ty $x0 $y0] a b
    lassign [xf $orient $tx $ty $x1 $y1] c d
    return [list [g [expr {min($a,$c)}]] [g [expr {min($b,$d)}]] [g [expr {max($a,$c)}]] [g [expr {max($b,$d)}]]]
}

proc lay::device {name gencell x y orient params} {
    variable devs; variable top; variable metal_types
    if {$name eq ""} { error "lay::device: an instance NAME is required (schematic name)" }
    if {$name in $devs} { error "lay::device: instance name '$name' used twice" }
    if {$orient ni {N FN FS S}} { error "lay::device $name: orientation '$orient' (use N, FN, FS or S)" }
    lappend devs $name
    set x [g $x]; set y [g $y]
    # created with its lower-left at the target (Magic refuses an identical cell on top of another)
    ::magic::box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell $gencell $name {*}$params
    set cell [instance list celldef $name]
    if {$cell eq ""} { error "lay::device $name: gencell $gencell placed no instance (params: $params)" }
    # the kit's *_check silently clamps out-of-range values: require every asked value back
    set got [cellname list property $cell parameters]
    foreach {k v} $params {
        if {![dict exists $got $k]} { error "lay::device $name: $gencell has no parameter '$k'" }
        set g [dict get $got $k]
        if {[string is double -strict $v] && [string is double -strict $g]} {
            if {abs($g-$v) > 1e-6*max(1.0,abs($v))} { error "lay::device $name: $gencell $k = $v asked, the generator drew $g (out of its range)" }
        } elseif {$g ne $v} { error "lay::device $name: $gencell $k = '$v' asked, the generator drew '$g'" }
    }
    # geometry of the child, from its .mag (written into the scratch run dir)
    if {![file exists $cell.mag]} { writeall force $cell }
    if {![file exists $cell.mag]} { error "lay::device $name: could not write $cell.mag in [pwd]" }
    lassign [read_mag $cell.mag] rects labels
    set cx0 1e9; set cy0 1e9; set cx1 -1e9; set cy1 -1e9
    foreach r $rects {
        lassign $r l a b c d
        if {$l eq "checkpaint"} continue
        set cx0 [expr {min($cx0,$a)}]; set cy0 [expr {min($cy0,$b)}]; set cx1 [expr {max($cx1,$c)}]; set cy1 [expr {max($cy1,$d)}]
    }
    # orient and move the instance; translation so that the transformed bbox starts at (x, y)
    select cell $name
    switch -- $orient {
        FN { sideways }
        FS { upsidedown }
        S  { upsidedown; sideways }
    }
    lassign [xf $orient 0 0 $cx0 $cy0] a b
    lassign [xf $orient 0 0 $cx1 $cy1] c d
    set tx [expr {$x - min($a,$c)}]; set ty [expr {$y - min($b,$d)}]
    select cell $name
    move to ${x}um ${y}um
    select cell $name
    set want [xf_box $orient $tx $ty [list $cx0 $cy0 $cx1 $cy1]]
    # Magic's box values are in its current units: compare via microns
    set pb [lmap v [magic_box_um] {g $v}]
    if {$pb ne $want} { error "lay::device $name: placed at {$pb}, expected {$want} (orientation $orient)" }
    select clear
    # terminals
    set term [dict create]
    foreach lab $labels {
        lassign $lab lname ltype lx ly
        set t [dict create pt [xf $orient $tx $ty $lx $ly]]
        dict for {m types} $metal_types {
            set rs {}
            foreach r $rects { if {[lindex $r 0] in $types} { lappend rs [lrange $r 1 4] } }
            set g [group_bbox $rs $lx $ly]
            if {[llength $g]} { dict set t $m [xf_box $orient $tx $ty $g] }
        }
        # a label on a non-metal type (e.g. the cap's mimcap plate): let the label's metal reach it
        dict set term $lname $t
    }
    # diffusion-contact columns (left to right after orientation) and gate contacts, with their metals
    set cols {}; set gates {}
    foreach {kind types} {col {ndiffc pdiffc} gate {polycont}} {
        set rs {}
        foreach r $rects { if {[lindex $r 0] in $types} { lappend rs [lrange $r 1 4] } }
        foreach grp [groups $rs] {
            set px [expr {([lindex $grp 0]+[lindex $grp 2])/2.0}]; set py [expr {([lindex $grp 1]+[lindex $grp 3])/2.0}]
            set t [dict create pt [xf $orient $tx $ty $px $py]]
            dict for {m mt} $metal_types {
                set ms {}
                foreach r $rects { if {[lindex $r 0] in $mt} { lappend ms [lrange $r 1 4] } }
                set gb [group_bbox $ms $px $py]
                if {[llength $gb]} { dict set t $m [xf_box $orient $tx $ty $gb] }
            }
            if {$kind eq "col"} { lappend cols $t } else { lappend gates $t }
        }
    }
    set cols [lsort -command lay::by_pt $cols]
    set gates [lsort -command lay::by_pt $gates]
    # rppd/rsil/rhigh: Magic's GDS output omits EXTBlock (111/0), which both the KLayout LVS deck and Magic's
    # own GDS reader need to recognise the resistor: add it as the kit's cifout rule means it (the
    # resistor's poly, body and heads, grown 0.18 um; neighbouring segments merge)
    if {[string match *::rppd $gencell] || [string match *::rsil $gencell] || [string match *::rhigh $gencell]} {
        set ps {}
        foreach r $rects { if {[lindex $r 0] in {poly polycont ppolyres npolyres xpolyres}} { lappend ps [lrange $r 1 4] } }
        if {![llength $ps]} { error "lay::device $name: no poly found in the $gencell cell" }
        set b0 1e9; set b1 1e9; set b2 -1e9; set b3 -1e9
        foreach r $ps { lassign $r a b c d; set b0 [expr {min($b0,$a)}]; set b1 [expr {min($b1,$b)}]; set b2 [expr {max($b2,$c)}]; set b3 [expr {max($b3,$d)}] }
        # in the resistor's own cell: Magic's GDS reader builds the resistor type per cell
        marker 111 0 [expr {$b0-0.18}] [expr {$b1-0.18}] [expr {$b2+0.18}] [expr {$b3+0.18}] $cell
    }
    return [dict create name $name cell $cell bbox $want term $term orient $orient cols $cols gates $gates]
}
# a GDS-only box (layer L datatype D) in CELL (default the top cell; coordinates of that cell), for
# mask/marker layers Magic's cifout does not write
proc lay::marker {L D x0 y0 x1 y1 {cell ""}} {
    variable markers; variable top
    if {$cell eq ""} { set cell $top }
    set e [list box $L $D [g $x0] [g $y0] [g $x1] [g $y1]]
    if {[lsearch -exact $markers [list $cell $e]] < 0} { lappend markers [list $cell $e] }
}
# order of terminal dicts: by x of the point, then by y
proc lay::by_pt {a b} {
    lassign [dict get $a pt] ax ay; lassign [dict get $b pt] bx by
    if {abs($ax-$bx) > 1e-6} { return [expr {$ax < $bx ? -1 : 1}] }
    return [expr {$ay < $by ? -1 : ($ay > $by ? 1 : 0)}]
}
# connected groups (touching/overlapping) of a list of boxes -> list of group bounding boxes
proc lay::groups {boxes} {
    set out {}
    while {[llength $boxes]} {
        lassign [lindex $boxes 0] x0 y0 x1 y1
        set gb [group_bbox $boxes [expr {($x0+$x1)/2.0}] [expr {($y0+$y1)/2.0}]]
        lappend out $gb
        set rest {}
        foreach b $boxes {
            lassign $b a0 b0 a1 b1
            if {!($a0 >= [lindex $gb 0]-1e-6 && $a1 <= [lindex $gb 2]+1e-6 && $b0 >= [lindex $gb 1]-1e-6 && $b1 <= [lindex $gb 3]+1e-6)} { lappend rest $b }
        }
        set boxes $rest
    }
    return $out
}
# the current box in microns whatever Magic's display units are
proc lay::magic_box_um {} {
    set u [units]
    units internal
    set b [::magic::box values]
    units {*}$u
    return [lmap v $b {expr {$v*0.005}}]
}

# move a placed device by (dx, dy) um; returns the updated device dict
proc lay::shift {dev dx dy} {
    set dx [g $dx]; set dy [g $dy]
    if {$dx == 0 && $dy == 0} { return $dev }
    set name [dict get $dev name]
    select cell $name
    lassign [dict get $dev bbox] x0 y0
    move to [g [expr {$x0+$dx}]]um [g [expr {$y0+$dy}]]um
    select clear
    set sh [list N $dx $dy]
    dict set dev bbox [xf_box N $dx $dy [dict get $dev bbox]]
    set tt [dict create]
    dict for {k t} [dict get $dev term] { dict set tt $k [shift_t $t $dx $dy] }
    dict set dev term $tt
    foreach key {cols gates} { dict set dev $key [lmap t [dict get $dev $key] {shift_t $t $dx $dy}] }
    select cell $name
    if {[lmap v [magic_box_um] {g $v}] ne [dict get $dev bbox]} { error "lay::shift $name: Magic placed it at {[magic_box_um]}, expected {[dict get $dev bbox]}" }
    select clear
    return $dev
}
proc lay::shift_t {t dx dy} {
    set o [dict create]
    dict for {k v} $t {
        if {$k eq "pt"} { dict set o pt [list [expr {[lindex $v 0]+$dx}] [expr {[lindex $v 1]+$dy}]] } else { dict set o $k [xf_box N $dx $dy $v] }
    }
    return $o
}

proc lay::mos {name type x y orient args} {
    array set p {w "" l "" ng 1 m 1 gate both gx "" xp {}}
    foreach {k v} $args {
        if {![info exists p($k)]} { error "lay::mos $name: unknown option '$k' (w l ng m gate gx xp)" }
        set p($k) $v
    }
    if {$type ni {nmos pmos}} { error "lay::mos $name: type '$type' (nmos or pmos)" }
    if {$p(w) eq "" || $p(l) eq ""} { error "lay::mos $name: w and l are required" }
    if {![string is integer -strict $p(ng)] || $p(ng) < 1} { error "lay::mos $name: ng = '$p(ng)' must be an integer >= 1" }
    set wf [expr {double($p(w))/$p(ng)}]
    if {abs($wf/0.005 - round($wf/0.005)) > 1e-6} { error "lay::mos $name: w/ng = $wf um is off the 5 nm grid" }
    switch -- $p(gate) {
        top    { set tb {topc 1 botc 0} }
        bottom { set tb {topc 0 botc 1} }
        both   { set tb {topc 1 botc 1} }
        default { error "lay::mos $name: gate '$p(gate)' (top, bottom or both)" }
    }
    # gate contacts stay on metal1 (viagate 0): the generator routes them; source/drain reach metal2
    set params [list w [format %g $wf] l $p(l) nf $p(ng) m $p(m) {*}$tb viagate 0 viasrc 100 viadrn 100 {*}$p(xp)]
    set dev [device $name sg13g2::sg13_lv_$type $x $y $orient $params]
    # gx: put the first gate contact's centre at x = gx (aligns a PMOS over its NMOS: the generator's cell
    # width depends on w, so equal X would not align the gates)
    if {$p(gx) ne ""} { set dev [shift $dev [expr {$p(gx) - [cx [gate $dev 0]]}] 0] }
    # narrow devices: the generator's metal2 column stubs are under the 0.144 um2 minimum area (M2.d, e.g.
    # 0.2 x 0.44 um at w = 0.5 um): lengthen each stub symmetrically to 0.75 um
    set cols {}
    foreach c [dict get $dev cols] {
        if {[dict exists $c m2]} {
            lassign [dict get $c m2] a b cc d
            if {($cc-$a)*($d-$b) < 0.144} {
                set ym [expr {($b+$d)/2.0}]; set h [expr {max(($d-$b)/2.0, 0.375)}]
                set nb [list $a [g [expr {$ym-$h}]] $cc [g [expr {$ym+$h}]]]
                rect metal2 {*}$nb
                dict set c m2 $nb
            }
        }
        lappend cols $c
    }
    dict set dev cols $cols
    return $dev
}

proc lay::term {dev label {layer ""}} {
    set t [dict get $dev term]
    if {![dict exists $t $label]} { error "lay::term: [dict get $dev name] has no terminal '$label' (has: [dict keys $t])" }
    return [pick [dict get $dev name] $label [dict get $t $label] $layer]
}
# MOS source/drain column I (0 = leftmost as placed) and gate contact I (sorted by x, then y)
proc lay::col {dev i {layer m2}} {
    set c [dict get $dev cols]
    if {$i < 0 || $i >= [llength $c]} { error "lay::col: [dict get $dev name] has [llength $c] diffusion columns, asked $i" }
    return [pick [dict get $dev name] col$i [lindex $c $i] $layer]
}
proc lay::gate {dev i {layer m1}} {
    set c [dict get $dev gates]
    if {$i < 0 || $i >= [llength $c]} { error "lay::gate: [dict get $dev name] has [llength $c] gate contacts, asked $i" }
    return [pick [dict get $dev name] gate$i [lindex $c $i] $layer]
}
proc lay::pick {dname label t layer} {
    if {$layer eq ""} {
        foreach m {m6 m5 m4 m3 m2 m1} { if {[dict exists $t $m]} { return [dict get $t $m] } }
        error "lay: $dname $label reaches no metal"
    }
    if {![dict exists $t $layer]} { error "lay: $dname $label does not reach $layer" }
    return [dict get $t $layer]
}

# ---- rings -----------------------------------------------------------------------------------------
# tap ring of width w whose OUTER edge is (x0,y0)-(x1,y1): diffusion over the full width, a contact strip
# inset 0.15 um, metal1 over the full width. gaps: x intervals {{xa xb} ...} of the BOTTOM side where the
# metal1 and contacts are left out (diffusion stays continuous) so that metal1 can cross the ring there
# (e.g. the gate lines from an NMOS row into a PMOS row inside an n-well ring).
proc lay::tap_ring {diff cont x0 y0 x1 y1 w gaps} {
    if {$x1-$x0 < 3*$w || $y1-$y0 < 3*$w} { error "lay::tap_ring: ring ($x0 $y0 $x1 $y1) too small for width $w" }
    set i 0.15; set c [expr {$w-2*$i}]
    set a0 [expr {$x0+$i}]; set b0 [expr {$y0+$i}]; set a1 [expr {$x1-$i}]; set b1 [expr {$y1-$i}]
    foreach s [list [list $x0 $y0 $x1 [expr {$y0+$w}]] [list $x0 [expr {$y1-$w}] $x1 $y1] \
                   [list $x0 $y0 [expr {$x0+$w}] $y1] [list [expr {$x1-$w}] $y0 $x1 $y1]] { rect $diff {*}$s }
    # top, left, right sides: metal1 + contacts
    rect metal1 $x0 [expr {$y1-$w}] $x1 $y1
    rect metal1 $x0 $y0 [expr {$x0+$w}] $y1
    rect metal1 [expr {$x1-$w}] $y0 $x1 $y1
    rect $cont $a0 [expr {$b1-$c}] $a1 $b1
    rect $cont $a0 $b0 [expr {$a0+$c}] $b1
    rect $cont [expr {$a1-$c}] $b0 $a1 $b1
    # bottom side: metal1 and contacts between the gaps (contacts keep 0.2 um inside the metal ends)
    set segs [list [list $x0 $x1]]
    foreach gp [lsort -real -index 0 $gaps] {
        lassign $gp ga gb
        set last [lindex $segs end]
        if {$ga < [lindex $last 0] + $w || $gb > [lindex $last 1] - $w} { error "lay::tap_ring: gap {$ga $gb} outside the bottom side or overlapping" }
        set segs [lreplace $segs end end [list [lindex $last 0] $ga] [list $gb [lindex $last 1]]]
    }
    foreach sg $segs {
        lassign $sg sa sb
        rect metal1 $sa $y0 $sb [expr {$y0+$w}]
        set ca [expr {max($sa+0.2, $a0)}]; set cb [expr {min($sb-0.2, $a1)}]
        if {$cb - $ca >= 0.16} { rect $cont $ca $b0 $cb [expr {$b0+$c}] }
    }
}
proc lay::ptap_ring {x0 y0 x1 y1 {w 0.6} {gaps {}}} { tap_ring psd psc $x0 $y0 $x1 $y1 $w $gaps }
# n-well tap ring: (x0,y0)-(x1,y1) is the outer edge of the n+ ring; the n-well covers the ring and its
# whole inside and extends 0.31 um beyond the n+ diffusion (NW.e).
proc lay::ntap_ring {x0 y0 x1 y1 {w 0.6} {gaps {}}} {
    set e 0.31
    rect nwell [expr {$x0-$e}] [expr {$y0-$e}] [expr {$x1+$e}] [expr {$y1+$e}]
    tap_ring nsd nsc $x0 $y0 $x1 $y1 $w $gaps
}

# ---- pins and output ---------------------------------------------------------------------------------
proc lay::pin {name layer x0 y0 x1 y1 index dir} {
    variable pins
    set cls [dict create in input out output inout bidirectional power bidirectional ground bidirectional]
    if {![dict exists $cls $dir]} { error "lay::pin $name: direction '$dir' (in, out, inout, power, ground)" }
    if {[info exists pins($index)]} { error "lay::pin $name: port index $index already used by $pins($index)" }
    set pins($index) $name
    variable top
    puts [format "%s: pin %d %-8s %-7s %-6s %.3f %.3f %.3f %.3f" $top $index $name $dir $layer $x0 $y0 $x1 $y1]
    setbox $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make $index
    port class [dict get $cls $dir]
    if {$dir in {power ground}} { port use $dir } else { port use signal }
    select clear
}

proc lay::write_gds {path} {
    variable top
    load $top
    select top cell
    file mkdir [file dirname $path]
    gds write $path
    if {![file exists $path]} { error "lay::write_gds: Magic wrote no $path" }
    # GDS-only boxes: written beside the GDS for gen_layout.tcl to insert into the top cell
    variable markers
    set f [open $path.markers w]; puts $f $markers; close $f
    # the Magic database as well (in Magic's current directory, the generator's scratch run dir):
    # scripts/drc_magic.tcl -mag checks it
    writeall force
}

# ---- schematic ---------------------------------------------------------------------------------------
# lay::sch_devices FILE.sch -> dict NAME -> dict {sym SYMBOL w_um W l_um L ng NG m M} for every kit device
# (sg13g2_pr/*) of an xschem schematic, so that a generator places exactly the schematic's sizes.
proc lay::sch_devices {file} {
    set f [open $file]; set txt [read $f]; close $f
    set out [dict create]
    foreach {- sym body} [regexp -all -inline {C \{sg13g2_pr/([A-Za-z0-9_]+)\.sym\} [-0-9. ]+ \{([^\}]*)\}} $txt] {
        set p [dict create sym $sym]
        foreach {- k v} [regexp -all -inline {(\w+)=(\S+)} $body] { dict set p $k $v }
        if {![dict exists $p name]} { error "lay::sch_devices: a $sym in $file has no name" }
        foreach k {w l} {
            if {[dict exists $p $k]} { dict set p ${k}_um [si_um [dict get $p $k] "[dict get $p name] $k"] }
        }
        foreach k {ng m} { if {![dict exists $p $k]} { dict set p $k 1 } }
        dict set out [dict get $p name] $p
    }
    if {![dict size $out]} { error "lay::sch_devices: no sg13g2_pr device in $file" }
    return $out
}
# SPICE value (1u, 0.5e-6, 200e-6, 36.5u) -> microns, 3 decimals
proc lay::si_um {v what} {
    if {![regexp -nocase {^([-+0-9.eE]+)([munp]?)$} $v -> n s]} { error "lay: $what = '$v' is not a length" }
    set mult [dict create "" 1e6 m 1e3 u 1.0 n 1e-3 p 1e-6]
    return [format %.4g [expr {$n * [dict get $mult [string tolower $s]]}]]
}
