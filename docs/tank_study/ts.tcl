#!/usr/bin/env tclsh
# docs/tank_study/ts.tcl — scratch variants of the top static bench of record (tank study, branch tank-study).
# The deck is cace/templates/tb_top_static.sch, netlisted as scripts/run_top_benches.tcl does (topb::netlist_template;
# the study ran it at 3d2fc47, before the bench counted CLK/tank edges from half a period before its window: only
# nclk/nin differ), substituted with scripts/lib/top_bench.tcl's own procs; the DUT is the xschem
# netlist of blocks/ablo_top (or -dut FILE, e.g. the extracted netlist) with text edits per variant.
# Usage: tclsh docs/tank_study/ts.tcl OUTDIR PLAN.tcl [-j 4] [-dut FILE]
#   PLAN.tcl calls:  v NAME {mos cap res vdd temp lscale code} {regsub-pairs on the DUT netlist} {extra deck lines}
# Writes OUTDIR/results.tsv: name corner code f_GHz vpp icore_mA iact_mA fdrift nclk nin
set here [file normalize [file dirname [info script]]]
set root [file normalize [file join $here ../..]]
source [file join $root scripts lib top_bench.tcl]
source [file join $root scripts lib spiceinit.tcl]
set out [file normalize [lindex $argv 0]]; set plan [file normalize [lindex $argv 1]]
set jobs 4; set dut ""
foreach {k val} [lrange $argv 2 end] { switch -- $k { -j {set jobs $val} -dut {set dut [file normalize $val]} } }
if {$jobs > 4} { set jobs 4 }
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
file mkdir $out
if {$dut eq ""} {
    topb::netlist_dut [file join $root blocks] [file join $out netlist]
    set dut [file join $out netlist ablo_top.spice]
}
set f [open $dut]; set dut_text [read $f]; close $f
set tmpl [topb::netlist_template [file join $root blocks] tb_top_static [file join $out tmpl]]
set V {}
proc v {name cond mods {extra {}}} { global V; lappend V [list $name $cond $mods $extra] }
source $plan
# spiral models
set conds {}
foreach x $V {
    lassign [lindex $x 1] mos cap res vdd t ls code
    lappend conds [topb::cond $mos $cap $res $vdd $t $ls $code 1]
}
topb::spiral_models [file join $out spiral_ct] $conds
set runjobs {}
foreach x $V {
    lassign $x name cond mods extra
    lassign $cond mos cap res vdd t ls code
    set d [file join $out runs $name]; file mkdir $d
    spiceinit::write $d
    set net $dut_text
    foreach {re sub} $mods {
        if {[regsub -all -line -- $re $net $sub net] == 0} { error "$name: pattern '$re' matched nothing" }
    }
    set nf [open [file join $d dut.spice] w]; puts $nf $net; close $nf
    set tx [string map [list "CACE{simpath}/../../../../spiral_ct/spiral_ct_TCACE{temperature}_LCACE{lscale}.spice" \
        [file join $out spiral_ct spiral_ct_T${t}_L$ls.spice]] $tmpl]
    set tx [topb::substitute $tx [dict create mos $mos cap $cap res $res vdd $vdd temperature $t lscale $ls \
        code $code seed 1 simpath $d filename tb N 0 DUT_path [file join $d dut.spice]]]
    if {$extra ne ""} { set tx [string map [list "\n.control" "\n$extra\n.control"] $tx] }
    set df [open [file join $d tb.spice] w]; puts $df $tx; close $df
    file delete -force [file join $d tb_0.data]
    lappend runjobs [list $d tb.spice]
}
topb::run_parallel $runjobs $jobs tank_study
set rf [open [file join $out results.tsv] w]
puts $rf "name\tcorner\tcode\tf_GHz\tvpp\ticore_mA\tiact_mA\tfdrift\tnclk\tnin"
foreach x $V {
    lassign $x name cond
    lassign $cond mos cap res vdd t ls code
    set df [file join $out runs $name tb_0.data]
    if {[file exists $df]} {
        set g [open $df]; lassign [read $g] fh vpp ic ia duty fd nc ni; close $g
        set line [format "%s\t%s\t%d\t%.5f\t%.4f\t%.4f\t%.4f\t%.2e\t%d\t%d" $name "${mos}_${cap}_${res}_${vdd}V_${t}C_L$ls" $code \
            [expr {$fh*1e-9}] $vpp [expr {$ic*1e3}] [expr {$ia*1e3}] $fd [expr {round($nc)}] [expr {round($ni)}]]
    } else { set line "$name\t-\t$code\tFAILED" }
    puts $rf $line; puts $line
}
close $rf
