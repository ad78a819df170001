#!/usr/bin/env tclsh
# scripts/tank_route_rc.tcl — extracted R and C of ablo_top's tank route, per side (the symmetry check of the
# TANKP/TANKN route between the spiral, the core and the bank).
# Run: tclsh scripts/tank_route_rc.tcl [-gds build/ablo_top/ablo_top.gds] [-run_dir build/ablo_top/tank_rc]
#   The probe points come from build/ablo_top/ablo_top_probes.tcl, written by the generator beside the GDS:
#   X_spiral (the spiral's port end), X_core (the core's tank pin), X_bank (the bank's street under the bar),
#   X = P (TANKP) or N (TANKN).
# C (Magic): read the GDS, erase the spiral's conductor inside its IND marker (its R, L and C are the model's),
# flatten, put a port label on TopMetal1 at each probe point (to check that the probes of a side are one net
# and the sides two nets), extract; C per net from Magic's .ext: to substrate and the coupling to the other
# tank net, for the whole net (route + the blocks' own tank wiring) and for the route alone (the same
# extraction with every instance removed: the top cell's own wiring).
# R (DC, TopMetal1): Magic's extresist cuts a wide sheet into a handful of tiles and gave 3-10 mOhm here,
# below the 0.1 Ohm that the drawn squares give, so the route's TopMetal1 (the top cell's plate and bar of
# each side, from the GDS) is rasterised on a 0.5 um grid (TANKN mirrored onto TANKP's grid) and the grid of sheet resistors (TM1 0.018
# Ohm/sq, the kit's itf) is solved by ngspice between the terminals: the spiral lead's end (its width at the
# port), the core's tank pin (its TopMetal1 box), the bank's street (where the bar overlaps it).
# Prints one line per figure and "tank_route_rc: PASS"; exits 1 if a tool fails or a probe is not on its net.
set root [file normalize [file join [file dirname [info script]] ..]]
proc fail {msg} { puts stderr "tank_route_rc: ERROR: $msg"; exit 1 }
source [file join $root scripts lib signoff.tcl]
source [file join $root blocks spiral layout gds.tcl]
set opt [dict create -gds [file join $root build ablo_top ablo_top.gds] -run_dir [file join $root build ablo_top tank_rc]]
foreach {k v} $argv {
    if {![dict exists $opt $k] || $v eq ""} { fail "usage: tank_route_rc.tcl \[-gds FILE\] \[-run_dir DIR\]" }
    dict set opt $k $v
}
dict with opt {}
set gds [file normalize ${-gds}]
if {![file readable $gds]} { fail "cannot read '$gds'" }
set pf [file join [file dirname $gds] ablo_top_probes.tcl]
if {![file readable $pf]} { fail "no probe file $pf (written by the generator beside the GDS)" }
source $pf
set run_dir [signoff::fresh_dir ${-run_dir} $root tank_rc ablo_top]
set rc [signoff::kit_file "Magic rc file" magic ihp-sg13g2.magicrc]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set g [gds::read $gds]
set erase ""
foreach b [gds::rects $g spiral_ct 27 0] {
    lassign $b x0 y0 x1 y1
    append erase "box values ${x0}um ${y0}um ${x1}um ${y1}um; erase metal6,metal7,via5,via6\n"
}
if {$erase eq ""} { fail "no IND marker in cell spiral_ct of $gds" }
set labels ""
# each probe a port label: extresist makes a network node at every port (a plain label is only a net alias)
dict for {n xy} $probes {
    lassign $xy x y
    append labels "box values ${x}um ${y}um ${x}um ${y}um; label $n c metal6; select area label; port make; select clear\n"
}

# two runs: whole design (R and C), and the top cell's own wiring only (C of the route)
foreach {mode keep} {full 1 route 0} {
    set d [file join $run_dir $mode]
    file mkdir $d
    set f [open [file join $d x.tcl] w]
    puts $f [string map [list @GDS@ $gds @ERASE@ $erase @LABELS@ $labels @KEEP@ $keep] {
if {[catch {
    gds read {@GDS@}
    load spiral_ct
    @ERASE@
    load ablo_top
    if {!@KEEP@} {
        # the top cell's own geometry only: every instance (blocks, spiral) deleted
        select top cell
        foreach u [cellname list childinst ablo_top] { select cell $u; delete }
        select clear
    }
    flatten tank_flat
    load tank_flat
    @LABELS@
    extract path .
    extract all
} msg]} { puts "TANK_FAIL $msg" }
puts "TANK_DONE"
quit -noprompt
}]
    close $f
    lassign [signoff::run_magic $d x.tcl $rc TANK_DONE TANK_FAIL] out($mode) dt($mode)
}

