#!/usr/bin/env tclsh
# scripts/extract_spiral.tcl — Magic R/C extraction of the spiral cell alone; prints the DC resistances between
# its ports and the C to substrate, next to the model's.
# Run: tclsh scripts/extract_spiral.tcl [-gds build/spiral/spiral_ct.gds] [-topcell spiral_ct]
#                                       [-geometry geometry/spiral.tcl] [-run_dir build/spiral/extract]
#   (the 2-terminal cell: -gds build/spiral/spiral.gds -topcell spiral)
# Steps: Magic reads the GDS, extracts (extract all, ext2sim), runs extresist on the spiral's net only and
# writes an ngspice netlist with ext2spice extresist on. This script then solves the resistor network
# (nodal analysis, 1 A in, the other port grounded, a third port open) for R(LA-LB) and, on the tapped cell,
# R(LA-LC) and R(LB-LC) (LC = the tap's port), and sums the capacitors from the spiral's nodes to the
# substrate net. R and C only: the inductance comes from the model (scripts/spiral_model.tcl), never from
# extraction. The model's figures come from scripts/spiral_model.tcl --subckt-ct on the same geometry:
# R_dc (LA-LB), R_dc of each half plus the tap lead's (LA-tap-LC, LB-tap-LC), and 2 Cox (+ the lead's Cox).
# Fill-block markers: as in scripts/drc_magic.tcl, Magic reads the NoFill layers over the IND region as
# obs* obstruction types, and its extractor then shields the spiral with them (measured: C to substrate
# 70 fF with them, 131 fF without, on the n = 3.5 design). They are no conductor on the chip, so they are
# erased in the scratch copy before extracting.
# Exits 1 if Magic fails or no resistor path joins LA and LB.
set root [file normalize [file join [file dirname [info script]] ..]]
proc fail {msg} { puts stderr "extract_spiral: ERROR: $msg"; exit 1 }
source [file join $root scripts lib signoff.tcl]
set opt [dict create -gds "" -topcell spiral_ct \
    -geometry [file join $root geometry spiral.tcl] -run_dir [file join $root build spiral extract]]
foreach {k v} $argv {
    if {![dict exists $opt $k] || $v eq ""} { fail "usage: extract_spiral.tcl \[-gds F\] \[-topcell C\] \[-geometry F\] \[-run_dir D\]" }
    dict set opt $k $v
}
dict with opt {}
if {${-gds} eq ""} { set -gds [file join $root build spiral ${-topcell}.gds] }
set gds [file normalize ${-gds}]
if {![file readable $gds]} { fail "cannot read GDS '$gds'" }
set top ${-topcell}
set run_dir [signoff::fresh_dir ${-run_dir} $root extract $top]
set rc [signoff::kit_file "Magic rc file" magic ihp-sg13g2.magicrc]

set obs obswell,obsactive,obspoly,obsm1,obsm2,obsm3,obsm4,obsm5,obsm6,obsm7
set f [open [file join $run_dir extract.tcl] w]
puts $f [string map [list @GDS@ $gds @TOP@ $top @OBS@ $obs] {
if {[catch {
    gds read {@GDS@}
    load {@TOP@}
    tech unlock @OBS@
    select top cell
    erase @OBS@
    extract path .
    extract all
    ext2sim labels on
    ext2sim
    # canonical node name of the spiral's net (the node carrying port LA or LB; Magic picks one name)
    set fe [open @TOP@.ext]; set ext [read $fe]; close $fe
    set names {}
    foreach {- a b} [regexp -all -inline -line {^equiv "([^"]+)" "([^"]+)"} $ext] { lappend names $a $b }
    foreach {- a} [regexp -all -inline -line {^node "([^"]+)"} $ext] { lappend names $a }
    set net ""
    foreach {- a} [regexp -all -inline -line {^node "([^"]+)"} $ext] {
        if {$a in {LA LB LC}} { set net $a; break }
    }
    if {$net eq ""} {
        foreach {- a b} [regexp -all -inline -line {^equiv "([^"]+)" "([^"]+)"} $ext] {
            if {$b in {LA LB LC}} { set net $a; break }
            if {$a in {LA LB LC}} { set net $b; break }
        }
    }
    if {$net eq ""} { error "no extracted node carries port LA, LB or LC" }
    puts "SPIRAL_NET $net"
    extresist include $net
    extresist simplify off
    extresist tolerance 0.0001
    extresist all
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
    ext2spice format ngspice
    ext2spice -o @TOP@_rc.spice
} msg]} { puts "EXTRACT_FAIL $msg" }
puts "EXTRACT_DONE"
quit -noprompt
}]
close $f

