#!/usr/bin/env tclsh
# docs/tank_study/collect.tcl OUTDIR — the finished runs of a ts.tcl output folder as name/corner/code/f/Vpp/tail
# (corner read back from each run's deck), for a look before the whole plan has run.
set d [lindex $argv 0]
puts "name\tcorner\tcode\tf_GHz\tvpp\ticore_mA"
foreach r [lsort [glob -nocomplain -directory [file join $d runs] *]] {
    set df [file join $r tb_0.data]
    if {![file exists $df]} continue
    set f [open [file join $r tb.spice]]; set t [read $f]; close $f
    regexp -line {^\.lib cornerMOSlv.lib mos_(\S+)} $t -> mos; regexp -line {^\.lib cornerCAP.lib cap_(\S+)} $t -> cap
    regexp -line {^\.lib cornerRES.lib res_(\S+)} $t -> res; regexp -line {^\.temp (\S+)} $t -> tc
    regexp -line {^\.param vdd=(\S+) code=(\S+)} $t -> vdd code; regexp {spiral_ct_T[^_]+_L(\S+)\.spice} $t -> ls
    set f [open $df]; lassign [read $f] fh vpp ic; close $f
    puts [format "%s\t%s\t%s\t%.5f\t%.4f\t%.4f" [file tail $r] ${mos}_${cap}_${res}_${vdd}V_${tc}C_L$ls $code [expr {$fh*1e-9}] $vpp [expr {$ic*1e3}]]
}
