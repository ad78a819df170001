#!/usr/bin/env tclsh
# docs/tank_study/spiral_var.tcl — the spiral model (scripts/spiral_model.tcl) for geometry variants of
# geometry/spiral.tcl at the SAME outer side d_out (the layout cannot grow), at 85 C, R at FREQ; then the
# centre-tapped model driven differentially (CT on an ideal AC ground): L_eff, Rp = 1/Re(Y_diff), Q at FREQ.
# Usage: tclsh docs/tank_study/spiral_var.tcl OUTDIR FREQ_HZ "n w s" ...
set here [file normalize [file dirname [info script]]]
set root [file normalize [file join $here ../..]]
source [file join $root scripts lib spiceinit.tcl]
lassign $argv out fr; set vars [lrange $argv 2 end]; set out [file normalize $out]
file mkdir $out
set f [open [file join $root geometry spiral.tcl]]; set g0 [read $f]; close $f
foreach v $vars {
    lassign $v n w s
    set g $g0
    regsub -line {^geom n\s+\S+} $g "geom n $n" g
    regsub -line {^geom w_um\s+\S+} $g "geom w_um $w" g
    regsub -line {^geom s_um\s+\S+} $g "geom s_um $s" g
    set tag n${n}_w${w}_s$s
    set d [file join $out $tag]; file mkdir $d; spiceinit::write $d
    set gf [file join $d spiral.tcl]; set o [open $gf w]; puts $o $g; close $o
    if {[catch {exec tclsh [file join $root scripts spiral_model.tcl] $gf --temp 85 --freq $fr --subckt-ct [file join $d ct.spice] 2>@1} msg]} {
        puts "$tag: model refused: [lindex [split $msg \n] 0]"; continue
    }
    set deck "* spiral $tag
.include [file join $d ct.spice]
VP p 0 dc 0 ac 0.5
VN n 0 dc 0 ac 0.5 180
XL p n 0 0 spiral_ct
.control
ac lin 1 $fr $fr
let y = (i(vn)-i(vp))/2
let w = 2*pi*$fr
let g = real(y)
let l = -1/(w*imag(y))
echo res \$&g \$&l
.endc
.end"
    set o [open [file join $d ac.spice] w]; puts $o $deck; close $o
    exec sh -c "cd '$d' && ngspice -b ac.spice > ngspice.out 2>&1"
    set o [open [file join $d ngspice.out]]; set log [read $o]; close $o
    regexp {res (\S+) (\S+)} $log -> gg ll
    set wl [expr {2*3.14159265*$fr*$ll}]
    puts [format "%s\tL_eff %.4f nH\tRp %.1f ohm\tQ_p %.2f" $tag [expr {$ll*1e9}] [expr {1.0/$gg}] [expr {1.0/$gg/$wl}]]
}
