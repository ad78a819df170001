#!/usr/bin/env tclsh
# scripts/run_noise_bench.tcl — plain-ngspice runner of the phase-noise bench of record (row pn_1m):
# Leeson at 1 MHz from the tank's Q, the MEASURED swing and a noise factor F whose device noise comes
# from .noise on a static case, with trnoise sources sized from it and checked by a transient.
# Method, equations, tolerance and limitations: docs/phase_noise.md. Per (corner, code):
#   1. core tank bench blocks/core/xschem/tb_core.sch (the bench of record of swing/frequency, as it
#      is): f0, Vpp = pp of V(TANKP)-V(TANKN), I = mean core current.
#   2. cace/templates/tb_noise.sch stage 1: static case (core.sch, drains held at VDD, pair at balance,
#      IREF trimmed so the static current equals I): op (gm), .noise (differential drain current over
#      f0/2..3f0/2, common-mode sum over 3f0/2..5f0/2, per device), .ac transfers of the injectors;
#      with cace/templates/tb_noise_tank.sch: the passive tank (spiral_ct + bank.sch) and the spiral
#      alone at f0 -> Rp, L, Q_L, Q_bank, Q_t (the spiral Y11 bench's Q is printed beside Q_L).
#   3. trnoise sizing: S_pair = M1's (M2's) contribution / |H_p(f0)|^2, S_tail = (common-mode .noise
#      at 2 f0 minus the pair's contributions) / |H_t(2f0)|^2; NA = sqrt(S/(2 NT sinc^4(f NT))).
#   4. tb_noise.sch stage 2: transient of the same static case with the trnoise sources; periodogram
#      (scripts/lib/psd.tcl) band means must equal the .noise band means within +/-TOL_DB (1 dB),
#      differential over f0/2..3f0/2 and common-mode over 3f0/2..5f0/2.
#   5. F = 1 + F_pair + F_tail (Rael-Abidi terms), L(1 MHz) = 10 log[(2FkT/Ps)(1+(f0/(2 Q_t df))^2)].
# Usage: tclsh scripts/run_noise_bench.tcl [--short|--full] [--out DIR] [-j N] [--only NAME]
#          [--reuse-core DIR] [--trnoise-scale X]
#   --short (default) typ + the two corners that bound the row, one code each (table below);
#   --full  every code (0..15) at those corners plus ss/cap_wcs/res_wcs 1.08 V 85 C with L +5 %.
#   --out   output folder (default build/noise): results.tsv (`pn_1m CORNER VALUE dBc/Hz`, plus
#           `# info` lines: F, Q_t, Ps, swing, trnoise check), details.tsv (every figure per run),
#           runs/NAME_cCODE/{core,static}/ (decks and logs), spiral/ (spiral Y11 bench).
#   -j N    ngspice jobs in parallel (default 2, the project's limit per engineer).
#   --only NAME   run only corner NAME (all its selected codes) or NAME_cCODE (one run).
#   --reuse-core DIR  take step 1 from DIR/runs/NAME_cCODE/core/ngspice.out of an earlier run.
#   --trnoise-scale X  FAULT INJECTION for tests: multiply every trnoise amplitude by X (a sizing
#           error); the check must then fail. Default 1.
# Exit 0 when every run finished and every trnoise check passed (the pn_1m verdict against the spec
# is scripts/check_spec.tcl's: the runner prints it beside the limit but does not gate on it);
# exit 1 on a simulation failure, a missing measure, a core that did not start, a bias trim that
# did not converge or a trnoise check out of tolerance; exit 2 on a bad argument (nothing written).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts lib spiceinit.tcl]
source [file join $root scripts lib psd.tcl]
source [file join $root scripts lib spec.tcl]

proc usage_die {msg} { puts stderr "run_noise_bench: $msg"; exit 2 }
proc die {msg} { puts stderr "run_noise_bench: FAIL: $msg"; exit 1 }

