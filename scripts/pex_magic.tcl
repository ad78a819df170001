#!/usr/bin/env tclsh
# scripts/pex_magic.tcl — Magic R/C extraction of one block's GDS into a post-layout netlist; generic.
# Run: tclsh scripts/pex_magic.tcl -gds FILE.gds -topcell CELL -pins "P1 P2 ..." -out FILE.spice [-run_dir DIR]
#        [-cap distributed|lumped]
#   -pins: the schematic's pin order; the netlist's .subckt must be CELL with exactly these pins in this
#          order (the generator numbers its ports so), else the script fails naming both lists.
#   (default run_dir build/pex/CELL)
# Steps (Magic): read the GDS, flatten the top cell (labels kept: a flatten -nolabels also drops the top
# cell's port labels, measured), extract all, ext2sim, extresist on every net (tolerance 10), ext2spice
# with extresist on, cthresh 0.01 fF. R and C only: devices come out with their drawn parameters (the
# kit's models), wires as resistor networks plus capacitance to substrate and coupling capacitance; no
# inductance (the spiral's L comes from its own model). Magic names the flattened cell CELL_flat; the
# .subckt line is renamed to CELL. Prints the number of devices, resistors, capacitors and the total
# capacitance, and the time. Exits 1 on any failure.
# -cap lumped (default distributed = the netlist as ext2spice writes it with extresist on): keep the
# resistor networks and devices of the extresist netlist but take every capacitor from a second ext2spice
# of the same extraction with extresist off (each net's substrate and coupling capacitance on the net's
# own node). Why: extresist turns every coupling capacitor into substrate capacitance on both nets and
# ext2spice keeps the coupling capacitor as well (magic issue #550); measured on the bank: 2167 fF of
# capacitance in total with extresist against 891 fF without, its switch nodes 270 fF to substrate
# against 32 fF. The price: a net's capacitance is not spread along its resistor network.
set root [file normalize [file join [file dirname [info script]] ..]]
proc fail {msg} { puts stderr "pex_magic: ERROR: $msg"; exit 1 }
source [file join [file dirname [info script]] lib signoff.tcl]
set usage "usage: pex_magic.tcl -gds FILE.gds -topcell CELL -pins \"P1 P2 ...\" -out FILE.spice \[-run_dir DIR\]"
set opt [dict create -gds "" -topcell "" -pins "" -out "" -run_dir "" -cap distributed]
foreach {k v} $argv {
    if {![dict exists $opt $k] || $v eq ""} { fail $usage }
    dict set opt $k $v
}
dict with opt {}
if {${-gds} eq "" || ${-topcell} eq "" || ${-pins} eq "" || ${-out} eq ""} { fail $usage }
if {${-cap} ni {distributed lumped}} { fail "-cap '${-cap}': distributed or lumped" }
set gds [file normalize ${-gds}]; set top ${-topcell}; set out [file normalize ${-out}]
if {![file readable $gds]} { fail "cannot read '$gds'" }
file delete -force $out
set run_dir [signoff::fresh_dir ${-run_dir} $root pex $top]
set rc [signoff::kit_file "Magic rc file" magic ihp-sg13g2.magicrc]

set f [open [file join $run_dir pex.tcl] w]
puts $f [string map [list @GDS@ $gds @TOP@ $top @CAP@ ${-cap}] {
if {[catch {
    gds read {@GDS@}
    if {[lsearch -exact [cellname list allcells] {@TOP@}] < 0} { error "cell @TOP@ not in the GDS" }
    load {@TOP@}
    flatten {@TOP@_flat}
    load {@TOP@_flat}
    select top cell
    extract path .
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0.01
    ext2spice extresist on
    ext2spice format ngspice
    ext2spice -o {@TOP@_flat.spice}
    if {"@CAP@" eq "lumped"} {
        ext2spice extresist off
        ext2spice -o {@TOP@_flat_lumped.spice}
    }
} msg]} { puts "PEX_FAIL $msg" }
puts "PEX_DONE"
quit -noprompt
}]
close $f
lassign [signoff::run_magic $run_dir pex.tcl $rc PEX_DONE PEX_FAIL] mout dt
set raw [file join $run_dir ${top}_flat.spice]
if {![file exists $raw]} { fail "Magic wrote no $raw" }
set f [open $raw]; set txt [read $f]; close $f
if {${-cap} eq "lumped"} {
    # the extresist netlist without its capacitors, plus the capacitors of the plain extraction
    set lraw [file join $run_dir ${top}_flat_lumped.spice]
    if {![file exists $lraw]} { fail "Magic wrote no $lraw" }
    set f [open $lraw]; set ltxt [read $f]; close $f
    set caps [lsearch -all -inline -regexp [split $ltxt \n] {^[Cc]}]
    # a net whose own name is not a node of its resistor network (extresist named them all NAME.tK/.nK):
    # its capacitors go on the first of those nodes
    set rnodes [dict create]
    foreach line [split $txt \n] {
        if {[regexp {^[RrXx]} $line]} { foreach n [lrange $line 1 end] { if {[string first = $n] < 0} { dict set rnodes $n 1 } } }
    }
    set sub [dict create]
    foreach n [lsort [dict keys $rnodes]] {
        if {[regexp {^(.+)\.[tn]\d+$} $n -> base] && ![dict exists $rnodes $base] && ![dict exists $sub $base]} { dict set sub $base $n }
    }
    set caps [lmap c $caps {
        lassign $c name a b
        foreach v {a b} { if {[dict exists $sub [set $v]]} { set $v [dict get $sub [set $v]] } }
        concat [list $name $a $b] [lrange $c 3 end]
    }]
    set keep {}
    foreach line [split $txt \n] {
        if {[regexp {^[Cc]} $line]} continue
        if {[regexp -nocase {^\.ends} $line]} { lappend keep {*}$caps }
        lappend keep $line
    }
    set txt [join $keep \n]
}
if {![regexp -line -nocase "^\\.subckt\\s+${top}_flat\\s+(.*)$" $txt -> pl]} { fail "no .subckt ${top}_flat in $raw" }
# continuation lines of the .subckt header
set pins [regexp -all -inline {\S+} $pl]
set after [string range $txt [expr {[string first $pl $txt] + [string length $pl]}] end]
while {[regexp {^\n\+([^\n]*)(.*)$} $after -> more after]} { lappend pins {*}[regexp -all -inline {\S+} $more] }
if {$pins ne ${-pins}} { fail "extracted pins {$pins} differ from the schematic's {${-pins}} (order matters)" }
regsub -line -nocase "^\\.subckt\\s+${top}_flat\\s" $txt ".subckt $top " txt
regsub -line -nocase "^\\.ends\\s+${top}_flat\\s*$" $txt ".ends $top" txt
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
file mkdir [file dirname $out]
set f [open $out w]
puts $f "* $top post-layout netlist (R and C), Magic extraction of $gds by scripts/pex_magic.tcl"
puts -nonewline $f $txt
close $f
puts "pex_magic: $gds cell $top -> $out, $dt s"
puts [format "  devices = %d, resistors = %d, capacitors = %d, total C = %.1f fF" $nx $nr $nc [expr {$ctot*1e15}]]
if {$ndrop} { puts [format "  removed %d capacitors (%.1f fF) on %d floating resistor-body nodes (in the rppd model already)" $ndrop [expr {$cdrop*1e15}] [llength $floating]] }
puts "  .subckt $top $pins"
puts "pex_magic: PASS"
