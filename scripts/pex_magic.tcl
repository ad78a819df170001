#!/usr/bin/env tclsh
# scripts/pex_magic.tcl — Magic R/C extraction of one block's GDS into a post-layout netlist; generic.
# Run: tclsh scripts/pex_magic.tcl -gds FILE.gds -topcell CELL -pins "P1 P2 ..." -out FILE.spice [-run_dir DIR]
#        [-rc 1|0] [-rmin OHM] [-merge rows|fingers|all|none] [-rtol T] [-rskip "NET ..."] [-mim 1|0]
#        [-erase_ind CELL] [-add_line "LINE"]
#   -rc 1 (default): R and C. Each net as a resistor network (extresist) with its capacitance to substrate
#          spread over the network's nodes, plus coupling capacitors between nets (lumped on the nets'
#          main nodes). -rc 0: C only, one node per net (no extresist). Both give the same capacitance on
#          every net (checked, below).
#   -rmin  (-rc 1) resistors below OHM are shorted, their nodes merged (default 1 ohm: measured on the core
#          tank bench identical to all resistors at 2.6x the speed; 0 keeps every resistor). docs/pex.md.
#   -merge rows (default): the fingers of one diffusion row (one kit gencell) are written as ONE device,
#          ng = finger count, w = total, ad/as/pd/ps = the drawn geometry (sums of Magic's per-finger
#          values); all: rows on the same four nodes are one device too (C only: all rows of a schematic
#          device -> the schematic's form; faster, the kit's per-device fringe C then counted once);
#          none: Magic's one device per finger (ng = 1, pessimistic with the kit's models);
#          fingers: every finger its own instance on its own R nodes, written as 1/nf of its row's device
#          (w = row width, ng = nf, m = 1/nf, ad/as/pd/ps = nf x its own): the row's C as with rows, and
#          the resistor network feeds each finger (rows puts the whole row on its middle finger's nodes, all
#          its current through the straps to that finger); one instance per finger (slower). For low-ohm
#          paths (the bank's switches), docs/pex.md.
#   -rtol  extresist tolerance (default 10); -rskip nets left without R (extresist ignore), default none.
#   -mim 1 (default; -rc 1 only): the tank-side path of every cap_cmim top plate (plate, TopVia2, TopMetal2
#          bridge, TopVia2, the TopMetal1 it lands on, to the pin or the TopVia1 below) is COMPUTED from the
#          drawn geometry and the kit's sheet/via resistances and put between each cap's top terminal and
#          its net (scripts/lib/pex_mim.tcl): Magic cannot extract it (the mimcap layer has no resistance
#          class; extresist ties every top plate to its net's port node). -mim 0: as Magic writes it.
#          docs/pex.md, "MIM top plates".
#   -erase_ind CELL: a cell whose R, L and C come from its own model, not from extraction (the spiral,
#          docs/spiral_centre_tap.md): its conductor inside its IND marker (GDS 27/0: TopMetal1/2 and their
#          vias) is erased before extraction, so only its leads outside the marker are extracted.
#   -add_line LINE: a line written into the .subckt before .ends (the model instance of that cell, e.g.
#          "XL1 TANKP TANKN VDD VSS spiral_ct"; its nodes must be pins of the .subckt).
#   -pins: the schematic's pin order; the netlist's .subckt must be CELL with exactly these pins in this
#          order (the generator numbers its ports so), else the script fails naming both lists.
#   (default run_dir build/pex/CELL)
# Steps (Magic): read the GDS, flatten the top cell (labels kept: a flatten -nolabels also drops the top
# cell's port labels, measured), extract all; -rc 1: the .ext extresist reads gets each net's substrate C
# instead of its coupling caps (Magic 8.3's extresist otherwise adds every coupling C to ground on top of
# the coupling capacitors: the 155.8 fF vs 21.1 fF of the core's tank nets), extresist all, the .ext for
# ext2spice with those nets' lumped substrate C set to 0 (now on the rnodes), ext2spice extresist on;
# cthresh 0 (nothing dropped), the flat cell's geometry written (gds write, for the MIM paths). Then (Tcl):
# the cap_cmim top-plate paths computed (-mim, scripts/lib/pex_mim.tcl); (scripts/lib/pex_fix.tcl) fingers merged (-merge), small
# resistors shorted (-rmin), capacitors on floating rppd bodies removed (below), and the check: every
# net's total C in the netlist equals Magic's .ext (node C + couplings) within 1 %, else exit 1.
# R and C only: devices with their drawn parameters (the kit's models); no inductance (the spiral's L
# comes from its own model). Magic names the flattened cell CELL_flat; the .subckt line is renamed to
# CELL. Prints the number of devices, resistors, capacitors, the total capacitance, the net C check and
# the time. Exits 1 on any failure.
set root [file normalize [file join [file dirname [info script]] ..]]
proc fail {msg} { puts stderr "pex_magic: ERROR: $msg"; exit 1 }
source [file join [file dirname [info script]] lib signoff.tcl]
set usage "usage: pex_magic.tcl -gds FILE.gds -topcell CELL -pins \"P1 P2 ...\" -out FILE.spice \[-run_dir DIR\] \[-rc 1|0\] \[-rtol T\] \[-merge rows|fingers|all|none\] \[-rmin OHM\] \[-rskip \"NET ...\"\] \[-mim 1|0\]"
set opt [dict create -gds "" -topcell "" -pins "" -out "" -run_dir "" -rc 1 -rtol 10 -merge rows -rmin 1 -rskip "" -mim 1 -erase_ind "" -add_line ""]
foreach {k v} $argv {
    if {![dict exists $opt $k] || ($v eq "" && $k ne "-rskip")} { fail $usage }
    dict set opt $k $v
}
dict with opt {}
if {${-gds} eq "" || ${-topcell} eq "" || ${-pins} eq "" || ${-out} eq ""} { fail $usage }
if {${-rc} ni {0 1}} { fail "-rc must be 1 (R and C) or 0 (C only), got '${-rc}'" }
if {![string is double -strict ${-rtol}] || ${-rtol} <= 0} { fail "-rtol must be a number > 0 (extresist tolerance), got '${-rtol}'" }
if {![string is double -strict ${-rmin}] || ${-rmin} < 0} { fail "-rmin must be a resistance >= 0 ohm, got '${-rmin}'" }
if {${-mim} ni {0 1}} { fail "-mim must be 1 (computed MIM top-plate paths) or 0, got '${-mim}'" }
if {${-merge} ni {all rows fingers none}} { fail "-merge must be rows, fingers, all or none (see the header), got '${-merge}'" }
set gds [file normalize ${-gds}]; set top ${-topcell}; set out [file normalize ${-out}]
if {![file readable $gds]} { fail "cannot read '$gds'" }
file delete -force $out
set run_dir [signoff::fresh_dir ${-run_dir} $root pex $top]
set erase ""
if {${-erase_ind} ne ""} {
    source [file join $root blocks spiral layout gds.tcl]
    set g [gds::read $gds]
    if {![dict exists $g cells ${-erase_ind}]} { fail "-erase_ind: no cell ${-erase_ind} in $gds" }
    set ind [gds::rects $g ${-erase_ind} 27 0]
    if {![llength $ind]} { fail "-erase_ind: cell ${-erase_ind} has no IND marker (27/0)" }
    set erase "load {${-erase_ind}}\n"
    foreach b $ind {
        lassign $b x0 y0 x1 y1
        append erase "box values ${x0}um ${y0}um ${x1}um ${y1}um; erase metal6,metal7,via5,via6\n"
    }
}
if {${-add_line} ne ""} {
    foreach n [lrange ${-add_line} 1 end-1] { if {$n ni ${-pins}} { fail "-add_line: node '$n' is not a pin ({${-pins}})" } }
}
set rc [signoff::kit_file "Magic rc file" magic ihp-sg13g2.magicrc]

