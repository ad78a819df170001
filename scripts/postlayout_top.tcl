#!/usr/bin/env tclsh
# scripts/postlayout_top.tcl — ablo_top before and after layout: one start-up transient per case on the
# schematic netlist and on the extracted netlist (build/ablo_top/pex/ablo_top_pex.spice + the spiral model), the
# same deck otherwise; prints f, Vpp (TANKP-TANKN), I(VDD) over the last 30 ns of the window, and when the
# tank reaches 90 % of that swing. A smoke comparison, not the benches of record (scripts/run_top_benches.tcl,
# branch top, measures the spec rows; it needs a netlist option to take the extracted netlist).
# Run: tclsh scripts/postlayout_top.tcl [-pex FILE] [-out DIR] [-cases "tt:0 tt:15"] [-tstop_ns 250]
#   case = mos corner : band code (cap/res typ, 27 C, 1.2 V; mos tt|ss|ff|sf|fs). EN rises at 1 ns.
# Two ngspice jobs at once (.spiceinit with one thread). Exits 1 if a run fails or a measure is missing.
set root [file normalize [file join [file dirname [info script]] ..]]
proc fail {msg} { puts stderr "postlayout_top: ERROR: $msg"; exit 1 }
source [file join $root scripts lib spiceinit.tcl]
set opt [dict create -pex [file join $root build ablo_top pex ablo_top_pex.spice] -out [file join $root build ablo_top postlayout] \
    -cases "tt:0 tt:15" -tstop_ns 250 -sch [file join $root build ablo_top netlist ablo_top_subckt.spice]]
foreach {k v} $argv {
    if {![dict exists $opt $k] || $v eq ""} { fail "usage: postlayout_top.tcl \[-pex FILE\] \[-sch FILE\] \[-out DIR\] \[-cases \"tt:0 ...\"\] \[-tstop_ns N\]" }
    dict set opt $k $v
}
dict with opt {}
foreach f [list ${-pex} ${-sch}] { if {![file readable $f]} { fail "cannot read $f (run scripts/signoff_top.tcl first)" } }
if {![string is double -strict ${-tstop_ns}] || ${-tstop_ns} < 150} { fail "-tstop_ns must be a number >= 150 (the sequencer releases the tail at ~105 ns), got '${-tstop_ns}'" }
set out [file normalize ${-out}]
file mkdir $out
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
if {[catch {exec tclsh [file join $root scripts spiral_model.tcl] [file join $root geometry spiral.tcl] --subckt-ct [file join $out spiral_ct.spice] 2>@1} m]} { fail "spiral model: $m" }
set t1 ${-tstop_ns}; set t0 [expr {$t1 - 30}]
set runs {}
foreach c ${-cases} {
    if {![regexp {^(tt|ss|ff|sf|fs):(\d+)$} $c -> mos code] || $code > 15} { fail "case '$c': want MOS:CODE, MOS in tt ss ff sf fs, CODE 0..15" }
    foreach {form net} [list pre ${-sch} post ${-pex}] {
        set d [file join $out ${mos}_${code}_$form]
        file mkdir $d
        set bits {}
        for {set b 3} {$b >= 0} {incr b -1} { lappend bits [expr {($code >> $b) & 1 ? 1.2 : 0}] }
        set f [open [file join $d run.cir] w]
        puts $f "* ablo_top $form-layout, mos $mos, code $code, 27 C, 1.2 V (scripts/postlayout_top.tcl)
.lib cornerMOSlv.lib mos_$mos
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include [file join $out spiral_ct.spice]
.include $net
VDD vdd 0 1.2
VSS vss 0 0
VEN en 0 PWL(0 0 1n 0 1.1n 1.2)
VB3 b3 0 [lindex $bits 0]
VB2 b2 0 [lindex $bits 1]
VB1 b1 0 [lindex $bits 2]
VB0 b0 0 [lindex $bits 3]
X1 en b3 b2 b1 b0 vdd vss tp tn clk ablo_top
.control
tran 10p ${t1}n 0 10p
let vd = v(tp)-v(tn)
meas tran vmax MAX vd from=${t0}n to=${t1}n
meas tran vmin MIN vd from=${t0}n to=${t1}n
meas tran ta WHEN vd=0 RISE=10 from=${t0}n
meas tran tb WHEN vd=0 RISE=30 from=${t0}n
meas tran idd AVG i(VDD) from=${t0}n to=${t1}n
let vpp = vmax - vmin
let v90 = 0.45*vpp
meas tran t90 WHEN vd=$&v90 RISE=1
quit
.endc
.end"
        close $f
        spiceinit::write $d
        lappend runs [list $c $form $d]
    }
}
# two at a time
set t_start [clock seconds]
set pend $runs; set live {}
while {[llength $pend] || [llength $live]} {
    while {[llength $live] < 2 && [llength $pend]} {
        set r [lindex $pend 0]; set pend [lrange $pend 1 end]
        set d [lindex $r 2]
        set fh [open "|sh -c {cd '$d' && timeout 3600 ngspice -b run.cir > run.log 2>&1; echo \$?}" r]
        lappend live [list $fh $r]
    }
    set still {}
    foreach l $live {
        lassign $l fh r
        if {[gets $fh line] >= 0} { close $fh } elseif {[eof $fh]} { close $fh } else { lappend still $l }
    }
    set live $still
    after 500
}
puts "postlayout_top: [llength $runs] runs, [expr {[clock seconds]-$t_start}] s (2 at a time), window ${t0}..${t1} ns"
puts [format "%-6s %-4s %-5s %10s %9s %9s %10s" case form code f_GHz Vpp I_mA t90_ns]
foreach r $runs {
    lassign $r c form d
    set f [open [file join $d run.log]]; set t [read $f]; close $f
    foreach k {vmax vmin ta tb idd t90} {
        if {![regexp -line "^$k\\s+=\\s+(\\S+)" $t -> v($k)]} { fail "$c $form: no measure $k (log $d/run.log)" }
    }
    set fr [expr {20.0/($v(tb)-$v(ta))/1e9}]
    puts [format "%-6s %-4s %-5s %10.4f %9.3f %9.3f %10.1f" [lindex [split $c :] 0] $form [lindex [split $c :] 1] $fr [expr {$v(vmax)-$v(vmin)}] [expr {-$v(idd)*1e3}] [expr {$v(t90)*1e9}]]
}
