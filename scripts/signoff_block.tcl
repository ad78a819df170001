#!/usr/bin/env tclsh
# scripts/signoff_block.tcl — layout sign-off of one block, from its generator to a post-layout netlist.
# Run: tclsh scripts/signoff_block.tcl -block seq [-fault NAME] [-out DIR] [-steps gen,drc,lvs,pex]
#   -fault NAME  generate with the generator's planted fault NAME (env LAYOUT_FAULT; faults/ use it)
#   -out DIR     everything goes under DIR (default build/<block>); the GDS is DIR/<block>.gds
#   -steps       subset of gen,drc,lvs,pex (default all; lvs and pex need gen in this or an earlier run)
# Steps (each prints its own report and its wall time, then a summary table):
#   gen      tclsh scripts/gen_layout.tcl: blocks/<block>/layout/<block>_layout.tcl in Magic -> GDS
#   netlist  xschem netlists of blocks/<block>/xschem/<block>.sch: the LVS netlist (lvs_netlist: M-prefix
#            transistors, the kit's KLayout LVS form; rppd's expr_eng() value evaluated here, the deck only
#            needs a number) and the plain netlist with top_is_subckt (X prefix, what Magic writes, for
#            Netgen); both must give the same .subckt pin list, which is the block's pin order
#   drc_klayout  the kit's full KLayout deck on the GDS (--no_density)         scripts/drc_klayout.tcl
#   drc_magic    Magic drc(full) on the generator's Magic database             scripts/drc_magic.tcl -mag
#   lvs_klayout  the kit's KLayout LVS (deep), sign-off                        scripts/lvs_klayout.tcl
#   lvs_netgen   Magic extraction + Netgen with the kit setup (names W/L/nf/m differences) scripts/lvs_netgen.tcl
#   pex          Magic R/C extraction -> DIR/pex/<block>_pex.spice, same .subckt name and pin order as the
#                schematic                                                      scripts/pex_magic.tcl
# KLayout DRC (the longest step) runs in the background while the Magic/Netgen steps run: at most two
# tools at once. Exits 1 if any step fails (any DRC error, any LVS difference, a tool crash).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lib signoff.tcl]
proc fail {msg} { puts stderr "signoff_block: ERROR: $msg"; exit 1 }
set usage "usage: signoff_block.tcl -block NAME \[-fault NAME\] \[-out DIR\] \[-steps gen,drc,lvs,pex\]"
set opt [dict create -block "" -fault "" -out "" -steps "gen,drc,lvs,pex"]
foreach {k v} $argv {
    if {![dict exists $opt $k] || $v eq ""} { fail $usage }
    dict set opt $k $v
}
dict with opt {}
if {${-block} eq ""} { fail $usage }
set block ${-block}
set steps [split ${-steps} ,]
foreach s $steps { if {$s ni {gen drc lvs pex}} { fail "unknown step '$s' (gen, drc, lvs, pex)" } }
set sch [file join $root blocks $block xschem $block.sch]
if {![file readable $sch]} { fail "no schematic $sch" }
set out [expr {${-out} ne "" ? [file normalize ${-out}] : [file join $root build $block]}]
set gds [file join $out $block.gds]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
set t_all [clock milliseconds]
set results {}    ;# {step verdict seconds}

# run one step: prints its output, records PASS/FAIL and the time

# ---- gen
if {"gen" in $steps} {
    set gargs [list tclsh [file join $root scripts gen_layout.tcl] -block $block -out $gds]
    if {${-fault} ne ""} { lappend gargs -fault ${-fault} }
    if {![step gen {*}$gargs]} {
        puts "signoff_block: the generator failed; nothing else can run"
        exit 1
    }
}
if {![file exists $gds]} { fail "no GDS $gds (run the gen step)" }

# ---- netlists of the schematic
set t0 [clock milliseconds]
if {[catch {signoff::schematic_netlists $sch $block [file join $out netlist] [list [file dirname $sch]]} nl]} { fail $nl }
dict with nl {}
record netlist 1 [expr {([clock milliseconds]-$t0)/1000.0}]
puts "== netlist: $lvs_net (KLayout), $sub_net (Netgen); pins: $pins"

# ---- KLayout DRC in the background, the Magic/Netgen steps meanwhile
if {"drc" in $steps} {
    set kd_log [file join $out drc_klayout.log]
    set kd_t0 [clock milliseconds]
    set kd [open "|tclsh [list [file join $root scripts drc_klayout.tcl]] -gds [list $gds] -topcell $block -run_dir [list [file join $out drc_klayout]] 2>@1" r]
    step drc_magic tclsh [file join $root scripts drc_magic.tcl] -mag [file join $out magic $block.mag] -topcell $block -run_dir [file join $out drc_magic]
}
if {"lvs" in $steps} {
    step lvs_klayout tclsh [file join $root scripts lvs_klayout.tcl] -gds $gds -topcell $block -netlist $lvs_net -run_dir [file join $out lvs_klayout]
    step lvs_netgen tclsh [file join $root scripts lvs_netgen.tcl] -gds $gds -topcell $block -netlist $sub_net -run_dir [file join $out lvs_netgen]
}
if {"pex" in $steps} {
    step pex tclsh [file join $root scripts pex_magic.tcl] -gds $gds -topcell $block -pins $pins -out [file join $out pex ${block}_pex.spice] -run_dir [file join $out pex run]
}
if {"drc" in $steps} {
    set txt [read $kd]
    set ok [expr {![catch {close $kd}]}]
    set dt [expr {([clock milliseconds]-$kd_t0)/1000.0}]
    puts "== drc_klayout ([format %.1f $dt] s, in the background)"
    puts $txt
    record drc_klayout $ok $dt
}

# ---- summary
set nfail 0
puts "\n== sign-off of $block ([expr {${-fault} ne "" ? "planted fault ${-fault}" : "design"}]): $gds"
foreach r $results {
    lassign $r n v dt
    puts [format "  %-12s %-4s %7.1f s" $n $v $dt]
    if {$v ne "PASS"} { incr nfail }
}
puts [format "  %-12s %-4s %7.1f s" total [expr {$nfail ? "FAIL" : "PASS"}] [expr {([clock milliseconds]-$t_all)/1000.0}]]
puts "signoff_block: [expr {$nfail ? "FAIL ($nfail step(s))" : "PASS"}]"
exit [expr {$nfail ? 1 : 0}]
