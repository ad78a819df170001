#!/usr/bin/env tclsh
# scripts/pex_bank_top.tcl — adds the tank-side path of every cap_cmim top plate to the bank's extracted
# netlist: TopMetal1 street -> TopVia2 array -> TopMetal2 bridge -> TopVia2 array -> the plate.
# Why: Magic's extresist cannot reach a MIM top plate. The cap_cmim device's top terminal is the mimcap
# layer itself, which has no resistance class, so ext2spice ties every top plate straight to the net's
# port node (measured on the bank: all 34 caps on the TANKP/TANKN pin, no resistance); and its mesh of the
# wide TopMetal1 streets is coarse (a 0.12 ohm resistor from y = 50 um straight to the pin at y = 160 um).
# This script computes that path from the drawn geometry instead, with Magic's own typical values from the
# kit's extraction deck (ihp-sg13g2-extract.tech: TopMetal1/TopMetal2 sheet resistance, TopVia2 per cut):
#   street: a ladder along each TopMetal1 street (the TopMetal1 reaching the top edge = the pin), a node at
#           each bridge (centroid of its street-side TopVia2 cuts), R = rho_TM1 * dy / street width, the top
#           node to the pin node (pin box centre);
#   bridge: street node -> R_TV2 / n(street-side cuts) -> bridge node; per cap on the bridge: bridge node ->
#           rho_TM2 * dx / bridge height (dx: street-side to plate-side cut centroids) + R_TV2 / n(plate-side
#           cuts) + rho_TM1 * (plate width / 3) / plate height (the plate fed from one edge, drained evenly by
#           the MIM contacts) -> a new node on which the cap's top terminal is put.
# Cuts are counted in the GDS (TopVia2 133/0 squares of the top cell); a cap is found by its bottom
# terminal's node position (extresist's .res.ext) inside a MIM box (the flattened .ext's cap_cmim devices).
# Run: tclsh scripts/pex_bank_top.tcl -gds build/bank/bank.gds -pex build/bank/pex/bank_pex_lumped.spice
#        -ext_dir build/bank/pex/run_lumped -out build/bank/pex/bank_pex_top.spice
# Prints the per-cap top-path resistance and the street ladders; exits 1 on any inconsistency.
set root [file normalize [file join [file dirname [info script]] ..]]
proc fail {msg} { puts stderr "pex_bank_top: ERROR: $msg"; exit 1 }
set usage "usage: pex_bank_top.tcl -gds F.gds -pex F.spice -ext_dir DIR -out F.spice \[-topcell bank\]"
set opt [dict create -gds "" -pex "" -ext_dir "" -out "" -topcell bank]
foreach {k v} $argv {
    if {![dict exists $opt $k] || $v eq ""} { fail $usage }
    dict set opt $k $v
}
dict with opt {}
foreach k {-gds -pex -ext_dir -out} { if {[set $k] eq ""} { fail $usage } }
set top ${-topcell}
set ext [file join ${-ext_dir} ${top}_flat.ext]
set resext [file join ${-ext_dir} ${top}_flat.res.ext]
foreach f [list ${-gds} ${-pex} $ext $resext] { if {![file readable $f]} { fail "cannot read $f" } }
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }

