#!/usr/bin/env tclsh
# scripts/postlayout_clkbuf.tcl — the clock buffer's duty/current bench before and after layout.
# Run: tclsh scripts/postlayout_clkbuf.tcl [-block clkbuf|clkbuf_c] [-pex build/BLOCK/pex/BLOCK_pex.spice]
#        [-out build/BLOCK/postlayout] [-j 2] [-cases "{kind mos T_C vdd_V amp_V f_Hz seed} ..."]
# Bench: blocks/BLOCK/xschem/tb_duty.sch (BLOCK default clkbuf, rev B; clkbuf_c = rev C), run by
# scripts/run_clkbuf_benches.tcl --block BLOCK (same measures, budgets and skipped-cycle check) twice: on the xschem
# netlist (pre) and on the same netlist with the schematic's `.subckt BLOCK ... .ends` replaced by the extracted one
# (post; scripts/pex_magic.tcl keeps name and pin order).
# Default cases, rev B (blocks/clkbuf/README.md, Layout): typical tt 27 C 1.2 V 0.15 V 2.4 GHz; the two corners that
# bound duty in the band of use in the full form (ff -40 C 1.08 V 2.6 GHz: 0.15 V the highest, 52.0 %; 0.6 V the
# lowest, 44.8 %, the one full-form case below 47 %); MC seeds 1..5 (tt 27 C 1.2 V 0.15 V 2.4 GHz).
# Default cases, rev C (blocks/clkbuf_c/README.md): typical; the slow corners that bound the rev C study's node-
# capacitance margin (ss -40 C, sf 85 C, fs -40 C, all 1.08 V 0.15 V 2.6 GHz); the current corner (ff 85 C 1.32 V
# 0.6 V 3.1 GHz, the i_active corner's code 0); MC seeds 1..3.
# Prints pre, post and the difference per case (duty %, supply current mA, tank load per side) and one CHECK line
# per case and quantity against the duty rows (47..53 %) and the block budgets (scripts/lib/clkbuf_budgets.tcl).
# Exit: 0 all checks pass, 1 a check fails, 2 a tool or simulation failed.
set root [file normalize [file join [file dirname [info script]] ..]]
proc die {msg} { puts stderr "postlayout_clkbuf: FAIL: $msg"; exit 2 }
set block clkbuf; set pex ""; set out ""; set cases ""
set jobs 2
set default_cases [dict create \
    clkbuf   {{corner tt 27 1.2 0.15 2.4e9 0} {corner ff -40 1.08 0.15 2.6e9 0} {corner ff -40 1.08 0.6 2.6e9 0}
              {mc tt 27 1.2 0.15 2.4e9 1} {mc tt 27 1.2 0.15 2.4e9 2} {mc tt 27 1.2 0.15 2.4e9 3}
              {mc tt 27 1.2 0.15 2.4e9 4} {mc tt 27 1.2 0.15 2.4e9 5}} \
    clkbuf_c {{corner tt 27 1.2 0.15 2.4e9 0} {corner ss -40 1.08 0.15 2.6e9 0} {corner sf 85 1.08 0.15 2.6e9 0}
              {corner fs -40 1.08 0.15 2.6e9 0} {corner ff 85 1.32 0.6 3.1e9 0}
              {mc tt 27 1.2 0.15 2.4e9 1} {mc tt 27 1.2 0.15 2.4e9 2} {mc tt 27 1.2 0.15 2.4e9 3}}]
foreach {k v} $argv {
    switch -- $k {
        -block { set block $v
                 if {$block ni {clkbuf clkbuf_c}} { die "-block: '$block' is not a clock buffer (clkbuf, clkbuf_c)" } }
        -pex   { set pex [file normalize $v] }
        -out   { set out [file normalize $v] }
        -j     { set jobs $v }
        -cases { set cases $v }
        default { die "unknown option '$k' (usage: postlayout_clkbuf.tcl \[-block B\] \[-pex F\] \[-out DIR\] \[-j N\] \[-cases LIST\])" }
    }
}
if {$pex eq ""} { set pex [file join $root build $block pex ${block}_pex.spice] }
if {$out eq ""} { set out [file join $root build $block postlayout] }
if {$cases eq ""} { set cases [dict get $default_cases $block] }
if {![string is integer -strict $jobs] || $jobs < 1} { die "-j must be an integer >= 1, got '$jobs'" }
if {![file readable $pex]} { die "no extracted netlist $pex (run: tclsh scripts/signoff_block.tcl -block $block)" }
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
source [file join $root scripts lib clkbuf_budgets.tcl]
set LIM(dmin) 47.0; set LIM(dmax) 53.0
foreach {l key} {i_mA i_max_ma c_fF cload_max_ff r_kohm rload_min_kohm} { set LIM($l) [dict get $::clkbuf_budget $block $key] }