lassign [signoff::run_magic $run_dir extract.tcl $rc EXTRACT_DONE EXTRACT_FAIL] out dt
set netlist [file join $run_dir ${top}_rc.spice]
if {![file exists $netlist]} { fail "ext2spice wrote no $netlist" }
regexp -line {^SPIRAL_NET (\S+)} $out -> net
set f [open [file join $run_dir $top.ext]]; set ext [read $f]; close $f
set subnet ""
regexp -line {^substrate "([^"]+)"} $ext -> subnet

# ---- parse the netlist: resistors among the spiral's nodes, capacitors
set f [open $netlist]; set text [read $f]; close $f
set res {}; set caps {}
foreach line [split $text \n] {
    set l [string trim $line]
    if {[regexp -nocase {^r\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} { lappend res [list $a $b $v] }
    if {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} { lappend caps [list $a $b $v] }
}
proc si {v} {
    # SPICE value with suffix -> number
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[fpnumkgt])?} $v -> num suf]} { fail "unreadable value '$v'" }
    set mult [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    return [expr {$num * [dict get $mult [string tolower $suf]]}]
}
# spiral nodes: LA, LB, LC, the canonical net and its extresist sub-nodes NET.nK
proc is_spiral {n} { global net; return [expr {$n in {LA LB LC} || $n eq $net || [string match "$net.*" $n]}] }

# ---- R between two ports: nodal analysis, port GND grounded, 1 A into port IN, any other port open; V(IN) = R
proc rsolve {res in gnd} {
    set idx [dict create]
    foreach r $res {
        lassign $r a b v
        foreach n [list $a $b] { if {$n ne $gnd && ![dict exists $idx $n]} { dict set idx $n [dict size $idx] } }
    }
    set N [dict size $idx]
    if {![dict exists $idx $in] || $N == 0} { fail "no resistor reaches $in (ports $in and $gnd not joined by a resistor path)" }
    if {$N > 2000} { fail "resistor network of $N nodes is too large for the dense solver here" }
    set G [lrepeat $N [lrepeat [expr {$N+1}] 0.0]]
    foreach r $res {
        lassign $r a b v
        set gval [expr {1.0 / [si $v]}]
        foreach {p q} [list $a $b $b $a] {
            if {$p eq $gnd} continue
            set i [dict get $idx $p]
            lset G $i $i [expr {[lindex $G $i $i] + $gval}]
            if {$q ne $gnd} { set j [dict get $idx $q]; lset G $i $j [expr {[lindex $G $i $j] - $gval}] }
        }
    }
    lset G [dict get $idx $in] $N 1.0
    # Gaussian elimination with partial pivoting
    for {set c 0} {$c < $N} {incr c} {
        set p $c
        for {set r [expr {$c+1}]} {$r < $N} {incr r} { if {abs([lindex $G $r $c]) > abs([lindex $G $p $c])} { set p $r } }
        if {abs([lindex $G $p $c]) < 1e-18} { fail "resistor network is singular: some node has no path to $gnd" }
        if {$p != $c} { set tmp [lindex $G $p]; lset G $p [lindex $G $c]; lset G $c $tmp }
        set rowc [lindex $G $c]; set piv [lindex $rowc $c]
        for {set r [expr {$c+1}]} {$r < $N} {incr r} {
            set fct [expr {[lindex $G $r $c] / $piv}]
            if {$fct == 0.0} continue
            set row [lindex $G $r]
            for {set k $c} {$k <= $N} {incr k} { lset row $k [expr {[lindex $row $k] - $fct*[lindex $rowc $k]}] }
            lset G $r $row
        }
    }
    set x [lrepeat $N 0.0]
    for {set r [expr {$N-1}]} {$r >= 0} {incr r -1} {
        set s [lindex $G $r $N]
        for {set k [expr {$r+1}]} {$k < $N} {incr k} { set s [expr {$s - [lindex $G $r $k]*[lindex $x $k]}] }
        lset x $r [expr {$s / [lindex $G $r $r]}]
    }
    return [list [lindex $x [dict get $idx $in]] [expr {$N+1}]]
}
set nodes [lsort -unique [concat [lmap r $res {lindex $r 0}] [lmap r $res {lindex $r 1}]]]
set has_lc [expr {"LC" in $nodes}]
lassign [rsolve $res LA LB] R N1
if {$has_lc} {
    lassign [rsolve $res LA LC] R_ac_port
    lassign [rsolve $res LB LC] R_bc_port
}

# ---- C from the spiral's nodes to the substrate net; anything else listed apart
set csub 0.0; set cother {}
foreach c $caps {
    lassign $c a b v
    set sa [is_spiral $a]; set sb [is_spiral $b]
    set other [expr {$sa ? $b : $a}]
    if {($sa && !$sb) || ($sb && !$sa)} {
        if {$other in [list $subnet SUB VSUBS 0 gnd sub!]} { set csub [expr {$csub + [si $v]}] } else { lappend cother "$a-$b $v" }
    }
}

