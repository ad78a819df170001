#!/usr/bin/env tclsh
# scripts/run_core_benches.tcl — plain-ngspice runner of the core tank bench
# (blocks/core/xschem/tb_core.sch: core + bank + centre-tapped spiral), rows band_lo, band_hi,
# band_step, i_core, swing. Netlists the bench once with xschem, writes one run directory per
# (corner, code) under OUT/runs/ (corner.inc, spiral_ct.spice, .spiceinit), runs ngspice -b as
# parallel background jobs, parses the RESULT lines and writes OUT/results.tsv
# (`row_id corner value unit`, the format of scripts/check_spec.tcl), printing measured vs limit.
# Usage: tclsh scripts/run_core_benches.tcl [--short|--full] [--out DIR] [--core-dir DIR]
#          [--jobs N] [--standin] [--only "CORNER ..."] [--codes "C ..."] [--core-netlist FILE] [--bank-netlist FILE]
#   --short    (default) the CI set: typ (codes 0 6 7 8 9 15) + one worst corner per row, see
#              the corner table below for the reasons. --full: all 16 codes at every corner.
#   --core-dir a folder holding core.sch/core.sym to use instead of blocks/core/xschem (faults).
#   --standin  if scripts/spiral_model.tcl has no --subckt-ct yet, use a TEMPORARY centre-tapped
#              stand-in built in OUT from --subckt (two coupled halves, k = 0.5, Rs split in two);
#              without it the runner stops with a message. Results are then marked STAND-IN.
#   --only     run only these corners (names as in the table below, space-separated).
#   --codes    run these codes at every selected corner instead of the corner's short set.
#   --core-netlist  a SPICE file with `.subckt core` (same pins) that replaces the schematic's core in
#              the bench, e.g. the extracted layout build/core/pex/core_pex.spice (post-layout).
#   --bank-netlist  use FILE (a .subckt bank with the schematic's pins, e.g. the extracted
#              build/bank/postlayout/pex/bank_pex_rf.spice) instead of blocks/bank/xschem/bank.sch: the bench's
#              netlisted .subckt bank ... .ends is replaced by an .include of FILE (post-layout).
# Corner names: MOS_CAP_RES_VDD_T[_Lx] (Lx = spiral L scaled by x, the +/-5 % model margin of
# hand_analysis section 3). Exit 1 if xschem/ngspice fails, a measure is missing, or the core
# did not start (message "core did not start"). Frequency: zero crossings of V(TANKP)-V(TANKN),
# 80 periods after 60 ns of settling, tran max step 2 ps.
set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build core]
set form short; set coredir [file join $root blocks core xschem]; set jobs 0; set standin 0; set only ""
set codes_only ""; set core_netlist ""; set bank_net ""
proc die {msg} { puts stderr "run_core_benches: FAIL: $msg"; exit 1 }
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        --short    { set form short }
        --full     { set form full }
        --out      { set out [file normalize [lindex $argv [incr i]]] }
        --core-dir { set coredir [file normalize [lindex $argv [incr i]]] }
        --jobs     { set jobs [lindex $argv [incr i]] }
        --standin  { set standin 1 }
        --only     { set only [lindex $argv [incr i]] }
        --codes    { set codes_only [lindex $argv [incr i]] }
        --core-netlist { set core_netlist [file normalize [lindex $argv [incr i]]] }
        --bank-netlist { set bank_net [file normalize [lindex $argv [incr i]]] }
        default    { die "unknown argument '$a'" }
    }
}
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set ibias_a 107.5e-6         ;# mirror reference: 2.15 mA / 20 (hand_analysis section 4)
set all_codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
set band_lo_ghz 2.30; set band_hi_ghz 2.55

