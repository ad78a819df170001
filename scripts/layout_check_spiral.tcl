#!/usr/bin/env tclsh
# scripts/layout_check_spiral.tcl — measures the spiral GDS and holds it against the geometry file.
# Run: tclsh scripts/layout_check_spiral.tcl [-topcell spiral_ct] [-gds build/spiral/TOPCELL.gds] [-geometry geometry/spiral.tcl]
#                                            [-ct auto|0|1]
#   -ct auto (default): the tapped cell spiral_ct must carry the centre tap, the 2-terminal cell spiral must not
# Reads the GDS with plain Tcl (blocks/spiral/layout/gds.tcl) and measures, independently of the generator:
#   - turns, track widths and spacings: four rays from the IND marker's centre (offset half a grid step so
#     that no ray runs along a shape edge) cross the TopMetal2 tracks; turns = crossings / 4 (each quarter
#     turn crosses exactly one ray), widths = crossing lengths, spacings = gaps, d_out = outermost extent;
#   - the guard frame: on each ray, the Metal1 and Activ crossings beyond the spiral give the clearance to
#     the spiral's outer edge and the frame width; the frame is closed if Metal1, Activ and pSD each cover
#     the whole expected ring (4 sides and corners, area union); it is substrate-tied if every side holds
#     contacts (Cont) and a SUB label sits on its Metal1;
#   - the TopVia2 arrays and the TopMetal1 width (LA lead, underpass, tap lead);
#   - the centre tap (tapped cell): found from the GDS alone (the IND pin 27/2 holding the IND text LC), the
#     lead in that pin's column: its width, its top landing's centre and its TopVia2 array's centre = the tap
#     point, held against the model's ct_x_um / ct_y_um; the landing lies on the track; cut counts and the
#     lead's TopMetal1 / TopMetal2 lengths against ct_via_cuts / ct_lead_*_um; the device text inductor3; the
#     IND pins' order along the edge (the deck numbers inductor3's terminals by x) against ct_port_order,
#     LA/LB pins on TopMetal1 and LC on TopMetal2 (what the kit's inductor3 needs);
#   - model vs layout: the drawn conductor's centre-line length from the union areas of TopMetal2 and
#     TopMetal1 less the tap lead's (area / w; with square-joined corners a path of width w covers exactly
#     w x centre-line length, and each via landing adds w^2/2 on each of the two layers), held against length_um,
#     length_metal_um and length_under_um printed by scripts/spiral_model.tcl on the same geometry file
#     (run as a child process: the model's own output, not a re-computation). TopVia2 cuts vs via_cuts.
# Prints every figure as "measured vs geometry"; exits 1 if any differs (tolerance: one 5 nm grid step).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lib geometry.tcl]
source [file join $root blocks spiral layout gds.tcl]
proc fail {msg} { puts stderr "layout_check_spiral: ERROR: $msg"; exit 1 }

set opt [dict create -gds "" -geometry [file join $root geometry spiral.tcl] -topcell spiral_ct -ct auto]
foreach {k v} $argv {
    if {![dict exists $opt $k] || $v eq ""} { fail "usage: layout_check_spiral.tcl \[-gds F\] \[-geometry F\] \[-topcell C\] \[-ct auto|0|1\]" }
    dict set opt $k $v
}
# the tapped cell spiral_ct (design of record) must carry the tap; the 2-terminal cell spiral (-no-ct) must not
set want_ct [expr {[dict get $opt -ct] eq "auto" ? [dict get $opt -topcell] eq "spiral_ct" : [dict get $opt -ct]}]
if {$want_ct ni {0 1}} { fail "-ct must be auto, 0 or 1" }
if {[dict get $opt -gds] eq ""} { dict set opt -gds [file join $root build spiral [dict get $opt -topcell].gds] }
if {[catch {geometry::load [dict get $opt -geometry]} g]} { fail $g }
if {[catch {gds::read [dict get $opt -gds]} gd]} { fail $gd }
set top [dict get $opt -topcell]
if {![dict exists $gd cells $top]} { fail "cell '$top' not in [dict get $opt -gds]" }
if {[dict get $gd cells $top srefs] > 0} { fail "cell $top has sub-cells; this check reads a flat spiral cell" }