# ---- the kit's typical values (first variant block of the Magic extraction deck)
set tech [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
if {![file readable $tech]} { fail "no $tech (set PDK_ROOT)" }
set f [open $tech]; set tt [read $f]; close $f
if {![regexp -line {^\s*resist\s+\(allm6\)/metal6\s+(\d+)} $tt -> r6]} { fail "no TopMetal1 sheet resistance in $tech" }
if {![regexp -line {^\s*resist\s+\(allm7\)/metal7\s+(\d+)} $tt -> r7]} { fail "no TopMetal2 sheet resistance in $tech" }
if {![regexp -line {^\s*contact\s+via6\s+(\d+)} $tt -> rv6]} { fail "no TopVia2 resistance in $tech" }
set rho6 [expr {$r6/1000.0}]; set rho7 [expr {$r7/1000.0}]; set rtv2 [expr {$rv6/1000.0}]

# ---- geometry from the GDS (top cell)
source [file join $root blocks spiral layout gds.tcl]
set g [gds::read ${-gds}]
set tm1 [gds::rects $g $top 126 0]
set tm2 [gds::rects $g $top 134 0]
set cuts [gds::rects $g $top 133 0]
if {![llength $tm2] || ![llength $cuts]} { fail "no TopMetal2 bridges or TopVia2 cuts in cell $top" }
set H -1e9
foreach r $tm1 { set H [expr {max($H, [lindex $r 3])}] }
# streets: the TopMetal1 reaching the top edge, grouped by x overlap
set streets {}
foreach r [lsort -real -index 0 [lsearch -all -inline -regexp $tm1 .*]] {
    lassign $r x0 y0 x1 y1
    if {$y1 < $H - 1e-3} continue
    set merged 0
    set new {}
    foreach s $streets {
        lassign $s a b
        if {$x0 <= $b + 1e-3 && $x1 >= $a - 1e-3} { set s [list [expr {min($a,$x0)}] [expr {max($b,$x1)}]]; set merged 1 }
        lappend new $s
    }
    if {!$merged} { lappend new [list $x0 $x1] }
    set streets $new
}
if {[llength $streets] != 2} { fail "expected 2 TopMetal1 streets at the top edge, found [llength $streets]: $streets" }
proc inbox {x y b {e 0}} { lassign $b x0 y0 x1 y1; return [expr {$x >= $x0-$e && $x <= $x1+$e && $y >= $y0-$e && $y <= $y1+$e}] }
proc ctr {b} { lassign $b x0 y0 x1 y1; return [list [expr {($x0+$x1)/2.0}] [expr {($y0+$y1)/2.0}]] }

# ---- MIM boxes and top nets from the flattened .ext, node positions from the .res.ext
set f [open $ext]; set et [read $f]; close $f
set scale 0.005
# "scale RSCALE CSCALE LAMBDA": LAMBDA in centimicrons per coordinate unit
if {[regexp -line {^scale \S+ \S+ (\S+)} $et -> lam]} { set scale [expr {$lam/100.0}] }
set mims {}
foreach line [split $et \n] {
    if {![regexp {^device csubckt cap_cmim (-?\d+) (-?\d+) \S+ \S+\s+w=(\d+) l=(\d+) "[^"]*" "([^"]+)"} $line -> x y w l topnet]} continue
    lappend mims [list [expr {$x*$scale}] [expr {$y*$scale}] [expr {($x+$w)*$scale}] [expr {($y+$l)*$scale}] $topnet]
}
if {![llength $mims]} { fail "no cap_cmim devices in $ext" }
set f [open $resext]; set rt [read $f]; close $f
set rnode [dict create]
foreach {- n x y} [regexp -all -inline -line {^rnode "([^"]+)" \S+ \S+ (-?\d+) (-?\d+)} $rt] { dict set rnode $n [list [expr {$x*$scale}] [expr {$y*$scale}]] }

# ---- caps of the netlist -> MIM box
set f [open ${-pex}]; set ptxt [read $f]; close $f
set lines [split $ptxt \n]
set capidx {}
for {set k 0} {$k < [llength $lines]} {incr k} {
    set l [lindex $lines $k]
    if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+cap_cmim\s} $l -> tnode bnode]} { lappend capidx [list $k $tnode $bnode] }
}
if {[llength $capidx] != [llength $mims]} { fail "[llength $capidx] cap_cmim lines in the netlist, [llength $mims] in the .ext" }
set used {}
set capbox [dict create]
foreach c $capidx {
    lassign $c k tnode bnode
    if {![dict exists $rnode $bnode]} { fail "no position for the bottom node $bnode of netlist line [expr {$k+1}]" }
    lassign [dict get $rnode $bnode] x y
    set hit {}
    for {set m 0} {$m < [llength $mims]} {incr m} { if {[inbox $x $y [lrange [lindex $mims $m] 0 3] 0.6]} { lappend hit $m } }
    if {[llength $hit] != 1} { fail "bottom node $bnode at ($x, $y) lies in [llength $hit] MIM boxes" }
    if {[lindex $hit 0] in $used} { fail "two caps on one MIM box ([lindex $mims [lindex $hit 0]])" }
    lappend used [lindex $hit 0]
    set mb [lindex $mims [lindex $hit 0]]
    if {$tnode ne [lindex $mb 4]} { fail "cap on line [expr {$k+1}]: top node '$tnode' but the .ext's top net is '[lindex $mb 4]'" }
    dict set capbox $k $mb
}