# ---- corners: name mos cap res vdd_v temp_c l_scale short_codes  (reason)
# typ: every row at nominal; codes 0 and 15 for the band edges, 6..9 for the steps around the
#   MSB transition (the largest DNL of a binary bank) which sit in the band at typ.
# band_lo worst (highest f at code 15): cap_bcs (mim -10 %), ff (least device C), L -5 %, -40 C,
#   1.32 V (largest Vpp -> least average gate C). Codes 14, 15 (edge + its step).
# band_hi worst (lowest f at code 0): cap_wcs (+10 %), ss, L +5 %, 85 C, 1.08 V. Codes 0, 1.
# swing worst: ss, 85 C, 1.08 V (least gm, lowest spiral Q), res_wcs (bank bias R), codes 0 and
#   15 (15 has the lowest Rp = Q w L and the bank's switch loss).
# i_core worst: ff, 1.32 V, 85 C (largest tail VDS -> mirror ratio up), code 0.
set corners {
    {tt_typ_typ_1.20V_27C        tt typ typ 1.20  27 1.00 {0 6 7 8 9 15}}
    {ff_bcs_bcs_1.32V_-40C_L0.95 ff bcs bcs 1.32 -40 0.95 {14 15}}
    {ss_wcs_wcs_1.08V_85C_L1.05  ss wcs wcs 1.08  85 1.05 {0 1}}
    {ss_typ_wcs_1.08V_85C        ss typ wcs 1.08  85 1.00 {0 15}}
    {ff_typ_typ_1.32V_85C        ff typ typ 1.32  85 1.00 {0}}
}
if {$form eq "full"} {
    lappend corners {ff_bcs_bcs_1.32V_85C_L0.95 ff bcs bcs 1.32 85 0.95 {}} \
        {ss_wcs_wcs_1.08V_-40C_L1.05 ss wcs wcs 1.08 -40 1.05 {}} \
        {ss_typ_typ_1.08V_-40C ss typ typ 1.08 -40 1.00 {}}
}
set runs {}
foreach c $corners {
    lassign $c name mos cap res vdd tc ls codes
    if {$only ne "" && $name ni $only} continue
    if {$form eq "full"} { set codes $all_codes }
    if {$codes_only ne ""} {
        foreach cc $codes_only { if {$cc ni $all_codes} { die "--codes: '$cc' is not a band code (0..15)" } }
        set codes $codes_only
    }
    foreach code $codes { lappend runs [list $name $mos $cap $res $vdd $tc $ls $code] }
}
if {![llength $runs]} { die "no runs selected" }
file mkdir $out
set rdir [file join $out runs]
file delete -force $rdir
file mkdir $rdir