# GDS layer numbers (kit: libs.tech/klayout/tech/sg13g2.lyp)
set L [dict create TopMetal2 {134 0} TopMetal1 {126 0} TopVia2 {133 0} IND {27 0} Activ {1 0} pSD {14 0} \
    Cont {6 0} Metal1 {8 0} Metal1_text {8 25} IND_pin {27 2} IND_text {27 25} TEXT {63 0}]
proc layer {name} { global gd top L; return [gds::rects $gd $top {*}[dict get $L $name]] }
set tol 0.005          ;# one manufacturing-grid step, um
set half_grid 0.0025   ;# ray offset, um: half a grid step, never on a shape edge

set nbad 0
proc report {what meas exp {ok ""}} {
    global tol nbad
    if {$ok eq ""} { set ok [expr {[string is double -strict $meas] && abs($meas - $exp) <= $tol}] }
    puts [format "  %-44s measured %-12s geometry %-12s %s" $what $meas $exp [expr {$ok ? "OK" : "FAIL"}]]
    if {!$ok} { incr ::nbad }
}

# merged intervals of RECTS crossed by a horizontal (axis x) or vertical (axis y) line at coordinate c
proc crossings {rects axis c} {
    set iv {}
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        if {$axis eq "x" && $y0 < $c && $c < $y1} { lappend iv [list $x0 $x1] }
        if {$axis eq "y" && $x0 < $c && $c < $x1} { lappend iv [list $y0 $y1] }
    }
    set out {}
    foreach i [lsort -real -index 0 $iv] {
        if {[llength $out] && [lindex $i 0] <= [lindex $out end 1] + 1e-9} {
            lset out end 1 [expr {max([lindex $out end 1], [lindex $i 1])}]
        } else { lappend out $i }
    }
    return $out
}
# union area of RECTS clipped to box B
proc covered_area {rects b} {
    lassign $b bx0 by0 bx1 by1
    set cl {}; set xs [list $bx0 $bx1]
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        set x0 [expr {max($x0,$bx0)}]; set x1 [expr {min($x1,$bx1)}]
        set y0 [expr {max($y0,$by0)}]; set y1 [expr {min($y1,$by1)}]
        if {$x0 < $x1 && $y0 < $y1} { lappend cl [list $x0 $y0 $x1 $y1]; lappend xs $x0 $x1 }
    }
    set xs [lsort -real -unique $xs]
    set area 0.0
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set xa [lindex $xs $i]; set xb [lindex $xs [expr {$i+1}]]
        set xm [expr {($xa+$xb)/2.0}]
        set len 0.0
        foreach iv [crossings $cl y $xm] { set len [expr {$len + [lindex $iv 1] - [lindex $iv 0]}] }
        set area [expr {$area + $len * ($xb - $xa)}]
    }
    return $area
}

dict with g {}
puts "layout_check_spiral: [dict get $opt -gds] cell $top vs [dict get $opt -geometry]"

# ---- spiral: rays from the IND centre
set ind [layer IND]
if {[llength $ind] != 1} { fail "expected one IND marker (27/0) rectangle, found [llength $ind]" }
lassign [lindex $ind 0] ix0 iy0 ix1 iy1
set cx [expr {($ix0+$ix1)/2.0 + $half_grid}]; set cy [expr {($iy0+$iy1)/2.0 + $half_grid}]
set tm2 [layer TopMetal2]
set hx [crossings $tm2 x $cy]; set vy [crossings $tm2 y $cx]
set rays [dict create \
    left   [lreverse [lmap i $hx {expr {[lindex $i 1] < $cx ? $i : [continue]}}]] \
    right  [lmap i $hx {expr {[lindex $i 0] > $cx ? $i : [continue]}}] \
    bottom [lreverse [lmap i $vy {expr {[lindex $i 1] < $cy ? $i : [continue]}}]] \
    top    [lmap i $vy {expr {[lindex $i 0] > $cy ? $i : [continue]}}]]
