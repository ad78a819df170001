#!/usr/bin/env tclsh
# scripts/lvs_netgen.tcl — second-opinion LVS: Magic extracts the GDS, Netgen compares it with the schematic
# netlist using the kit's setup file (ihp-sg13g2_setup.tcl); generic over blocks.
# Run: tclsh scripts/lvs_netgen.tcl -gds FILE.gds -topcell CELL -netlist REF.spice [-run_dir DIR]
#   REF.spice: the schematic as a .subckt CELL with devices as subcircuit calls (X prefix: xschem's normal
#   netlist with "top_is_subckt", which is what Magic's ext2spice writes for the kit devices).
#   (default run_dir build/lvs_netgen/CELL)
# Netgen flattens the kit's device cells, merges series/parallel devices as the setup file says, and
# compares every device's parameters (MOS w/l, rppd w/l, cap area/perimeter) within its tolerance.
# Prints the device counts of both sides and, on a mismatch, Netgen's own lines naming the unmatched nets
# and devices and each property error (device, parameter, both values). Exits 0 only when Netgen says
# "Circuits match uniquely." with no property error; 1 otherwise or if a tool failed.
set root [file normalize [file join [file dirname [info script]] ..]]
proc fail {msg} { puts stderr "lvs_netgen: ERROR: $msg"; exit 1 }
source [file join [file dirname [info script]] lib signoff.tcl]
set usage "usage: lvs_netgen.tcl -gds FILE.gds -topcell CELL -netlist REF.spice \[-run_dir DIR\]"
set opt [dict create -gds "" -topcell "" -netlist "" -run_dir ""]
foreach {k v} $argv {
    if {![dict exists $opt $k] || $v eq ""} { fail $usage }
    dict set opt $k $v
}
dict with opt {}
if {${-gds} eq "" || ${-topcell} eq "" || ${-netlist} eq ""} { fail $usage }
set gds [file normalize ${-gds}]; set net [file normalize ${-netlist}]; set top ${-topcell}
foreach f [list $gds $net] { if {![file readable $f]} { fail "cannot read '$f'" } }
set f [open $net]; set reftxt [read $f]; close $f
if {![regexp -nocase -line "^\\s*\\.subckt\\s+[list $top]\\s" $reftxt]} { fail "no '.subckt $top' in $net" }
set run_dir [signoff::fresh_dir ${-run_dir} $root lvs_netgen $top]
set rc [signoff::kit_file "Magic rc file" magic ihp-sg13g2.magicrc]
set setup [signoff::kit_file "Netgen setup file" netgen ihp-sg13g2_setup.tcl]

# ---- Magic: extract the GDS as it is (hierarchical; Netgen flattens the device cells)
set f [open [file join $run_dir extract.tcl] w]
puts $f [string map [list @GDS@ $gds @TOP@ $top] {
if {[catch {
    gds read {@GDS@}
    if {[lsearch -exact [cellname list allcells] {@TOP@}] < 0} { error "cell @TOP@ not in the GDS" }
    load {@TOP@}
    select top cell
    extract path .
    extract all
    ext2spice lvs
    ext2spice -o {@TOP@_extracted.spice}
} msg]} { puts "EXTRACT_FAIL $msg" }
puts "EXTRACT_DONE"
quit -noprompt
}]
close $f
lassign [signoff::run_magic $run_dir extract.tcl $rc EXTRACT_DONE EXTRACT_FAIL] out dt_ext
set lay [file join $run_dir ${top}_extracted.spice]
if {![file exists $lay]} { fail "Magic wrote no $lay" }

# ---- Netgen
set report [file join $run_dir comp.out]
set t0 [clock milliseconds]
set code [catch {exec sh -c "cd '$run_dir' && netgen -batch lvs \"[list $lay] $top\" \"[list $net] $top\" '$setup' '$report'" 2>@1} nout]
set f [open [file join $run_dir netgen.log] w]; puts $f $nout; close $f
set dt [expr {([clock milliseconds]-$t0)/1000.0}]
if {![file exists $report]} { fail "Netgen wrote no report (exit $code, log $run_dir/netgen.log):\n[join [lrange [split $nout \n] end-10 end] \n]" }
set f [open $report]; set rep [read $f]; close $f

puts "lvs_netgen: $gds cell $top vs $net, Magic extraction $dt_ext s, Netgen $dt s (report $report)"
# device summary of the last comparison of the top cell (Netgen prints one per pass)
set summ ""
regexp {.*(Subcircuit summary:.*?Number of nets:[^\n]*)} $rep -> summ
foreach line [split $summ \n] { if {[string trim $line] ne "" && ![string match ---* $line]} { puts "  $line" } }
# what Netgen reports as different, in its own words: count mismatches, the net/device class fragments
# (which nets and devices have no partner) and the property errors (device, parameter, both values)
set diffs {}; set in 0
foreach line [split $rep \n] {
    if {[regexp {\*\*Mismatch\*\*} $line]} { lappend diffs $line }
    if {[regexp {^(NET|DEVICE) mismatches|with property errors\.} $line]} { set in 1; lappend diffs $line; continue }
    if {$in} {
        if {[regexp {^Subcircuit pins:|^Netlists do not match|^Final result} $line]} { set in 0; continue }
        if {[string trim $line] ne "" && ![string match ---* $line]} { lappend diffs $line }
    }
}
set bad_props [regexp -all -nocase {property errors|Property .* mismatch} $rep]
set uniq [regexp {Final result:\s*\n?\s*Circuits match uniquely\.} $rep]
if {$uniq && !$bad_props} {
    puts "lvs_netgen: Circuits match uniquely, no property error (expected match)"
    puts "lvs_netgen: PASS"
    exit 0
}
puts "lvs_netgen: netlists do NOT match (expected match)"
foreach d [lrange $diffs 0 79] { puts "  netgen| [string trimright $d]" }
if {[llength $diffs] > 80} { puts "  netgen| ... ([llength $diffs] lines, see the report)" }
puts "lvs_netgen: FAIL (report $report)"
exit 1