# ---- C from the .ext: per net, to substrate (node C) and coupling to the other tank net
proc ext_caps {file} {
    set f [open $file]; set t [read $f]; close $f
    set alias [dict create]; set node [dict create]; set coup {}
    foreach {- a b} [regexp -all -inline -line {^equiv "([^"]+)" "([^"]+)"} $t] { dict set alias $b $a }
    foreach {- n c} [regexp -all -inline -line {^node "([^"]+)" \S+ (\S+) } $t] { dict set node $n [expr {$c*1e-18}] }
    foreach {- a b c} [regexp -all -inline -line {^cap "([^"]+)" "([^"]+)" (\S+)} $t] { lappend coup [list $a $b [expr {$c*1e-18}]] }
    return [list $alias $node $coup]
}
proc canon {alias n} { while {[dict exists $alias $n] && [dict get $alias $n] ne $n} { set n [dict get $alias $n] }; return $n }
foreach mode {full route} {
    lassign [ext_caps [file join $run_dir $mode tank_flat.ext]] alias node coup
    set np [canon $alias P_spiral]; set nn [canon $alias N_spiral]
    foreach p {P_core P_bank} { if {[canon $alias $p] ne $np} { fail "$mode: probe $p is not on the net of P_spiral ($np): the route is open" } }
    foreach p {N_core N_bank} { if {[canon $alias $p] ne $nn} { fail "$mode: probe $p is not on the net of N_spiral ($nn): the route is open" } }
    if {$np eq $nn} { fail "$mode: TANKP and TANKN are one net" }
    foreach s {P N} n [list $np $nn] {
        set csub($mode,$s) [expr {[dict exists $node $n] ? [dict get $node $n] : 0.0}]
        set ctot($mode,$s) $csub($mode,$s)
        foreach c $coup {
            lassign $c a b v
            set a [canon $alias $a]; set b [canon $alias $b]
            if {$a eq $n || $b eq $n} { set ctot($mode,$s) [expr {$ctot($mode,$s) + $v}] }
        }
    }
    set cpn($mode) 0.0
    foreach c $coup {
        lassign $c a b v
        set a [canon $alias $a]; set b [canon $alias $b]
        if {($a eq $np && $b eq $nn) || ($a eq $nn && $b eq $np)} { set cpn($mode) [expr {$cpn($mode) + $v}] }
    }
}