set ncross 0; set widths {}; set gaps {}
dict for {dir ivs} $rays {
    if {![llength $ivs]} { fail "no TopMetal2 track crosses the $dir ray from the IND centre" }
    incr ncross [llength $ivs]
    foreach i $ivs { lappend widths [expr {[lindex $i 1] - [lindex $i 0]}] }
    for {set k 1} {$k < [llength $ivs]} {incr k} {
        set a [lindex $ivs [expr {$k-1}]]; set b [lindex $ivs $k]
        lappend gaps [expr {max([lindex $a 0],[lindex $b 0]) - min([lindex $a 1],[lindex $b 1])}]
    }
    puts [format "  %-6s ray: %d tracks" $dir [llength $ivs]]
}
# ray lists: from the centre outward for right/top, inward-sorted reversed for left/bottom (outermost last)
set sx0 [lindex [dict get $rays left] end 0];   set sx1 [lindex [dict get $rays right] end 1]
set sy0 [lindex [dict get $rays bottom] end 0]; set sy1 [lindex [dict get $rays top] end 1]
report "turns (ray crossings / 4)" [expr {$ncross / 4.0}] $n
report "track width, min" [format %.3f [tcl::mathfunc::min {*}$widths]] $w_um
report "track width, max" [format %.3f [tcl::mathfunc::max {*}$widths]] $w_um
if {[llength $gaps]} {
    report "turn-to-turn spacing, min" [format %.3f [tcl::mathfunc::min {*}$gaps]] $s_um
    report "turn-to-turn spacing, max" [format %.3f [tcl::mathfunc::max {*}$gaps]] $s_um
}
report "outer side d_out, x" [format %.3f [expr {$sx1 - $sx0}]] $d_out_um
report "outer side d_out, y" [format %.3f [expr {$sy1 - $sy0}]] $d_out_um
set din_x [expr {[lindex [dict get $rays right] 0 0] - [lindex [dict get $rays left] 0 1]}]
puts [format "  %-44s measured %-12.3f (Mohan d_in %.3f; equal only for whole n)" "inner hole across, x" $din_x [geometry::d_in_um $g]]

# ---- underpass and vias
set tm1 [layer TopMetal1]
set tv2 [layer TopVia2]
report "TopVia2 cuts present" [llength $tv2] "> 0" [expr {[llength $tv2] > 0}]
if {[llength $tm1]} {
    set tw [tcl::mathfunc::min {*}[lmap r $tm1 {expr {min([lindex $r 2]-[lindex $r 0], [lindex $r 3]-[lindex $r 1])}}]]
    report "TopMetal1 width (leads, underpass), min" [format %.3f $tw] $w_um
} else { report "TopMetal1 underpass" none present 0 }

# ---- model vs layout: drawn path length and via cuts against scripts/spiral_model.tcl's figures
if {[catch {exec [info nameofexecutable] [file join $root scripts spiral_model.tcl] [dict get $opt -geometry] 2>@1} mout]} {
    fail "spiral_model.tcl failed on [dict get $opt -geometry]: $mout"
}
proc mval {key} {
    global mout
    if {![regexp -line "^$key\\s+=\\s+(\\S+)" $mout -> v]} { fail "spiral_model.tcl printed no $key" }
    return $v
}
proc bbox_of {rects} {
    set b {}
    foreach r $rects {
        if {$b eq ""} { set b $r; continue }
        set b [list [expr {min([lindex $b 0],[lindex $r 0])}] [expr {min([lindex $b 1],[lindex $r 1])}] \
                    [expr {max([lindex $b 2],[lindex $r 2])}] [expr {max([lindex $b 3],[lindex $r 3])}]]
    }
    return $b
}
set path_vias [mval via_arrays]
set ltol 0.01
proc mreport {what meas exp} {
    global ltol
    set ok [expr {abs($meas - $exp) <= $ltol}]
    puts [format "  %-44s layout %-12.3f model %-12.3f %s" $what $meas $exp [expr {$ok ? "OK" : "FAIL"}]]
    if {!$ok} { incr ::nbad }
}
set n_path_cuts 0
foreach c [split [mval via_cuts] ,] { incr n_path_cuts $c }

