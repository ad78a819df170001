# scripts/lib/pex_mim.tcl — the tank-side (top-plate) path of every cap_cmim, COMPUTED from the drawn
# geometry and the kit's sheet and via resistances (not extracted), for scripts/pex_magic.tcl -rc 1.
# Why (measured, docs/pex.md "MIM top plates"): the cap_cmim top terminal is the mimcap layer, which has no
# resistance class in the kit's extraction deck. extresist therefore merges every top plate of a net into
# the net's port node (on the bank: all 34 plates on the TANKP/TANKN pin node, linked to the street mesh by
# milliohm resistors) and drops the plate's own wiring as a dead end (on the core: no node on the TAIL
# pad/riser); ext2spice writes each cap's top terminal on the port node with no resistance.
# Model (the layout flow's cap rule, docs/layout_flow.md: plate -> TopVia2 -> TopMetal2 bridge -> TopVia2
# -> a TopMetal1 landing, never TopMetal1 out of the plate), per cap c on net T:
#   node P_c (the cap's new top terminal)
#     --[plate + plate-side TopVia2 + TopMetal2]--> bridge landing node L_(b,r)
#        plate:   the TopMetal1 plate (inside the MIM box) fed at its TopVia2 cluster, drained evenly by the
#                 Vmim contacts over its whole area: a 1-D strip of length L (along the flow) and width W fed
#                 over the cluster's span, each side a_i beyond it carrying a_i/L of the current: the series R
#                 of the same loss rho6/(3 W) * sum(a_i^3)/L^2 (rho6 L/(3 W) for a feed at one edge); the flow
#                 runs across the cluster's longer side;
#        TopVia2: R_TV2 / (cuts of c on bridge b);
#        TopMetal2: rho7 * (|dx| / H + |dy| / W) between the plate-side and the landing cut centroids, H x W
#                 = the bridge's (connected TopMetal2 shapes) bounding box; exact for a straight bridge;
#     L_(b,r) --[R_TV2 / landing cuts]--> ladder node Q on the landing TopMetal1 region r (shared by every
#                 cap on the bridge, as drawn);
#   landing region r (connected TopMetal1 shapes outside every MIM): a ladder along its longer side with
#     rho6 * ds / W_eff between successive nodes (W_eff = region area / length), nodes at the landing
#     clusters and at the exit:
#       - the region holds a label T and T is a pin of the cell -> exit = the pin (the port node T);
#       - otherwise its TopVia1 cuts -> R_TV1 / n to the net's node T (where Magic puts the cap; what
#         lies below TopMetal1 stays extresist's).
# Not included (no value in the kit): the Vmim contacts and the MIM top electrode; the wiring capacitance
# stays where Magic puts it (on the net's own nodes). Any other drawing (a cap without a TopVia2 bridge, a
# bridge landing nowhere) is an error naming the cap.
# Usage (Tcl, no Magic): source this file;
#   pexmim::kit_values TECHFILE -> dict rho6 rho7 rtv2 rtv1 (ohm/sq, ohm/cut; the deck's first = typical block)
#   pexmim::top_paths TEXT GDS CELL EXT RESEXT PINS KIT -> {TEXT REPORT NCAPS NRES}
#     TEXT: the ext2spice netlist (R nodes, before any resistor collapse); GDS: a flat GDS of CELL (Magic's
#     `gds write` of the flattened cell); EXT: the .ext (device positions, equiv names); RESEXT: extresist's
#     .res.ext (terminal node names); PINS: the cell's pins. Returns the netlist with the cap top terminals
#     moved and the resistors added (before .ends), the per-cap report lines, the cap and resistor counts.
namespace eval pexmim {}
source [file join [file dirname [info script]] .. .. blocks spiral layout gds.tcl]

proc pexmim::kit_values {tech} {
    set f [open $tech]; set t [read $f]; close $f
    foreach {k re what} {
        rho6 {^\s*resist\s+\(allm6\)/metal6\s+(\d+)} "TopMetal1 sheet resistance"
        rho7 {^\s*resist\s+\(allm7\)/metal7\s+(\d+)} "TopMetal2 sheet resistance"
        rtv2 {^\s*contact\s+via6\s+(\d+)} "TopVia2 resistance"
        rtv1 {^\s*contact\s+via5\s+(\d+)} "TopVia1 resistance"
    } {
        if {![regexp -line $re $t -> v]} { error "pexmim: no $what in $tech" }
        dict set kv $k [expr {$v/1000.0}]   ;# milliohm -> ohm
    }
    return $kv
}

