#!/usr/bin/env tclsh
# scripts/lvs_klayout.tcl — the kit's KLayout LVS deck (run_lvs.py, deep mode) on one cell; generic.
# Run: tclsh scripts/lvs_klayout.tcl -gds FILE.gds -topcell CELL -netlist REF.spice [-schematic_top NAME]
#                                     [-include SUB.spice] [-run_dir DIR]
#   -schematic_top NAME: the reference's top subckt is NAME (xschem names it after the .sch file); it is
#                        compared as CELL (a renamed copy goes into the run dir). Default: CELL.
#   -include SUB.spice:  appended to the reference copy: the LVS view of a primitive the top instantiates,
#                        e.g. blocks/spiral/xschem/spiral_ct_lvs.spice for spiral_ct.sym (blocks/spiral/README.md).
#   (default run_dir build/lvs_klayout/CELL)
# Prints the device lines of both netlists, and on a mismatch the deck's messages and the unmatched
# nets/devices/pins from the cross-reference (.lvsdb). Exits 0 only on "netlists match"; 1 otherwise
# or if the deck crashed. (run_lvs.py itself exits 0 on a mismatch: this script reads its outcome.)
set root [file normalize [file join [file dirname [info script]] ..]]
proc fail {msg} { puts stderr "lvs_klayout: ERROR: $msg"; exit 1 }
source [file join [file dirname [info script]] lib signoff.tcl]
set usage "usage: lvs_klayout.tcl -gds FILE.gds -topcell CELL -netlist REF.spice \[-schematic_top NAME\] \[-include SUB.spice\] \[-run_dir DIR\]"

set opt [dict create -gds "" -topcell "" -netlist "" -schematic_top "" -include "" -run_dir ""]
foreach {k v} $argv {
    if {![dict exists $opt $k] || $v eq ""} { fail $usage }
    dict set opt $k $v
}
dict with opt {}
if {${-gds} eq "" || ${-topcell} eq "" || ${-netlist} eq ""} { fail $usage }
set gds [file normalize ${-gds}]
set net [file normalize ${-netlist}]
foreach f [list $gds $net] { if {![file readable $f]} { fail "cannot read '$f'" } }
set top ${-topcell}
set run_dir [signoff::fresh_dir ${-run_dir} $root lvs_klayout $top]
set deck [signoff::kit_file "kit LVS runner" klayout tech lvs run_lvs.py]
set py [signoff::klayout_python]

# reference netlist: copy, renaming the top subckt if asked
set f [open $net]; set ref [read $f]; close $f
set stop [expr {${-schematic_top} ne "" ? ${-schematic_top} : $top}]
if {![regexp -nocase -line "^\\s*\\.subckt\\s+[list $stop]\\s" $ref]} { fail "no '.subckt $stop' in $net" }
if {$stop ne $top} {
    regsub -nocase -line -all "^(\\s*\\.subckt\\s+)[list $stop](\\s)" $ref "\\1$top\\2" ref
    regsub -nocase -line -all "^(\\s*\\.ends\\s+)[list $stop]\\s*$" $ref "\\1$top" ref
}
if {${-include} ne ""} {
    set inc [file normalize ${-include}]
    if {![file readable $inc]} { fail "cannot read -include '$inc'" }
    set f [open $inc]; set inctext [read $f]; close $f
    regsub -nocase -line {^\s*\.end\s*$} $ref "" ref
    append ref "\n* ---- -include $inc\n" $inctext "\n"
}
set refcopy [file join $run_dir reference.spice]
set f [open $refcopy w]; puts -nonewline $f $ref; close $f

set t0 [clock milliseconds]
set code [catch {exec $py $deck --layout=$gds --netlist=$refcopy --topcell=$top --run_dir=$run_dir --run_mode=deep 2>@1} out]
set f [open [file join $run_dir run_lvs.log] w]; puts $f $out; close $f
set dt [expr {([clock milliseconds]-$t0)/1000.0}]
# the kit's run_lvs.py names its outputs after the GDS file (not the cell)
set stem [file rootname [file tail $gds]]
set lvsdb [file join $run_dir $stem.lvsdb]
set ext [file join $run_dir ${stem}_extracted.cir]
if {$code || ![file exists $lvsdb] || ![file exists $ext]} {
    fail "the deck did not finish (exit $code, log $run_dir/run_lvs.log):\n[join [lsearch -all -inline -regexp [split $out \n] {ERROR}] \n]"
}