# ---- centre tap: found from the GDS (the IND pin whose IND text is LC), measured, held against the model
set a_ct_tm2 0.0; set a_ct_tm1 0.0; set n_ct_cuts 0
set pins {}
foreach b [layer IND_pin] {
    set name ""
    foreach t [gds::texts $gd $top {*}[dict get $L IND_text]] {
        lassign $t tx ty ts
        if {$tx >= [lindex $b 0] && $tx <= [lindex $b 2] && $ty >= [lindex $b 1] && $ty <= [lindex $b 3]} { set name $ts }
    }
    lappend pins [list $name {*}$b]
}
set pins [lsort -real -index 1 $pins]
set devtext [lmap t [gds::texts $gd $top {*}[dict get $L TEXT]] {lindex $t 2}]
set lc [lsearch -inline -index 0 $pins LC]
if {!$want_ct} {
    report "centre tap (2-terminal cell): LC pin" [expr {$lc eq "" ? "absent" : "present"}] absent [expr {$lc eq ""}]
    report "device text (TEXT 63/0)" [join $devtext ,] inductor2 [expr {$devtext eq "inductor2"}]
} elseif {$lc eq ""} {
    puts "  centre tap missing: no IND pin (27/2) with the IND text LC (the model puts the tap at ([mval ct_x_um], [mval ct_y_um]) um)"
    incr nbad
} else {
    report "device text (TEXT 63/0)" [join $devtext ,] inductor3 [expr {$devtext eq "inductor3"}]
    # port order along the IND edge (the deck numbers inductor3's terminals by x) and the layer at each pin
    set order [join [lmap p $pins {lindex $p 0}] ,]
    set morder [string map {CT LC} [mval ct_port_order]]
    report "IND pins left to right (model ct_port_order)" $order $morder [expr {$order eq $morder}]
    foreach p $pins {
        lassign $p name x0 y0 x1 y1
        set lay [expr {$name eq "LC" ? "TopMetal2" : "TopMetal1"}]
        set a [covered_area [layer $lay] [list $x0 $y0 $x1 $y1]]
        report "IND pin $name on $lay (kit inductor3)" [format %.3f $a] [format %.3f [expr {($x1-$x0)*($y1-$y0)}]] \
            [expr {abs($a - ($x1-$x0)*($y1-$y0)) < $tol*$tol}]
    }
    # the tap lead: the TopMetal1 / TopMetal2 shapes in the LC pin's column
    lassign $lc - cx0 - cx1 -
    set col_tm1 [lmap r $tm1 {expr {[lindex $r 0] >= $cx0 - $tol && [lindex $r 2] <= $cx1 + $tol ? $r : [continue]}}]
    set col_tm2 [lmap r $tm2 {expr {[lindex $r 0] >= $cx0 - $tol && [lindex $r 2] <= $cx1 + $tol && [lindex $r 3] <= $sy0 ? $r : [continue]}}]
    if {![llength $col_tm1] || ![llength $col_tm2]} {
        puts "  centre tap lead missing: TopMetal1 [llength $col_tm1] / TopMetal2 [llength $col_tm2] shape(s) above the LC pin"
        incr nbad
    } else {
        lassign [bbox_of $col_tm1] tx0 ty0 tx1 ty1
        set a_ct_tm1 [covered_area $col_tm1 [bbox_of $col_tm1]]
        set a_ct_tm2 [covered_area $col_tm2 [bbox_of $col_tm2]]
        report "tap lead width (TopMetal1)" [format %.3f [expr {$tx1 - $tx0}]] $w_um
        # the tap point: the lead's top landing is w x w centred on it
        set px [expr {($tx0 + $tx1)/2.0}]; set py [expr {$ty1 - $w_um/2.0}]
        report "tap point x (lead's landing centre)" [format %.3f $px] [mval ct_x_um]
        report "tap point y (lead's landing centre)" [format %.3f $py] [mval ct_y_um]
        set land [list [expr {$px - $w_um/2}] [expr {$py - $w_um/2}] [expr {$px + $w_um/2}] [expr {$py + $w_um/2}]]
        report "tap landing lies on the track (TopMetal2 area)" [format %.3f [covered_area $tm2 $land]] [format %.3f [expr {$w_um*$w_um}]]
        set cuts [lmap r $tv2 {expr {[lindex $r 0] >= [lindex $land 0] && [lindex $r 2] <= [lindex $land 2] && [lindex $r 1] >= [lindex $land 1] && [lindex $r 3] <= [lindex $land 3] ? $r : [continue]}}]
        lassign [bbox_of $cuts] vx0 vy0 vx1 vy1
        set mct [split [mval ct_via_cuts] ,]
        report "TopVia2 cuts on the tap (model ct_via_cuts)" [llength $cuts] [lindex $mct 0] [expr {[llength $cuts] == [lindex $mct 0]}]
        if {[llength $cuts]} {
            report "tap TopVia2 array centre x" [format %.3f [expr {($vx0+$vx1)/2.0}]] [mval ct_x_um]
            report "tap TopVia2 array centre y" [format %.3f [expr {($vy0+$vy1)/2.0}]] [mval ct_y_um]
        }
        set n_ct_cuts 0
        foreach r $tv2 { if {[lindex $r 0] >= $cx0 && [lindex $r 2] <= $cx1 && [lindex $r 3] <= $ty1 + $tol} { incr n_ct_cuts } }
        set want_cuts [tcl::mathop::+ {*}$mct]
        report "TopVia2 cuts in the tap lead (model ct_via_cuts)" $n_ct_cuts $want_cuts [expr {$n_ct_cuts == $want_cuts}]
        # lead lengths: the TopMetal1 part has a w/2 landing at each via, the TopMetal2 part one at its via
        mreport "tap lead length, TopMetal1" [expr {$a_ct_tm1/$w_um - $w_um}] [mval ct_lead_under_um]
        mreport "tap lead length, TopMetal2" [expr {$a_ct_tm2/$w_um - $w_um/2.0}] [mval ct_lead_metal_um]
    }
}

