# scripts/lib/rowchan.tcl — what the row-and-channel block generators (blocks/clkbuf and blocks/clkbuf_c layout)
# share: the narrow-device MOS call, the spacing registry of metal2/metal4 shapes and its check, the channel pin list,
# the rppd segmenting, the D/S label of a device column, and the routing channel (chan::route). Sourced by those
# generators inside batch Magic after scripts/lib/layout.tcl; each sets ::GEN (its name, for error messages) and the
# globals the procs read: sch (via its P proc), w_narrow, g2pc, seg_max, REG, PINS.
# lay::mos with the floorplan's extras for narrow devices (w < w_narrow: gate contact moved out to g2pc)
proc mos {d type x y o gate} {
    set xp {}
    if {[P $d w_um] < $::w_narrow} { set xp [list gate_to_polycont $::g2pc] }
    return [lay::mos $d $type $x $y $o w [P $d w_um] l [P $d l_um] gate $gate xp $xp]
}
# spacing registry: reg M X0 Y0 X1 Y1 NET records a metal2/metal4 shape; reg_check M fails on two nets closer than 0.21 um
proc reg {m x0 y0 x1 y1 net} {
    lappend ::REG($m) [list [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}] $net]
}
proc reg_check {m} {
    set L $::REG($m); set n [llength $L]; set bad {}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $L $i] a0 b0 a1 b1 an
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $L $j] c0 d0 c1 d1 cn
            if {$an eq $cn} continue
            if {$a0 < $c1+0.209 && $c0 < $a1+0.209 && $b0 < $d1+0.209 && $d0 < $b1+0.209} {
                lappend bad "$an {$a0 $b0 $a1 $b1} / $cn {$c0 $d0 $c1 $d1}"
            }
        }
    }
    if {[llength $bad]} { error "$::GEN: $m of different nets closer than 0.21 um:\n[join [lrange $bad 0 20] \n]" }
}
# channel pins: {net x layer side}; side below (ends on its track from under) | above | edge (track end only)
#               | thru (crosses the whole channel: no track, must keep clear of every other vertical)
proc pin {net x layer side} { lappend ::PINS [list $net $x $layer $side] }
# rppd segments: nseg even (both ends on one side), segment length on the 5 nm grid and <= seg_max
proc rsegs {d} {
    set L [expr {double([P $d l_um])}]
    for {set n 2} {$n <= 200} {incr n 2} {
        set ls [expr {$L/$n}]
        if {$ls <= $::seg_max + 1e-9 && abs($ls/0.005 - round($ls/0.005)) < 1e-6} { return [list $n [format %g $ls]] }
    }
    error "$::GEN: $d l = $L um cannot be cut into an even number of grid-aligned segments <= $::seg_max um"
}
# label (D or S) of column i of a one-finger device, from the label points
proc collab {D i} {
    set cx [lindex [dict get [lindex [dict get $D cols] $i] pt] 0]
    set best ""; set bd 1e9
    foreach lab {D S} {
        set lx [lindex [dict get [dict get $D term] $lab pt] 0]
        if {abs($lx-$cx) < $bd} { set bd [expr {abs($lx-$cx)}]; set best $lab }
    }
    return $best
}

