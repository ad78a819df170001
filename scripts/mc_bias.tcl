#!/usr/bin/env tclsh
# scripts/mc_bias.tcl — short mismatch Monte Carlo of the bias block on its schematic bench.
# Run: tclsh scripts/mc_bias.tcl [-seeds 5] [-out build/bias/mc] [-j 2] [-pex FILE]
# Bench: blocks/bias/xschem/tb_bias.sch (as scripts/run_bias_benches.tcl runs it). Each run uses the kit's
# mismatch libraries (cornerMOSlv.lib mos_<c>_mismatch, cornerRES.lib res_<r>_mismatch: local variation of
# every MOS — delvto, mobility, W, L scaled by 1/sqrt(m*W*L) — and of every rppd) on top of the global corner,
# with `.option seed=N`, N = 1..seeds: the same seed gives the same sample. The mismatch draws also hit the
# stand-in's devices (the core's MR/MT mirror): IBIAS_OUT is the bias block alone, I_tail includes that mirror.
# Corners: typical tt/typ/1.2 V/27 C and the two ends of the tight 85 C window (ss/wcs/1.08 V, ff/bcs/1.32 V).
# -pex FILE: run the extracted netlist (the schematic's .subckt bias replaced) instead of the schematic.
# Prints per corner: nominal (no mismatch), each seed, mean, sigma (n-1), min/max, and the window check of every
# sample against the same limits as scripts/run_bias_benches.tcl (floor(T) from the measured spiral, 2.35 mA).
# Exit: 0 every sample inside the window, 1 a sample outside, 2 a tool or simulation failed.
set root [file normalize [file join [file dirname [info script]] ..]]
proc die {msg} { puts stderr "mc_bias: FAIL: $msg"; exit 2 }
set seeds 5; set out [file join $root build bias mc]; set jobs 2; set pex ""
foreach {k v} $argv {
    switch -- $k {
        -seeds { set seeds $v }
        -out   { set out [file normalize $v] }
        -j     { set jobs $v }
        -pex   { set pex [file normalize $v] }
        default { die "unknown option '$k' (usage: mc_bias.tcl \[-seeds N\] \[-out DIR\] \[-j N\] \[-pex FILE\])" }
    }
}
if {![string is integer -strict $seeds] || $seeds < 2 || $seeds > 200} { die "-seeds must be an integer 2..200, got '$seeds'" }
if {![string is integer -strict $jobs] || $jobs < 1} { die "-j must be an integer >= 1, got '$jobs'" }
if {$pex ne "" && ![file readable $pex]} { die "cannot read -pex $pex" }
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
source [file join $root scripts lib spiceinit.tcl]
set LIM(it_hi_mA) 2.35
set SW(vpp) 0.6; set SW(k) 1.442; set SW(fa) 2.30e9; set SW(fq) 2.40e9; set SW(bank) 0.016; set SW(margin) 1.05
set pts {{tt typ typ 1.2 27} {ss wcs typ 1.08 85} {ff bcs typ 1.32 85}}