# ---- model vs layout: the LA-LB path (the tap lead's shapes taken out)
set a_tm2 [expr {([llength $tm2] ? [covered_area $tm2 [bbox_of $tm2]] : 0.0) - $a_ct_tm2}]
set a_tm1 [expr {([llength $tm1] ? [covered_area $tm1 [bbox_of $tm1]] : 0.0) - $a_ct_tm1}]
set l_tm2 [expr {$a_tm2/$w_um - $path_vias*$w_um/2.0}]
set l_tm1 [expr {$a_tm1/$w_um - $path_vias*$w_um/2.0}]
puts [format "  drawn areas (path): TopMetal2 %.3f um2, TopMetal1 %.3f um2 (w = %s um, %d via landing(s))" $a_tm2 $a_tm1 $w_um $path_vias]
mreport "path length, TopMetal2 (turns)" $l_tm2 [mval length_metal_um]
mreport "path length, TopMetal1 (LA lead, underpass)" $l_tm1 [mval length_under_um]
mreport "path length, total = model length_um" [expr {$l_tm2 + $l_tm1}] [mval length_um]
set exp_cuts [expr {$n_path_cuts + ($want_ct ? [tcl::mathop::+ {*}[split [mval ct_via_cuts] ,]] : 0)}]
report "TopVia2 cuts vs model via_cuts (+ ct_via_cuts)" [llength $tv2] $exp_cuts [expr {[llength $tv2] == $exp_cuts}]