# ---- the routing channel
namespace eval chan {}
# chan::route TAG CELL NT SEP W_M3 EDGE -> dict net -> track index. Reads the caller's PINS ({net x layer side},
# side below|above|thru|edge), COLDROP(net,x) {y side} (metal2 drops) and RISER(net,x) {y side} (metal4 risers).
# NT: tracks available; SEP: centre distance below which two verticals' via pads touch; W_M3: track width;
# EDGE: nets whose track runs to the cell's left edge (x 0: a left-edge pin). TAG prefixes the error messages.
proc chan::route {tag cell NT sep w_m3 edge} {
    upvar 1 PINS PINS COLDROP COLDROP RISER RISER
    set XS [dict create]
    foreach p $PINS {
        lassign $p n x m s
        if {$s eq "thru"} continue
        dict lappend XS $n $x
    }
    # a net with a single point would be a dangling track
    dict for {n xs} $XS { if {[llength $xs] < 2} { error "$tag: net $n has a single point in the channel ($xs)" } }
    # constraints: a vertical from below of net A within `sep` of one from above of net B (same layer): A under B
    set PRED [dict create]
    dict for {n xs} $XS { dict set PRED $n {} }
    foreach p $PINS {
        lassign $p na xa ma sa
        foreach q $PINS {
            lassign $q nb xb mb sb
            if {$na eq $nb || $ma ne $mb || $ma eq "m3"} continue
            if {abs($xa-$xb) >= $sep} continue
            if {$sa eq "thru" || $sb eq "thru"} {
                error "$tag: $ma vertical of $na at x $xa ($sa) within $sep um of $nb at x $xb ($sb), one crosses the channel"
            }
            if {$sa eq "below" && $sb eq "above"} {
                if {$na ni [dict get $PRED $nb]} { dict lappend PRED $nb $na }
            }
        }
    }
    set TRK [dict create]
    set left [dict keys $XS]
    set k 0
    while {[llength $left]} {
        if {$k >= $NT} { error "$tag: the channel needs more than NT = $NT tracks (left: $left)" }
        set cand {}
        foreach n $left {
            set ok 1
            foreach p [dict get $PRED $n] { if {![dict exists $TRK $p]} { set ok 0; break } }
            if {$ok} { lappend cand [list $n [expr {[tcl::mathfunc::min {*}[dict get $XS $n]] - 0.2}] [expr {[tcl::mathfunc::max {*}[dict get $XS $n]] + 0.2}]] }
        }
        if {![llength $cand]} { error "$tag: cyclic vertical constraints among $left" }
        set xe -1e9; set placedk {}
        foreach c [lsort -real -index 1 $cand] {
            lassign $c n a b
            if {$a >= $xe + 0.3} { dict set TRK $n $k; lappend placedk $n; set xe $b }
        }
        set rest {}
        foreach n $left { if {$n ni $placedk} { lappend rest $n } }
        set left $rest
        incr k
    }
    puts [format "%s: channel uses %d of NT = %d tracks" $cell $k $NT]
    # verticals onto their tracks; on one track, via2 cuts of one net closer than 0.45 um are merged (the second
    # vertical joins the first via on a metal2 bridge) and the metal3 between pads closer than 0.7 um is filled
    set V2AT {}; set M4R [dict create]
    foreach p [lsort -real -index 1 $PINS] {
        lassign $p n x m s
        if {$s eq "thru" || $m eq "m3"} continue
        set y [ty [dict get $TRK $n]]
        if {$m eq "m2"} {
            lassign $COLDROP($n,$x) y0
            lay::rect metal2 [expr {$x-0.1}] [expr {min($y0,$y)}] [expr {$x+0.1}] [expr {max($y0,$y)}]
            reg m2 [expr {$x-0.1}] [expr {min($y0,$y)}] [expr {$x+0.1}] [expr {max($y0,$y)}] $n
            set near ""
            foreach v $V2AT { lassign $v vn vx; if {$vn eq $n && abs($vx-$x) < 0.45} { set near $vx } }
            if {$near ne ""} {
                lay::rect metal2 [expr {min($x,$near)-0.2}] [expr {$y-0.2}] [expr {max($x,$near)+0.2}] [expr {$y+0.2}]
                reg m2 [expr {min($x,$near)-0.2}] [expr {$y-0.2}] [expr {max($x,$near)+0.2}] [expr {$y+0.2}] $n
            } else {
                lay::via 2 3 $x $y
                reg m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] $n
                lappend V2AT [list $n $x]
            }
        } elseif {$m eq "m4"} {
            lassign $RISER($n,$x) y0
            lay::rect metal4 [expr {$x-0.15}] [expr {min($y0,$y)}] [expr {$x+0.15}] [expr {max($y0,$y)}]
            lay::via 3 4 $x $y
            reg m4 [expr {$x-0.15}] [expr {min($y0,$y)}] [expr {$x+0.15}] [expr {max($y0,$y)}] $n
            reg m4 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}] $n
            # a riser of the same net closer than 0.61 um: fill the gap over their common height (no notch)
            foreach r [expr {[dict exists $M4R $n] ? [dict get $M4R $n] : {}}] {
                lassign $r rx ra rb
                set a [expr {max($ra, min($y0,$y)-0.2)}]; set b [expr {min($rb, max($y0,$y)+0.2)}]
                if {abs($rx-$x) < $sep && $b > $a} { lay::rect metal4 [expr {min($rx,$x)}] $a [expr {max($rx,$x)}] $b }
            }
            dict lappend M4R $n [list $x [expr {min($y0,$y)-0.2}] [expr {max($y0,$y)+0.2}]]
        }
        dict lappend PADX $n $x
    }
    dict for {n xs} $PADX {
        set xs [lsort -real $xs]; set y [ty [dict get $TRK $n]]
        for {set i 1} {$i < [llength $xs]} {incr i} {
            set a [lindex $xs [expr {$i-1}]]; set b [lindex $xs $i]
            if {$b - $a < 0.7 && $b > $a} { lay::rect metal3 [expr {$a-0.2}] [expr {$y-0.2}] [expr {$b+0.2}] [expr {$y+0.2}] }
        }
    }
    dict for {n xs} $XS {
        set y [ty [dict get $TRK $n]]
        set a [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]; set b [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        if {$n in $edge} { set a 0 }
        lay::rect metal3 $a [expr {$y-$w_m3/2}] $b [expr {$y+$w_m3/2}]
    }
    return $TRK
}

