#!/usr/bin/env tclsh
# docs/tank_study/bank_ac.tcl — the bank alone, all 16 codes, small-signal differential C and G at one frequency
# (tank nodes at VDD, TANKP = VDD + 0.5 V ac, TANKN = VDD - 0.5 V ac), for a bank variant (bankmods.tcl).
# Usage: tclsh docs/tank_study/bank_ac.tcl OUTDIR "mos cap res vdd temp" FREQ_GHZ "S U CFW CFL" [DUT]
# Prints one line: variant corner C_fF(code 0..15) and G_mS(code 0..15).
set here [file normalize [file dirname [info script]]]
set root [file normalize [file join $here ../..]]
source [file join $root scripts lib top_bench.tcl]
source [file join $root scripts lib spiceinit.tcl]
source [file join $here bankmods.tcl]
lassign $argv out cond fg var dut
lassign $cond mos cap res vdd t
set out [file normalize $out]; file mkdir $out
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
if {$dut eq ""} {
    set dut [file join $out netlist ablo_top.spice]
    if {![file exists $dut]} { topb::netlist_dut [file join $root blocks] [file join $out netlist] }
}
set f [open $dut]; set net [read $f]; close $f
foreach {re sub} [bankmods {*}$var] { regsub -all -line -- $re $net $sub net }
set tag [join $var _]_${mos}_${cap}_${res}_${vdd}V_${t}C_[format %.3f $fg]
set d [file join $out bank_$tag]; file mkdir $d; spiceinit::write $d
set nf [open [file join $d dut.spice] w]; puts $nf $net; close $nf
set deck "* bank_ac $tag
.lib cornerMOSlv.lib mos_$mos
.lib cornerCAP.lib cap_$cap
.lib cornerRES.lib res_$res
.temp $t
.include [file join $d dut.spice]
.param code=0
VDD VDD 0 dc $vdd
VB0 B0 0 dc {$vdd*(code-2*floor(code/2))}
VB1 B1 0 dc {$vdd*(floor(code/2)-2*floor(code/4))}
VB2 B2 0 dc {$vdd*(floor(code/4)-2*floor(code/8))}
VB3 B3 0 dc {$vdd*floor(code/8)}
VP p 0 dc $vdd ac 0.5
VN n 0 dc $vdd ac 0.5 180
XB p n B0 B1 B2 B3 VDD 0 bank
.control
set num_threads=1
let w = 2*pi*${fg}e9
let k = 0
dowhile k < 16
  alterparam code = \$&k
  reset
  ac lin 1 ${fg}e9 ${fg}e9
  let y = (i(vn)-i(vp))/2
  let g = real(y)
  let c = imag(y)/w
  echo code \$&k \$&c \$&g
  let k = k+1
end
.endc
.end
"
set f [open [file join $d ac.spice] w]; puts $f $deck; close $f
exec sh -c "cd '$d' && ngspice -b ac.spice > ngspice.out 2>&1"
set f [open [file join $d ngspice.out]]; set log [read $f]; close $f
set cs {}; set gs {}
for {set k 0} {$k < 16} {incr k} {
    if {![regexp "code $k (\\S+) (\\S+)" $log -> c g]} { error "$tag: code $k missing ($d/ngspice.out)" }
    lappend cs [format %.2f [expr {$c*1e15}]]; lappend gs [format %.4f [expr {$g*1e3}]]
}
puts "$tag\tC_fF\t[join $cs \t]\nG_mS\t[join $gs \t]"
set f [open [file join $out bank_ac.tsv] a]; puts $f "$tag\tC_fF\t[join $cs \t]\n$tag\tG_mS\t[join $gs \t]"; close $f