proc pexmim::_ctr {r} { lassign $r x0 y0 x1 y1; return [list [expr {($x0+$x1)/2.0}] [expr {($y0+$y1)/2.0}]] }
proc pexmim::_in {x y r {e 1e-4}} { lassign $r x0 y0 x1 y1; return [expr {$x >= $x0-$e && $x <= $x1+$e && $y >= $y0-$e && $y <= $y1+$e}] }
proc pexmim::_touch {a b} {
    lassign $a ax0 ay0 ax1 ay1; lassign $b bx0 by0 bx1 by1
    return [expr {$ax0 <= $bx1+1e-4 && $bx0 <= $ax1+1e-4 && $ay0 <= $by1+1e-4 && $by0 <= $ay1+1e-4}]
}
# connected components of rectangles (touching or overlapping): list of index lists
proc pexmim::_components {rects} {
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} { set p($i) $i }
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            if {![_touch [lindex $rects $i] [lindex $rects $j]]} continue
            set a $i; while {$p($a) != $a} { set a $p($a) }
            set b $j; while {$p($b) != $b} { set b $p($b) }
            if {$a != $b} { set p($b) $a }
        }
    }
    set g [dict create]
    for {set i 0} {$i < $n} {incr i} { set a $i; while {$p($a) != $a} { set a $p($a) }; dict lappend g $a $i }
    return [dict values $g]
}
proc pexmim::_bbox {rects idx} {
    set x0 1e99; set y0 1e99; set x1 -1e99; set y1 -1e99; set area 0.0
    foreach i $idx {
        lassign [lindex $rects $i] a b c d
        set x0 [expr {min($x0,$a)}]; set y0 [expr {min($y0,$b)}]; set x1 [expr {max($x1,$c)}]; set y1 [expr {max($y1,$d)}]
        set area [expr {$area + ($c-$a)*($d-$b)}]
    }
    return [list $x0 $y0 $x1 $y1 $area]
}
proc pexmim::_centroid {cuts} {
    set sx 0.0; set sy 0.0
    foreach c $cuts { lassign [_ctr $c] x y; set sx [expr {$sx+$x}]; set sy [expr {$sy+$y}] }
    return [list [expr {$sx/[llength $cuts]}] [expr {$sy/[llength $cuts]}]]
}
# plate spreading: strip fed at the cut cluster, drained evenly over the plate (see header)
proc pexmim::_plate_r {rho plate cuts} {
    lassign $plate px0 py0 px1 py1
    set cx0 1e99; set cy0 1e99; set cx1 -1e99; set cy1 -1e99
    foreach c $cuts { lassign $c a b cc d; set cx0 [expr {min($cx0,$a)}]; set cy0 [expr {min($cy0,$b)}]; set cx1 [expr {max($cx1,$cc)}]; set cy1 [expr {max($cy1,$d)}] }
    set pw [expr {$px1-$px0}]; set ph [expr {$py1-$py0}]
    # flow across the cluster's longer side (relative to the plate): a column of cuts feeds along x
    if {($cy1-$cy0)/$ph >= ($cx1-$cx0)/$pw} {
        set sides [list [expr {$cx0-$px0}] [expr {$px1-$cx1}]]; set W $ph
    } else {
        set sides [list [expr {$cy0-$py0}] [expr {$py1-$cy1}]]; set W $pw
    }
    # each side drains its own share a_i/L of the current (uniform drain over the plate length L along the
    # flow): the series R of the same loss is rho/(3W) * sum(a_i^3) / L^2 (the cluster's own span is fed
    # directly by its cuts and counted in L only)
    set L [expr {($cy1-$cy0)/$ph >= ($cx1-$cx0)/$pw ? $pw : $ph}]
    set s3 0.0
    foreach a $sides { if {$a > 0} { set s3 [expr {$s3 + $a*$a*$a}] } }
    return [expr {$rho/(3.0*$W)*$s3/($L*$L)}]
}
proc pexmim::_canon {alias n} {
    set k 0
    while {[dict exists $alias $n] && [dict get $alias $n] ne $n && [incr k] < 100} { set n [dict get $alias $n] }
    return $n
}
proc pexmim::_read {f} { set h [open $f]; set t [read $h]; close $h; return $t }

