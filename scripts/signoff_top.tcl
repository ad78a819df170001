#!/usr/bin/env tclsh
# scripts/signoff_top.tcl — layout sign-off of the whole oscillator (cell ablo_top), from the block generators
# to a post-layout netlist and the area figure.
# Run: tclsh scripts/signoff_top.tcl [-fault NAME] [-out DIR] [-steps blocks,gen,drc,lvs,pex,area]
#                                    [-use "BLOCK=FILE.gds ..."]
#   -fault NAME  planted fault of the top generator (LAYOUT_FAULT; faults/top_* use it)
#   -out DIR     everything under DIR (default build/ablo_top); the GDS is DIR/ablo_top.gds
#   -steps       subset of blocks,gen,drc,lvs,pex,area (default all; later steps need the earlier ones' files)
#   -use         take a block's layout from an existing build (FILE.gds and the Magic database FILE's folder
#                magic/ that scripts/gen_layout.tcl wrote beside it) instead of running its generator, e.g. for
#                a block whose generator is on another branch. Default: every block from its own generator.
# Steps (each prints its report and wall time; a summary table at the end):
#   blocks   every block's generator (scripts/gen_layout.tcl -> DIR/blocks/<b>/<b>.gds + magic/), the spiral
#            (blocks/spiral/layout/spiral_gen.tcl -> DIR/blocks/spiral/spiral_ct.gds, from geometry/spiral.tcl)
#   gen      blocks/ablo_top/layout/ablo_top_layout.tcl (scripts/gen_layout.tcl) -> DIR/ablo_top.gds, then
#            scripts/gds_cells_match.py: every block cell in the top GDS is the block's own GDS cell unchanged
#   netlist  xschem netlists of blocks/ablo_top/xschem/ablo_top.sch, hierarchical (each block a .subckt):
#            LVS form (M-prefix MOS, rppd value evaluated) and subckt form (Netgen); the spiral as XL1 spiral_ct
#   drc      KLayout full deck (--no_density, one thread: KLayout 0.30.8 crashed once in 4 threaded runs, same wall
#            time) on the GDS in the background; Magic drc(full) on the Magic database (blocks' own .mag cells)
#   lvs      KLayout (sign-off, deep = hierarchical: each block cell is compared with its schematic subckt),
#            with blocks/spiral/xschem/spiral_ct_lvs.spice joined: the spiral is the kit's inductor3 device,
#            extracted from the layout's IND marker, pins and TopMetal (w, s, d compared);
#            lvs_spiral: KLayout LVS of the spiral cell alone in the top GDS (its inductor3 device line);
#            Netgen (second opinion, Magic extraction; the kit's Magic has no inductor extraction, so the
#            spiral's conductor inside IND is erased for Magic and its device line is KLayout's extraction of
#            the same GDS: scripts/lvs_netgen.tcl -devcell); every block device is compared in both tools
#   pex      scripts/pex_magic.tcl (flow of record) -> DIR/pex/ablo_top_pex.spice, .subckt ablo_top with the
#            schematic's pins; the spiral excluded by its IND marker (-erase_ind), its model instance
#            XL1 TANKP TANKN VDD VSS spiral_ct added (the bench includes
#            `tclsh scripts/spiral_model.tcl geometry/spiral.tcl --subckt-ct FILE`)
#   area     bounding box of the GDS (all layers, guard rings included) -> DIR/results.tsv line
#            `area ablo_top VALUE mm2`, held against the spec row by scripts/check_spec.tcl; reported, but a
#            spec row, not a sign-off step (the exit code is the sign-off's)
# KLayout DRC runs in the background while Magic and Netgen run: at most two tools at once.
# Exits 1 if a sign-off step fails (any DRC error, any LVS difference, a tool crash).
set root [file normalize [file join [file dirname [info script]] ..]]
proc fail {msg} { puts stderr "signoff_top: ERROR: $msg"; exit 1 }
source [file join $root scripts lib signoff.tcl]
set usage "usage: signoff_top.tcl \[-fault NAME\] \[-out DIR\] \[-steps blocks,gen,drc,lvs,pex,area\] \[-use \"BLOCK=FILE.gds ...\"\]"
set opt [dict create -fault "" -out "" -steps "blocks,gen,drc,lvs,pex,area" -use ""]
foreach {k v} $argv {
    if {![dict exists $opt $k] || $v eq ""} { fail $usage }
    dict set opt $k $v
}
dict with opt {}
set top ablo_top
set blocks {seq bias core bank clkbuf}
set steps [split ${-steps} ,]
foreach s $steps { if {$s ni {blocks gen drc lvs pex area}} { fail "unknown step '$s' (blocks, gen, drc, lvs, pex, area)" } }
set use [dict create]
foreach u ${-use} {
    if {![regexp {^([^=]+)=(.+\.gds)$} $u -> b g]} { fail "-use wants BLOCK=FILE.gds, got '$u'" }
    if {$b ni $blocks} { fail "-use: '$b' is not a block of ablo_top ($blocks)" }
    set g [file normalize $g]
    if {![file readable $g] || ![file exists [file join [file dirname $g] magic $b.mag]]} {
        fail "-use $b: need $g and its Magic database [file join [file dirname $g] magic $b.mag]"
    }
    dict set use $b $g
}
set sch [file join $root blocks $top xschem $top.sch]
set out [expr {${-out} ne "" ? [file normalize ${-out}] : [file join $root build $top]}]
set gds [file join $out $top.gds]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
set t_all [clock milliseconds]
set results {}
proc summary_exit {} {
    global results t_all top gds
    set nfail 0
    puts "\n== sign-off of $top ([expr {[set ::-fault] ne "" ? "planted fault [set ::-fault]" : "design"}]): $gds"
    foreach r $results {
        lassign $r n v dt
        puts [format "  %-12s %-4s %7.1f s" $n $v $dt]
        if {$v eq "FAIL"} { incr nfail }
    }
    puts [format "  %-12s %-4s %7.1f s" total [expr {$nfail ? "FAIL" : "PASS"}] [expr {([clock milliseconds]-$t_all)/1000.0}]]
    puts "signoff_top: [expr {$nfail ? "FAIL ($nfail step(s))" : "PASS"}]"
    exit [expr {$nfail ? 1 : 0}]
}