# ---- netlist the bench (core and bank folders on xschem's path; --core-dir first)
set sch [file join $root blocks core xschem tb_core.sch]
set net [file join $out tb_core.spice]
file delete -force $net
set libs ":$coredir:[file join $root blocks core xschem]:[file join $root blocks bank xschem]"
set rc_file [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
if {[catch {exec xschem -n -s -q -x --rcfile $rc_file --tcl "append XSCHEM_LIBRARY_PATH $libs" \
                -o $out --netlist_filename [file tail $net] $sch 2>@1} msg]} { die "xschem netlisting of $sch failed: $msg" }
if {![file exists $net]} { die "xschem wrote no netlist $net" }
set f [open $net]; set nettext [read $f]; close $f
if {[regexp {IS MISSING} $nettext]} { die "xschem: a symbol is missing in $net" }
if {![regexp {sch_path: (\S+/core\.sch)} $nettext -> used_core]} { die "netlist has no core.sch" }
if {$core_netlist ne ""} {
    # post-layout: the schematic's .subckt core ... .ends replaced by an include of the given netlist
    if {![file readable $core_netlist]} { die "--core-netlist: cannot read $core_netlist" }
    set f [open $core_netlist]; set ct [read $f]; close $f
    if {![regexp -line -nocase {^\.subckt\s+core\s+TANKP\s+TANKN\s+VDD\s+VSS\s+IBIAS\s+EN_TAIL\s*$} $ct]} {
        die "--core-netlist: $core_netlist has no '.subckt core TANKP TANKN VDD VSS IBIAS EN_TAIL'"
    }
    # (the first quantifier is non-greedy, so the whole match is: Tcl takes the RE's greediness from it)
    set re {\n\.subckt core .*?\n\.ends[^\n]*?\n}
    if {[regexp -all {\n\.subckt core } $nettext] != 1 || ![regexp $re $nettext]} { die "bench netlist: expected exactly one '.subckt core' definition" }
    regsub $re $nettext "\n.include $core_netlist\n" nettext
    set f [open $net w]; puts -nonewline $f $nettext; close $f
    set used_core $core_netlist
}
puts "bench netlist $net (core from $used_core)"
if {$bank_net ne ""} {
    if {![file readable $bank_net]} { die "--bank-netlist: cannot read $bank_net" }
    set re {\n\.subckt bank [^\n]*\n.*?\n\.ends[^\n]*}
    if {[regexp -all $re $nettext] != 1} { die "bench netlist: expected exactly one '.subckt bank' definition" }
    # KLU: the extracted bank has thousands of resistors, KLU halves the run time (measured 46 -> 28 s on 8 ns)
    regsub $re $nettext "\n.options klu\n.include bank_pex.spice" nettext
    set f [open $net w]; puts -nonewline $f $nettext; close $f
    puts "bank: $bank_net (replaces the schematic's .subckt bank)"
}

# ---- spiral model per temperature (centre-tapped)
proc scale_l {text ls} {
    set o {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^(L\S*\s+\S+\s+\S+\s+)([0-9.eE+-]+)([a-zA-Z]*)(.*)$} $line -> pre v suf rest]} {
            set mult [dict get {"" 1 n 1e-9 N 1e-9 p 1e-12 P 1e-12 u 1e-6 U 1e-6} $suf]
            set line "$pre[format %.6g [expr {$v*$mult*$ls}]]$rest"
        }
        lappend o $line
    }
    join $o \n
}
set standin_used 0
array set spiral {}
foreach r $runs {
    set tc [lindex $r 5]
    if {[info exists spiral($tc)]} continue
    set sf [file join $out spiral_ct_T$tc.spice]
    set mrc [catch {exec tclsh [file join $root scripts spiral_model.tcl] [file join $root geometry spiral.tcl] \
                         --temp $tc --subckt-ct $sf 2>@1} mout]
    if {$mrc && [string match "*unknown option '--subckt-ct'*" $mout]} {
        if {!$standin} { die "scripts/spiral_model.tcl has no --subckt-ct yet (centre-tapped spiral_ct LA LB CT SUB); the core bench needs it. Rerun with --standin for a temporary build-only stand-in." }
        set pf [file join $out spiral_pi_T$tc.spice]
        if {[catch {exec tclsh [file join $root scripts spiral_model.tcl] [file join $root geometry spiral.tcl] --temp $tc --subckt $pf 2>@1} m2]} { die "spiral_model --subckt at $tc C: $m2" }
        set f [open $pf]; set pt [read $f]; close $f
        if {![regexp -line {^Ls\s+LA\s+nmid\s+(\S+)n$} $pt -> ls_nh] || ![regexp -line {^Rs\s+nmid\s+LB\s+(\S+)$} $pt -> rs]} { die "cannot read Ls/Rs from $pf" }
        set lh [expr {$ls_nh/3.0}]
        set body [regsub -line {^Ls\s.*$} $pt "L1 LA n1 ${lh}n\nR1 n1 CT [expr {$rs/2}]\nL2 CT n2 ${lh}n\nR2 n2 LB [expr {$rs/2}]\nK12 L1 L2 0.5"]
        set body [regsub -line {^Rs\s.*$} $body ""]
        set body [regsub {\.subckt spiral_pi LA LB SUB} $body ".subckt spiral_ct LA LB CT SUB"]
        set body [regsub {\.ends spiral_pi} $body ".ends spiral_ct"]
        set f [open $sf w]; puts $f "* TEMPORARY STAND-IN (build only, run_core_benches --standin): spiral_pi split in two halves, k=0.5\n$body"; close $f
        set standin_used 1
    } elseif {$mrc} {
        die "spiral_model.tcl --subckt-ct at $tc C: $mout"
    }
    set f [open $sf]; set spiral($tc) [read $f]; close $f
    if {![regexp {\.subckt\s+spiral_ct\s+LA\s+LB\s+CT\s+SUB} $spiral($tc)]} { die "$sf has no '.subckt spiral_ct LA LB CT SUB'" }
}
if {$standin_used} { puts "WARNING: spiral_ct is a TEMPORARY STAND-IN (coupled halves of spiral_pi, k = 0.5): results are not of record" }