set out [file join $root build noise]; set form short; set jobs 2; set only ""; set reuse ""; set trn_scale 1.0
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        --short { set form short }
        --full  { set form full }
        --out   { set out [lindex $argv [incr i]]; if {$out eq ""} { usage_die "--out needs a folder" }; set out [file normalize $out] }
        -j - --jobs { set jobs [lindex $argv [incr i]] }
        --only  { set only [lindex $argv [incr i]] }
        --reuse-core { set reuse [lindex $argv [incr i]]; if {$reuse eq ""} { usage_die "--reuse-core needs a folder" }; set reuse [file normalize $reuse] }
        --trnoise-scale { set trn_scale [lindex $argv [incr i]] }
        default { usage_die "unknown argument '$a' (usage: --short|--full --out DIR -j N --only NAME --reuse-core DIR --trnoise-scale X)" }
    }
}
if {![string is integer -strict $jobs] || $jobs < 1 || $jobs > 8} { usage_die "-j = '$jobs': must be an integer 1..8 (the project runs at most 2 heavy jobs per engineer)" }
if {![string is double -strict $trn_scale] || $trn_scale <= 0} { usage_die "--trnoise-scale = '$trn_scale': must be a number > 0" }
if {$reuse ne "" && $reuse eq $out} { usage_die "--reuse-core must name another folder than --out ($out is cleared first)" }
if {$reuse ne "" && ![file isdirectory [file join $reuse runs]]} { usage_die "--reuse-core: no runs/ folder in '$reuse'" }

if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
spec::load
set pn_max [dict get $spec::row(pn_1m) max]
set pn_brief [dict get $spec::row(pn_1m) brief]

# ---- constants (each with its reason)
set k_b 1.380649e-23        ;# J/K
set df_hz 1e6               ;# offset of row pn_1m
set ibias_a 107.5e-6        ;# nominal mirror reference (hand_analysis section 4), trimmed in stage 1
set nt_s 10e-12             ;# trnoise sample step: sinc^4 roll-off -0.07 dB at 4.8 GHz, corrected in the sizing
set dt_s 2.5e-12            ;# transient grid (tb_noise.sch: tran 2.5p 195n): output Nyquist 200 GHz
set t_skip_s 30e-9          ;# discard the first 30 ns (tail-cap and mirror settling after t = 0)
set n_fft 65536             ;# 163.8 ns record: a 1-f0-wide band averages f0*T ~ 390 bins, sigma ~ 0.22 dB
set tol_db 1.0              ;# trnoise vs .noise agreement, band means (>= 4.5 sigma of the estimate).
                            ;# ngspice 45 draws trnoise from a pool seeded by the process id (not by
                            ;# .option seed / setseed): every run is a new record, the check is statistical.
set trim_tol 0.01           ;# static current within 1 % of the oscillating mean current
set vpp_start_v 0.05        ;# below this the core did not start (same as run_core_benches.tcl)
set f_hand 4.0              ;# noise factor assumed by docs/hand_analysis.md section 5 (printed beside F)

# ---- corners: name mos cap res vdd_v temp_c l_scale short_codes  (why)
# typ: nominal, code 8 (f0 2.43 GHz, the code nearest 2.4 GHz).
# ss/cap_typ/res_wcs 1.08 V 85 C code 15: the row's worst case — least swing (ss, low VDD, least
#   current), hottest (kT, lowest spiral Q from the metal TCR), lowest Q_t (code 15 puts the whole
#   bank's switch loss on the tank) and the lowest Rp; the core bench's swing-worst corner.
# ff/typ/typ 1.32 V 85 C code 0: the largest F — most tail current, so the largest tail gm and
#   tail noise up-converted from 2 f0, hottest, highest f0 (f0/Q_t in Leeson); the core bench's
#   i_core-worst corner. Together the two extremes bound Ps/Q_t (first) and F (second).
# --full: every code at those, plus ss/cap_wcs/res_wcs 1.08 V 85 C, L +5 % (lowest band, model margin).
set corners {
    {tt_typ_typ_1.20V_27C        tt typ typ 1.20 27 1.00 {8}}
    {ss_typ_wcs_1.08V_85C        ss typ wcs 1.08 85 1.00 {15}}
    {ff_typ_typ_1.32V_85C        ff typ typ 1.32 85 1.00 {0}}
}
if {$form eq "full"} { lappend corners {ss_wcs_wcs_1.08V_85C_L1.05 ss wcs wcs 1.08 85 1.05 {}} }
set runs {}
foreach c $corners {
    lassign $c name mos cap res vdd tc ls codes
    if {$form eq "full"} { set codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} }
    foreach code $codes {
        set id ${name}_c$code
        if {$only ne "" && $only ne $name && $only ne $id} continue
        lappend runs [list $id $name $mos $cap $res $vdd $tc $ls $code]
    }
}
if {![llength $runs]} { usage_die "--only '$only' selects no run (corners: [join [lmap c $corners {lindex $c 0}] {, }])" }