# chan::rail_taps NR1 PR0 RING_W RX0 RX1 SEP: rail taps into the channel for the gates tied to the other rail (the
# caller's RAILG(VSS|VDD) lists their x): VSS from the NMOS ring's top side (NR1, below), VDD from the n-well ring's
# bottom side (PR0, above), at the nearest x in RX0+1..RX1-1 that keeps SEP from the verticals coming from the same
# side; adds each tap to the channel pins and to the caller's COLDROP
proc chan::rail_taps {nr1 pr0 ring_w rx0 rx1 sep} {
    upvar 1 RAILG RAILG COLDROP COLDROP
    global PINS
    foreach {rn tside ytap} [list VSS below [expr {$nr1 - $ring_w/2}] VDD above [expr {$pr0 + $ring_w/2}]] {
        if {![info exists RAILG($rn)]} continue
        set x0 [tcl::mathfunc::min {*}$RAILG($rn)]
        set found ""
        for {set k 0} {$k < 400 && $found eq ""} {incr k} {
            foreach xt [list [expr {$x0 - 0.6 - $k*0.05}] [expr {$x0 + 0.6 + $k*0.05}]] {
                if {$xt < $rx0 + 1.0 || $xt > $rx1 - 1.0} continue
                set ok 1
                foreach p $PINS {
                    lassign $p n x m sd
                    if {$m ne "m2" || $n eq $rn} continue
                    if {($sd eq $tside || $sd eq "thru") && abs($x-$xt) < $sep} { set ok 0; break }
                }
                if {$ok} { set found $xt; break }
            }
        }
        if {$found eq ""} { error "$::GEN: no free x for the $rn tap in the channel" }
        lay::via 1 2 $found $ytap
        reg m2 [expr {$found-0.2}] [expr {$ytap-0.2}] [expr {$found+0.2}] [expr {$ytap+0.2}] $rn
        pin $rn $found m2 $tside
        set COLDROP($rn,$found) [list $ytap $tside]
    }
}