# ---- blocks
set bdir [file join $out blocks]
if {"blocks" in $steps} {
    set t0 [clock milliseconds]; set ok 1
    foreach b $blocks {
        set bg [file join $bdir $b $b.gds]
        if {[dict exists $use $b]} {
            set src [dict get $use $b]
            file delete -force [file join $bdir $b]
            file mkdir [file join $bdir $b]
            file copy $src $bg
            file copy [file join [file dirname $src] magic] [file join $bdir $b magic]
            puts "== block $b: taken from $src (-use)"
            continue
        }
        if {[catch {exec tclsh [file join $root scripts gen_layout.tcl] -block $b -out $bg 2>@1} txt]} {
            puts "== block $b: generator FAILED\n$txt"; set ok 0; break
        }
        puts "== block $b: [lindex [split [string trim $txt] \n] end]"
    }
    if {$ok && [catch {exec tclsh [file join $root blocks spiral layout spiral_gen.tcl] -out [file join $bdir spiral spiral_ct.gds] 2>@1} txt]} {
        puts "== spiral: generator FAILED\n$txt"; set ok 0
    } elseif {$ok} { puts "== spiral: [lindex [split $txt \n] 0]" }
    record blocks $ok [expr {([clock milliseconds]-$t0)/1000.0}]
    if {!$ok} { summary_exit }
}

# ---- gen
set py [signoff::klayout_python]
if {"gen" in $steps} {
    set gargs [list tclsh [file join $root scripts gen_layout.tcl] -block $top -out $gds]
    if {${-fault} ne ""} { lappend gargs -fault ${-fault} }
    if {![step gen {*}$gargs]} { puts "signoff_top: the generator failed; nothing else can run"; summary_exit }
    set donors [lmap b $blocks {file join $bdir $b $b.gds}]
    lappend donors [file join $bdir spiral spiral_ct.gds]
    step cells_same $py [file join $root scripts gds_cells_match.py] $gds {*}$donors
}
if {![file exists $gds]} { fail "no GDS $gds (run the gen step)" }

# ---- netlists of the schematic (hierarchical: one .subckt per block)
set t0 [clock milliseconds]
set libdirs {}
foreach lib_b {seq bias core bank clkbuf spiral ablo_top} { lappend libdirs [file join $::root blocks $lib_b xschem] }
if {[catch {signoff::schematic_netlists $sch $top [file join $out netlist] $libdirs} nl]} { fail $nl }
dict with nl {}
if {![regexp -line {^XL1 TANKP TANKN VDD VSS spiral_ct$} $lvs_txt]} { fail "the LVS netlist has no 'XL1 TANKP TANKN VDD VSS spiral_ct'" }
record netlist 1 [expr {([clock milliseconds]-$t0)/1000.0}]
puts "== netlist: $lvs_net (KLayout), $sub_net (Netgen); pins: $pins"
set spiral_lvs [file join $root blocks spiral xschem spiral_ct_lvs.spice]