# ---- write run dirs and launch in parallel
if {$jobs <= 0} { set jobs [expr {min(4, max(1, [exec nproc] / 2))}] }
source [file join [file dirname [info script]] lib spiceinit.tcl]   ;# spiceinit::write DIR
set queue {}
foreach r $runs {
    lassign $r name mos cap res vdd tc ls code
    set d [file join $rdir ${name}_c$code]
    file mkdir $d
    spiceinit::write $d
    file copy -force $net [file join $d tb_core.spice]
    if {$bank_net ne ""} { file copy -force $bank_net [file join $d bank_pex.spice] }
    set f [open [file join $d corner.inc] w]
    puts $f "* $name code $code"
    puts $f ".lib $models/cornerMOSlv.lib mos_$mos\n.lib $models/cornerCAP.lib cap_$cap\n.lib $models/cornerRES.lib res_$res"
    puts $f ".temp $tc"
    puts $f ".param vdd=$vdd ibias=$ibias_a b0=[expr {$code&1}] b1=[expr {($code>>1)&1}] b2=[expr {($code>>2)&1}] b3=[expr {($code>>3)&1}]"
    close $f
    set f [open [file join $d spiral_ct.spice] w]; puts $f [scale_l $spiral($tc) $ls]; close $f
    lappend queue $d
}
set t0 [clock seconds]
set running {}
set done {}
while {[llength $queue] || [llength $running]} {
    while {[llength $running] < $jobs && [llength $queue]} {
        set d [lindex $queue 0]; set queue [lrange $queue 1 end]
        # timeout: a hung job writes rc 124 and fails the run instead of holding the poll loop forever
        exec sh -c "cd '$d' && timeout 1800 ngspice -b tb_core.spice > ngspice.out 2>&1; echo \$? > rc" &
        lappend running $d
    }
    after 200
    set still {}
    foreach d $running { if {[file exists [file join $d rc]]} { lappend done $d } else { lappend still $d } }
    set running $still
}
puts "[llength $runs] ngspice runs, $jobs in parallel: [expr {[clock seconds]-$t0}] s"

# ---- parse
set bad 0
array set F {}; array set V {}; array set I {}
foreach r $runs {
    lassign $r name mos cap res vdd tc ls code
    set d [file join $rdir ${name}_c$code]
    set f [open [file join $d rc]]; set rc [string trim [read $f]]; close $f
    set f [open [file join $d ngspice.out]]; set txt [read $f]; close $f
    set log [file join $d ngspice.out]
    if {$rc ne "0"} { puts "FAIL $name code $code: ngspice exit $rc (log $log)"; incr bad; continue }
    set err ""
    foreach pat {{(?ni)^.*couldn.t be loaded.*$} {(?ni)^.*unknown model type.*$} {(?ni)^.*fatal.*$} {(?ni)^.*singular.*$} {(?ni)^.*timestep too small.*$}} {
        if {$err eq "" && [regexp $pat $txt m]} { set err [string trim $m] }
    }
    if {$err ne ""} { puts "FAIL $name code $code: $err (log $log)"; incr bad; continue }
    foreach key {vpp icore_a f_hz} { set val($key) "" ; regexp -line "^RESULT $key (\\S+)\\s*$" $txt -> val($key) }
    if {![string is double -strict $val(vpp)] || ![string is double -strict $val(icore_a)]} {
        puts "FAIL $name code $code: measure vpp/icore missing (log $log)"; incr bad; continue
    }
    set V($name,$code) $val(vpp); set I($name,$code) $val(icore_a)
    if {$val(vpp) < 0.05 || ![string is double -strict $val(f_hz)]} {
        puts "FAIL $name code $code: core did not start (Vpp [format %.4f $val(vpp)] V after 60 ns, no 80 zero crossings; swing limit 0.6 Vpp)"
        incr bad; continue
    }
    set F($name,$code) [expr {$val(f_hz)*1e-9}]
    puts [format "%-30s code %2d  f %.4f GHz  Vpp %.3f V  I %.3f mA" $name $code $F($name,$code) $val(vpp) [expr {$val(icore_a)*1e3}]]
}