# chan::mos_terms LOCAL: the terminals of the caller's NMOS and PMOS rows (ROWN/ROWP, DEV, nets by `net`): source/drain
# columns on the row's rail go to its ring, the others drop onto their channel track (COLDROP), nets in LOCAL are
# joined by a metal1 bridge between their two abutting columns; each gate gets a via1 beside its pad on a column of
# the same net, of the rail or of a local net (or its own x), and drops into the channel; gates tied to the other
# rail are collected in RAILG for chan::rail_taps
proc chan::mos_terms {LOCAL} {
    global ROWN ROWP DEV LOC COLDROP RAILG nr0 pr1 ring_w gjog
    foreach row {N P} {
        set rail [expr {$row eq "N" ? "VSS" : "VDD"}]
        set other [expr {$row eq "N" ? "VDD" : "VSS"}]
        set side [expr {$row eq "N" ? "below" : "above"}]
        set dir [expr {$row eq "N" ? 1 : -1}]
        foreach s [set ROW$row] { foreach dd $s {
            set d [lindex $dd 0]; set D $DEV($d)
            set cn {}
            for {set i 0} {$i < 2} {incr i} {
                set lab [collab $D $i]
                set n [net $d [expr {$lab eq "D" ? 0 : 2}]]
                lappend cn $n
                set c2 [lay::col $D $i m2]
                reg m2 {*}$c2 $n
                set c1 [lay::col $D $i m1]
                lassign $c1 a0 b0 a1 b1
                if {($a1-$a0)*($b1-$b0) < 0.09} {
                    set need [expr {0.095/($a1-$a0) - ($b1-$b0)}]
                    if {$row eq "N"} { lay::rect metal1 $a0 [expr {$b0-$need}] $a1 $b1 } else { lay::rect metal1 $a0 $b0 $a1 [expr {$b1+$need}] }
                }
                if {$n eq $rail} {
                    set c [lay::col $D $i m1]
                    if {$row eq "N"} {
                        lay::rect metal1 [lindex $c 0] [expr {$nr0 + $ring_w - 0.05}] [lindex $c 2] [lindex $c 3]
                    } else {
                        lay::rect metal1 [lindex $c 0] [lindex $c 1] [lindex $c 2] [expr {$pr1 - $ring_w + 0.05}]
                    }
                } elseif {$n in $LOCAL} {
                    lappend LOC($n) [list $d $i]
                } else {
                    pin $n [lay::cx $c2] m2 $side
                    set COLDROP($n,[lay::cx $c2]) [list [lay::cy $c2] $side]
                }
            }
            # gate: via1 beside the pad, on a column of the same net, of the rail, of a local net, or at the gate
            set g [net $d 1]
            set gp [lay::gate $D 0 m1]
            set gx [lay::cx $gp]; set gy [lay::cy $gp]
            set yv [expr {$gy + $dir*$gjog}]
            set xv ""
            if {[P $d l_um] >= 0.5} { set xv $gx }
            foreach want [list $g $rail {*}$LOCAL] {
                if {$xv ne ""} break
                set i [lsearch $cn $want]
                if {$i >= 0} { set xv [lay::cx [lay::col $D $i m2]] }
            }
            if {$xv eq ""} { error "$::GEN: no place for the gate via of $d (columns $cn)" }
            lay::rect metal1 [expr {$gx-0.13}] [expr {min($gy,$yv)}] [expr {$gx+0.13}] [expr {max($gy,$yv)}]
            lay::rect metal1 [expr {min($gx,$xv)-0.13}] [expr {$yv-0.13}] [expr {max($gx,$xv)+0.13}] [expr {$yv+0.13}]
            lay::via 1 2 $xv $yv
            reg m2 [expr {$xv-0.2}] [expr {$yv-0.2}] [expr {$xv+0.2}] [expr {$yv+0.2}] $g
            set ig [lsearch $cn $g]
            if {$ig >= 0 && abs($xv - [lay::cx [lay::col $D $ig m2]]) < 1e-6} {
                # diode with the via on its own column: the column's drop passes the via
            } elseif {$g eq $other} {
                # gate tied to the other rail: a short track of that rail, tapped from its ring (below)
                pin $g $xv m2 $side
                set COLDROP($g,$xv) [list $yv $side]
                lappend RAILG($g) $xv
            } else {
                pin $g $xv m2 $side
                set COLDROP($g,$xv) [list $yv $side]
            }
        } }
    }
    # local nets: metal1 bridge between the two abutting columns, at the middle of the shorter column
    foreach n $LOCAL {
        if {![info exists LOC($n)] || [llength $LOC($n)] != 2} { error "$::GEN: local net $n needs exactly two columns" }
        lassign $LOC($n) a b
        set ca [lay::col $DEV([lindex $a 0]) [lindex $a 1] m1]; set cb [lay::col $DEV([lindex $b 0]) [lindex $b 1] m1]
        if {[lindex $ca 0] > [lindex $cb 0]} { lassign [list $ca $cb] cb ca }
        set y0 [expr {max([lindex $ca 1], [lindex $cb 1])}]; set y1 [expr {min([lindex $ca 3], [lindex $cb 3])}]
        set ym [expr {($y0+$y1)/2.0}]
        lay::rect metal1 [lindex $ca 0] [expr {$ym-0.2}] [lindex $cb 2] [expr {$ym+0.2}]
    }
}

