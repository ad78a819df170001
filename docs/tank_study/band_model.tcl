#!/usr/bin/env tclsh
# docs/tank_study/band_model.tcl — band figures of bank sizing variants, from the bank's small-signal C per code
# (bank_ac.tcl over the grid.tcl grid) and a per-corner calibration on the MEASURED transient frequencies of the
# design as committed:
#   schematic:   1/f^2 = a_X (C_bank(code) + C_rest_X) + r_X(code)   (least squares over the measured codes)
#   post-layout: + C_lay_X(code) = the C the extracted runs need on top, per code (measured codes only)
# Corners X: hi = ss/wcs/wcs/1.08 V/85 C/L+5 % (band_hi, band_step), sw = same at L-5 % (swing corner; its fit
# gives a for lo), lo = ff/bcs/bcs/1.32 V/-40 C/L-5 % (band_lo; codes 13-15 measured, C_rest from them).
# C_f is additive and linear in its length: C_f(l) - C_f(10.32) (w 11.84, grid at S 1, U 11.84) is added to the
# (S, U) run, interpolated in l. Assumption: C_lay_X(code) as extracted for the committed layout (fine for unit /
# C_f changes; for S != 1 the wider switches' own layout C is missing, so post figures are optimistic).
# band_step as scripts/lib/top_bench.tcl: largest f(c) - f(c+1) with either code in 2.30-2.55 GHz. "bound": every
# step moved so its upper code sits one step above 2.55 GHz (step ~ f^3 at fixed L, dC), the largest of the corner.
# Usage: tclsh band_model.tcl BASE_INFO POST_RESULTS GRID MODE [OFF_LO OFF_HI]
#   BASE_INFO    info.tsv of run_top_benches (f_GHz rows) for the committed design
#   POST_RESULTS results of ts.tcl on its extraction (name corner code f_GHz ...; collect.tcl output)
#   MODE table        rows that keep coverage (band_lo sch + OFF_LO <= 2.30, band_hi post - OFF_HI >= 2.55) and step <= 70
#        best         per S, the least max(step sch, step post) keeping that coverage
#        best_post    same with band_lo taken post-layout (coverage signed off after layout only)
#        row S U CFL  one design
#   env LAYSCALE=k scales C_lay (what-if: less layout C)
set BLO 2.30; set BHI 2.55
lassign $argv base_info post_res grid mode
set offlo 0.0; set offhi 0.0
if {$mode eq "row"} { lassign [lrange $argv 4 end] rs ru rc } else {
    if {[llength $argv] > 4} { set offlo [lindex $argv 4] }
    if {[llength $argv] > 5} { set offhi [lindex $argv 5] }
}
set layk [expr {[info exists env(LAYSCALE)] ? $env(LAYSCALE) : 1.0}]
proc k {args} { join [lmap a $args {expr {[string is double -strict $a] ? [format %g $a] : $a}}] , }
# ---- bank grid
array set B {}
set f [open $grid]
foreach l [split [read $f] \n] {
    set p [split $l \t]
    if {[llength $p] < 18} continue
    if {![regexp {^([\d.]+)_([\d.]+)_([\d.]+)_([\d.]+)_(.*)_2\.400$} [lindex $p 0] -> s u cw cl cn]} continue
    set sc [expr {[lindex $p 1] eq "C_fF" ? 1e-15 : 1e-3}]
    set B([k $s $u $cw $cl $cn [lindex $p 1]]) [lmap v [lrange $p 2 17] {expr {$v*$sc}}]
}
close $f
array set ckey {hi ss_wcs_wcs_1.08V_85C sw ss_wcs_wcs_1.08V_85C lo ff_bcs_bcs_1.32V_-40C}
array set full {hi ss_wcs_wcs_1.08V_85C_L1.05 sw ss_wcs_wcs_1.08V_85C_L0.95 lo ff_bcs_bcs_1.32V_-40C_L0.95}
# ---- measured frequencies
array set F {}
set f [open $base_info]
foreach l [split [read $f] \n] {
    set p [split $l \t]
    if {[lindex $p 0] ne "f_GHz" || ![regexp {^(.*)_c(\d+)$} [lindex $p 1] -> cn c]} continue
    set F($cn,$c) [expr {[lindex $p 2]*1e9}]
}
close $f
array set FP {}
set f [open $post_res]
foreach l [split [read $f] \n] {
    set p [split $l \t]
    if {[llength $p] < 4 || [lindex $p 0] eq "name" || [lindex $p 3] eq "FAILED"} continue
    set FP([lindex $p 1],[lindex $p 2]) [expr {[lindex $p 3]*1e9}]
}
close $f
# C_f lengths available (S 1, U 11.84, w 11.84)
proc cf_ls {cn} {
    global B
    set ls {}
    foreach n [array names B "1,11.84,11.84,*,$cn,C_fF"] { lappend ls [lindex [split $n ,] 3] }
    lsort -real $ls
}
proc interp {x xs ys} {
    set n [llength $xs]
    if {$x <= [lindex $xs 0]} { set i 0 } elseif {$x >= [lindex $xs end]} { set i [expr {$n-2}] } else {
        set i 0; while {[lindex $xs [expr {$i+1}]] < $x} { incr i }
    }
    set x0 [lindex $xs $i]; set x1 [lindex $xs [expr {$i+1}]]; set y0 [lindex $ys $i]; set y1 [lindex $ys [expr {$i+1}]]
    expr {$y0 + ($y1-$y0)*($x-$x0)/($x1-$x0)}
}
proc cb {s u cfl X} {
    global B ckey
    set cn $ckey($X)
    set c $B([k $s $u 11.84 10.32 $cn C_fF])
    if {$cfl != 10.32} {
        set ls [cf_ls $cn]; set ref $B([k 1 11.84 11.84 10.32 $cn C_fF])
        set out {}
        for {set i 0} {$i < 16} {incr i} {
            set ys [lmap l $ls {lindex $B([k 1 11.84 11.84 $l $cn C_fF]) $i}]
            lappend out [expr {[lindex $c $i] + [interp $cfl $ls $ys] - [lindex $ref $i]}]
        }
        set c $out
    }
    return $c
}
# ---- calibration
array set CAL {}
foreach X {hi sw} {
    set c0 [cb 1 11.84 10.32 $X]; set xs {}; set ys {}; set cs {}
    for {set c 0} {$c < 16} {incr c} {
        if {![info exists F($full($X),$c)]} continue
        lappend cs $c; lappend xs [lindex $c0 $c]; lappend ys [expr {1.0/$F($full($X),$c)**2}]
    }
    set n [llength $xs]; set sx 0; set sy 0; set sxx 0; set sxy 0
    foreach x $xs y $ys { set sx [expr {$sx+$x}]; set sy [expr {$sy+$y}]; set sxx [expr {$sxx+$x*$x}]; set sxy [expr {$sxy+$x*$y}] }
    set a [expr {($n*$sxy-$sx*$sy)/($n*$sxx-$sx*$sx)}]; set b [expr {($sy-$a*$sx)/$n}]
    set CAL($X,a) $a; set CAL($X,Cr) [expr {$b/$a}]
    foreach c $cs x $xs y $ys { set CAL($X,r,$c) [expr {$y-($a*$x+$b)}] }
}
set CAL(lo,a) $CAL(sw,a)
set c0 [cb 1 11.84 10.32 lo]; set sum 0; set n 0; set cs {}
for {set c 0} {$c < 16} {incr c} {
    if {![info exists F($full(lo),$c)]} continue
    lappend cs $c; set sum [expr {$sum + 1.0/$F($full(lo),$c)**2/$CAL(lo,a) - [lindex $c0 $c]}]; incr n
}
set CAL(lo,Cr) [expr {$sum/$n}]
foreach c $cs { set CAL(lo,r,$c) [expr {1.0/$F($full(lo),$c)**2 - $CAL(lo,a)*([lindex $c0 $c]+$CAL(lo,Cr))}] }
array set LAY {}
foreach X {hi sw lo} {
    set c0 [cb 1 11.84 10.32 $X]
    for {set c 0} {$c < 16} {incr c} {
        if {![info exists FP($full($X),$c)]} continue
        set r [expr {[info exists CAL($X,r,$c)] ? $CAL($X,r,$c) : 0.0}]
        set LAY($X,$c) [expr {$layk*((1.0/$FP($full($X),$c)**2 - $r)/$CAL($X,a) - $CAL($X,Cr) - [lindex $c0 $c])}]
    }
}
# ---- predictions
proc freqs {s u cfl X post} {
    global CAL LAY
    set C [cb $s $u $cfl $X]; set out {}
    for {set c 0} {$c < 16} {incr c} {
        if {$post && ![info exists LAY($X,$c)]} continue
        if {!$post && $X eq "lo" && ![info exists CAL(lo,r,$c)]} continue
        set r [expr {[info exists CAL($X,r,$c)] ? $CAL($X,r,$c) : 0.0}]
        set cl [expr {$post ? $LAY($X,$c) : 0.0}]
        dict set out $c [expr {1.0/sqrt($CAL($X,a)*([lindex $C $c]+$CAL($X,Cr)+$cl)+$r)}]
    }
    return $out
}
proc step {fr} {
    global BLO BHI
    set st 0
    for {set c 0} {$c < 15} {incr c} {
        if {![dict exists $fr $c] || ![dict exists $fr [expr {$c+1}]]} continue
        set a [expr {[dict get $fr $c]/1e9}]; set b [expr {[dict get $fr [expr {$c+1}]]/1e9}]
        if {($a >= $BLO && $a <= $BHI) || ($b >= $BLO && $b <= $BHI)} { set st [expr {max($st, ($a-$b)*1e3)}] }
    }
    return $st
}
proc bound {fr} {
    global BHI
    set bd 0
    for {set c 0} {$c < 15} {incr c} {
        if {![dict exists $fr $c] || ![dict exists $fr [expr {$c+1}]]} continue
        set st [expr {([dict get $fr $c]-[dict get $fr [expr {$c+1}]])/1e6}]; set fm [expr {[dict get $fr $c]/1e9}]; set x $st
        for {set i 0} {$i < 20} {incr i} { set x [expr {$st*(($BHI+$x/1e3)/$fm)**3}] }
        set bd [expr {max($bd, $x)}]
    }
    return $bd
}
proc row {s u cfl} {
    global B ckey
    set h [freqs $s $u $cfl hi 0]; set hp [freqs $s $u $cfl hi 1]
    dict create lo_sch [expr {[dict get [freqs $s $u $cfl lo 0] 15]/1e9}] lo_post [expr {[dict get [freqs $s $u $cfl lo 1] 15]/1e9}] \
        hi_sch [expr {[dict get $h 0]/1e9}] hi_post [expr {[dict get $hp 0]/1e9}] step_sch [step $h] step_post [step $hp] \
        bound_sch [bound $h] bound_post [bound $hp] step_sw [step [freqs $s $u $cfl sw 0]] \
        f15_sw [expr {[dict get [freqs $s $u $cfl sw 0] 15]/1e9}] g15 [expr {[lindex $B([k $s $u 11.84 10.32 $ckey(sw) G_mS]) 15]*1e3}]
}
proc fmt {s u cfl r} {
    dict with r {}
    format "%g\t%g\t%.2f\t%.4f\t%.4f\t%.4f\t%.4f\t%.1f\t%.1f\t%.1f\t%.1f\t%.1f\t%.4f\t%.3f" $s $u $cfl $lo_sch $lo_post $hi_sch $hi_post \
        $step_sch $step_post $step_sw $bound_sch $bound_post $f15_sw $g15
}
set hdr "S\tU\tCF_l\tlo_sch\tlo_post\thi_sch\thi_post\tstep_sch\tstep_post\tstep_swc\tbound_sch\tbound_post\tf15_swc\tG15_mS@2.4"
set Ss [lsort -real -unique [lmap n [array names B "*,11.84,10.32,$ckey(lo),C_fF"] {lindex [split $n ,] 0}]]
proc Us {s} { global B ckey; lsort -real [lmap n [array names B "$s,*,11.84,10.32,$ckey(lo),C_fF"] {lindex [split $n ,] 1}] }
switch -- $mode {
    row { puts $hdr; puts [fmt $rs $ru $rc [row $rs $ru $rc]] }
    table {
        puts $hdr
        foreach s $Ss { foreach u [Us $s] { for {set l 8.0} {$l < 14.0} {set l [expr {$l+0.05}]} {
            set r [row $s $u $l]
            if {[dict get $r lo_sch]+$offlo <= $BLO && [dict get $r hi_post]-$offhi >= $BHI && [dict get $r step_sch] <= 70 && [dict get $r step_post] <= 70} {
                puts [fmt $s $u $l $r]
            }
        } } }
    }
    best - best_post {
        foreach s $Ss {
            set best ""
            foreach u [Us $s] { for {set l 6.0} {$l < 20.0} {set l [expr {$l+0.02}]} {
                set r [row $s $u $l]
                set lo [expr {($mode eq "best_post" ? [dict get $r lo_post] : [dict get $r lo_sch]) + $offlo}]
                if {$lo > $BLO || [dict get $r hi_post]-$offhi < $BHI} continue
                set m [expr {max([dict get $r step_sch], [dict get $r step_post])}]
                if {$best eq "" || $m < [lindex $best 0] - 1e-9 || (abs($m-[lindex $best 0]) < 1e-9 && [dict get $r bound_sch] < [lindex $best 1])} {
                    set best [list $m [dict get $r bound_sch] $u $l $r]
                }
            } }
            if {$best eq ""} { puts "S $s: no design keeps coverage"; continue }
            lassign $best m bd u l r
            dict with r {}
            puts [format "S %g: least max(step sch, step post) %.1f MHz at U %g, C_f l %.2f (w 11.84): lo_sch %.4f lo_post %.4f hi_post %.4f, step sch/post %.1f/%.1f, bound sch/post %.1f/%.1f, G15 %.3f mS" \
                $s $m $u $l $lo_sch $lo_post $hi_post $step_sch $step_post $bound_sch $bound_post $g15]
        }
    }
    default { puts stderr "mode: table | best | best_post | row S U CFL"; exit 1 }
}
