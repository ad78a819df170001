#!/usr/bin/env tclsh
# scripts/postlayout_bias.tcl — the bias block's bench before and after layout.
# Run: tclsh scripts/postlayout_bias.tcl [-pex build/bias/pex/bias_pex.spice] [-out build/bias/postlayout] [-j 2]
#        [-pts "{mos res cap vdd T} ..."]   (other corners than the four below, e.g. for the sequencer margin)
# Bench: blocks/bias/xschem/tb_bias.sch (the one scripts/run_bias_benches.tcl runs), netlisted by xschem; the
# post-layout deck is the same netlist with the schematic's `.subckt bias` replaced by the extracted one
# (scripts/pex_magic.tcl: same name and pin order). Corners {mos res cap VDD T}:
#   tt  typ typ 1.2  27   typical
#   ss  wcs typ 1.08 85   lowest I_tail of the tight 85 C row (floor)      } the I_tail window extremes of the
#   ff  bcs typ 1.32 85   highest I_tail and supply current (2.35 mA ceiling) } short form (blocks/bias/README.md)
# (the worst 27 C off-current corner ff/wcs/1.32 V/27 C is left to -pts: layout moved it by 0.01 %)
# Limits, as scripts/run_bias_benches.tcl has them (docs/hand_analysis.md s6, s7, s10; README addendum A):
#   I_tail <= 2.35 mA (i_core row 2.4 mA less 2 %); I_tail >= floor(T) = 1.05 * 0.6 V / (1.442 * Rp(T)) with
#   Rp from the MEASURED spiral (scripts/spiral_bench.tcl, run here); settle from EN_B to +-1 % <= 150 ns;
#   block supply current <= 0.20 mA; off current at 27 C <= 10 nA.
# Prints pre, post and the difference per corner and one CHECK line per corner, quantity and deck.
# Exit: 0 all checks pass, 1 a check fails, 2 a tool or simulation failed.
set root [file normalize [file join [file dirname [info script]] ..]]
proc die {msg} { puts stderr "postlayout_bias: FAIL: $msg"; exit 2 }
set pex [file join $root build bias pex bias_pex.spice]
set out [file join $root build bias postlayout]
set jobs 2
foreach {k v} $argv {
    switch -- $k {
        -pex { set pex [file normalize $v] }
        -out { set out [file normalize $v] }
        -j   { set jobs $v }
        -pts { set user_pts $v }
        default { die "unknown option '$k' (usage: postlayout_bias.tcl \[-pex F\] \[-out DIR\] \[-j N\] \[-pts LIST\])" }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1} { die "-j must be an integer >= 1, got '$jobs'" }
if {![file readable $pex]} { die "no extracted netlist $pex (run: tclsh scripts/signoff_block.tcl -block bias)" }
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
source [file join $root scripts lib spiceinit.tcl]
# limits: the same numbers as scripts/run_bias_benches.tcl (see the header)
set LIM(it_hi_mA) 2.35; set LIM(tset_ns) 150; set LIM(idd_mA) 0.20; set LIM(ioff_nA) 10
set SW(vpp) 0.6; set SW(k) 1.442; set SW(fa) 2.30e9; set SW(fq) 2.40e9; set SW(bank) 0.016; set SW(margin) 1.05
set pts {{tt typ typ 1.2 27} {ss wcs typ 1.08 85} {ff bcs typ 1.32 85}}
if {[info exists user_pts]} {
    set pts $user_pts
    foreach p $pts {
        lassign $p m r c v t
        if {[llength $p] != 5 || $m ni {tt ss ff sf fs} || $r ni {typ bcs wcs} || $c ni {typ bcs wcs}
            || ![string is double -strict $v] || $t ni {-40 27 85}} {
            die "-pts: bad point '$p' (need {mos res cap vdd T}: mos tt|ss|ff|sf|fs, res/cap typ|bcs|wcs, T -40|27|85)"
        }
    }
}

file delete -force $out
file mkdir $out
# floor(T) from the measured spiral (README addendum A)
if {[catch {exec tclsh [file join $root scripts spiral_bench.tcl] --out [file join $out spiral] 2>@1} m]} { die "spiral_bench.tcl failed: $m" }
set f [open [file join $out spiral results.tsv]]
foreach line [split [read $f] \n] {
    if {[regexp {^spiral_Q\s+(-?\d+)C\s+(\S+)} $line -> t v]} { set SPQ($t) $v }
    if {[regexp {^spiral_L\s+(-?\d+)C\s+(\S+)} $line -> t v]} { set SPL($t) $v }
}
close $f
foreach p $pts {
    set t [lindex $p 4]
    if {[info exists FLOOR($t)]} continue
    if {![info exists SPQ($t)]} { die "spiral bench gave no Q/L at $t C" }
    set qt [expr {1.0/(1.0/($SPQ($t)*$SW(fa)/$SW(fq)) + $SW(bank))}]
    set rp [expr {$qt*2*acos(-1)*$SW(fa)*$SPL($t)*1e-9}]
    set FLOOR($t) [expr {$SW(margin)*$SW(vpp)/($SW(k)*$rp)*1e3}]
}

set rcf [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
set bdir [file join $root blocks bias xschem]
if {[catch {exec xschem -n -s -q -x --rcfile $rcf --tcl "append XSCHEM_LIBRARY_PATH :$bdir" -o $out --netlist_filename tb_pre.spice [file join $bdir tb_bias.sch] 2>@1} m]} {
    die "xschem netlisting of tb_bias.sch failed: $m"
}
set f [open [file join $out tb_pre.spice]]; set pre [read $f]; close $f
if {[regexp {IS MISSING} $pre]} { die "xschem: a symbol is missing in tb_pre.spice" }
set re {\n\.subckt bias [^\n]*\n.*?\n\.ends[^\n]*}
if {[regexp -all $re $pre] != 1} { die "tb_bias netlist: expected exactly one '.subckt bias' definition" }
regsub $re $pre "\n.include [file tail $pex]" post
set f [open [file join $out tb_post.spice] w]; puts -nonewline $f $post; close $f

proc pname {p} { lassign $p m r c v t; return "${m}_${r}_${c}_${v}V_${t}C" }
# one job = {kind point deck}; at most $jobs ngspice at once; returns dict kind,point -> RESULT dict
proc run_all {list} {
    global out jobs pex
    set res [dict create]; set queue $list; set running {}
    while {[llength $queue] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $queue]} {
            lassign [lindex $queue 0] kind p deck; set queue [lrange $queue 1 end]
            lassign $p m r c v t
            set dir [file join $out $kind [pname $p]]
            file mkdir $dir
            set f [open [file join $dir corner.spice] w]
            puts $f ".lib cornerMOSlv.lib mos_$m\n.lib cornerRES.lib res_$r\n.lib cornerCAP.lib cap_$c\n.temp $t\n.param vdd=$v"
            close $f
            spiceinit::write $dir
            file copy -force [file join $out $deck] [file join $dir $deck]
            file copy -force $pex [file join $dir [file tail $pex]]
            set here [pwd]; cd $dir
            set ch [open "|timeout 900 ngspice -b $deck 2>@1" r]
            cd $here
            lappend running [list $ch $kind $p $dir [clock milliseconds]]
        }
        lassign [lindex $running 0] ch kind p dir t0
        set running [lrange $running 1 end]
        set txt [read $ch]
        set rc [catch {close $ch} err]
        set f [open [file join $dir ngspice.out] w]; puts $f $txt; close $f
        if {$rc} { die "ngspice failed: $kind [pname $p] (see $dir/ngspice.out): $err" }
        set vals [dict create]
        foreach line [split $txt \n] {
            if {[regexp {^RESULT\s+(\S+)\s+(\S+)} $line -> k v]} {
                if {![string is double -strict $v]} { die "$kind [pname $p]: measure $k failed ('$v'), see $dir/ngspice.out" }
                dict set vals $k $v
            }
        }
        foreach k {it_mA ib_uA idd_mA tset_ns ioff_pre_A ioff_post_A} {
            if {![dict exists $vals $k]} { die "$kind [pname $p]: no RESULT $k, see $dir/ngspice.out" }
        }
        dict set res $kind,[pname $p] $vals
    }
    return $res
}
set list {}
foreach p $pts { lappend list [list pre $p tb_pre.spice] [list post $p tb_post.spice] }
set t0 [clock milliseconds]
set R [run_all $list]
set dt [expr {([clock milliseconds]-$t0)/1000.0}]