# ---- guard frame
set m1 [layer Metal1]; set act [layer Activ]; set psd [layer pSD]
set gi [list [expr {$sx0-$guard_clear_um}] [expr {$sy0-$guard_clear_um}] [expr {$sx1+$guard_clear_um}] [expr {$sy1+$guard_clear_um}]]
set go [list [expr {[lindex $gi 0]-$guard_w_um}] [expr {[lindex $gi 1]-$guard_w_um}] [expr {[lindex $gi 2]+$guard_w_um}] [expr {[lindex $gi 3]+$guard_w_um}]]
lassign $gi a0 b0 a1 b1; lassign $go o0 p0 o1 p1
set sides [dict create bottom [list $o0 $p0 $o1 $b0] top [list $o0 $b1 $o1 $p1] left [list $o0 $b0 $a0 $b1] right [list $a1 $b0 $o1 $b1]]
if {![llength $m1] && ![llength $act]} {
    puts "  guard frame missing: no Metal1 and no Activ in the cell (geometry: closed substrate-tap frame at guard_clear_um = $guard_clear_um um, guard_w_um = $guard_w_um um)"
    incr nbad
} else {
    # clearance and width on each ray, Metal1 and Activ
    foreach lname {Metal1 Activ} rl [list $m1 $act] {
        set h [crossings $rl x $cy]; set v [crossings $rl y $cx]
        foreach {dir ivs edge sign} [list left [lmap i $h {expr {[lindex $i 1] <= $sx0 ? $i : [continue]}}] $sx0 -1 \
                                           right [lmap i $h {expr {[lindex $i 0] >= $sx1 ? $i : [continue]}}] $sx1 1 \
                                           bottom [lmap i $v {expr {[lindex $i 1] <= $sy0 ? $i : [continue]}}] $sy0 -1 \
                                           top [lmap i $v {expr {[lindex $i 0] >= $sy1 ? $i : [continue]}}] $sy1 1] {
            if {![llength $ivs]} {
                puts "  guard frame missing on the $dir side: no $lname crossing beyond the spiral"
                incr nbad; continue
            }
            set iv [expr {$sign > 0 ? [lindex $ivs 0] : [lindex $ivs end]}]
            set clear [expr {$sign > 0 ? [lindex $iv 0] - $edge : $edge - [lindex $iv 1]}]
            report "guard $lname $dir: clearance to spiral" [format %.3f $clear] $guard_clear_um
            report "guard $lname $dir: frame width" [format %.3f [expr {[lindex $iv 1]-[lindex $iv 0]}]] $guard_w_um
        }
    }
    # closure: each layer covers the whole ring
    foreach lname {Metal1 Activ pSD} rl [list $m1 $act $psd] {
        set miss {}
        dict for {side b} $sides {
            lassign $b x0 y0 x1 y1
            set want [expr {($x1-$x0)*($y1-$y0)}]
            set got [covered_area $rl $b]
            if {$want - $got > $tol * $tol} { lappend miss "$side [format %.3f [expr {$want-$got}]] um2 open" }
        }
        report "guard frame closed ($lname covers the ring)" [expr {[llength $miss] ? [join $miss {, }] : "closed"}] closed [expr {![llength $miss]}]
    }
    # substrate tie: contacts on every side, SUB label on the frame's Metal1
    set cont [layer Cont]
    dict for {side b} $sides {
        lassign $b x0 y0 x1 y1
        set c 0
        foreach r $cont { lassign $r rx0 ry0 rx1 ry1; if {$rx0 >= $x0 && $rx1 <= $x1 && $ry0 >= $y0 && $ry1 <= $y1} { incr c } }
        report "guard $side side: tap contacts" $c "> 0" [expr {$c > 0}]
    }
    set sub 0
    foreach t [gds::texts $gd $top {*}[dict get $L Metal1_text]] {
        lassign $t tx ty s
        if {$s ne "SUB"} continue
        dict for {side b} $sides { lassign $b x0 y0 x1 y1; if {$tx >= $x0 && $tx <= $x1 && $ty >= $y0 && $ty <= $y1} { set sub 1 } }
    }
    report "guard SUB label on the frame Metal1" [expr {$sub ? "present" : "absent"}] present $sub
}

if {$nbad} { puts "layout_check_spiral: FAIL ($nbad check(s) differ from the geometry)"; exit 1 }
puts "layout_check_spiral: PASS"