file mkdir $out
set rdir [file join $out runs]
file delete -force $rdir [file join $out results.tsv] [file join $out details.tsv]
file mkdir $rdir
set t_start [clock seconds]

# ---- netlist both benches with xschem (core and bank folders on the library path)
set rc_file [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
set libs ":[file join $root blocks core xschem]:[file join $root blocks bank xschem]"
proc netlist {sch net} {
    global rc_file libs out
    file delete -force $net
    if {[catch {exec xschem -n -s -q -x --rcfile $rc_file --tcl "append XSCHEM_LIBRARY_PATH $libs" \
                    -o [file dirname $net] --netlist_filename [file tail $net] $sch 2>@1} msg]} { die "xschem netlisting of $sch failed: $msg" }
    if {![file exists $net]} { die "xschem wrote no netlist $net" }
    set f [open $net]; set t [read $f]; close $f
    if {[regexp {IS MISSING} $t]} { die "xschem: a symbol is missing in $net" }
    return $t
}
set core_net [file join $out tb_core.spice]
set noise_net [file join $out tb_noise.spice]
set tank_net [file join $out tb_noise_tank.spice]
netlist [file join $root blocks core xschem tb_core.sch] $core_net
set t [netlist [file join $root cace templates tb_noise.sch] $noise_net]
if {![regexp {sch_path: \S+/core\.sch} $t]} { die "tb_noise netlist has no core.sch" }
set t [netlist [file join $root cace templates tb_noise_tank.sch] $tank_net]
if {![regexp {sch_path: \S+/bank\.sch} $t]} { die "tb_noise_tank netlist has no bank.sch" }

# ---- spiral: centre-tapped model per temperature (as the core bench), and the Y11 bench of record
proc scale_l {text ls} {
    # spiral L scaled by ls (the +/-5 % model margin of hand_analysis section 3), as run_core_benches.tcl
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
array set spiral {}
foreach r $runs {
    set tc [lindex $r 6]
    if {[info exists spiral($tc)]} continue
    set sf [file join $out spiral_ct_T$tc.spice]
    if {[catch {exec tclsh [file join $root scripts spiral_model.tcl] [file join $root geometry spiral.tcl] --temp $tc --subckt-ct $sf 2>@1} m]} { die "spiral_model.tcl --subckt-ct at $tc C: $m" }
    set f [open $sf]; set spiral($tc) [read $f]; close $f
    if {![regexp {\.subckt\s+spiral_ct\s+LA\s+LB\s+CT\s+SUB} $spiral($tc)]} { die "$sf has no '.subckt spiral_ct LA LB CT SUB'" }
}
set sb_out [file join $out spiral]
if {[catch {exec tclsh [file join $root scripts spiral_bench.tcl] --out $sb_out 2>@1} m]} { die "spiral Y11 bench (scripts/spiral_bench.tcl): $m" }
array set qbench {}
set f [open [file join $sb_out results.tsv]]
foreach line [split [read $f] \n] { if {[regexp {^spiral_Q\s+(-?\d+)C\s+(\S+)} $line -> tc q]} { set qbench($tc) $q } }
close $f

# ---- per-run folders and include files
proc write_file {path text} { set f [open $path w]; puts -nonewline $f $text; close $f }
proc corner_lines {mos cap res tc} {
    global models
    return ".lib $models/cornerMOSlv.lib mos_$mos\n.lib $models/cornerCAP.lib cap_$cap\n.lib $models/cornerRES.lib res_$res\n.temp $tc\n"
}
proc bits {code} { list [expr {$code&1}] [expr {($code>>1)&1}] [expr {($code>>2)&1}] [expr {($code>>3)&1}] }
array set R {}
foreach r $runs {
    lassign $r id name mos cap res vdd tc ls code
    lassign [bits $code] b0 b1 b2 b3
    foreach sub {core static} {
        set d [file join $rdir $id $sub]; file mkdir $d
        spiceinit::write $d
        write_file [file join $d spiral_ct.spice] [scale_l $spiral($tc) $ls]\n
    }
    set d [file join $rdir $id core]
    file copy -force $core_net [file join $d tb_core.spice]
    write_file [file join $d corner.inc] "* $id (core tank bench)\n[corner_lines $mos $cap $res $tc].param vdd=$vdd ibias=$ibias_a b0=$b0 b1=$b1 b2=$b2 b3=$b3\n"
    file copy -force $noise_net [file join $rdir $id static tb_noise.spice]
    file copy -force $tank_net [file join $rdir $id static tb_noise_tank.spice]
    set R($id,stage) core
}

# ---- job queue: core -> static stage 1 -> (sizing) -> static stage 2, per run, -j in parallel
# launch DIR {DECK TAG ...}: one background job running the decks in order, each writing
# ngspice_TAG.out and rc_TAG; the job is finished when the LAST tag's rc file exists.
proc launch {dir pairs} {
    set cmd "cd '$dir'"
    foreach {deck tag} $pairs {
        file delete -force [file join $dir rc_$tag]
        # timeout: a hung job writes rc 124 and fails the run instead of holding the poll loop
        append cmd " ; timeout 1800 ngspice -b $deck > ngspice_$tag.out 2>&1; echo \$? > rc_$tag"
    }
    exec sh -c $cmd &
}
proc log_of {dir tag} { set f [open [file join $dir ngspice_$tag.out]]; set t [read $f]; close $f; return $t }
proc results_of {id dir tag keys} {
    set f [open [file join $dir rc_$tag]]; set rc [string trim [read $f]]; close $f
    set log [file join $dir ngspice_$tag.out]
    set txt [log_of $dir $tag]
    if {$rc ne "0"} { error "ngspice exit $rc (log $log)" }
    foreach pat {{(?ni)^.*couldn.t be loaded.*$} {(?ni)^.*unknown model type.*$} {(?ni)^.*fatal.*$} {(?ni)^.*singular.*$}
                 {(?ni)^.*timestep too small.*$} {(?n)^Error.*$} {(?ni)^.*simulation\(s\) aborted.*$}} {
        if {[regexp $pat $txt m]} { error "[string trim $m] (log $log)" }
    }
    set v {}
    foreach k $keys {
        if {![regexp -line "^RESULT $k (\\S+)\\s*$" $txt -> x] || ![string is double -strict $x]} { error "measure $k missing (log $log)" }
        dict set v $k $x
    }
    return $v
}
proc sinc4 {x} { if {$x == 0} { return 1.0 }; set p [expr {acos(-1)*$x}]; expr {(sin($p)/$p)**4} }

set core_keys {vpp icore_a f_hz}
set st1_keys {ibias_a istat_a gm_pair_s gm_tail_s vtail_v dm_band_a2hz dm_f0_a2hz dm_m1_f0_a2hz dm_m2_f0_a2hz
              cm_band_a2hz cm_2f0_a2hz cm_m1_2f0_a2hz cm_m2_2f0_a2hz cm_mt_2f0_a2hz cm_1mhz_a2hz hp2_f0 ht2_2f0}
set tank_keys {gtank_s btank_s rspiral_ohm xspiral_ohm}
set bad 0
proc fail_run {id msg} { global R bad; puts "FAIL $id: $msg"; set R($id,stage) failed; incr bad }

proc start_static1 {r} {
    global R rdir ibias_a
    lassign $r id name mos cap res vdd tc ls code
    lassign [bits $code] b0 b1 b2 b3
    set d [file join $rdir $id static]
    set f0 $R($id,f0); set ic $R($id,icore)
    write_file [file join $d corner.inc] "* $id static case, stage 1 (op, .noise, .ac)\n[corner_lines $mos $cap $res $tc].param vdd=$vdd ibias=$ibias_a b0=$b0 b1=$b1 b2=$b2 b3=$b3 nt=10p na_p=0 na_n=0 na_t=0 acp=1 act=0\n.csparam stage=1\n.csparam f0=$f0\n.csparam icore=$ic\n.csparam ibias0=$ibias_a\n"
    file copy -force [file join $d corner.inc] [file join $d corner_stage1.inc]
    launch $d {tb_noise_tank.spice tank tb_noise.spice st1}
}
proc start_static2 {r} {
    global R rdir nt_s trn_scale
    lassign $r id name mos cap res vdd tc ls code
    lassign [bits $code] b0 b1 b2 b3
    set d [file join $rdir $id static]
    set s $R($id,st1); set f0 $R($id,f0)
    # intrinsic densities of the injectors (A^2/Hz): output contribution / |transfer|^2
    set S_p [expr {[dict get $s dm_m1_f0_a2hz]/[dict get $s hp2_f0]}]
    set S_n [expr {[dict get $s dm_m2_f0_a2hz]/[dict get $s hp2_f0]}]
    set S_tp [expr {[dict get $s cm_2f0_a2hz]-[dict get $s cm_m1_2f0_a2hz]-[dict get $s cm_m2_2f0_a2hz]}]
    if {$S_tp <= 0} { fail_run $id "tail-path common-mode density at 2 f0 is not positive ($S_tp A^2/Hz)"; return }
    set S_t [expr {$S_tp/[dict get $s ht2_2f0]}]
    set na_p [expr {$trn_scale*sqrt($S_p/(2*$nt_s*[sinc4 [expr {$f0*$nt_s}]]))}]
    set na_n [expr {$trn_scale*sqrt($S_n/(2*$nt_s*[sinc4 [expr {$f0*$nt_s}]]))}]
    set na_t [expr {$trn_scale*sqrt($S_t/(2*$nt_s*[sinc4 [expr {2*$f0*$nt_s}]]))}]
    foreach k {S_p S_n S_tp S_t na_p na_n na_t} { set R($id,$k) [set $k] }
    write_file [file join $d corner.inc] "* $id static case, stage 2 (transient with trnoise; sizing from stage 1[expr {$trn_scale != 1 ? ", FAULT INJECTION: amplitudes x $trn_scale" : ""}])\n[corner_lines $mos $cap $res $tc].param vdd=$vdd ibias=[dict get $s ibias_a] b0=$b0 b1=$b1 b2=$b2 b3=$b3 nt=[format %.6g $nt_s] na_p=[format %.8g $na_p] na_n=[format %.8g $na_n] na_t=[format %.8g $na_t] acp=0 act=0\n.csparam stage=2\n.csparam f0=$f0\n.csparam icore=$R($id,icore)\n.csparam ibias0=[dict get $s ibias_a]\n"
    file delete -force [file join $d trnoise.txt]
    launch $d {tb_noise.spice st2}
}
proc finish_core {r} {
    global R rdir reuse core_keys vpp_start_v
    set id [lindex $r 0]
    set d [file join $rdir $id core]
    if {$reuse ne ""} {
        set src [file join $reuse runs $id core]
        if {![file exists [file join $src rc_core]]} { fail_run $id "--reuse-core: no core run in $src"; return }
        foreach fn {rc_core ngspice_core.out} { file copy -force [file join $src $fn] [file join $d $fn] }
    }
    if {[catch {results_of $id $d core $core_keys} v]} { fail_run $id "core tank bench: $v"; return }
    if {[dict get $v vpp] < $vpp_start_v} { fail_run $id "core did not start (Vpp [dict get $v vpp] V)"; return }
    set R($id,f0) [dict get $v f_hz]; set R($id,vpp) [dict get $v vpp]; set R($id,icore) [dict get $v icore_a]
    set R($id,stage) st1
    start_static1 $r
}
proc analyse_tran {id d} {
    global R dt_s t_skip_s n_fft
    set fn [file join $d trnoise.txt]
    if {![file exists $fn]} { error "no trnoise.txt" }
    set f [open $fn]; set dm {}; set cm {}; set t_first ""; set t_prev ""
    while {[gets $f line] >= 0} {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] < 4 || ![string is double -strict [lindex $w 0]]} continue
        set t [lindex $w 0]
        if {$t < $t_skip_s - 1e-15} continue
        if {$t_first eq ""} { set t_first $t }
        if {$t_prev ne "" && abs(($t - $t_prev) - $dt_s) > 1e-3*$dt_s} { close $f; error "trnoise.txt grid is not $dt_s s at t = $t" }
        set t_prev $t
        lappend dm [lindex $w 1]; lappend cm [lindex $w 3]
        if {[llength $dm] == $n_fft} break
    }
    close $f
    if {[llength $dm] < $n_fft} { error "trnoise.txt has [llength $dm] points after $t_skip_s s, need $n_fft" }
    set f0 $R($id,f0)
    foreach which {dm cm} fa [list [expr {0.5*$f0}] [expr {1.5*$f0}]] fb [list [expr {1.5*$f0}] [expr {2.5*$f0}]] {
        lassign [psd::periodogram [set $which] $dt_s] df S
        # Parseval: the estimator's own check (sum of the one-sided PSD = variance of the record)
        set tot 0.0; foreach p $S { set tot [expr {$tot + $p}] }
        set var [psd::variance [set $which]]
        if {abs($tot*$df/$var - 1) > 1e-6} { error "periodogram fails Parseval ($which: [expr {$tot*$df}] vs $var)" }
        lassign [psd::band_mean $df $S $fa $fb] m n
        set R($id,tr_$which) $m; set R($id,tr_${which}_bins) $n
    }
}
proc finish_static1 {r} {
    global R rdir st1_keys tank_keys trim_tol
    set id [lindex $r 0]
    set d [file join $rdir $id static]
    if {[catch {results_of $id $d tank $tank_keys} vt]} { fail_run $id "tank bench (tb_noise_tank): $vt"; return }
    if {[catch {results_of $id $d st1 $st1_keys} v]} { fail_run $id "static stage 1: $v"; return }
    set v [dict merge $v $vt]
    set R($id,st1) $v
    set e [expr {abs([dict get $v istat_a]/$R($id,icore) - 1)}]
    if {$e > $trim_tol} { fail_run $id "static bias trim: I_static [dict get $v istat_a] A vs oscillating mean $R($id,icore) A (off by [format %.2f [expr {100*$e}]] %, limit [expr {100*$trim_tol}] %)"; return }
    set R($id,stage) st2
    start_static2 $r
}
proc finish_static2 {r} {
    global R rdir
    set id [lindex $r 0]
    set d [file join $rdir $id static]
    if {[catch {results_of $id $d st2 {tran_done}} v]} { fail_run $id "static stage 2 (transient): $v"; return }
    if {[catch {analyse_tran $id $d} m]} { fail_run $id "static stage 2: $m"; return }
    set R($id,stage) done
}