# ---- bridges: TopMetal2 rect -> street, its street-side cuts, the caps whose MIM it overlaps
set net_lines {}
set rid 0
proc res {a b v} {
    global net_lines rid
    if {$v <= 0} { fail "non-positive resistance $v between $a and $b" }
    lappend net_lines [format "RTOP%d %s %s %.6g" $rid $a $b $v]
    incr rid
}
set report {}
set ladders [dict create]   ;# street index -> list {y node}
set bridge_caps [dict create]
set bno 0
foreach br $tm2 {
    lassign $br bx0 by0 bx1 by1
    # street under this bridge
    set si -1
    for {set s 0} {$s < 2} {incr s} {
        lassign [lindex $streets $s] sx0 sx1
        if {$bx0 < $sx1 && $bx1 > $sx0} { set si $s }
    }
    if {$si < 0} { fail "TopMetal2 bridge $br crosses no street" }
    lassign [lindex $streets $si] sx0 sx1
    set sc {}; set others {}
    foreach c $cuts {
        lassign [ctr $c] cx cy
        if {![inbox $cx $cy $br]} continue
        if {$cx > $sx0 && $cx < $sx1} { lappend sc $c } else { lappend others $c }
    }
    if {![llength $sc]} { fail "bridge $br has no TopVia2 cut on its street" }
    set scx 0; set scy 0
    foreach c $sc { lassign [ctr $c] cx cy; set scx [expr {$scx+$cx}]; set scy [expr {$scy+$cy}] }
    set scx [expr {$scx/[llength $sc]}]; set scy [expr {$scy/[llength $sc]}]
    set snode "TOPS${si}_$bno"; set bnode "TOPB$bno"
    dict lappend ladders $si [list $scy $snode]
    res $snode $bnode [expr {$rtv2/[llength $sc]}]
    set ncap 0
    dict for {k mb} $capbox {
        lassign $mb mx0 my0 mx1 my1 tnet
        if {!($mx0 < $bx1 && $mx1 > $bx0 && $my0 < $by1 && $my1 > $by0)} continue
        set pc {}
        foreach c $others { lassign [ctr $c] cx cy; if {[inbox $cx $cy [list $mx0 $my0 $mx1 $my1]]} { lappend pc $c } }
        if {![llength $pc]} { fail "cap at ([format %.2f $mx0], [format %.2f $my0]) under bridge $br has no plate-side TopVia2 cut" }
        set pcx 0; foreach c $pc { set pcx [expr {$pcx + [lindex [ctr $c] 0]}] }; set pcx [expr {$pcx/[llength $pc]}]
        # plate = MIM box inset 0.2 um (the gencell's TopMetal1 plate inside its MIM)
        set pw [expr {$mx1 - $mx0 - 0.4}]; set ph [expr {$my1 - $my0 - 0.4}]
        set r_tm2 [expr {$rho7*abs($scx - $pcx)/($by1 - $by0)}]
        set r_v [expr {$rtv2/[llength $pc]}]
        set r_pl [expr {$rho6*($pw/3.0)/$ph}]
        set pnode "TOPP$k"
        res $bnode $pnode [expr {$r_tm2 + $r_v + $r_pl}]
        # the cap's top terminal onto its plate node
        set l [lindex $lines $k]
        regsub {^(X\S+\s+)\S+} $l "\\1$pnode" l
        lset lines $k $l
        incr ncap
        lappend report [list $bno [format "cap at (%6.2f, %6.2f) %-5s: street-side %2d cuts %%s, TM2 %.4f, plate-side %2d cuts %.4f, plate %.4f ohm" \
            $mx0 $my0 $tnet [llength $sc] $r_tm2 [llength $pc] $r_v $r_pl]]
        dict set bridge_caps $bno $ncap
    }
    if {!$ncap} { fail "bridge $br touches no cap" }
    incr bno
}
set report [lmap r $report { lassign $r b txt; format "  $txt" "([format %.4f [expr {$rtv2/1.0}]]/n, shared by [dict get $bridge_caps $b] cap(s))" }]
# street ladders: sorted by y, to the pin at the top
set pins {}
foreach s {0 1} {
    lassign [lindex $streets $s] sx0 sx1
    set w [expr {$sx1 - $sx0}]
    set lad [lsort -real -index 0 [dict get $ladders $s]]
    for {set i 0} {$i < [llength $lad]-1} {incr i} {
        lassign [lindex $lad $i] ya na; lassign [lindex $lad [expr {$i+1}]] yb nb
        if {$yb - $ya < 1e-6} { res $na $nb 1e-6 } else { res $na $nb [expr {$rho6*($yb-$ya)/$w}] }
    }
    lappend pins [list $s $w [lindex $lad end] [expr {$H - 1.0}]]
}
# which pin net each street is: from the caps on it (their .ext top net)
set street_net [dict create]
foreach s {0 1} {
    lassign [lindex $streets $s] sx0 sx1
    set nets {}
    foreach mb [dict values $capbox] {
        lassign $mb mx0 my0 mx1 my1 tnet
        # caps bridge to the street whose x range is nearest
        set d0 [expr {abs(($mx0+$mx1)/2.0 - ($sx0+$sx1)/2.0)}]
        set d1 [expr {abs(($mx0+$mx1)/2.0 - ([lindex $streets [expr {1-$s}] 0]+[lindex $streets [expr {1-$s}] 1])/2.0)}]
        if {$d0 < $d1 && $tnet ni $nets} { lappend nets $tnet }
    }
    if {[llength $nets] != 1} { fail "street $s carries caps of nets {$nets}, expected one" }
    dict set street_net $s [lindex $nets 0]
}
foreach p $pins {
    lassign $p s w last ypin
    lassign $last ytop ntop
    set net [dict get $street_net $s]
    res $ntop $net [expr {$rho6*max($ypin - $ytop, 1e-3)/$w}]
    puts [format "pex_bank_top: street %s x %.2f..%.2f (%.2f um), %d bridges, top bridge y %.2f -> pin y %.2f: %.4f ohm" \
        $net {*}[lindex $streets $s] $w [llength [dict get $ladders $s]] $ytop $ypin [expr {$rho6*($ypin - $ytop)/$w}]]
}
# write: the netlist with the caps' top terminals moved, plus the resistors before .ends
set out {}
foreach l $lines {
    if {[regexp -nocase {^\.ends} $l]} {
        lappend out "* tank-side top-plate paths (scripts/pex_bank_top.tcl): TopMetal1 [format %g $rho6], TopMetal2 [format %g $rho7] ohm/sq, TopVia2 [format %g $rtv2] ohm/cut"
        lappend out {*}$net_lines
    }
    lappend out $l
}
file mkdir [file dirname ${-out}]
set f [open ${-out} w]; puts $f [join $out \n]; close $f
puts "pex_bank_top: TopMetal1 $rho6, TopMetal2 $rho7 ohm/sq, TopVia2 $rtv2 ohm/cut (kit extraction deck, typical)"
foreach r [lsort $report] { puts $r }
puts "pex_bank_top: [llength $capidx] caps, $bno bridges, $rid resistors added -> ${-out}"