set f [open [file join $run_dir pex.tcl] w]
set rc_cmds [expr {${-rc} ? {
    # extresist must see each net's substrate C only (not its couplings): pex_fix.tcl, docs/pex.md
    lassign [pexfix::ext_for_extresist {@TOP@_flat.ext}] ncoup nsub
    puts "PEX_EXTRESIST_INPUT couplings_removed=$ncoup substrate_caps=$nsub"
    extresist tolerance @TOL@
    foreach n {@SKIP@} { extresist ignore $n }
    extresist all
    puts "PEX_RESTORED zeroed=[pexfix::ext_restore {@TOP@_flat.ext} {@TOP@_flat.res.ext}]"
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    # the flattened geometry, for the computed MIM top-plate paths (pex_mim.tcl): rectangles, not polygons
    if {@MIM@} { gds merge false; gds write {@TOP@_flat_geom.gds} }} : {
    ext2spice lvs
    ext2spice cthresh 0}}]
puts $f [string map [list @ERASE@ $erase @GDS@ $gds @TOP@ $top @FIX@ [file join $root scripts lib pex_fix.tcl] @TOL@ ${-rtol} @MIM@ ${-mim} @SKIP@ [list {*}${-rskip}]] [string map [list @RC@ $rc_cmds] {
if {[catch {
    source {@FIX@}
    gds read {@GDS@}
    if {[lsearch -exact [cellname list allcells] {@TOP@}] < 0} { error "cell @TOP@ not in the GDS" }
    @ERASE@
    load {@TOP@}
    flatten {@TOP@_flat}
    load {@TOP@_flat}
    select top cell
    extract path .
    extract all
    @RC@
    ext2spice format ngspice
    ext2spice -o {@TOP@_flat.spice}
} msg]} { puts "PEX_FAIL $msg" }
puts "PEX_DONE"
quit -noprompt
}]]
close $f
lassign [signoff::run_magic $run_dir pex.tcl $rc PEX_DONE PEX_FAIL] mout dt
set raw [file join $run_dir ${top}_flat.spice]
if {![file exists $raw]} { fail "Magic wrote no $raw" }
set f [open $raw]; set txt [read $f]; close $f
if {![regexp -line -nocase "^\\.subckt\\s+${top}_flat\\s+(.*)$" $txt -> pl]} { fail "no .subckt ${top}_flat in $raw" }
# continuation lines of the .subckt header
set pins [regexp -all -inline {\S+} $pl]
set after [string range $txt [expr {[string first $pl $txt] + [string length $pl]}] end]
while {[regexp {^\n\+([^\n]*)(.*)$} $after -> more after]} { lappend pins {*}[regexp -all -inline {\S+} $more] }
if {$pins ne [lrange ${-pins} 0 end]} { fail "extracted pins {$pins} differ from the schematic's {${-pins}} (order matters)" }
regsub -line -nocase "^\\.subckt\\s+${top}_flat\\s" $txt ".subckt $top " txt
# cap_cmim top-plate paths, computed from the geometry (docs/pex.md, "MIM top plates")
source [file join $root scripts lib pex_fix.tcl]
source [file join $root scripts lib pex_mim.tcl]
set mim_report {}; set nmimcap 0; set nmimr 0
if {${-rc} && ${-mim} && [regexp -line {^X\S+\s+\S+\s+\S+\s+cap_cmim\s} $txt]} {
    set tech [signoff::kit_file "Magic extraction deck" magic ihp-sg13g2-extract.tech]
    if {[catch {pexmim::top_paths $txt [file join $run_dir ${top}_flat_geom.gds] ${top}_flat \
            [file join $run_dir ${top}_flat.ext] [file join $run_dir ${top}_flat.res.ext] $pins [pexmim::kit_values $tech]} r]} {
        fail "MIM top-plate paths: $r"
    }
    lassign $r txt mim_report nmimcap nmimr
}
# fingers back into multi-finger devices (docs/pex.md)
set nfing 0; set nmos 0; set nrows 0
if {${-merge} ne "none"} {
    if {[catch {pexfix::merge_fingers $txt [file join $run_dir ${top}_flat.ext] \
            [expr {${-rc} ? [file join $run_dir ${top}_flat.res.ext] : ""}] [expr {${-merge} eq "all"}] \
            [expr {${-merge} eq "fingers"}]} r]} { fail "finger merge: $r" }
    lassign $r txt nfing nmos nrows
}
# resistors below -rmin shorted (simulation speed, docs/pex.md)
set nr_magic 0; set nmerged 0
if {${-rc} && ${-rmin} > 0} {
    if {[catch {pexfix::collapse_r $txt ${-rmin} $pins} r]} { fail "resistor collapse: $r" }
    lassign $r txt nr_magic - nmerged
}
# (this Magic writes a bare ".ends"; the flattened netlist has one .subckt)
if {[regexp -all -line -nocase {^\.ends\M} $txt] != 1} { fail "expected one .ends in Magic's flattened netlist" }
regsub -line -nocase "^\\.ends(\\s+${top}_flat)?\\s*$" $txt "[expr {${-add_line} ne "" ? "[string map {& \\& \\ \\\\} ${-add_line}]\n" : ""}].ends $top" txt
proc si {v} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[afpnumkgt])?} $v -> n s]} { return 0.0 }
    set m [dict create "" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    return [expr {$n * [dict get $m [string tolower $s]]}]
}
# Floating nodes: Magic extracts each poly resistor's body as a node of its own, joined to nothing but
# capacitors (ext2spice marks them "**FLOATING"); they make the DC operating point singular. The kit's rppd
# model already contains the body's capacitance to substrate (cax/cpx, postsim = 0), so the capacitors on
# such nodes are removed (counted and printed); any other floating node is an error.
set conn [dict create]
foreach p $pins { dict set conn $p 1 }
foreach line [split $txt \n] {
    if {[regexp {^[Xx]} $line]} {
        set toks [lrange $line 1 end]
        set first_eq [lsearch -regexp $toks {=}]
        set nodes [lrange $toks 0 [expr {($first_eq < 0 ? [llength $toks] : $first_eq) - 2}]]
        foreach n $nodes { dict set conn $n 1 }
    } elseif {[regexp {^[RrVv]} $line]} {
        foreach n [lrange $line 1 2] { dict set conn $n 1 }
    }
}
set nx 0; set nr 0; set nc 0; set ctot 0.0; set ndrop 0; set cdrop 0.0; set floating {}
set keep {}
foreach line [split $txt \n] {
    if {[regexp {^[Cc]} $line]} {
        lassign $line - a b v
        set fl {}
        foreach n [list $a $b] { if {![dict exists $conn $n]} { lappend fl $n } }
        if {[llength $fl]} {
            incr ndrop; set cdrop [expr {$cdrop + [si $v]}]
            foreach n $fl { if {$n ni $floating} { lappend floating $n } }
            continue
        }
        incr nc; set ctot [expr {$ctot + [si $v]}]
    } elseif {[regexp {^[Xx]} $line]} { incr nx } elseif {[regexp {^[Rr]} $line]} { incr nr }
    lappend keep $line
}
set txt [join $keep \n]
# the floating nodes must be resistor bodies: inside an rppd/rsil/rhigh area, i.e. named after it by Magic
# (a_X_Y#, no label) and not a named net
foreach n $floating {
    if {![regexp {^a_-?\d+_-?\d+#$} $n]} { fail "net '$n' is connected to nothing but capacitors (an open in the layout?)" }
}
if {$nx == 0} { fail "no device in the extracted netlist $raw" }
# Net capacitance check: for every net, the total capacitance on it in the netlist (all its nodes, to
# substrate and to other nets) against the same sum from Magic's .ext (node C + couplings): catches C lost
# or counted twice by extresist/ext2spice or the steps above (ext2spice cthresh 0: nothing dropped; the
# resistor collapse merges the small ones).
set extf [file join $run_dir ${top}_flat.ext[expr {${-rc} ? ".orig" : ""}]]
set f [open $extf]; set et [read $f]; close $f
set subs ""; regexp -line {^substrate "([^"]+)"} $et -> subs
set alias [dict create]; set ref [dict create]
proc addc {dv n c} { upvar 1 $dv d; dict set d $n [expr {([dict exists $d $n] ? [dict get $d $n] : 0.0) + $c}] }
foreach line [split $et \n] {
    if {[regexp {^node "([^"]+)" \S+ (\S+) } $line -> n c]} { addc ref $n [expr {$c*1e-18}] }
    if {[regexp {^equiv "([^"]+)" "([^"]+)"} $line -> a b]} { dict set alias $b $a }
    if {[regexp {^cap "([^"]+)" "([^"]+)" (\S+)} $line -> a b c]} {
        if {$a in $floating || $b in $floating} continue   ;# removed above (rppd bodies)
        foreach n [list $a $b] { addc ref $n [expr {$c*1e-18}] }
    }
}
set got [dict create]
foreach line [split $txt \n] {
    if {![regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
    foreach n [list $a $b] {
        regsub {\.[tn]\d+$} $n {} n
        while {[dict exists $alias $n] && [dict get $alias $n] ne $n} { set n [dict get $alias $n] }
        addc got $n [si $v]
    }
}
set worst 0.0; set worst_net ""; set cmin 1e-15
dict for {n c} $ref {
    if {$n eq $subs || $n in $floating || $c < $cmin} continue
    set g [expr {[dict exists $got $n] ? [dict get $got $n] : 0.0}]
    set d [expr {abs($g-$c)/$c}]
    if {$d > $worst} { set worst $d; set worst_net [format "%s (%.2f fF, .ext %.2f fF)" $n [expr {$g*1e15}] [expr {$c*1e15}]] }
}
set cnet_tol 0.01   ;# 1 %: rounding of the written values; a double count of couplings is >> that
if {$worst > $cnet_tol} { fail [format "net capacitance differs from the .ext by %.1f %% on %s (limit %.0f %%)" [expr {$worst*100}] $worst_net [expr {$cnet_tol*100}]] }
file mkdir [file dirname $out]
set f [open $out w]
puts $f "* $top post-layout netlist ([expr {${-rc} ? "R and C, -rmin ${-rmin} ohm, MIM top paths [expr {${-mim} ? "computed" : "off"}]" : "C only"}], -merge ${-merge}), Magic extraction of $gds by scripts/pex_magic.tcl"
puts -nonewline $f $txt
close $f
puts "pex_magic: $gds cell $top -> $out, $dt s"
if {$nmimcap} {
    puts [format "  cap_cmim top-plate paths (computed, pex_mim.tcl): %d caps, %d resistors%s" $nmimcap $nmimr \
        [expr {${-rmin} > 0 ? " (then subject to -rmin ${-rmin})" : ""}]]
    foreach l $mim_report { puts "    $l" }
}
if {$nmerged} { puts [format "  resistors below %s ohm shorted: %d -> %d resistors, %d nodes merged" ${-rmin} $nr_magic $nr $nmerged] }
puts [format "  net C vs .ext: worst %.2f %% %s (limit %.0f %%)" [expr {$worst*100}] $worst_net [expr {$cnet_tol*100}]]
if {${-merge} ne "none"} { puts [format "  MOS: %d fingers written as %d %s (%d multi-finger rows)" $nfing $nmos [expr {${-merge} eq "fingers" ? "instances, 1/nf of their row each" : "devices"}] $nrows] }
puts [format "  devices = %d, resistors = %d, capacitors = %d, total C = %.1f fF" $nx $nr $nc [expr {$ctot*1e15}]]
if {$ndrop} { puts [format "  removed %d capacitors (%.1f fF) on %d floating resistor-body nodes (in the rppd model already)" $ndrop [expr {$cdrop*1e15}] [llength $floating]] }
puts "  .subckt $top [join $pins]"
puts "pex_magic: PASS"