set queue {}; foreach r $runs { lappend queue $r }
set running {}
while {[llength $queue] || [llength $running]} {
    while {[llength $running] < $jobs && [llength $queue]} {
        set r [lindex $queue 0]; set queue [lrange $queue 1 end]
        set id [lindex $r 0]
        if {$reuse ne ""} { finish_core $r; if {$R($id,stage) ne "failed"} { lappend running $r }; continue }
        launch [file join $rdir $id core] {tb_core.spice core}
        lappend running $r
    }
    after 250
    set still {}
    foreach r $running {
        set id [lindex $r 0]
        set st $R($id,stage)
        set tag [dict get {core core st1 st1 st2 st2} $st]
        set sub [expr {$st eq "core" ? "core" : "static"}]
        if {![file exists [file join $rdir $id $sub rc_$tag]]} { lappend still $r; continue }
        switch -- $st { core { finish_core $r } st1 { finish_static1 $r } st2 { finish_static2 $r } }
        if {$R($id,stage) ni {done failed}} { lappend still $r }
    }
    set running $still
}
set wall [expr {[clock seconds]-$t_start}]

# ---- figures per run
set lines {}; set details {}; set chk_bad 0
set pi [expr {acos(-1)}]
foreach r $runs {
    lassign $r id name mos cap res vdd tc ls code
    if {$R($id,stage) ne "done"} continue
    set s $R($id,st1)
    set T [expr {$tc + 273.15}]; set kT [expr {$k_b*$T}]
    set f0 $R($id,f0); set w0 [expr {2*$pi*$f0}]
    set V0 [expr {$R($id,vpp)/2.0}]; set I $R($id,icore)
    # tank at f0: Rp from the passive tank's conductance; L, Q_L from the spiral alone; bank = rest
    set Rp [expr {1.0/[dict get $s gtank_s]}]
    set rs [dict get $s rspiral_ohm]; set xs [dict get $s xspiral_ohm]
    set L_h [expr {$xs/$w0}]; set Q_L [expr {$xs/$rs}]
    set Q_t [expr {$Rp/$xs}]
    set den [expr {$rs*$rs + $xs*$xs}]
    set Gb [expr {[dict get $s gtank_s] - $rs/$den}]; set Bb [expr {[dict get $s btank_s] + $xs/$den}]
    set Q_b [expr {$Gb > 0 ? $Bb/$Gb : "inf"}]; set C_b [expr {$Bb/$w0}]
    # noise factor (docs/phase_noise.md): tank + pair (Rael-Abidi window) + tail at 2 f0
    set gm [dict get $s gm_pair_s]
    set gamma [expr {$R($id,S_p)/(4*$kT*$gm)}]
    set F_pair [expr {2*$gamma*$I*$Rp/($pi*$V0)}]
    set F_tail [expr {(4.0/9.0)*$R($id,S_tp)*$Rp/(4*$kT)}]
    set F [expr {1 + $F_pair + $F_tail}]
    set Ps [expr {$V0*$V0/(2*$Rp)}]
    set pn [expr {10*log10((2*$F*$kT/$Ps)*(1 + ($f0/(2*$Q_t*$df_hz))**2))}]
    # trnoise check
    set e_dm [expr {10*log10($R($id,tr_dm)/[dict get $s dm_band_a2hz])}]
    set e_cm [expr {10*log10($R($id,tr_cm)/[dict get $s cm_band_a2hz])}]
    set chk [expr {abs($e_dm) <= $tol_db && abs($e_cm) <= $tol_db ? "PASS" : "FAIL"}]
    if {$chk eq "FAIL"} { incr chk_bad }
    set pv [expr {$chk ne "PASS" ? "NOT REPORTED (trnoise check failed)" : ($pn <= $pn_max ? "PASS" : "FAIL")}]
    puts "---- $id"
    puts [format "  core tank bench : f0 %.4f GHz, swing %.3f Vpp (V0 %.3f V), mean core current %.3f mA" [expr {$f0*1e-9}] $R($id,vpp) $V0 [expr {$I*1e3}]]
    puts [format "  static case     : I %.3f mA (target %.3f mA, IREF %.1f uA), V(tail) %.3f V, gm(pair dev) %.2f mS, gm(tail) %.2f mS" \
              [expr {[dict get $s istat_a]*1e3}] [expr {$I*1e3}] [expr {[dict get $s ibias_a]*1e6}] [dict get $s vtail_v] [expr {$gm*1e3}] [expr {[dict get $s gm_tail_s]*1e3}]]
    puts [format "  .noise          : pair device %.3e A^2/Hz at f0 (gamma_eff %.2f); tail path at the pair %.3e A^2/Hz at 2f0 (|H_t|^2 %.3f); tail at 1 MHz %.3e A^2/Hz (info)" \
              $R($id,S_p) $gamma $R($id,S_tp) [dict get $s ht2_2f0] [dict get $s cm_1mhz_a2hz]]
    puts [format "  trnoise check   : diff %.3e vs .noise %.3e A^2/Hz (%+.2f dB, %d bins); cm %.3e vs %.3e (%+.2f dB, %d bins); limit +/-%.1f dB: %s" \
              $R($id,tr_dm) [dict get $s dm_band_a2hz] $e_dm $R($id,tr_dm_bins) $R($id,tr_cm) [dict get $s cm_band_a2hz] $e_cm $R($id,tr_cm_bins) $tol_db $chk]
    puts [format "  tank at f0      : Rp %.1f ohm diff, L %.3f nH, Q_L %.2f (spiral Y11 bench Q(2.4 GHz, %d C) %s), bank %.3f pF Q_bank %.1f -> Q_t %.2f" \
              $Rp [expr {$L_h*1e9}] $Q_L $tc [expr {[info exists qbench($tc)] ? $qbench($tc) : "n/a"}] [expr {$C_b*1e12}] $Q_b $Q_t]
    puts [format "  noise factor    : F = 1 + %.3f (pair) + %.3f (tail, 2 f0) = %.3f (%.2f dB; hand analysis assumed %.0f)" $F_pair $F_tail $F [expr {10*log10($F)}] $f_hand]
    puts [format "  Leeson          : Ps %.3f mW, T %.2f K -> pn_1m %.2f dBc/Hz, limit <= %g (brief %s): %s" [expr {$Ps*1e3}] $T $pn $pn_max $pn_brief $pv]
    # a figure whose noise sizing is not proven is not a figure of record
    if {$chk eq "PASS"} { lappend lines [list pn_1m $id [format %.2f $pn] dBc/Hz] } else { lappend lines "# FAIL $id: trnoise check out of tolerance, pn_1m not reported" }
    lappend lines [format "# info %s F %.3f F_pair %.3f F_tail %.3f Q_t %.2f Q_L %.2f Rp_ohm %.1f Ps_mW %.4f Vpp %.4f f0_GHz %.4f trnoise_dB %+.2f/%+.2f %s (tol +/-%.1f)" \
                       $id $F $F_pair $F_tail $Q_t $Q_L $Rp [expr {$Ps*1e3}] $R($id,vpp) [expr {$f0*1e-9}] $e_dm $e_cm $chk $tol_db]
    lappend details [list $id [format %.5g $f0] [format %.4f $R($id,vpp)] [format %.5g $I] [format %.5g [dict get $s istat_a]] [format %.5g $gm] [format %.4g $gamma] \
                         [format %.4g $R($id,S_p)] [format %.4g $R($id,S_tp)] [format %.4g [dict get $s cm_1mhz_a2hz]] [format %+.3f $e_dm] [format %+.3f $e_cm] $chk \
                         [format %.2f $Rp] [format %.4f [expr {$L_h*1e9}]] [format %.3f $Q_L] [format %.2f $Q_b] [format %.3f $Q_t] \
                         [format %.4f $F_pair] [format %.4f $F_tail] [format %.4f $F] [format %.5g $Ps] [format %.2f $pn] $pv]
}
set res [file join $out results.tsv]
set f [open $res.tmp w]
puts $f "# phase-noise bench of record (scripts/run_noise_bench.tcl --$form[expr {$trn_scale != 1 ? ", FAULT INJECTION trnoise x $trn_scale" : ""}]): row_id corner value unit; # info lines are not spec rows"
foreach l $lines { puts $f $l }
close $f
file rename -force $res.tmp $res
set f [open [file join $out details.tsv] w]
puts $f "# run f0_hz vpp_v icore_a istatic_a gm_pair_s gamma_eff S_pair_a2hz S_tail_2f0_a2hz S_cm_1mhz_a2hz trn_err_dm_db trn_err_cm_db trn_check Rp_ohm L_nH Q_L Q_bank Q_t F_pair F_tail F Ps_w pn_1m_dbchz pn_verdict"
foreach l $details { puts $f [join $l \t] }
close $f
puts "[llength $runs] run(s), $jobs ngspice job(s) in parallel: $wall s; results: $res"
if {$bad} { puts "run_noise_bench: $bad run(s) failed"; exit 1 }
if {$chk_bad} { puts "run_noise_bench: FAIL: $chk_bad trnoise check(s) outside +/-$tol_db dB: the trnoise sources do not reproduce the .noise density"; exit 1 }
exit 0
