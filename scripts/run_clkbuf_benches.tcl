#!/usr/bin/env tclsh
# scripts/run_clkbuf_benches.tcl — clock-buffer benches (blocks/clkbuf/xschem/tb_duty.sch), plain ngspice.
# Netlists the bench with xschem once, then one ngspice -b run per case, each in its own folder under OUT with
# its own clkbuf_run.inc (.lib corner lines, .temp, .param vdd_v amp_v f_hz en_on, .control measures).
# Conditions from spec/ablo_spec.tcl (duty_corner): duty is held over the band of use, measured at 2.25-2.60 GHz,
# 0.15-0.6 V; outside it (up to ~2.95 GHz, code 0) CLK must toggle on every cycle, its duty is information only.
#   duty_corner: nominal devices, mos tt/ss/ff/sf/fs x VDD 1.08/1.2/1.32 V x -40/27/85 C (45 corners), each at
#                single-ended amplitude 0.15 V (swing floor) at 2.40, 2.25 and 2.60 GHz and 0.6 V at 2.25 and
#                2.60 GHz (225 duty rows).
#   toggle:      the same 45 corners at 0.35 and 0.6 V at 2.85 and 2.95 GHz (180 runs): the skipped-cycle check
#                must pass (else the run FAILS, exit 1); the duty is printed "for information" and written to
#                OUT/toggle.tsv, never as a duty_corner row.
#   duty_mc:     30 runs of mos_tt_mismatch + res/cap_typ_mismatch, tt 27 C 1.2 V, 0.15 V, 2.4 GHz; run N is its own
#                deck with `setseed N` then `reset` (mismatch re-drawn), so each seed is reproducible bit for bit.
#   off:         EN low, DC operating point, supply current (ff 27 C 1.32 V is the judged case: <= 10 nA).
# Short form (--short, CI): tt 27 C 1.2 V 0.15 V 2.4 GHz (typical); ss -40 C 1.08 V 0.15 V 2.60 GHz (slowest devices,
#   lowest VDD, smallest input at the band's top); ff -40 C 1.32 V 0.6 V 2.60 GHz (most current in band); sf 85 C 1.08 V
#   and fs -40 C 1.32 V at 0.15 V 2.4 GHz (the two skews); ff -40 C 1.08 V at 2.60 GHz with 0.15 V and 0.6 V (the
#   highest and the lowest duty of the full form; the 0.6 V case is known to fail, blocks/clkbuf/README.md);
#   toggle: fs -40 C 1.08 V 0.35 V 2.95 GHz (code 0 at the worst toggle corner of the full form); MC seeds 1..5;
#   the off case.
# Per transient case, over 8 periods from the first CLK rise after 50 ns (the duty loop settles in the first 50 ns):
#   duty  = sum of (fall - rise) of CLK at VDD/2 over the 8 periods / 8 periods;
#   I     = average VDD current (whole buffer incl. the 20 fF CLK load);
#   skip check: CLK rising edges (VDD/2) must equal the input cycles (rising zero crossings of TANKP-TANKN) and
#   both must be 8 (each counted over 8 periods starting half a period before its own first edge), else a duty case
#   is written as duty 0 % with "# SKIPPED CYCLES" (fails the row) and a toggle case fails the run;
#   tank load per side (written for every transient case, also one that skipped cycles): fundamental of the source current, C = (2/T_w) int(i cos wt) / (A w), G = (2/T_w) int(i sin wt) / A
#   (A = +amp for TANKP, -amp for TANKN); written as C in fF and the parallel loss resistance 1/G in kOhm.
# Writes OUT/results.tsv (`row_id corner value unit`, spec checker format: duty_corner, duty_mc), OUT/toggle.tsv
# (clkbuf_toggle case clk_rises input_cycles duty_pct_info PASS|FAIL), OUT/current.tsv (clkbuf_current case mA, every
# EN-high case incl. toggle), OUT/tankload.tsv (clkbuf_tank case Cp_fF Cn_fF Rp_kohm Rn_kohm) and OUT/offcurrent.tsv
# (clkbuf_off case nA); prints every figure against its limit. Exit 1 if xschem or any ngspice run fails (a crash is
# a failure) or a toggle case skips a cycle; the duty/current limits are judged by scripts/check_spec.tcl and
# tests/test_clkbuf.tcl.
# Usage: tclsh scripts/run_clkbuf_benches.tcl [--block clkbuf|clkbuf_c] [--short] [--seeds N1,N2,..] [--only-mc] [--out DIR] [-j JOBS]
#        --block: which clock buffer (default clkbuf, rev B; clkbuf_c = rev C): its own bench blocks/BLOCK/xschem/tb_duty.sch
#                 and its own block limits (current, tank load; below)
#        [--netlist SPICE]   (use SPICE as the bench deck instead of netlisting tb_duty.sch: post-layout runs)
#        [--cases LIST]      (run only these {kind mos T_C vdd_V amp_V f_Hz seed} cases; kind corner|toggle|mc|off)
set root [file normalize [file join [file dirname [info script]] ..]]
set out  ""
set short 0; set seeds {}; set only_mc 0; set jobs 2; set netlist_in ""; set cases_in ""; set block clkbuf
proc die {msg} { puts stderr "run_clkbuf_benches: FAIL: $msg"; exit 1 }
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        --short   { set short 1 }
        --block   { set block [lindex $argv [incr i]]
                    if {$block ni {clkbuf clkbuf_c}} { die "--block: '$block' is not a clock buffer (clkbuf, clkbuf_c)" } }
        --seeds   { set seeds [split [lindex $argv [incr i]] ,]
                    foreach s $seeds { if {![string is integer -strict $s] || $s < 1} { die "--seeds: '$s' is not a positive integer" } } }
        --only-mc { set only_mc 1 }
        --netlist { set netlist_in [file normalize [lindex $argv [incr i]]]
                    if {![file readable $netlist_in]} { die "--netlist: cannot read '$netlist_in'" } }
        --cases   { set cases_in [lindex $argv [incr i]]
                    foreach c $cases_in {
                        if {[llength $c] != 7 || [lindex $c 0] ni {corner toggle mc off}} {
                            die "--cases: '$c' is not {kind(corner|toggle|mc|off) mos T_C vdd_V amp_V f_Hz seed}" }
                    } }
        --out     { set out [file normalize [lindex $argv [incr i]]] }
        -j        { set jobs [lindex $argv [incr i]]
                    if {![string is integer -strict $jobs] || $jobs < 1} { die "-j: '$jobs' is not a positive integer" } }
        default   { die "unknown option '$a'" }
    }
}
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
set settle_ns 50.0      ;# duty loop settling before the measurement window (slowest corner: ~25 ns to 0.5 %)
set nper 8
set tstep 5p            ;# transient step: duty within 0.01 % of a 1 ps run (tt, measured), 4x faster
if {$out eq ""} { set out [file join $root build $block] }
set duty_min_pct 47.0; set duty_max_pct 53.0
source [file join [file dirname [info script]] lib clkbuf_budgets.tcl]   ;# block budgets per clock buffer
dict with ::clkbuf_budget $block {}

