#!/usr/bin/env tclsh
# scripts/postlayout_seq.tcl — the sequencer's equivalence bench before and after layout.
# Run: tclsh scripts/postlayout_seq.tcl [-pex build/seq/pex/seq_pex.spice] [-out build/seq/postlayout] [-j 2]
# Bench: blocks/seq/xschem/tb_seq_equiv.sch (the one scripts/run_bias_benches.tcl runs), netlisted by xschem;
# the post-layout deck is the same netlist with the schematic's `.subckt seq` replaced by the extracted one
# (scripts/pex_magic.tcl, same name and pin order). Corners (the short form's sequencer points): typical
# tt/typ/typ/1.2 V/27 C, the longest delay sf/wcs/wcs/1.08 V/-40 C and the shortest fs/bcs/bcs/1.32 V/85 C.
# Window of the pre-charge delay (EN_TAIL rise - EN_B rise at VDD/2), blocks/seq/README.md: at least the
# bias settle time at the matched corner (tb_bias.sch at mos/res corner, cap typ, same VDD and T, run here)
# and at most 145 ns. Also checked: EN_B rises before EN_TAIL, and EN_TAIL falls within 2 ns of the reference.
# Prints pre, post and their difference per corner and one CHECK line per corner and quantity.
# Exit: 0 all checks pass, 1 a check fails, 2 a tool or simulation failed.
set root [file normalize [file join [file dirname [info script]] ..]]
proc die {msg} { puts stderr "postlayout_seq: FAIL: $msg"; exit 2 }
set pex [file join $root build seq pex seq_pex.spice]
set out [file join $root build seq postlayout]
set jobs 2
foreach {k v} $argv {
    switch -- $k {
        -pex { set pex [file normalize $v] }
        -out { set out [file normalize $v] }
        -j   { set jobs $v }
        default { die "unknown option '$k' (usage: postlayout_seq.tcl \[-pex F\] \[-out DIR\] \[-j N\])" }
    }
}
if {![file readable $pex]} { die "no extracted netlist $pex (run: tclsh scripts/signoff_block.tcl -block seq)" }
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
source [file join $root scripts lib spiceinit.tcl]
set LIM(dly_hi_ns) 145   ;# blocks/seq/README.md: 150 ns budget less 5 ns for the tail release
set LIM(edge_ns) 2.0     ;# EN_TAIL fall vs the XSPICE reference (README, "simultaneous turn-off")
set pts {{tt typ typ 1.2 27} {sf wcs wcs 1.08 -40} {fs bcs bcs 1.32 85}}

file delete -force $out
file mkdir $out
proc netlist {sch name libdir} {
    global out env
    set rcf [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    if {[catch {exec xschem -n -s -q -x --rcfile $rcf --tcl "append XSCHEM_LIBRARY_PATH :$libdir" -o $out --netlist_filename $name $sch 2>@1} m]} {
        die "xschem netlisting of $sch failed: $m"
    }
    set f [open [file join $out $name]]; set t [read $f]; close $f
    if {[regexp {IS MISSING} $t]} { die "xschem: a symbol is missing in $name" }
    return $t
}
set seqdir [file join $root blocks seq xschem]
set pre [netlist [file join $seqdir tb_seq_equiv.sch] tb_pre.spice $seqdir]
# post: drop the schematic's .subckt seq ... .ends, include the extracted one
set re {\n\.subckt seq [^\n]*\n.*?\n\.ends[^\n]*}
if {[regexp -all $re $pre] != 1} { die "tb_seq_equiv netlist: expected exactly one '.subckt seq' definition" }
regsub $re $pre "\n.include [file tail $pex]" post
set f [open [file join $out tb_post.spice] w]; puts -nonewline $f $post; close $f
set biasdir [file join $root blocks bias xschem]
netlist [file join $biasdir tb_bias.sch] tb_bias.spice $biasdir

proc pname {p} { lassign $p m r c v t; return "${m}_${r}_${c}_${v}V_${t}C" }
# one job = {kind point deck}; runs at most $jobs ngspice at once; returns dict kind,point -> RESULT dict
proc run_all {list} {
    global out jobs pex root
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
            file copy -force [file join $root blocks seq xspice seq_ref.spice] [file join $dir seq_ref.spice]
            file copy -force $pex [file join $dir [file tail $pex]]
            set here [pwd]; cd $dir
            set ch [open "|timeout 600 ngspice -b $deck 2>@1" r]
            cd $here
            lappend running [list $ch $kind $p $dir]
        }
        lassign [lindex $running 0] ch kind p dir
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
        if {![dict size $vals]} { die "$kind [pname $p]: no RESULT lines, see $dir/ngspice.out" }
        dict set res $kind,[pname $p] $vals
    }
    return $res
}
set list {}
foreach p $pts {
    lappend list [list pre $p tb_pre.spice] [list post $p tb_post.spice]
    lassign $p m r c v t
    lappend list [list bias [list $m $r typ $v $t] tb_bias.spice]
}
set t0 [clock milliseconds]
set R [run_all $list]
set dt [expr {([clock milliseconds]-$t0)/1000.0}]

set fails 0
proc check {name ok meas lim} {
    global fails
    puts [format "CHECK %-46s measured %-26s limit %-18s -> %s" $name $meas $lim [expr {$ok ? "PASS" : "FAIL"}]]
    if {!$ok} { incr fails }
}
puts "== sequencer pre-charge delay, schematic (pre) vs extracted layout (post), $pex"
puts [format "%-26s %9s %9s %9s %8s %10s %10s" corner pre/ns post/ns diff/ns diff/% settle/ns Tfall/ns]
foreach p $pts {
    set n [pname $p]; lassign $p m r c v t
    set b [dict get $R bias,[pname [list $m $r typ $v $t]]]
    set settle [expr {[dict get $b tset_ns]*1e9 - 10.0}]    ;# EN_B rises at 10 ns in tb_bias
    foreach k {pre post} {
        set d [dict get $R $k,$n]
        set dly($k) [expr {([dict get $d t_r1] - [dict get $d b_r1])*1e9}]
        set ord($k) [expr {[dict get $d b_r1] < [dict get $d t_r1]}]
        set tf($k) [expr {abs([dict get $d t_f1] - [dict get $d tr_f1])*1e9}]
    }
    puts [format "%-26s %9.2f %9.2f %+9.2f %+8.2f %10.1f %10.3f" $n $dly(pre) $dly(post) [expr {$dly(post)-$dly(pre)}] \
        [expr {($dly(post)/$dly(pre)-1)*100}] $settle $tf(post)]
    foreach k {pre post} {
        check "$n $k delay in window" [expr {$dly($k) >= $settle && $dly($k) <= $LIM(dly_hi_ns)}] \
            [format "%.2f ns" $dly($k)] [format "%.1f..%d ns" $settle $LIM(dly_hi_ns)]
    }
    check "$n post EN_B before EN_TAIL" $ord(post) [expr {$ord(post) ? "yes" : "no"}] "yes"
    check "$n post EN_TAIL fall vs reference" [expr {$tf(post) <= $LIM(edge_ns)}] [format "%.3f ns" $tf(post)] "<= $LIM(edge_ns) ns"
}
puts [format "run time %.1f s (%d ngspice runs, %d at once)" $dt [llength $list] $jobs]
puts "SUMMARY failures = $fails"
exit [expr {$fails ? 1 : 0}]
