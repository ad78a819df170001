#!/usr/bin/env tclsh
# docs/tank_study/op_split.tcl — DC operating point of ablo_top (EN high, code 15, no oscillation) at given corners:
# IBIAS (bias block output, through a 0 V source) and the tail current (spiral centre tap), to split the tail's
# corner spread into the bias block's part and the core mirror's (MR 5/1 : MT 100/1) part.
# Usage: tclsh docs/tank_study/op_split.tcl OUTDIR DUT "mos cap res vdd temp" ...
set here [file normalize [file dirname [info script]]]
set root [file normalize [file join $here ../..]]
source [file join $root scripts lib top_bench.tcl]
source [file join $root scripts lib spiceinit.tcl]
set out [file normalize [lindex $argv 0]]; set dut [file normalize [lindex $argv 1]]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
file mkdir $out
set f [open $dut]; set net [read $f]; close $f
regsub -line {^x_bias VDD VSS EN_B IBIAS bias} $net "x_bias VDD VSS EN_B IBIAS0 bias\nVIB IBIAS0 IBIAS 0" net
foreach c [lrange $argv 2 end] {
    lassign $c mos cap res vdd t
    topb::spiral_models [file join $out spiral_ct] [list [topb::cond $mos $cap $res $vdd $t 1 15 1]]
    set d [file join $out op_${mos}_${cap}_${res}_${vdd}_$t]; file mkdir $d; spiceinit::write $d
    set o [open [file join $d dut.spice] w]; puts $o $net; close $o
    set o [open [file join $d op.spice] w]
    puts $o "* op_split
.lib cornerMOSlv.lib mos_$mos
.lib cornerCAP.lib cap_$cap
.lib cornerRES.lib res_$res
.temp $t
.include [file join $out spiral_ct spiral_ct_T${t}_L1.spice]
.include [file join $d dut.spice]
x1 VDD VDD VDD VDD VDD VDD 0 TANKP TANKN CLK ablo_top
VDD VDD 0 dc $vdd
.control
op
echo res \$&i(l.x1.xl1.l2) \$&i(l.x1.xl1.l1) \$&i(v.x1.vib) \$&v(x1.x_core.tail)
.endc
.end"
    close $o
    exec sh -c "cd '$d' && ngspice -b op.spice > ngspice.out 2>&1"
    set o [open [file join $d ngspice.out]]; set log [read $o]; close $o
    if {![regexp {res (\S+) (\S+) (\S+) (\S+)} $log -> i2 i1 ib vt]} { puts "$c: no result"; continue }
    set it [expr {abs($i2-$i1)}]
    puts [format "%-28s IBIAS %.2f uA  tail %.4f mA  ratio %.2f  V(TAIL) %.3f V" $c [expr {abs($ib)*1e6}] [expr {$it*1e3}] [expr {$it/abs($ib)}] $vt]
}