file delete -force $out
file mkdir $out
if {[catch {exec tclsh [file join $root scripts spiral_bench.tcl] --out [file join $out spiral] 2>@1} m]} { die "spiral_bench.tcl failed: $m" }
set f [open [file join $out spiral results.tsv]]
foreach line [split [read $f] \n] {
    if {[regexp {^spiral_Q\s+(-?\d+)C\s+(\S+)} $line -> t v]} { set SPQ($t) $v }
    if {[regexp {^spiral_L\s+(-?\d+)C\s+(\S+)} $line -> t v]} { set SPL($t) $v }
}
close $f
foreach p $pts {
    set t [lindex $p 4]
    if {![info exists SPQ($t)]} { die "spiral bench gave no Q/L at $t C" }
    set qt [expr {1.0/(1.0/($SPQ($t)*$SW(fa)/$SW(fq)) + $SW(bank))}]
    set FLOOR($t) [expr {$SW(margin)*$SW(vpp)/($SW(k)*$qt*2*acos(-1)*$SW(fa)*$SPL($t)*1e-9)*1e3}]
}
set rcf [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
set bdir [file join $root blocks bias xschem]
if {[catch {exec xschem -n -s -q -x --rcfile $rcf --tcl "append XSCHEM_LIBRARY_PATH :$bdir" -o $out --netlist_filename tb.spice [file join $bdir tb_bias.sch] 2>@1} m]} {
    die "xschem netlisting of tb_bias.sch failed: $m"
}
set f [open [file join $out tb.spice]]; set deck [read $f]; close $f
if {[regexp {IS MISSING} $deck]} { die "xschem: a symbol is missing in tb.spice" }
if {$pex ne ""} {
    set re {\n\.subckt bias [^\n]*\n.*?\n\.ends[^\n]*}
    if {[regexp -all $re $deck] != 1} { die "tb_bias netlist: expected exactly one '.subckt bias' definition" }
    regsub $re $deck "\n.include [file tail $pex]" deck
    set f [open [file join $out tb.spice] w]; puts -nonewline $f $deck; close $f
}

# jobs: {point seed} with seed 0 = nominal (no mismatch library)
proc pname {p} { lassign $p m r c v t; return "${m}_${r}_${c}_${v}V_${t}C" }
set list {}
foreach p $pts { for {set s 0} {$s <= $seeds} {incr s} { lappend list [list $p $s] } }
set res [dict create]; set queue $list; set running {}
set t0 [clock milliseconds]
while {[llength $queue] || [llength $running]} {
    while {[llength $running] < $jobs && [llength $queue]} {
        lassign [lindex $queue 0] p s; set queue [lrange $queue 1 end]
        lassign $p m r c v t
        set dir [file join $out [pname $p] seed$s]
        file mkdir $dir
        set f [open [file join $dir corner.spice] w]
        if {$s == 0} {
            puts $f ".lib cornerMOSlv.lib mos_$m\n.lib cornerRES.lib res_$r"
        } else {
            puts $f ".lib cornerMOSlv.lib mos_${m}_mismatch\n.lib cornerRES.lib res_${r}_mismatch\n.option seed=$s"
        }
        puts $f ".lib cornerCAP.lib cap_$c\n.temp $t\n.param vdd=$v"
        close $f
        spiceinit::write $dir
        file copy -force [file join $out tb.spice] [file join $dir tb.spice]
        if {$pex ne ""} { file copy -force $pex [file join $dir [file tail $pex]] }
        set here [pwd]; cd $dir
        set ch [open "|timeout 900 ngspice -b tb.spice 2>@1" r]
        cd $here
        lappend running [list $ch $p $s $dir]
    }
    lassign [lindex $running 0] ch p s dir
    set running [lrange $running 1 end]
    set txt [read $ch]
    set rc [catch {close $ch} err]
    set f [open [file join $dir ngspice.out] w]; puts $f $txt; close $f
    if {$rc} { die "ngspice failed: [pname $p] seed $s (see $dir/ngspice.out): $err" }
    set vals [dict create]
    foreach line [split $txt \n] {
        if {[regexp {^RESULT\s+(\S+)\s+(\S+)} $line -> k v]} {
            if {![string is double -strict $v]} { die "[pname $p] seed $s: measure $k failed ('$v'), see $dir/ngspice.out" }
            dict set vals $k $v
        }
    }
    foreach k {it_mA ib_uA tset_ns} { if {![dict exists $vals $k]} { die "[pname $p] seed $s: no RESULT $k" } }
    dict set res [pname $p],$s $vals
}
set dt [expr {([clock milliseconds]-$t0)/1000.0}]

proc stats {xs} {
    set n [llength $xs]; set m [expr {[tcl::mathop::+ {*}$xs]/double($n)}]
    set q 0; foreach x $xs { set q [expr {$q + ($x-$m)**2}] }
    return [list $m [expr {sqrt($q/($n-1))}] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
set fails 0
puts "== bias mismatch Monte Carlo ([expr {$pex eq "" ? "schematic" : "extracted: $pex"}]), $seeds seeds, mos/res mismatch libraries"
foreach p $pts {
    set n [pname $p]; set t [lindex $p 4]
    set nom [dict get $res $n,0]
    puts [format "\n%s   window %.3f..%.2f mA" $n $FLOOR($t) $LIM(it_hi_mA)]
    puts [format "  %-8s %10s %10s %9s" sample I_tail/mA IBIAS/uA tset/ns]
    puts [format "  %-8s %10.4f %10.3f %9.2f" nominal [expr {[dict get $nom it_mA]*1e3}] [expr {[dict get $nom ib_uA]*1e6}] [expr {[dict get $nom tset_ns]*1e9-10}]]
    set its {}; set ibs {}
    for {set s 1} {$s <= $seeds} {incr s} {
        set d [dict get $res $n,$s]
        set it [expr {[dict get $d it_mA]*1e3}]; set ib [expr {[dict get $d ib_uA]*1e6}]
        lappend its $it; lappend ibs $ib
        set ok [expr {$it >= $FLOOR($t) && $it <= $LIM(it_hi_mA)}]
        if {!$ok} { incr fails }
        puts [format "  seed%-4d %10.4f %10.3f %9.2f %s" $s $it $ib [expr {[dict get $d tset_ns]*1e9-10}] [expr {$ok ? "" : "OUTSIDE WINDOW"}]]
    }
    lassign [stats $its] m sg lo hi
    lassign [stats $ibs] mb sgb
    puts [format "  I_tail    mean %.4f mA, sigma %.4f mA (%.2f %%), min %.4f, max %.4f" $m $sg [expr {100*$sg/$m}] $lo $hi]
    puts [format "  IBIAS_OUT mean %.3f uA, sigma %.3f uA (%.2f %%)" $mb $sgb [expr {100*$sgb/$mb}]]
    puts [format "CHECK %-30s measured %.4f..%.4f mA  limit %.3f..%.2f mA -> %s" "$n MC I_tail" $lo $hi $FLOOR($t) $LIM(it_hi_mA) \
        [expr {$lo >= $FLOOR($t) && $hi <= $LIM(it_hi_mA) ? "PASS" : "FAIL"}]]
}
puts [format "\nrun time %.1f s (%d ngspice runs, %d at once)" $dt [llength $list] $jobs]
puts "SUMMARY samples outside the window = $fails"
exit [expr {$fails ? 1 : 0}]
