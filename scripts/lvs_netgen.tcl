#!/usr/bin/env tclsh
# scripts/lvs_netgen.tcl — second-opinion LVS: Magic extracts the GDS, Netgen compares it with the schematic
# netlist using the kit's setup file (ihp-sg13g2_setup.tcl); generic over blocks.
# Run: tclsh scripts/lvs_netgen.tcl -gds FILE.gds -topcell CELL -netlist REF.spice [-run_dir DIR]
#                                    [-include SUB.spice] [-devcell CELL=LAYOUT.cir]
#   REF.spice: the schematic as a .subckt CELL with devices as subcircuit calls (X prefix: xschem's normal
#   netlist with "top_is_subckt", which is what Magic's ext2spice writes for the kit devices).
#   (default run_dir build/lvs_netgen/CELL)
#   -include SUB.spice: appended to a copy of the reference (the LVS view of a primitive the top instantiates,
#            e.g. blocks/spiral/xschem/spiral_ct_lvs.spice), as lvs_klayout.tcl -include does.
#   -devcell CELL=LAYOUT.cir: a cell that holds a device Magic cannot extract (our spiral: the kit's Magic tech
#            has no inductor extraction, so its metal would short LA, LB and LC). In the Magic run the cell's
#            conductor inside its IND marker (GDS 27/0) is erased (TopMetal1/2 and their vias), which leaves its
#            ports as separate nets; the cell's (then empty) .subckt in the layout netlist gets its body from the
#            .SUBCKT CELL of LAYOUT.cir, KLayout's extraction of the same GDS with the kit's inductor recognition
#            (lvs_klayout.tcl writes it). The device is compared like any other: class and parameters.
#   In both netlists a kit inductor line (L... inductor2|inductor3 ...) is written as an X instance: Netgen's
#   SPICE reader takes an L element as a two-terminal inductor.
# Netgen flattens the kit's device cells, merges series/parallel devices as the setup file says, and
# compares every device's parameters (MOS w/l, rppd w/l, cap area/perimeter) within its tolerance.
# Magic extracts connectivity and devices only (no capacitance, no coupling: LVS does not use them; 5x faster
# on ablo_top).
# Prints the device counts of both sides and, on a mismatch, Netgen's own lines naming the unmatched nets
# and devices and each property error (device, parameter, both values). Exits 0 only when Netgen says
# "Circuits match uniquely." with no property error; 1 otherwise or if a tool failed.
set root [file normalize [file join [file dirname [info script]] ..]]
proc fail {msg} { puts stderr "lvs_netgen: ERROR: $msg"; exit 1 }
source [file join [file dirname [info script]] lib signoff.tcl]
set usage "usage: lvs_netgen.tcl -gds FILE.gds -topcell CELL -netlist REF.spice \[-run_dir DIR\] \[-include SUB.spice\] \[-devcell CELL=LAYOUT.cir\]"
set opt [dict create -gds "" -topcell "" -netlist "" -run_dir "" -include "" -devcell ""]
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
# kit inductor lines (L name n1 n2 [n3] sub inductor2|inductor3 params) -> X instances for Netgen
proc ind_to_x {txt} {
    set out {}
    foreach line [split $txt \n] {
        if {[regexp -nocase {^\s*L(\S*)\s+(.*\s(inductor2|inductor3)(\s.*)?)$} $line -> nm rest]} { set line "XL$nm $rest" }
        lappend out $line
    }
    return [join $out \n]
}
# the lines of .subckt CELL in TXT: {first_line_index last_line_index} of the header and the .ends (case-insensitive)
proc subckt_span {lines cell} {
    set a [lsearch -regexp -nocase $lines "^\\s*\\.subckt\\s+[list $cell]\\s"]
    if {$a < 0} { return {} }
    for {set b [expr {$a+1}]} {$b < [llength $lines]} {incr b} {
        if {[regexp -nocase {^\s*\.ends} [lindex $lines $b]]} { return [list $a $b] }
    }
    return {}
}
if {${-include} ne "" || [regexp -nocase -line {^\s*L\S*\s.*\sinductor[23](\s|$)} $reftxt]} {
    if {${-include} ne ""} {
        set inc [file normalize ${-include}]
        if {![file readable $inc]} { fail "cannot read -include '$inc'" }
        set f [open $inc]; set it [read $f]; close $f
        regsub -nocase -line {^\s*\.end\s*$} $reftxt "" reftxt
        append reftxt "\n* ---- -include $inc\n" $it "\n"
    }
    set net [file join $run_dir reference.spice]
    set f [open $net w]; puts -nonewline $f [ind_to_x $reftxt]; close $f
}
set dcell ""; set dbody ""; set erase ""
if {${-devcell} ne ""} {
    if {![regexp {^([^=]+)=(.+)$} ${-devcell} -> dcell dcir]} { fail "-devcell wants CELL=LAYOUT.cir, got '${-devcell}'" }
    set dcir [file normalize $dcir]
    if {![file readable $dcir]} { fail "cannot read -devcell netlist '$dcir'" }
    set f [open $dcir]; set ct [read $f]; close $f
    set cl [split $ct \n]
    set sp [subckt_span $cl $dcell]
    if {![llength $sp]} { fail "no .SUBCKT $dcell in $dcir" }
    set dbody [ind_to_x [string trim [join [lrange $cl [expr {[lindex $sp 0]+1}] [expr {[lindex $sp 1]-1}]] \n]]]
    if {$dbody eq ""} { fail ".SUBCKT $dcell in $dcir has no device" }
    # the IND marker boxes of the cell, from the GDS (27/0)
    source [file join $root blocks spiral layout gds.tcl]
    set g [gds::read $gds]
    if {![dict exists $g cells $dcell]} { fail "-devcell: no cell $dcell in $gds" }
    set ind [gds::rects $g $dcell 27 0]
    if {![llength $ind]} { fail "-devcell: cell $dcell has no IND marker (27/0)" }
    foreach b $ind {
        lassign $b x0 y0 x1 y1
        append erase "box values ${x0}um ${y0}um ${x1}um ${y1}um; erase metal6,metal7,via5,via6\n"
    }
    # primitive: ext2spice writes the cell's instance with its port nets and no .subckt (an empty cell would
    # be dropped); the .subckt with the device line is added to the netlist below
    set erase "load {$dcell}\n${erase}property device primitive\n"
}
set setup [signoff::kit_file "Netgen setup file" netgen ihp-sg13g2_setup.tcl]