# ---- cases: {kind mos T_C vdd_V amp_V f_Hz seed}
set duty_inputs   {0.15 2.4e9 0.15 2.25e9 0.15 2.6e9 0.6 2.25e9 0.6 2.6e9}   ;# band of use 2.30-2.55 GHz + margin
# outside the band, up to code 0: only the lowest codes reach 2.85-2.95 GHz, and the core's swing at code 0 is
# >= ~0.35 V per side at every corner (project lead's figure for the core at code 0), so 0.35 V is the realistic
# floor there (the duty rows keep the spec's 0.15 V floor)
set toggle_inputs {0.35 2.85e9 0.6 2.85e9 0.35 2.95e9 0.6 2.95e9}
set cases {}
if {$cases_in ne ""} {
    set cases $cases_in
} else {
if {!$only_mc} {
    if {$short} {
        lappend cases {corner tt 27 1.2 0.15 2.4e9 0} {corner ss -40 1.08 0.15 2.6e9 0} {corner ff -40 1.32 0.6 2.6e9 0} \
                      {corner sf 85 1.08 0.15 2.4e9 0} {corner fs -40 1.32 0.15 2.4e9 0} {corner ff -40 1.08 0.15 2.6e9 0} \
                      {corner ff -40 1.08 0.6 2.6e9 0} {toggle fs -40 1.08 0.35 2.95e9 0}
    } else {
        foreach c {tt ss ff sf fs} { foreach v {1.08 1.2 1.32} { foreach t {-40 27 85} {
            foreach {a f} $duty_inputs   { lappend cases [list corner $c $t $v $a $f 0] }
            foreach {a f} $toggle_inputs { lappend cases [list toggle $c $t $v $a $f 0] }
        } } }
    }
    lappend cases {off ff 27 1.32 0 2.4e9 0}
}
if {![llength $seeds]} {
    set n [expr {$short ? 5 : 30}]
    for {set s 1} {$s <= $n} {incr s} { lappend seeds $s }
}
foreach s $seeds { lappend cases [list mc tt 27 1.2 0.15 2.4e9 $s] }
}