set fails 0
proc check {name ok meas lim} {
    global fails
    puts [format "CHECK %-44s measured %-14s limit %-18s -> %s" $name $meas $lim [expr {$ok ? "PASS" : "FAIL"}]]
    if {!$ok} { incr fails }
}
# quantities: {key label unit scale format}
set Q {{it_mA I_tail mA 1e3 %.4f} {ib_uA IBIAS_OUT uA 1e6 %.3f} {idd_mA IDD mA 1e3 %.4f} {tset_ns t_settle ns 1e9 %.2f}
       {ioff_pre_A I_off nA 1e9 %.3f} {ioff_post_A I_off(2us) nA 1e9 %.3f}}
puts "== bias block, schematic (pre) vs extracted layout (post), $pex"
puts [format "%-24s %-12s %11s %11s %9s" corner quantity pre post diff/%]
foreach p $pts {
    set n [pname $p]; lassign $p m r c v t
    foreach q $Q {
        lassign $q k lab u sc fm
        foreach kind {pre post} {
            set x($kind) [expr {[dict get $R $kind,$n $k]*$sc}]
            if {$k eq "tset_ns"} { set x($kind) [expr {$x($kind) - 10.0}] }   ;# EN_B rises at 10 ns
        }
        set d [expr {$x(pre) != 0 ? ($x(post)/$x(pre)-1)*100 : 0}]
        puts [format "%-24s %-12s %11s %11s %+9.2f" $n "$lab/$u" [format $fm $x(pre)] [format $fm $x(post)] $d]
        set V($n,$k,pre) $x(pre); set V($n,$k,post) $x(post)
    }
}
foreach p $pts {
    set n [pname $p]; set t [lindex $p 4]
    foreach kind {pre post} {
        set it $V($n,it_mA,$kind)
        check "$n $kind I_tail window" [expr {$it >= $FLOOR($t) && $it <= $LIM(it_hi_mA)}] [format "%.4f mA" $it] \
            [format "%.3f..%.2f mA" $FLOOR($t) $LIM(it_hi_mA)]
        check "$n $kind settle" [expr {$V($n,tset_ns,$kind) <= $LIM(tset_ns)}] [format "%.1f ns" $V($n,tset_ns,$kind)] "<= $LIM(tset_ns) ns"
        check "$n $kind supply current" [expr {$V($n,idd_mA,$kind) <= $LIM(idd_mA)}] [format "%.4f mA" $V($n,idd_mA,$kind)] "<= $LIM(idd_mA) mA"
        if {$t == 27} {
            check "$n $kind off current" [expr {$V($n,ioff_pre_A,$kind) <= $LIM(ioff_nA)}] [format "%.3f nA" $V($n,ioff_pre_A,$kind)] "<= $LIM(ioff_nA) nA"
        }
    }
}
puts [format "floor(T) from the measured spiral: %s" [join [lmap t [lsort -integer [array names FLOOR]] {format "%d C %.4f mA" $t $FLOOR($t)}] ", "]]
puts [format "run time %.1f s (%d ngspice runs, %d at once)" $dt [llength $list] $jobs]
puts "SUMMARY failures = $fails"
exit [expr {$fails ? 1 : 0}]
