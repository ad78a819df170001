#!/usr/bin/env tclsh
# scripts/spiral_ct_cost.tcl — what the drawn centre-tap lead costs: the tapped model with the lead
# (spiral_model.tcl --subckt-ct) against the same model with an ideal tap (--ct-ideal: the tap point is the
# CT port), both driven in ngspice .ac at one frequency, ports as the core uses them (CT and SUB at AC ground).
# Usage: tclsh scripts/spiral_ct_cost.tcl [GEOMETRY] [--temp C] [--freq HZ] [--out DIR]
#   GEOMETRY defaults to geometry/spiral.tcl, C to 27, HZ to 2.4e9, DIR to build/spiral/ct_cost.
# Prints, for ideal and drawn tap and their difference:
#   diff   LA-LB driven differentially (+1 A into LA, -1 A into LB), CT grounded: L = Im Z / w, Q = Im Z / Re Z
#   halfA  LA to ground, CT grounded, LB open: the LA..tap half seen through the tap lead
#   halfB  LB to ground, CT grounded, LA open: the tap..LB half
#   asym   (L_halfB - L_halfA) / mean, in %: the symmetry of the two halves
#   cm     LA and LB tied, driven against CT grounded: the common-mode (2 f0) path
# Lines `ct_cost KEY_ideal|drawn|delta_pct = VALUE`; exits 1 naming the step on any failure.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lib spiceinit.tcl]
proc die {msg} { puts stderr "spiral_ct_cost: FAIL: $msg"; exit 1 }
set geom [file join $root geometry spiral.tcl]; set temp 27; set freq 2.4e9; set out [file join $root build spiral ct_cost]
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    switch -glob -- $a {
        --temp { set temp [lindex $argv [incr i]] }
        --freq { set freq [lindex $argv [incr i]] }
        --out  { set out [file normalize [lindex $argv [incr i]]] }
        -*     { die "unknown option '$a'" }
        default { set geom [file normalize $a] }
    }
}
foreach {n v} [list --temp $temp --freq $freq] { if {![string is double -strict $v]} { die "$n '$v' is not a number" } }
file delete -force $out
file mkdir $out
foreach {tag extra} {drawn {} ideal --ct-ideal} {
    set sub [file join $out spiral_ct_$tag.spice]
    if {[catch {exec tclsh [file join $root scripts spiral_model.tcl] $geom --temp $temp --freq $freq --subckt-ct $sub {*}$extra 2>@1} m]} {
        die "spiral_model.tcl --subckt-ct $extra: $m"
    }
    set f [open $sub]; set t [read $f]; close $f
    set t [string map [list ".subckt spiral_ct " ".subckt spiral_ct_$tag " ".ends spiral_ct" ".ends spiral_ct_$tag"] $t]
    set f [open $sub w]; puts $f $t; close $f
}
set w [expr {2*acos(-1)*$freq}]
set L {}
lappend L "* spiral_ct_cost — drawn vs ideal centre tap (scripts/spiral_ct_cost.tcl)"
lappend L ".include spiral_ct_drawn.spice" ".include spiral_ct_ideal.spice"
foreach tag {drawn ideal} {
    # diff: +1 A into a, -1 A into b; halfA / halfB: 1 A into one end, the other open; cm: both ends tied
    lappend L "Xd_$tag da_$tag db_$tag 0 0 spiral_ct_$tag" "Ida_$tag 0 da_$tag dc 0 ac 1" "Idb_$tag db_$tag 0 dc 0 ac 1"
    lappend L "Xa_$tag aa_$tag ab_$tag 0 0 spiral_ct_$tag" "Iaa_$tag 0 aa_$tag dc 0 ac 1"
    lappend L "Xb_$tag ba_$tag bb_$tag 0 0 spiral_ct_$tag" "Ibb_$tag 0 bb_$tag dc 0 ac 1"
    lappend L "Xc_$tag cm_$tag cm_$tag 0 0 spiral_ct_$tag" "Icm_$tag 0 cm_$tag dc 0 ac 1"
    # DC paths for the open ends (ngspice wants one; 1 Gohm changes nothing at 1e-9 of the impedances)
    lappend L "Rab_$tag ab_$tag 0 1e9" "Rba_$tag ba_$tag 0 1e9"
}
lappend L ".control" "ac lin 1 $freq $freq"
foreach tag {drawn ideal} {
    foreach {k expr} [list diff "v(da_$tag)-v(db_$tag)" halfA "v(aa_$tag)" halfB "v(bb_$tag)" cm "v(cm_$tag)"] {
        lappend L "let z = $expr" "let l = imag(z)/$w" "let q = imag(z)/real(z)" \
            "echo RESULT ${k}_L_$tag \$&l" "echo RESULT ${k}_Q_$tag \$&q"
    }
}
lappend L ".endc" ".end"
set f [open [file join $out tb_ct_cost.spice] w]; puts $f [join $L \n]; close $f
spiceinit::write $out
set log [file join $out ngspice.out]
if {[catch {exec sh -c "cd '$out' && timeout 300 ngspice -b tb_ct_cost.spice > ngspice.out 2>&1"} err]} { die "ngspice failed (log $log): $err" }
set f [open $log]; set txt [read $f]; close $f
array set r {}
foreach tag {drawn ideal} {
    foreach k {diff halfA halfB cm} {
        foreach q {L Q} {
            if {![regexp -line "^RESULT ${k}_${q}_$tag (\\S+)" $txt -> v] || ![string is double -strict $v]} {
                die "no ${k}_${q}_$tag in $log"
            }
            set r($k,$q,$tag) $v
        }
    }
    set r(asym,pct,$tag) [expr {200.0*($r(halfB,L,$tag) - $r(halfA,L,$tag))/($r(halfB,L,$tag) + $r(halfA,L,$tag))}]
}
puts "spiral_ct_cost: [file tail $geom] at [format %g $temp] C, [format %g $freq] Hz (deck $out/tb_ct_cost.spice)"
puts [format "  %-10s %12s %12s %10s" quantity "ideal tap" "drawn tap" "change"]
foreach {k q unit scale} {diff L nH 1e9 diff Q 1 1 halfA L nH 1e9 halfA Q 1 1 halfB L nH 1e9 halfB Q 1 1 cm L nH 1e9 cm Q 1 1} {
    set a [expr {$r($k,$q,ideal)*$scale}]; set b [expr {$r($k,$q,drawn)*$scale}]
    set d [expr {100.0*($b-$a)/$a}]
    puts [format "  %-10s %12.5g %12.5g %+9.2f %%  %s" "${k}_$q" $a $b $d $unit]
    puts "ct_cost ${k}_${q}_ideal = [format %.6g $a] $unit"
    puts "ct_cost ${k}_${q}_drawn = [format %.6g $b] $unit"
    puts "ct_cost ${k}_${q}_delta_pct = [format %.4f $d] %"
}
puts [format "  %-10s %12.3f %12.3f   (L_halfB - L_halfA)/mean, %%" asym $r(asym,pct,ideal) $r(asym,pct,drawn)]
puts "ct_cost asym_pct_ideal = [format %.4f $r(asym,pct,ideal)] %"
puts "ct_cost asym_pct_drawn = [format %.4f $r(asym,pct,drawn)] %"