# ---- DRC: KLayout in the background, Magic meanwhile
if {"drc" in $steps} {
    set kd_t0 [clock milliseconds]
    set kd [open "|tclsh [list [file join $root scripts drc_klayout.tcl]] -gds [list $gds] -topcell $top -threads 1 -run_dir [list [file join $out drc_klayout]] 2>@1" r]
    step drc_magic tclsh [file join $root scripts drc_magic.tcl] -mag [file join $out magic $top.mag] -topcell $top -run_dir [file join $out drc_magic]
}
# ---- LVS
if {"lvs" in $steps} {
    set kl_dir [file join $out lvs_klayout]
    step lvs_klayout tclsh [file join $root scripts lvs_klayout.tcl] -gds $gds -topcell $top -netlist $lvs_net -include $spiral_lvs -run_dir $kl_dir
    # the spiral's device as KLayout extracts it from the top GDS (cell spiral_ct on its own: its IND marker,
    # pins and TopMetal give inductor3 with w, s, d), for Netgen, whose Magic extraction has no inductor
    set sp_dir [file join $out lvs_klayout_spiral]
    step lvs_spiral tclsh [file join $root scripts lvs_klayout.tcl] -gds $gds -topcell spiral_ct -netlist $spiral_lvs -run_dir $sp_dir
    set cir [file join $sp_dir ${top}_extracted.cir]
    if {[file exists $cir]} {
        step lvs_netgen tclsh [file join $root scripts lvs_netgen.tcl] -gds $gds -topcell $top -netlist $sub_net -include $spiral_lvs \
            -devcell spiral_ct=$cir -run_dir [file join $out lvs_netgen]
    } else {
        puts "== lvs_netgen: not run (KLayout wrote no extracted netlist $cir of the spiral cell)"
        record lvs_netgen 0 0.0
    }
}
# ---- PEX
if {"pex" in $steps} {
    step pex tclsh [file join $root scripts pex_magic.tcl] -gds $gds -topcell $top -pins $pins -out [file join $out pex ${top}_pex.spice] \
        -run_dir [file join $out pex run] -erase_ind spiral_ct -add_line "XL1 TANKP TANKN VDD VSS spiral_ct" -rskip "VSS VDD"
}
if {"drc" in $steps} {
    set txt [read $kd]
    set ok [expr {![catch {close $kd}]}]
    set dt [expr {([clock milliseconds]-$kd_t0)/1000.0}]
    puts "== drc_klayout ([format %.1f $dt] s, in the background)"
    puts $txt
    record drc_klayout $ok $dt
}
# ---- area (spec row, reported; not part of the sign-off verdict)
if {"area" in $steps} {
    set t0 [clock milliseconds]
    set code [catch {exec $py -c "import klayout.db as db, sys
l = db.Layout(); l.read(sys.argv\[1\]); c = l.cell(sys.argv\[2\])
b = c.dbbox(); print('%.4f %.4f %.4f %.4f' % (b.left, b.bottom, b.right, b.top))" $gds $top 2>@1} bb]
    if {$code || [llength $bb] != 4} { fail "could not measure the bounding box of $gds: $bb" }
    lassign $bb x0 y0 x1 y1
    set a_mm2 [expr {($x1-$x0)*($y1-$y0)*1e-6}]
    set res [file join $out results.tsv]
    set f [open $res w]
    puts $f "# ablo_top area: GDS bounding box ($x0, $y0)-($x1, $y1) um = [format %.3f [expr {$x1-$x0}]] x [format %.3f [expr {$y1-$y0}]] um, all layers, guard rings included"
    puts $f [format "area ablo_top %.5f mm2" $a_mm2]
    close $f
    set code [catch {exec tclsh [file join $root scripts check_spec.tcl] $res --rows area 2>@1} ctxt]
    regsub {\nchild process exited abnormally$} $ctxt {} ctxt
    puts "== area ([format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s): bounding box [format %.3f [expr {$x1-$x0}]] x [format %.3f [expr {$y1-$y0}]] um -> [format %.5f $a_mm2] mm2 ($res)"
    puts $ctxt
    puts "signoff_top: area row [expr {$code ? "FAIL" : "PASS"}] (spec row, not a sign-off step)"
}
summary_exit