puts "extract_spiral: $gds cell $top, Magic extract + extresist, $dt s (netlist $netlist)"
puts [format "  R_ext_ohm          = %.4f ohm   (LA to LB, DC, includes the leads out through the guard frame)" $R]
if {$has_lc} {
    puts [format "  R_ext_LA_LC_ohm    = %.4f ohm   (LA to the tap port LC, LB open)" $R_ac_port]
    puts [format "  R_ext_LB_LC_ohm    = %.4f ohm   (LB to the tap port LC, LA open)" $R_bc_port]
}
puts [format "  C_ext_sub_fF       = %.2f fF    (spiral net to substrate net %s: area + fringe, Magic's tech values)" [expr {$csub*1e15}] $subnet]
puts "  resistors          = [llength $res], spiral nodes = $N1"
if {[llength $cother]} { puts "  other C from the spiral: [join $cother {, }]" }

set model [file join $root scripts spiral_model.tcl]
if {![file exists $model]} {
    puts "extract_spiral: scripts/spiral_model.tcl not found: extracted numbers only, no model comparison"
    exit 0
}
set margs [list ${-geometry}]
if {$has_lc} { lappend margs --freq 1 --subckt-ct [file join $run_dir model_ct.spice] }
if {[catch {exec tclsh $model {*}$margs 2>@1} mout]} { fail "scripts/spiral_model.tcl failed: $mout" }
set keys {R_dc_ohm pi_Cox_fF pi_Csub_fF}
if {$has_lc} { lappend keys R_ac_half1_ohm R_ac_half2_ohm R_dc_ct_lead_ohm Cox_ct_lead_fF }
foreach k $keys {
    if {![regexp -line "^\\s*$k\\s*=\\s*(\\S+)" $mout -> v]} { fail "scripts/spiral_model.tcl prints no '$k = ...'" }
    set m($k) $v
}
# pi-model: Cox and Csub are per side (LA and LB). Magic's C is metal to the silicon surface, i.e. the
# oxide capacitance of both sides, Cox_A + Cox_B = 2 Cox (plus the tap lead's own Cox); Csub lies beyond
# it in the silicon.
set cox2 [expr {2.0*$m(pi_Cox_fF) + ($has_lc ? $m(Cox_ct_lead_fF) : 0.0)}]
set cser [expr {2.0*$m(pi_Cox_fF)*$m(pi_Csub_fF)/($m(pi_Cox_fF)+$m(pi_Csub_fF))}]
puts [format "  model R_dc_ohm     = %s ohm ; R_ext / R_dc = %.3f" $m(R_dc_ohm) [expr {$R / $m(R_dc_ohm)}]]
if {$has_lc} {
    # at --freq 1 Hz the halves' R_ac is their R_dc; the tap lead's R_dc is printed as such
    set ra [expr {$m(R_ac_half1_ohm) + $m(R_dc_ct_lead_ohm)}]
    set rb [expr {$m(R_ac_half2_ohm) + $m(R_dc_ct_lead_ohm)}]
    puts [format "  model R_dc LA-tap-LC = %.4f ohm ; R_ext_LA_LC / that = %.3f   (half 1 %s + lead %s)" $ra [expr {$R_ac_port/$ra}] $m(R_ac_half1_ohm) $m(R_dc_ct_lead_ohm)]
    puts [format "  model R_dc LB-tap-LC = %.4f ohm ; R_ext_LB_LC / that = %.3f   (half 2 %s + lead %s)" $rb [expr {$R_bc_port/$rb}] $m(R_ac_half2_ohm) $m(R_dc_ct_lead_ohm)]
    puts [format "  R_ext_LA_LC + R_ext_LB_LC - R_ext = %.4f ohm ; 2 x model tap lead R_dc = %.4f ohm" \
        [expr {$R_ac_port + $R_bc_port - $R}] [expr {2.0*$m(R_dc_ct_lead_ohm)}]]
}
puts [format "  model 2 Cox%s = %.2f fF ; C_ext / (2 Cox) = %.3f   (Cox = %s fF, Csub = %s fF per side)" \
    [expr {$has_lc ? " + lead Cox" : ""}] $cox2 [expr {$csub*1e15 / $cox2}] $m(pi_Cox_fF) $m(pi_Csub_fF)]
puts [format "  model 2 (Cox ser Csub) = %.2f fF ; C_ext / that = %.3f   (high-frequency limit through the substrate)" \
    $cser [expr {$csub*1e15 / $cser}]]