# ---- R: the route's TopMetal1 (top cell) on a grid, solved by ngspice
set rsq 0.018      ;# TopMetal1 sheet resistance, ohm/sq (kit itf RPSQ, geometry/spiral.tcl rsh_under_ohm)
set h 0.5          ;# grid pitch, um (resolves the 10.85 um bar in 22 cells; 0.25 um moved R by < 2 %)
set tm1 [gds::rects $g ablo_top 126 0]
source [file join $root scripts lib spiceinit.tcl]
# terminals of a side: boxes in top coordinates
foreach s {P N} {
    lassign [dict get $probes ${s}_spiral] xs ys
    lassign [dict get $probes ${s}_core] xc yc
    lassign [dict get $probes ${s}_bank] xb yb
    # the route's shapes of this side: the top cell's TopMetal1 rectangles that hold one of its probes, and
    # the rectangles that touch those
    set mine {}
    foreach r $tm1 {
        lassign $r a b c d
        foreach {x y} [list $xs $ys $xc $yc $xb $yb] { if {$x >= $a && $x <= $c && $y >= $b && $y <= $d} { lappend mine $r; break } }
    }
    set mine [lsort -unique $mine]
    # the TANKN side is mirrored onto the TANKP side (axis between the two spiral ports) before the
    # rasterisation, so that both sides use the same grid: a difference is then the drawn geometry's
    if {$s eq "N"} {
        set ax2 [expr {[lindex [dict get $probes P_spiral] 0] + [lindex [dict get $probes N_spiral] 0]}]
        set mine [lmap r $mine {lassign $r a b c d; list [expr {$ax2-$c}] $b [expr {$ax2-$a}] $d}]
        foreach v {xs xc xb} { set $v [expr {$ax2 - [set $v]}] }
    }
    if {![llength $mine]} { fail "no top-cell TopMetal1 under the $s probes" }
    # grid cells inside the union; node name by cell index
    set x0 1e9; set y0 1e9; set x1 -1e9; set y1 -1e9
    foreach r $mine { lassign $r a b c d; set x0 [expr {min($x0,$a)}]; set y0 [expr {min($y0,$b)}]; set x1 [expr {max($x1,$c)}]; set y1 [expr {max($y1,$d)}] }
    set nx [expr {int(round(($x1-$x0)/$h))}]; set ny [expr {int(round(($y1-$y0)/$h))}]
    set cells [dict create]
    for {set i 0} {$i < $nx} {incr i} {
        set cx [expr {$x0 + ($i+0.5)*$h}]
        for {set j 0} {$j < $ny} {incr j} {
            set cy [expr {$y0 + ($j+0.5)*$h}]
            foreach r $mine { lassign $r a b c d; if {$cx > $a && $cx < $c && $cy > $b && $cy < $d} { dict set cells "$i,$j" 1; break } }
        }
    }
    set deck "* tank route $s: TopMetal1 grid [format %.2f $h] um, $rsq ohm/sq\n"
    set nr 0
    dict for {k -} $cells {
        lassign [split $k ,] i j
        foreach {di dj} {1 0 0 1} {
            set n "[expr {$i+$di}],[expr {$j+$dj}]"
            if {[dict exists $cells $n]} { append deck "R[incr nr] n${i}_$j n[expr {$i+$di}]_[expr {$j+$dj}] $rsq\n" }
        }
    }
    # terminals: spiral lead end = the cells of the bottom row under the lead (the probe's x +- half the lead
    # width), core pin = the cells inside its box, bank = the cells over the street (bar bottom, 2 um)
    set lw 12.0   ;# the spiral lead's width (geometry/spiral.tcl w_um): its end is the terminal
    set term(spiral) {}; set term(core) {}; set term(bank) {}
    dict for {k -} $cells {
        lassign [split $k ,] i j
        set cx [expr {$x0 + ($i+0.5)*$h}]; set cy [expr {$y0 + ($j+0.5)*$h}]
        if {abs($cx-$xs) < $lw/2.0 && $cy < $ys} { lappend term(spiral) "n${i}_$j" }
        if {abs($cx-$xc) < 4.0 && $cy > $yc - 7.5} { lappend term(core) "n${i}_$j" }
        if {$cy < $yb + 1.0} { lappend term(bank) "n${i}_$j" }
    }
    foreach t {spiral core bank} { if {![llength $term($t)]} { fail "side $s: no grid cell for terminal $t" } }
    foreach {ta tb} {spiral core spiral bank core bank} {
        set d [file join $run_dir r_${s}_${ta}_$tb]
        file mkdir $d
        set f [open [file join $d r.cir] w]
        puts -nonewline $f $deck
        foreach n $term($ta) { puts $f "Ra_$n $n ta 1e-6" }
        foreach n $term($tb) { puts $f "Rb_$n $n 0 1e-6" }
        puts $f "Iin 0 ta 1\n.control\nop\nprint v(ta)\nquit\n.endc\n.end"
        close $f
        spiceinit::write $d
        if {[catch {exec sh -c "cd '$d' && ngspice -b r.cir" 2>@1} o]} { fail "ngspice failed on $d/r.cir:\n[string range $o end-600 end]" }
        if {![regexp -nocase -line {v\(ta\)\s*=\s*(\S+)} $o -> v]} { fail "no v(ta) in the ngspice output ($d)" }
        set R($s,$ta,$tb) $v
    }
    set ncell($s) [dict size $cells]
}
set r_sc(P) $R(P,spiral,core); set r_sb(P) $R(P,spiral,bank); set r_cb(P) $R(P,core,bank)
set r_sc(N) $R(N,spiral,core); set r_sb(N) $R(N,spiral,bank); set r_cb(N) $R(N,core,bank)
puts "tank_route_rc: $gds (probes $pf), Magic [format %.1f $dt(full)] s + [format %.1f $dt(route)] s, TopMetal1 grids of $ncell(P) / $ncell(N) cells, run dir $run_dir"
foreach s {P N} nm {TANKP TANKN} {
    puts [format "  %s R spiral-core = %.4f ohm, spiral-bank = %.4f ohm, core-bank = %.4f ohm" $nm $r_sc($s) $r_sb($s) $r_cb($s)]
    puts [format "  %s C route: %.2f fF total (%.2f fF to substrate); whole net with the blocks: %.2f fF total (%.2f fF to substrate)" \
        $nm [expr {$ctot(route,$s)*1e15}] [expr {$csub(route,$s)*1e15}] [expr {$ctot(full,$s)*1e15}] [expr {$csub(full,$s)*1e15}]]
}
puts [format "  TANKP-TANKN coupling: route %.2f fF, whole nets %.2f fF" [expr {$cpn(route)*1e15}] [expr {$cpn(full)*1e15}]]
puts [format "  asymmetry P-N: R spiral-bank %+.4f ohm, C route %+.2f fF, C whole net %+.2f fF" \
    [expr {$r_sb(P)-$r_sb(N)}] [expr {($ctot(route,P)-$ctot(route,N))*1e15}] [expr {($ctot(full,P)-$ctot(full,N))*1e15}]]
puts "tank_route_rc: PASS"