file delete -force $out
file mkdir $out
set rcf [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
set bdir [file join $root blocks $block xschem]
if {[catch {exec xschem -n -s -q -x --rcfile $rcf --tcl "append XSCHEM_LIBRARY_PATH :$bdir" -o $out \
                --netlist_filename tb_pre.spice [file join $bdir tb_duty.sch] 2>@1} m]} { die "xschem netlisting of tb_duty.sch failed: $m" }
set f [open [file join $out tb_pre.spice]]; set pre [read $f]; close $f
if {[regexp {IS MISSING} $pre]} { die "xschem: a symbol is missing in tb_pre.spice" }
set re "\n\\.subckt $block \[^\n\]*\n.*?\n\\.ends\[^\n\]*"
if {[regexp -all $re $pre] != 1} { die "tb_duty netlist: expected exactly one '.subckt $block' definition" }
regsub $re $pre "\n.include [list $pex]" post
set f [open [file join $out tb_post.spice] w]; puts -nonewline $f $post; close $f

set t0 [clock milliseconds]
foreach kind {pre post} {
    lassign [list [catch {exec tclsh [file join $root scripts run_clkbuf_benches.tcl] --block $block --netlist [file join $out tb_$kind.spice] \
                              --cases $cases --out [file join $out $kind] -j $jobs 2>@1} log]] rc
    set f [open [file join $out $kind.log] w]; puts $f $log; close $f
    # the runner exits 1 on a crash or a toggle failure; a toggle failure is judged below, a crash is not
    if {$rc && ![regexp {toggle case\(s\) outside the band skipped} $log]} { die "run_clkbuf_benches ($kind) failed, see $out/$kind.log:\n$log" }
}
set dt [expr {([clock milliseconds]-$t0)/1000.0}]

proc rows {file id} {
    set r [dict create]
    if {![file readable $file]} { return $r }
    set f [open $file]
    foreach line [split [read $f] \n] {
        set fl [regexp -all -inline {\S+} $line]
        if {[llength $fl] >= 3 && [lindex $fl 0] in $id} { dict set r [lindex $fl 1] [lrange $fl 2 end] }
    }
    close $f
    return $r
}
foreach kind {pre post} {
    set D($kind) [rows [file join $out $kind results.tsv] {duty_corner duty_mc}]
    set I($kind) [rows [file join $out $kind current.tsv] clkbuf_current]
    set T($kind) [rows [file join $out $kind tankload.tsv] clkbuf_tank]
    set G($kind) [rows [file join $out $kind toggle.tsv] clkbuf_toggle]
}
proc label {c} {
    lassign $c kind m t v a f s
    if {$kind eq "mc"} { return seed$s }
    set tag {x {string map {- m . p} $x}}
    return "${m}_[apply $tag $t]C_[apply $tag $v]V_[apply $tag [format %g [expr {$f/1e9}]]]G_[apply $tag $a]V"
}
set fails 0
proc check {name ok meas lim} {
    global fails
    puts [format "CHECK %-46s measured %-16s limit %-14s -> %s" $name $meas $lim [expr {$ok ? "PASS" : "FAIL"}]]
    if {!$ok} { incr fails }
}
puts "== clock buffer $block, schematic (pre) vs extracted layout (post), $pex"
puts [format "%-28s %9s %9s %7s   %8s %8s %7s   %-13s %-13s" case "duty pre" "post" "diff" "I pre mA" "post" "diff/%" "tank pre C/fF" "post C/fF"]
foreach c $cases {
    set l [label $c]
    set kind [lindex $c 0]
    if {$kind eq "off"} continue
    if {$kind eq "toggle"} {
        foreach k {pre post} {
            if {![dict exists $G($k) $l]} { die "no toggle result for $l ($k)" }
            lassign [dict get $G($k) $l] nclk nin du v
            check "$l $k toggle (duty $du % for information)" [expr {$v eq "PASS"}] "$nclk/$nin edges" "8/8"
        }
        continue
    }
    # a case whose CLK skipped cycles has duty 0 % in results.tsv and no current; it fails its checks
    foreach k {pre post} {
        if {![dict exists $D($k) $l]} { die "no duty result for $l ($k): see $out/$k.log" }
        set du($k) [lindex [dict get $D($k) $l] 0]
        set im($k) [expr {[dict exists $I($k) $l] ? [lindex [dict get $I($k) $l] 0] : "-"}]
        set tk($k) [expr {[dict exists $T($k) $l] ? [dict get $T($k) $l] : {- - - -}}]
    }
    set dd [expr {[string is double -strict $du(post)] ? [format %+7.3f [expr {$du(post)-$du(pre)}]] : "-"}]
    set di [expr {[string is double -strict $im(post)] && [string is double -strict $im(pre)] ? [format %+7.2f [expr {($im(post)/$im(pre)-1)*100}]] : "-"}]
    puts [format "%-28s %9s %9s %7s   %8s %8s %7s   %-13s %-13s" $l $du(pre) $du(post) $dd $im(pre) $im(post) $di \
        "[lindex $tk(pre) 0]/[lindex $tk(pre) 1]" "[lindex $tk(post) 0]/[lindex $tk(post) 1]"]
    foreach k {pre post} {
        set skip [expr {$du($k) == 0 ? " (CLK skipped cycles)" : ""}]
        check "$l $k duty" [expr {$du($k) >= $LIM(dmin) && $du($k) <= $LIM(dmax)}] "$du($k) %$skip" "$LIM(dmin)..$LIM(dmax) %"
        check "$l $k supply current" [expr {[string is double -strict $im($k)] && $im($k) <= $LIM(i_mA)}] "$im($k) mA" "<= $LIM(i_mA) mA"
        lassign $tk($k) cp cn rp rn
        set okc [expr {[string is double -strict $cp] && [string is double -strict $cn] && max($cp,$cn) <= $LIM(c_fF)}]
        set okr [expr {[string is double -strict $rp] && [string is double -strict $rn] && min($rp,$rn) >= $LIM(r_kohm)}]
        check "$l $k tank load C per side" $okc "$cp/$cn fF" "<= $LIM(c_fF) fF"
        check "$l $k tank loss R per side" $okr "$rp/$rn kOhm" ">= $LIM(r_kohm) kOhm"
    }
}
puts [format "run time %.1f s (%d cases x pre/post, %d ngspice at once)" $dt [llength $cases] $jobs]
puts "SUMMARY failures = $fails"
exit [expr {$fails ? 1 : 0}]