# chan::place_nrow GX YN -> {SX ROWN_END YV_MAX}: places the caller's NMOS row sections (ROWN: {{device orient} ...}
# per section) left to right from the inner ring (rx0 + ring_w + 0.8), each section starting no left of its cap group's
# x (list GX), devices dgap apart, sections sgap apart, at y YN with the gate pads on top; fills the caller's DEV and
# ORI. Returns the sections' x, the row's right end and the highest gate via y (pad + gjog).
proc chan::place_nrow {gx yN} {
    global ROWN DEV ORI rx0 ring_w dgap sgap gjog
    set x [expr {$rx0 + $ring_w + 0.8}]
    set sx {}
    for {set s 0} {$s < [llength $ROWN]} {incr s} {
        set x [expr {max($x, [lindex $gx $s])}]
        lappend sx $x
        foreach dd [lindex $ROWN $s] {
            lassign $dd d o
            set D [mos $d nmos $x $yN $o top]
            set DEV($d) $D; set ORI($d) $o
            set x [expr {[lindex [dict get $D bbox] 2] + $dgap}]
        }
        set x [expr {$x - $dgap + $sgap}]
    }
    set yv_max 0
    foreach s $ROWN { foreach dd $s {
        set d [lindex $dd 0]
        set yv_max [expr {max($yv_max, [lay::cy [lay::gate $DEV($d) 0]] + $gjog)}]
    } }
    return [list $sx $x $yv_max]
}

# chan::place_prow SX YP PR0 -> {ROWP_END PTOP}: places the caller's PMOS row sections (ROWP) left to right, each
# section starting no left of its NMOS section (list SX), at y YP with the gate pads at the bottom; each gate via
# (pad - gjog) must clear the n-well ring whose bottom side's outer edge is PR0; fills DEV and ORI. Returns the row's
# right end and the highest device top.
proc chan::place_prow {sx yP pr0} {
    global ROWP DEV ORI ring_w dgap sgap gjog
    set x [lindex $sx 0]
    for {set s 0} {$s < [llength $ROWP]} {incr s} {
        set x [expr {max($x, [lindex $sx $s])}]
        foreach dd [lindex $ROWP $s] {
            lassign $dd d o
            set D [mos $d pmos $x $yP $o bottom]
            set DEV($d) $D; set ORI($d) $o
            set gv [expr {[lay::cy [lay::gate $D 0]] - $gjog}]
            if {$gv - 0.2 - 0.18 < $pr0 + $ring_w} { error "$::GEN: $d gate via at y $gv comes too close to the n-well ring" }
            set x [expr {[lindex [dict get $D bbox] 2] + $dgap}]
        }
        set x [expr {$x - $dgap + $sgap}]
    }
    set rowP_end $x
    set ptop 0
    foreach s $ROWP { foreach dd $s { set ptop [expr {max($ptop, [lindex [dict get $DEV([lindex $dd 0]) bbox] 3])}] } }
    return [list $x $ptop]
}
