#!/usr/bin/env tclsh
# docs/tank_study/ac_tank.tcl — small-signal split of the tank's parallel loss at one corner, code and frequency:
# each part of the tank driven alone, differentially (TANKP = VDD + 0.5 V ac, TANKN = VDD - 0.5 V ac, so
# vd = 1 V), Y_diff = (current into TANKP - current into TANKN)/2 (the spiral's halves differ by 7 %: one side
# alone reads L 11 % low); G = Re(Y) (parallel loss), C = Im(Y)/w. Parts: the spiral model
# (centre tap on VDD), the bank at CODE, the clock buffer (enabled, 20 fF on CLK), the core with its tail on
# (ideal IBIAS; G < 0 is the pair's small-signal negative conductance at balance, for the start-up margin).
# Usage: tclsh docs/tank_study/ac_tank.tcl OUTDIR "mos cap res vdd temp lscale" CODE FREQ_GHZ [IBIAS_uA] [DUT]
set here [file normalize [file dirname [info script]]]
set root [file normalize [file join $here ../..]]
source [file join $root scripts lib top_bench.tcl]
source [file join $root scripts lib spiceinit.tcl]
lassign $argv out cond code fg ib dut
if {$ib eq ""} { set ib 80 }
lassign $cond mos cap res vdd t ls
set out [file normalize $out]; file mkdir $out
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
if {$dut eq ""} { topb::netlist_dut [file join $root blocks] [file join $out netlist]; set dut [file join $out netlist ablo_top.spice] }
topb::spiral_models [file join $out spiral_ct] [list [topb::cond $mos $cap $res $vdd $t $ls $code 1]]
set tag ${mos}_${cap}_${res}_${vdd}V_${t}C_L${ls}_c${code}_[format %.4f $fg]
set d [file join $out $tag]; file mkdir $d; spiceinit::write $d
set b [lmap i {0 1 2 3} { expr {($code >> $i) & 1 ? $vdd : 0} }]
set deck "* ac_tank $tag
.lib cornerMOSlv.lib mos_$mos
.lib cornerCAP.lib cap_$cap
.lib cornerRES.lib res_$res
.temp $t
.include [file join $out spiral_ct spiral_ct_T${t}_L$ls.spice]
.include $dut
VDD VDD 0 dc $vdd
VB0 B0 0 dc [lindex $b 0]
VB1 B1 0 dc [lindex $b 1]
VB2 B2 0 dc [lindex $b 2]
VB3 B3 0 dc [lindex $b 3]
VENB ENB 0 dc $vdd
* spiral
VP1 p1 0 dc $vdd ac 0.5
VN1 n1 0 dc $vdd ac 0.5 180
XL p1 n1 VDD 0 spiral_ct
* bank
VP2 p2 0 dc $vdd ac 0.5
VN2 n2 0 dc $vdd ac 0.5 180
XB p2 n2 B0 B1 B2 B3 VDD 0 bank
* clock buffer
VP3 p3 0 dc $vdd ac 0.5
VN3 n3 0 dc $vdd ac 0.5 180
XC p3 n3 ENB clk VDD 0 clkbuf
CL clk 0 20f
* core, tail on
VP4 p4 0 dc $vdd ac 0.5
VN4 n4 0 dc $vdd ac 0.5 180
IBF VDD ib dc ${ib}u
XK p4 n4 VDD 0 ib ENB core
.control
set num_threads=1
ac lin 1 ${fg}e9 ${fg}e9
let w = 2*pi*${fg}e9
foreach k 1 2 3 4
  let y = (i(vn\$k)-i(vp\$k))/2
  let g = real(y)
  let c = imag(y)/w
  echo part\$k \$&g \$&c
end
op
echo icore \$&i(vp4) \$&i(vn4)
.endc
.end
"
set f [open [file join $d ac.spice] w]; puts $f $deck; close $f
exec sh -c "cd '$d' && ngspice -b ac.spice > ngspice.out 2>&1"
set f [open [file join $d ngspice.out]]; set log [read $f]; close $f
set names {spiral bank clkbuf core_on}
set res {}
foreach k {1 2 3 4} n $names {
    if {![regexp "part$k (\\S+) (\\S+)" $log -> g c]} { error "$tag: no result for $n (see $d/ngspice.out)" }
    lappend res [format "%s\t%s\t%s\tG_mS=%.4f\tRp_ohm=%.1f\tC_fF=%.2f" $tag $n $fg [expr {$g*1e3}] [expr {$g != 0 ? 1.0/$g : 0}] [expr {$c*1e15}]]
}
puts [join $res \n]
set f [open [file join $out ac_results.tsv] a]; puts $f [join $res \n]; close $f