# ---- Magic: extract the GDS as it is (hierarchical; Netgen flattens the device cells)
set f [open [file join $run_dir extract.tcl] w]
puts $f [string map [list @GDS@ $gds @TOP@ $top @ERASE@ $erase] {
if {[catch {
    gds read {@GDS@}
    if {[lsearch -exact [cellname list allcells] {@TOP@}] < 0} { error "cell @TOP@ not in the GDS" }
    @ERASE@
    load {@TOP@}
    select top cell
    extract path .
    extract no capacitance
    extract no coupling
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
if {$dcell ne ""} {
    # the device cell: Magic wrote its instance (primitive, ports in the cell's port order); its .subckt
    # is the port list from Magic's .ext of the cell and the device line(s) of KLayout's extraction
    set f [open $lay]; set lt [read $f]; close $f
    if {[llength [subckt_span [split $lt \n] $dcell]]} { fail "Magic's netlist already defines $dcell (expected a primitive instance)" }
    set ninst [llength [regexp -all -inline -line "^X\\S*\\s.*\\s[list $dcell]\\s*$" $lt]]
    if {$ninst == 0} { fail "Magic's netlist has no instance of $dcell (is it connected?)" }
    set ef [file join $run_dir $dcell.ext]
    if {![file exists $ef]} { fail "no Magic extraction $ef of $dcell" }
    set f [open $ef]; set et [read $f]; close $f
    set ports {}
    foreach {- nm idx} [regexp -all -inline -line {^port "([^"]+)" (\d+) } $et] { lappend ports [list $idx $nm] }
    set ports [lmap p [lsort -integer -index 0 $ports] {lindex $p 1}]
    if {![llength $ports]} { fail "$dcell has no ports in $ef" }
    set def "* $dcell: ports as Magic numbers them, device from [file tail $dcir] (KLayout extraction of the same GDS)\n"
    append def ".subckt $dcell $ports\n$dbody\n.ends\n"
    if {![regsub -nocase -line {^\.end\s*$} $lt "[string map {& \\& \\ \\\\} $def].end" lt]} { append lt "\n$def" }
    set f [open $lay w]; puts -nonewline $f $lt; close $f
    puts "lvs_netgen: $dcell ($ninst instance(s)): conductor inside IND erased for Magic; .subckt $dcell $ports: [join [split $dbody \n] {; }]"
}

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