proc tag {x} { string map {- m . p} $x }
proc label {c} {
    lassign $c kind m t v a f s
    if {$kind eq "mc"} { return seed$s }
    if {$kind eq "off"} { return "off_${m}_[tag $t]C_[tag $v]V" }
    return "${m}_[tag $t]C_[tag $v]V_[tag [format %g [expr {$f/1e9}]]]G_[tag $a]V"
}

# ---- netlist the bench once
file mkdir $out
set rc_file [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
set sch [file join $root blocks $block xschem tb_duty.sch]
set net [file join $out tb_duty.spice]
file delete -force $net
if {$netlist_in ne ""} {
    file copy -force $netlist_in $net
} elseif {[catch {exec xschem -n -s -q -x --rcfile $rc_file --tcl "append XSCHEM_LIBRARY_PATH :[file dirname $sch]" \
                -o $out --netlist_filename [file tail $net] $sch 2>@1} msg]} { die "xschem netlisting of $sch: $msg" }
if {![file exists $net]} { die "xschem wrote no netlist $net" }
set f [open $net]; set nettext [read $f]; close $f
if {[regexp {IS MISSING} $nettext]} { die "xschem: a symbol is missing in $net" }

proc inc_text {c} {
    lassign $c kind m t v a f s
    set mm [expr {$kind eq "mc" ? "_mismatch" : ""}]
    set d "* generated by scripts/run_clkbuf_benches.tcl: [label $c]\n"
    append d ".lib cornerMOSlv.lib mos_$m$mm\n.lib cornerCAP.lib cap_typ$mm\n.lib cornerRES.lib res_typ$mm\n"
    append d ".temp $t\n.param vdd_v=$v amp_v=$a f_hz=$f en_on=[expr {$kind eq "off" ? 0 : 1}]\n"
    append d ".option seed=[expr {$s ? $s : 1}]\n.control\n"
    if {$kind eq "off"} {
        # EN low: DC operating point with the tank at rest (both pins at VDD); current drawn from VDD in nA
        append d "op\nlet ioff=-1e9*i(vdd)\necho \"RESULT ioff_na \$&ioff\"\n.endc\n"
        return $d
    }
    if {$kind eq "mc"} { append d "setseed $s\nreset\n" }
    set per [expr {1.0/$f}]
    set t0 [expr {$::settle_ns*1e-9}]
    set t1 [expr {$t0 + $::nper*$per}]
    set h [expr {$v/2.0}]
    append d "tran $::tstep [expr {$t1 + 1.5*$per}] 0\n"
    append d "meas tran ta when v(clk)=$h rise=1 td=$t0\nmeas tran tb when v(clk)=$h rise=[expr {$::nper+1}] td=$t0\n"
    append d "let hsum=0\nlet k=1\ndowhile k <= $::nper\nmeas tran r when v(clk)=$h rise=\$&k td=$t0\n"
    append d "meas tran fl when v(clk)=$h fall=1 td=\$&r\nlet hsum=hsum+fl-r\nlet k=k+1\nend\n"
    append d "meas tran iavg avg i(vdd) from=\$&ta to=\$&tb\nlet duty=100*hsum/(tb-ta)\nlet ima=-1000*iavg\n"
    # explicit skip check: CLK rising edges vs input (TANKP-TANKN) rising zero crossings in [t0, t1]
    # each count runs over 8 periods starting half a period before its own first edge after t0, so that no edge
    # sits at a window boundary (a sampled edge there could be counted on either side)
    append d "let vd=v(tankp)-v(tankn)\nmeas tran ti when vd=0 rise=1 td=$t0\n"
    append d "let nv=length(time)\nlet nm=nv-1\nlet nm2=nv-2\nlet ac=v(clk) gt $h\nlet ai=vd gt 0\n"
    append d "let wc=(time gt ta-[expr {$per/2}]) * (time le ta+[expr {($::nper-0.5)*$per}])\n"
    append d "let wi=(time gt ti-[expr {$per/2}]) * (time le ti+[expr {($::nper-0.5)*$per}])\n"
    append d "let rc=ac\[1,\$&nm\]*(1-ac\[0,\$&nm2\])*wc\[1,\$&nm\]\nlet ri=ai\[1,\$&nm\]*(1-ai\[0,\$&nm2\])*wi\[1,\$&nm\]\n"
    append d "let nclk=mean(rc)*length(rc)\nlet nin=mean(ri)*length(ri)\necho \"RESULT edges \$&nclk \$&nin\"\n"
    # tank load per side from the fundamental of the source currents over the same whole-period window
    append d "let om=2*3.14159265358979*$f\nlet tw=[expr {$t1-$t0}]\n"
    foreach {side src sgn} {p vp 1 n vn -1} {
        append d "let ic$side=-i($src)*cos(om*time)\nlet is$side=-i($src)*sin(om*time)\n"
        append d "meas tran qc$side integ ic$side from=$t0 to=$t1\nmeas tran qs$side integ is$side from=$t0 to=$t1\n"
        append d "let c$side=1e15*2*qc$side/tw/($sgn*$a*om)\nlet r$side=1e-3*($sgn*$a)*tw/(2*qs$side)\n"
    }
    append d "echo \"RESULT tank \$&cp \$&cn \$&rp \$&rn\"\n"
    append d "echo \"RESULT duty_pct \$&duty\"\necho \"RESULT i_ma \$&ima\"\n.endc\n"
    return $d
}

# ---- run all cases, `jobs` at a time
source [file join [file dirname [info script]] lib spiceinit.tcl]   ;# spiceinit::write DIR
set queue $cases; set running {}; set t_start [clock milliseconds]
proc start {c} {
    set dir [file join $::out run [label $c]]
    file delete -force $dir; file mkdir $dir
    spiceinit::write $dir
    file copy -force $::net [file join $dir tb_duty.spice]
    set fi [open [file join $dir clkbuf_run.inc] w]; puts -nonewline $fi [inc_text $c]; close $fi
    # timeout: a hung job writes rc 124 and fails the run instead of holding the poll loop forever
    exec sh -c {cd "$1" && timeout 900 ngspice -b tb_duty.spice > ngspice.out 2>&1; echo $? > rc} sh $dir &
    return $dir
}
while {[llength $queue] || [llength $running]} {
    while {[llength $running] < $jobs && [llength $queue]} {
        lappend running [start [lindex $queue 0]]; set queue [lrange $queue 1 end]
    }
    after 200
    set still {}
    foreach d $running { if {![file exists [file join $d rc]]} { lappend still $d } }
    set running $still
}

# ---- collect
proc num {log key} {
    if {[regexp -line "^RESULT $key (\\S+)\\s*\$" $log -> x] && [string is double -strict $x]} { return $x }
    return ""
}
set rows {}; set cur {}; set tank {}; set off {}; set tog {}; set tog_fail 0
puts [format "%-28s %9s %12s %8s %9s  %s" case duty_% "limit_%" I_mA "limit_mA" "tank Cp/Cn fF (<= $cload_max_ff), Rp/Rn kOhm (>= $rload_min_kohm)"]
foreach c $cases {
    set l [label $c]; set dir [file join $out run $l]
    set f [open [file join $dir rc]]; set rc [string trim [read $f]]; close $f
    set f [open [file join $dir ngspice.out]]; set log [read $f]; close $f
    if {$rc ne "0"} { die "ngspice exit $rc for $l (log $dir/ngspice.out)" }
    foreach pat {{(?ni)^.*fatal.*$} {(?ni)^.*singular.*$} {(?ni)^.*timestep too small.*$}} {
        if {[regexp $pat $log m]} { die "ngspice $l: [string trim $m] (log $dir/ngspice.out)" }
    }
    set kind [lindex $c 0]
    if {$kind eq "off"} {
        set io [num $log ioff_na]
        if {$io eq ""} { die "no off-current result for $l (log $dir/ngspice.out)" }
        lappend off [list clkbuf_off $l [format %.4f $io] nA]
        puts [format "%-28s EN low: I(VDD) %.4f nA (limit <= %s nA at ff 27 C 1.32 V) %s" $l $io $ioff_max_na \
                  [expr {$io <= $ioff_max_na ? "PASS" : "FAIL"}]]
        continue
    }
    set row [expr {$kind eq "mc" ? "duty_mc" : "duty_corner"}]
    set is_tog [expr {$kind eq "toggle"}]
    # skip check (explicit): CLK edge count must equal the input cycle count in the window
    set edges_ok 0; set nclk ?; set nin ?
    if {[regexp -line {^RESULT edges (\S+) (\S+)\s*$} $log -> nclk nin] && [string is double -strict $nclk] &&
        [string is double -strict $nin]} {
        set nclk [expr {round($nclk)}]; set nin [expr {round($nin)}]
        set edges_ok [expr {$nclk == $nin && $nin == $nper}]
    }
    # tank load: measured over the fixed window, whatever CLK did
    set tkv {}
    if {[regexp -line {^RESULT tank (\S+) (\S+) (\S+) (\S+)\s*$} $log -> cp cn rp rn] &&
        [string is double -strict $cp] && [string is double -strict $cn] && [string is double -strict $rp] &&
        [string is double -strict $rn]} {
        set tkv [list $cp $cn $rp $rn]
        lappend tank [list clkbuf_tank $l [format %.3f $cp] [format %.3f $cn] [format %.2f $rp] [format %.2f $rn]]
    } else { die "no tank-load result for $l (log $dir/ngspice.out)" }
    if {$is_tog && !$edges_ok} {
        incr tog_fail
        lappend tog [list clkbuf_toggle $l $nclk $nin - FAIL]
        puts [format "%-28s TOGGLE CHECK: CLK rises %s vs input cycles %s (expected %d) FAIL" $l $nclk $nin $nper]
        continue
    }
    if {!$edges_ok} {
        lappend rows [list "# SKIPPED CYCLES $l: CLK rises $nclk, input cycles $nin in window"] [list $row $l 0 %]
        puts [format "%-28s %9s %12s  SKIPPED CYCLES: CLK rises %s vs input cycles %s (expected %d) FAIL" $l - \
                  "$duty_min_pct..$duty_max_pct" $nclk $nin $nper]
        continue
    }
    set du [num $log duty_pct]; set im [num $log i_ma]
    if {$du eq "" || $im eq ""} {
        # CLK did not toggle nper times after settling: a measured failure, recorded as 0 %
        if {$is_tog} {
            incr tog_fail; lappend tog [list clkbuf_toggle $l $nclk $nin - FAIL]
            puts [format "%-28s TOGGLE CHECK: CLK did not cross VDD/2 %d times FAIL" $l $nper]
            continue
        }
        lappend rows [list "# NO TOGGLE $l"] [list $row $l 0 %]
        puts [format "%-28s %9s %12s  NO TOGGLE (CLK did not cross VDD/2 %d times) FAIL" $l - "$duty_min_pct..$duty_max_pct" $nper]
        continue
    }
    set du [format %.4f $du]; set im [format %.4f $im]
    if {$is_tog} { lappend tog [list clkbuf_toggle $l $nclk $nin $du PASS] } else { lappend rows [list $row $l $du %] }
    lappend cur [list clkbuf_current $l $im mA]
    lassign $tkv cp cn rp rn
    set okt [expr {max($cp,$cn) <= $cload_max_ff && min($rp,$rn) >= $rload_min_kohm ? "PASS" : "FAIL"}]
    set tk [format "%6.2f/%-6.2f %7.1f/%-7.1f %s" $cp $cn $rp $rn $okt]
    set oki [expr {$im <= $i_max_ma ? "PASS" : "FAIL"}]
    if {$is_tog} {
        puts [format "%-28s %9s %12s %8s %9s  %s  toggle %d/%d PASS (duty for information)  I %s" $l $du "(info)" $im \
                  "<= $i_max_ma" $tk $nclk $nper $oki]
    } else {
        set ok [expr {$du >= $duty_min_pct && $du <= $duty_max_pct ? "PASS" : "FAIL"}]
        puts [format "%-28s %9s %12s %8s %9s  %s  duty %s  I %s" $l $du "$duty_min_pct..$duty_max_pct" $im "<= $i_max_ma" $tk $ok $oki]
    }
}
set hdr "# clock buffer benches (scripts/run_clkbuf_benches.tcl[expr {$short ? " --short" : ""}])"
foreach {name list cols} [list results.tsv $rows "row_id corner value unit" current.tsv $cur "row_id corner value unit" \
                              tankload.tsv $tank "id case Cp_fF Cn_fF Rp_kohm Rn_kohm" offcurrent.tsv $off "row_id corner value unit" \
                              toggle.tsv $tog "id case clk_rises input_cycles duty_pct_info verdict"] {
    set f [open [file join $out $name.tmp] w]
    puts $f "$hdr: $cols"
    foreach r $list { puts $f [join $r \t] }
    close $f
    file rename -force [file join $out $name.tmp] [file join $out $name]
}
set ds {}
foreach r $rows { if {[lindex $r 0] eq "duty_mc"} { lappend ds [lindex $r 2] } }
if {[llength $ds] > 1} {
    set n [llength $ds]; set m [expr {[tcl::mathop::+ {*}$ds]/double($n)}]
    set s 0; foreach x $ds { set s [expr {$s + ($x-$m)**2}] }
    puts [format "duty_mc: %d runs mean %.3f %% sigma %.3f %% min %.3f max %.3f (limit %s..%s %%)" $n $m \
          [expr {sqrt($s/($n-1))}] [tcl::mathfunc::min {*}$ds] [tcl::mathfunc::max {*}$ds] $duty_min_pct $duty_max_pct]
}
set dc {}; foreach r $rows { if {[lindex $r 0] eq "duty_corner"} { lappend dc [lindex $r 2] } }
if {[llength $dc]} { puts [format "duty_corner: %d runs min %.3f max %.3f %%" [llength $dc] [tcl::mathfunc::min {*}$dc] [tcl::mathfunc::max {*}$dc]] }
set td {}; foreach r $tog { if {[lindex $r 5] eq "PASS"} { lappend td [lindex $r 4] } }
if {[llength $tog]} {
    puts [format "toggle (outside the band, 2.85-2.95 GHz): %d runs, %d skipped a cycle%s" [llength $tog] $tog_fail \
              [expr {[llength $td] ? [format "; duty for information %.3f .. %.3f %%" [tcl::mathfunc::min {*}$td] [tcl::mathfunc::max {*}$td]] : ""}]]
}
set is {}; foreach r $cur { lappend is [lindex $r 2] }
if {[llength $is]} { puts [format "current: %d runs max %.4f mA (limit <= %s mA)" [llength $is] [tcl::mathfunc::max {*}$is] $i_max_ma] }
puts [format "wrote %s, current.tsv, tankload.tsv, offcurrent.tsv (%d runs, %.1f s)" [file join $out results.tsv] \
      [llength $cases] [expr {([clock milliseconds]-$t_start)/1000.0}]]
if {$tog_fail} { die "$tog_fail toggle case(s) outside the band skipped a CLK cycle (see OUT/toggle.tsv)" }