# ---- rows
set lines {}
foreach c $corners {
    set name [lindex $c 0]
    if {$only ne "" && $name ni $only} continue
    set codes {}; foreach r $runs { if {[lindex $r 0] eq $name} { lappend codes [lindex $r 7] } }
    if {[info exists F($name,15)]} { lappend lines [list band_lo $name [format %.5f $F($name,15)] GHz]; puts "band_lo   $name: f(code 15) [format %.4f $F($name,15)] GHz, limit <= $band_lo_ghz" }
    if {[info exists F($name,0)]}  { lappend lines [list band_hi $name [format %.5f $F($name,0)] GHz];  puts "band_hi   $name: f(code 0) [format %.4f $F($name,0)] GHz, limit >= $band_hi_ghz" }
    set step ""; set pairs 0
    foreach code $codes {
        set n [expr {$code+1}]
        if {![info exists F($name,$code)] || ![info exists F($name,$n)]} continue
        set a $F($name,$code); set b $F($name,$n)
        if {$b >= $a} { puts "FAIL $name: not monotonic, f(code $n) = $b >= f(code $code) = $a GHz"; incr bad }
        set inb [expr {($a >= $band_lo_ghz && $a <= $band_hi_ghz) || ($b >= $band_lo_ghz && $b <= $band_hi_ghz)}]
        if {!$inb} continue
        incr pairs
        set s [expr {abs($a-$b)*1e3}]
        if {$step eq "" || $s > $step} { set step $s }
    }
    if {$step ne ""} { lappend lines [list band_step $name [format %.2f $step] MHz]; puts "band_step $name: largest in-band adjacent step [format %.2f $step] MHz over $pairs pairs, limit <= 70" }
    set vmin ""; set imax ""
    foreach code $codes {
        if {[info exists V($name,$code)]} { if {$vmin eq "" || $V($name,$code) < $vmin} { set vmin $V($name,$code) } }
        if {[info exists I($name,$code)]} { if {$imax eq "" || $I($name,$code) > $imax} { set imax $I($name,$code) } }
    }
    if {$vmin ne ""} { lappend lines [list swing $name [format %.4f $vmin] Vpp]; puts "swing     $name: min Vpp [format %.4f $vmin] V, limit >= 0.6" }
    if {$imax ne ""} { lappend lines [list i_core $name [format %.4f [expr {$imax*1e3}]] mA]; puts "i_core    $name: max [format %.4f [expr {$imax*1e3}]] mA, limit <= 2.4" }
}
set res [file join $out results.tsv]
set f [open $res.tmp w]
puts $f "# core tank bench (scripts/run_core_benches.tcl --$form[expr {$standin_used ? {, spiral_ct STAND-IN} : {}}]): row_id corner value unit"
foreach l $lines { puts $f [join $l \t] }
close $f
file rename -force $res.tmp $res
puts "results: $res"
if {$bad} { puts "run_core_benches: $bad run(s) failed"; exit 1 }