proc pexmim::top_paths {text gdsfile cell ext resext pins kit} {
    dict with kit {}
    set g [gds::read $gdsfile]
    if {![dict exists $g cells $cell]} { error "pexmim: no cell $cell in $gdsfile" }
    set mim [gds::rects $g $cell 36 0]
    set tm1 [gds::rects $g $cell 126 0]
    set tv2 [gds::rects $g $cell 133 0]
    set tm2 [gds::rects $g $cell 134 0]
    set tv1 [gds::rects $g $cell 125 0]
    set labels [concat [gds::texts $g $cell 126 25] [gds::texts $g $cell 126 2]]
    # ---- cap records: position (.ext), names (equiv -> the netlist's node name; .res.ext terminal nodes)
    set et [_read $ext]
    set scale 0.005
    if {[regexp -line {^scale \S+ \S+ (\S+)} $et -> lam]} { set scale [expr {$lam/100.0}] }
    set alias [dict create]
    foreach {- a b} [regexp -all -inline -line {^equiv "([^"]+)" "([^"]+)"} $et] { dict set alias $b $a }
    set rterm [dict create]
    if {$resext ne "" && [file exists $resext]} {
        foreach l [split [_read $resext] \n] {
            if {![regexp {^device csubckt cap_cmim (-?\d+) (-?\d+) } $l -> x y]} continue
            set q [regexp -all -inline {"[^"]*"} $l]
            dict set rterm "$x $y" [list [string trim [lindex $q 1] \"] [string trim [lindex $q 2] \"]]
        }
    }
    set recs {}
    foreach l [split $et \n] {
        if {![regexp {^device csubckt cap_cmim (-?\d+) (-?\d+) } $l -> x y]} continue
        set q [regexp -all -inline {"[^"]*"} $l]
        lassign [lmap s [lrange $q 1 2] {string trim $s \"}] top bot
        if {[dict exists $rterm "$x $y"]} { lassign [dict get $rterm "$x $y"] top bot }
        set top [_canon $alias $top]
        if {![regexp {\.[tn]\d+$} $bot]} { set bot [_canon $alias $bot] }
        # the MIM box whose lower-left corner is the device position
        set xu [expr {$x*$scale}]; set yu [expr {$y*$scale}]
        set box ""
        foreach m $mim { if {abs([lindex $m 0]-$xu) < 0.01 && abs([lindex $m 1]-$yu) < 0.01} { set box $m } }
        if {$box eq ""} { error "pexmim: no MIM (36/0) shape at ($xu, $yu) for the cap_cmim of the .ext" }
        lappend recs [dict create top $top bot $bot box $box used 0]
    }
    # ---- netlist cap lines -> records (same top node, same bottom node; identical ones are interchangeable)
    set lines [split $text \n]
    set caps {}
    for {set k 0} {$k < [llength $lines]} {incr k} {
        set l [lindex $lines $k]
        if {![regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\s} $l -> xn t b]} continue
        set hit -1
        for {set i 0} {$i < [llength $recs]} {incr i} {
            set r [lindex $recs $i]
            if {![dict get $r used] && [dict get $r top] eq $t && [dict get $r bot] eq $b} { set hit $i; break }
        }
        if {$hit < 0} { error "pexmim: netlist cap $xn ($t, $b) matches no cap_cmim of the .ext/.res.ext" }
        set r [lindex $recs $hit]; dict set r used 1; lset recs $hit $r
        lappend caps [dict create k $k name $xn top $t box [dict get [lindex $recs $hit] box]]
    }
    if {[llength $caps] != [llength $recs]} { error "pexmim: [llength $caps] cap_cmim lines in the netlist, [llength $recs] in the .ext" }
    if {![llength $caps]} { return [list $text {} 0 0] }
    # ---- regions: plates (TopMetal1 inside a MIM), landing regions (TopMetal1 components outside), bridges
    set plate_of [dict create]   ;# cap index -> plate bbox
    set out_tm1 {}
    foreach r $tm1 {
        set inside -1
        for {set c 0} {$c < [llength $caps]} {incr c} {
            lassign [dict get [lindex $caps $c] box] mx0 my0 mx1 my1
            lassign $r a b cc d
            if {$a >= $mx0-1e-4 && $cc <= $mx1+1e-4 && $b >= $my0-1e-4 && $d <= $my1+1e-4} { set inside $c; break }
        }
        if {$inside >= 0} {
            set pb [expr {[dict exists $plate_of $inside] ? [dict get $plate_of $inside] : {1e99 1e99 -1e99 -1e99}}]
            lassign $pb x0 y0 x1 y1; lassign $r a b cc d
            dict set plate_of $inside [list [expr {min($x0,$a)}] [expr {min($y0,$b)}] [expr {max($x1,$cc)}] [expr {max($y1,$d)}]]
        } else { lappend out_tm1 $r }
    }
    set regions [_components $out_tm1]
    set bridges [_components $tm2]
    # every TopVia2 cut: its bridge, the cap whose MIM holds it (plate side) or the landing region under it
    set cutinfo [dict create]   ;# bridge index -> {cut cap region}
    foreach cut $tv2 {
        lassign [_ctr $cut] x y
        set cb -1
        for {set b 0} {$b < [llength $bridges]} {incr b} {
            foreach i [lindex $bridges $b] { if {[_in $x $y [lindex $tm2 $i]]} { set cb $b; break } }
            if {$cb >= 0} break
        }
        set cc -1
        for {set c 0} {$c < [llength $caps]} {incr c} { if {[_in $x $y [dict get [lindex $caps $c] box]]} { set cc $c; break } }
        set cr -1
        if {$cc < 0} {
            for {set r 0} {$r < [llength $regions]} {incr r} {
                foreach i [lindex $regions $r] { if {[_in $x $y [lindex $out_tm1 $i]]} { set cr $r; break } }
                if {$cr >= 0} break
            }
        }
        if {$cb >= 0} { dict lappend cutinfo $cb [list $cut $cc $cr] }
    }
    set res {}; set report {}; set nid 0
    set ladders [dict create]   ;# region index -> list {coord node}
    set region_net [dict create]
    set landing_node [dict create]   ;# "b r" -> node
    for {set c 0} {$c < [llength $caps]} {incr c} {
        set cp [lindex $caps $c]
        set T [dict get $cp top]; set box [dict get $cp box]
        if {![dict exists $plate_of $c]} { error "pexmim: cap [dict get $cp name] ($T) has no TopMetal1 plate inside its MIM box $box" }
        set plate [dict get $plate_of $c]
        set pc_node "$T.mimtop$c"
        set npath 0
        for {set b 0} {$b < [llength $bridges]} {incr b} {
            set bidx [lindex $bridges $b]
            set pcuts {}; set lcuts [dict create]
            if {![dict exists $cutinfo $b]} continue
            foreach ci [dict get $cutinfo $b] {
                lassign $ci cut cc cr
                if {$cc == $c} { lappend pcuts $cut } elseif {$cc < 0 && $cr >= 0} { dict lappend lcuts $cr $cut }
            }
            if {![llength $pcuts]} continue
            if {![dict size $lcuts]} { error "pexmim: cap [dict get $cp name] ($T): its TopMetal2 bridge lands on no TopMetal1 outside a MIM" }
            lassign [_centroid $pcuts] px py
            # nearest landing cluster on this bridge
            set best ""; set bd 1e99
            dict for {r cuts} $lcuts {
                lassign [_centroid $cuts] lx ly
                set d [expr {abs($lx-$px)+abs($ly-$py)}]
                if {$d < $bd} { set bd $d; set best $r }
            }
            set lc [dict get $lcuts $best]
            lassign [_centroid $lc] lx ly
            lassign [_bbox $tm2 $bidx] bx0 by0 bx1 by1 barea
            set r_pl [_plate_r $rho6 $plate $pcuts]
            set r_v1 [expr {$rtv2/[llength $pcuts]}]
            set r_m2 [expr {$rho7*(abs($lx-$px)/($by1-$by0) + abs($ly-$py)/($bx1-$bx0))}]
            set key "$b $best"
            if {![dict exists $landing_node $key]} {
                set ln "$T.mimland[incr nid]"
                dict set landing_node $key $ln
                # landing cuts down onto the region: a ladder node at their position along the region
                set qn "$T.mimstreet$nid"
                lappend res [list $ln $qn [expr {$rtv2/[llength $lc]}]]
                dict lappend ladders $best [list $lx $ly $qn]
                if {[dict exists $region_net $best] && [dict get $region_net $best] ne $T} {
                    error "pexmim: TopMetal1 region [lindex $out_tm1 [lindex $regions $best 0]] carries caps of nets [dict get $region_net $best] and $T"
                }
                dict set region_net $best $T
            }
            lappend res [list $pc_node [dict get $landing_node $key] [expr {$r_pl + $r_v1 + $r_m2}]]
            lappend report [format "%-8s %-6s MIM (%6.2f, %6.2f) %5.2f x %5.2f: plate %.4f, %2d TopVia2 %.4f, TopMetal2 %.4f ohm; landing %2d cuts %.4f ohm" \
                [dict get $cp name] $T [lindex $box 0] [lindex $box 1] [expr {[lindex $box 2]-[lindex $box 0]}] [expr {[lindex $box 3]-[lindex $box 1]}] \
                $r_pl [llength $pcuts] $r_v1 $r_m2 [llength $lc] [expr {$rtv2/[llength $lc]}]]
            incr npath
        }
        if {!$npath} { error "pexmim: cap [dict get $cp name] ($T, MIM at [lrange $box 0 1]) has no TopVia2 to a TopMetal2 bridge (docs/layout_flow.md, caps)" }
        # the cap's top terminal onto its plate node
        set l [lindex $lines [dict get $cp k]]
        regsub {^(X\S+\s+)\S+} $l "\\1$pc_node" l
        lset lines [dict get $cp k] $l
    }
    # ---- ladders along the landing regions, to the exit
    set rpt2 {}
    dict for {r nodes} $ladders {
        set T [dict get $region_net $r]
        set idx [lindex $regions $r]
        lassign [_bbox $out_tm1 $idx] x0 y0 x1 y1 area
        set axis [expr {($y1-$y0) >= ($x1-$x0) ? 1 : 0}]
        set len [expr {$axis ? $y1-$y0 : $x1-$x0}]
        set weff [expr {$area/$len}]
        set inr {}; foreach i $idx { lappend inr [lindex $out_tm1 $i] }
        set exit ""
        if {$T in $pins} {
            foreach lb $labels {
                lassign $lb x y s
                if {$s ne $T} continue
                foreach rr $inr { if {[_in $x $y $rr]} { set exit [list $x $y $T]; break } }
                if {$exit ne ""} break
            }
        }
        set how "pin $T"
        if {$exit eq ""} {
            set vc {}
            foreach v $tv1 { lassign [_ctr $v] x y; foreach rr $inr { if {[_in $x $y $rr]} { lappend vc $v; break } } }
            if {![llength $vc]} { error "pexmim: the TopMetal1 landing region ($x0, $y0)-($x1, $y1) of net $T holds neither the pin $T nor a TopVia1" }
            lassign [_centroid $vc] ex ey
            set en "$T.mimexit$r"
            lappend res [list $en $T [expr {$rtv1/[llength $vc]}]]
            set exit [list $ex $ey $en]
            set how [format "%d TopVia1 %.4f ohm to %s" [llength $vc] [expr {$rtv1/[llength $vc]}] $T]
        }
        lappend nodes $exit
        set nodes [lsort -real -index $axis $nodes]
        set prev ""; set rl 0.0
        foreach nd $nodes {
            set s [lindex $nd $axis]; set n [lindex $nd 2]
            if {$prev ne ""} {
                lassign $prev ps pn
                set d [expr {$s - $ps}]
                # two nodes at one position: a 1 uohm link (keeps the netlist's node names simple)
                set rv [expr {$d < 1e-6 ? 1e-6 : $rho6*$d/$weff}]
                lappend res [list $pn $n $rv]; set rl [expr {$rl + $rv}]
            }
            set prev [list $s $n]
        }
        lappend rpt2 [format "landing TopMetal1 (%.2f, %.2f)-(%.2f, %.2f) net %s: %d landing(s), ladder along %s, W_eff %.2f um, %.4f ohm end to end; exit: %s" \
            $x0 $y0 $x1 $y1 $T [expr {[llength $nodes]-1}] [expr {$axis ? "y" : "x"}] $weff $rl $how]
    }
    # ---- write: resistors before the (last) .ends
    set rl {}; set i 0
    foreach r $res {
        lassign $r a b v
        if {$v <= 0} { error "pexmim: non-positive resistance $v between $a and $b" }
        lappend rl [format "RMIM%d %s %s %.6g" $i $a $b $v]; incr i
    }
    set e [lsearch -regexp -all $lines {^\.[Ee][Nn][Dd][Ss]}]
    if {![llength $e]} { error "pexmim: no .ends in the netlist" }
    set e [lindex $e end]
    set hdr [format "* cap_cmim top-plate paths COMPUTED from the drawn geometry (scripts/lib/pex_mim.tcl, docs/pex.md): TopMetal1 %g, TopMetal2 %g ohm/sq, TopVia2 %g, TopVia1 %g ohm/cut" $rho6 $rho7 $rtv2 $rtv1]
    set lines [concat [lrange $lines 0 [expr {$e-1}]] [list $hdr] $rl [lrange $lines $e end]]
    return [list [join $lines \n] [concat $report $rpt2] [llength $caps] [llength $rl]]
}