proc device_lines {text} {
    set out {}
    foreach line [split $text \n] {
        set l [string trim $line]
        if {$l eq "" || [string match {[*.]*} $l] || [string match {[Xx]*} $l]} continue
        lappend out $l
    }
    return $out
}
set f [open $ext]; set extt [read $f]; close $f
puts "lvs_klayout: $gds cell $top vs $net[expr {$stop ne $top ? " (subckt $stop)" : ""}], deep mode, $dt s"
puts "  layout (extracted):"
foreach l [device_lines $extt] { puts "    $l" }
puts "  schematic:"
foreach l [device_lines $ref] { puts "    $l" }

set match [regexp {Comparison mode: PASS \(netlists match\)} $out]
set f [open $lvsdb]; set db [read $f]; close $f
set zpos [string first "\nZ(" $db]
set xref [expr {$zpos >= 0 ? [string range $db $zpos end] : ""}]
set msgs [regexp -all -inline {M\([EWI] B\('([^']*)'\)\)} $xref]
foreach {- m} $msgs { puts "  deck: $m" }
# the nets the cross-reference leaves unpaired or pairs with different connections, by name on both
# sides (the deck's own messages name only the layout side, often an unlabelled $N)
proc lvsdb_names {db section circ} {
    # N(id I(name)) of circuit CIRC in the J( (layout) or H( (reference) section of the lvsdb
    set s [string first "\n$section\(" $db]
    if {$s < 0} { return {} }
    set b [string first "\n X($circ" $db $s]
    if {$b < 0} { return {} }
    set e [string first "\n X(" $db [expr {$b + 4}]]
    set blk [string range $db $b [expr {$e < 0 ? "end" : $e}]]
    set names [dict create]
    foreach {- id nm} [regexp -all -inline {\n\s*N\((\d+) I\(([^)]*)\)} $blk] { dict set names $id $nm }
    return $names
}
if {[regexp {\n X\((\S+) (\S+) } $xref -> lcirc rcirc]} {
    set lnames [lvsdb_names $db J $lcirc]; set rnames [lvsdb_names $db H $rcirc]
    proc nm {d id} { return [expr {[dict exists $d $id] ? [dict get $d $id] : "\$$id"}] }
    foreach {- a b st} [regexp -all -inline {\sN\((\(\)|\d+) (\(\)|\d+) (\S+)\)} $xref] {
        if {$a eq "()"} { puts "  deck: schematic net [nm $rnames $b] has no layout partner" } \
        elseif {$b eq "()"} { puts "  deck: layout net [nm $lnames $a] has no schematic partner" } \
        elseif {$st eq "0"} { puts "  deck: layout net [nm $lnames $a] ~ schematic net [nm $rnames $b]: connections differ" }
    }
}
# unmatched entries in the cross-reference: N/D/P(() x ...) or (x () ...) with status 0/1
set unmatched {}
foreach kind {N D P} what {net device pin} {
    set c [llength [regexp -all -inline "\\s${kind}\\(\\(\\) \\d+" $xref]]
    incr c [llength [regexp -all -inline "\\s${kind}\\(\\d+ \\(\\)" $xref]]
    if {$c} { lappend unmatched "$c unpaired ${what}(s)" }
}
if {[regexp {\s[ND]\(\d+ \d+ 0\)} $xref]} { lappend unmatched "paired entries with mismatching parameters or connections" }
if {$match && ![llength $unmatched]} {
    puts "lvs_klayout: netlists match (expected match)"
    puts "lvs_klayout: PASS"
    exit 0
}
puts "lvs_klayout: netlists do NOT match (expected match)[expr {[llength $unmatched] ? ": [join $unmatched {, }]" : ""}]"
puts "lvs_klayout: FAIL (cross-reference $lvsdb)"
exit 1
