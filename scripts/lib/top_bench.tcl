# scripts/lib/top_bench.tcl — shared by the two runners of the ablo_top benches of record
# (scripts/run_top_benches.tcl = plain ngspice, scripts/run_top_cace.tcl = CACE): the condition sets,
# the spiral models, netlisting, the CACE{...} substitution, parallel ngspice jobs, reading the .data
# lines the templates write, and turning raw per-run figures into spec rows (`row_id corner value unit`).
# Both runners call topb::rows on the same kind of records, so the tables are computed by one code path.
# Usage: source scripts/lib/top_bench.tcl
namespace eval topb {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # templates (cace/templates/*.sch) and the columns each writes to CACE{simpath}/CACE{filename}_CACE{N}.data
    variable columns
    array set columns {
        tb_top_static  {f_hz vpp icore_a iact_a duty_pct fdrift nclk nin}
        tb_top_startup {tsf_s tsa_s iavg_a f_fin_hz v_fin iact_a ioffpre_a ioffend_a tdelay_s ncyc ioffmid_a}
        tb_top_off     {ioff_a}
    }
    # condition names every template uses (CACE conditions of cace/ablo_top.yaml)
    variable conds {mos cap res vdd temperature lscale code seed}
    variable band_lo_ghz 2.30
    variable band_hi_ghz 2.55
    variable n_per 24           ;# periods the static bench measures over (its header)
    # duty rows are held with the tank in 2.25-2.60 GHz (spec rows duty_corner/duty_mc conditions: the band of
    # use with margin); outside it CLK must only toggle on every cycle (checked, figure printed for information)
    variable duty_f_lo 2.25
    variable duty_f_hi 2.60
}

# ---- corner names: MOS_CAP_RES_VDD_T_Lx (e.g. ss_wcs_wcs_1.08V_85C_L1.05); Monte Carlo (mismatch
# libraries): mc_seedN. On nominal corners the seed only fixes the start-up noise (seed 1 throughout).
proc topb::is_mc {c} { string match *mismatch* [dict get $c mos] }
proc topb::corner_name {c} {
    if {[is_mc $c]} { return "mc_seed[dict get $c seed]" }
    dict with c {}
    return "${mos}_${cap}_${res}_${vdd}V_${temperature}C_L$lscale"
}
# a condition set from positional values
proc topb::cond {mos cap res vdd temperature lscale code seed} {
    dict create mos $mos cap $cap res $res vdd $vdd temperature $temperature lscale $lscale code $code seed $seed
}
# Monte Carlo set at tt 27 C 1.2 V: kit mismatch libraries, one seed per run
proc topb::mc_cond {seed code} { cond tt_mismatch typ_mismatch typ_mismatch 1.2 27 1 $code $seed }

# ---- spiral models: spiral_ct_T<t>_L<ls>.spice in DIR for every temperature x L scale used.
# L1 and L2 (the halves) are scaled by ls, K unchanged, so the total inductance scales by ls: the +/-5 %
# model margin of docs/hand_analysis.md section 3 (the core runner's L0.95 / L1.05 corners).
proc topb::spiral_models {dir runs} {
    variable root
    file mkdir $dir
    set done {}
    foreach c $runs {
        set t [dict get $c temperature]; set ls [dict get $c lscale]
        set out [file join $dir spiral_ct_T${t}_L$ls.spice]
        if {"$t $ls" in $done} continue
        lappend done "$t $ls"
        set raw [file join $dir raw_T$t.spice]
        # written afresh once per run of the runner (a model left from an older spiral_model.tcl or
        # geometry must never be reused: it was, once, and moved the band by 0.1 %)
        variable fresh
        if {![info exists fresh($raw)]} {
            set fresh($raw) 1
            file delete -force $raw
            if {[catch {exec tclsh [file join $root scripts spiral_model.tcl] [file join $root geometry spiral.tcl] \
                            --temp $t --subckt-ct $raw 2>@1} msg]} { error "spiral_model.tcl --subckt-ct at $t C: $msg" }
        }
        set f [open $raw]; set text [read $f]; close $f
        if {![regexp {\.subckt\s+spiral_ct\s+LA\s+LB\s+CT\s+SUB} $text]} { error "$raw has no '.subckt spiral_ct LA LB CT SUB'" }
        set o {}; set nl 0
        foreach line [split $text \n] {
            if {[regexp -nocase {^(L[12]\s+\S+\s+\S+\s+)([0-9.eE+-]+)n(.*)$} $line -> pre v rest]} {
                set line "$pre[format %.6g [expr {$v*$ls}]]n$rest"; incr nl
            }
            lappend o $line
        }
        if {$nl != 2} { error "$raw: expected the two half inductors L1, L2 (found $nl)" }
        set f [open $out.tmp w]
        puts $f "* written by scripts/lib/top_bench.tcl: spiral_model.tcl --temp $t --subckt-ct, L1 and L2 x $ls"
        puts $f [join $o \n]
        close $f
        file rename -force $out.tmp $out
    }
}

# ---- xschem
proc topb::xschem_ok {net} {
    if {![file exists $net]} { error "xschem wrote no netlist $net" }
    set f [open $net]; set t [read $f]; close $f
    if {[regexp {IS MISSING} $t]} { error "xschem: a symbol is missing in $net" }
    return $t
}
# DUT netlist as CACE makes it: xschem in the schematic folder, top_is_subckt, the project xschemrc.
# BLOCKS: the blocks/ folder to use (a planted fault passes a modified copy).
proc topb::netlist_dut {blocks outdir} {
    set sdir [file join $blocks ablo_top xschem]
    file mkdir $outdir
    set net [file join $outdir ablo_top.spice]
    file delete -force $net
    set here [pwd]; cd $sdir
    set rc [catch {exec xschem -n -s -r -x -q --rcfile [file join $sdir xschemrc] --tcl "set top_is_subckt 1" \
                       -o $outdir -N ablo_top.spice ablo_top.sch 2>@1} msg]
    cd $here
    if {$rc} { error "xschem netlisting of $sdir/ablo_top.sch failed: $msg" }
    set t [xschem_ok $net]
    if {![regexp {\.subckt ablo_top EN BAND\[3\] BAND\[2\] BAND\[1\] BAND\[0\] VDD VSS TANKP TANKN CLK} $t]} {
        error "$net: unexpected ablo_top pin list (see blocks/ablo_top/xschem/ablo_top.sym)"
    }
    return $net
}
# template netlist as CACE makes it (DUT symbol turned primitive beside it, kit xschemrc), with the
# CACE{...} placeholders left in (they pass through xschem unchanged; substituted per run).
proc topb::netlist_template {blocks tmpl outdir} {
    global env
    variable root
    file mkdir $outdir
    set sch [file join $root cace templates $tmpl.sch]
    if {![file exists $sch]} { error "no template $sch" }
    file copy -force $sch [file join $outdir $tmpl.sch]
    set f [open [file join $blocks ablo_top xschem ablo_top.sym]]; set s [read $f]; close $f
    set f [open [file join $outdir ablo_top.sym] w]; puts -nonewline $f [string map {type=subcircuit type=primitive} $s]; close $f
    set kitrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    set here [pwd]; cd $outdir
    set rc [catch {exec xschem -n -s -r -x -q --tcl "append XSCHEM_LIBRARY_PATH :$outdir" --rcfile $kitrc \
                       -o $outdir -N $tmpl.spice $tmpl.sch 2>@1} msg]
    cd $here
    if {$rc} { error "xschem netlisting of $sch failed: $msg" }
    set t [xschem_ok [file join $outdir $tmpl.spice]]
    return $t
}
# CACE{name} -> value (CACE's own substitution, cace/parameter/parameter.py, for plain names); an
# unknown name is an error (CACE would leave it and ngspice would fail later, less clearly)
proc topb::substitute {text vals} {
    set out ""
    set pos 0
    foreach {m name} [regexp -all -inline -indices {CACE\{([^\}]+)\}} $text] {
        lassign $m a b
        set n [string range $text {*}$name]
        if {![dict exists $vals $n]} { error "template uses CACE{$n}, which is no condition" }
        append out [string range $text $pos [expr {$a-1}]] [dict get $vals $n]
        set pos [expr {$b+1}]
    }
    append out [string range $text $pos end]
    return $out
}

# ---- parallel ngspice: JOBS = list of {dir deck}; at most N at once; prints "run k of M" with times
proc topb::run_parallel {jobs n label {timeout_s 3600}} {
    set queue $jobs; set running {}; set k 0; set m [llength $jobs]; set t0 [clock seconds]
    while {[llength $queue] || [llength $running]} {
        while {[llength $running] < $n && [llength $queue]} {
            lassign [lindex $queue 0] dir deck; set queue [lrange $queue 1 end]
            file delete -force [file join $dir rc]
            exec sh -c "cd '$dir' && timeout $timeout_s ngspice -b '$deck' > ngspice.out 2>&1; echo \$? > rc" &
            lappend running $dir
        }
        after 250
        set still {}
        foreach d $running {
            if {[file exists [file join $d rc]] && [file size [file join $d rc]] > 0} {
                incr k
                set el [expr {[clock seconds]-$t0}]
                set eta [expr {$k < $m ? int($el*double($m-$k)/$k) : 0}]
                puts [format "  %s: run %d of %d done (%s), %d s elapsed, ~%d s to go" $label $k $m [file tail $d] $el $eta]
                flush stdout
            } else { lappend still $d }
        }
        set running $still
    }
    return [expr {[clock seconds]-$t0}]
}
# reads a run folder: checks exit code and the log, returns the dict of the template's columns
proc topb::read_run {dir tmpl datafile} {
    variable columns
    set rcf [file join $dir rc]
    set log [file join $dir ngspice.out]
    if {![file exists $rcf]} { error "[file tail $dir]: no exit code (not run)" }
    set f [open $rcf]; set rc [string trim [read $f]]; close $f
    set txt ""
    if {[file exists $log]} { set f [open $log]; set txt [read $f]; close $f }
    if {$rc ne "0"} { error "[file tail $dir]: ngspice exit $rc (log $log)" }
    foreach pat {{(?ni)^.*couldn.t be loaded.*$} {(?ni)^.*unknown model type.*$} {(?ni)^.*fatal.*$}
                 {(?ni)^.*singular matrix.*$} {(?ni)^.*timestep too small.*$} {(?ni)^.*no such vector.*$}} {
        if {[regexp $pat $txt m]} { error "[file tail $dir]: [string trim $m] (log $log)" }
    }
    return [read_data $datafile $tmpl]
}
proc topb::read_data {datafile tmpl} {
    variable columns
    if {![file exists $datafile]} { error "no result file $datafile" }
    set f [open $datafile]; set v [regexp -all -inline {\S+} [read $f]]; close $f
    set cols $columns($tmpl)
    if {[llength $v] != [llength $cols]} { error "$datafile: expected [llength $cols] values ($cols), got '$v'" }
    set d [dict create]
    foreach c $cols x $v {
        if {![string is double -strict $x]} { error "$datafile: $c = '$x' is not a number" }
        dict set d $c $x
    }
    return $d
}

# ---- rows. RECORDS: list of {tmpl conddict valuedict}. Returns {lines notes info}:
#   lines  results in check_spec format {row corner value unit}
#   notes  failure messages (a run that did not start, skipped clock cycles, not settled, ...): each
#          also forces the affected row to a failing value, so check_spec fails with the message printed
#   info   figures printed for information (not spec rows): {what corner value unit}
proc topb::rows {records} {
    variable band_lo_ghz; variable band_hi_ghz; variable n_per
    set lines {}; set notes {}; set info {}
    array set F {}; array set codes {}
    foreach r $records {
        lassign $r tmpl c v
        set cn [corner_name $c]
        switch -- $tmpl {
            tb_top_static {
                set code [dict get $c code]
                set tag "${cn}_c$code"
                set vpp [dict get $v vpp]
                if {[dict get $v f_hz] <= 0 || $vpp < 0.05} {
                    if {$vpp < 0.05} {
                        lappend notes "$tag: core did not start (Vpp [format %.4f $vpp] V after 28 ns; swing limit 0.6 Vpp)"
                    } else {
                        lappend notes "$tag: fewer than 25 rising zero crossings after 28 ns (Vpp [format %.4f $vpp] V): not measured, counted as failed"
                    }
                    lappend lines [list swing $tag 0 Vpp]
                    continue
                }
                set fg [expr {[dict get $v f_hz]*1e-9}]
                if {abs([dict get $v fdrift]) > 2e-4} {
                    lappend notes "$tag: frequency not settled in the window (second half vs first half [format %+.3g [expr {[dict get $v fdrift]*100}]] %, limit 0.02 %)"
                    lappend lines [list band_step $tag 999 MHz]
                }
                set F($cn,$code) $fg; lappend codes($cn) $code
                lappend lines [list swing $tag [format %.4f $vpp] Vpp]
                lappend lines [list i_core $tag [format %.4f [expr {[dict get $v icore_a]*1e3}]] mA]
                lappend lines [list i_active $tag [format %.4f [expr {[dict get $v iact_a]*1e3}]] mA]
                # duty rows (spec conditions): duty_corner over the band of use, tank at duty_f_lo..duty_f_hi
                # GHz; duty_mc at 2.4 GHz (the MC runs' codes near it). Outside that window only toggling is
                # required (every tank cycle one CLK rise); a skipped cycle fails the duty row of the run.
                set drow [expr {[is_mc $c] ? "duty_mc" : "duty_corner"}]
                variable duty_f_lo; variable duty_f_hi
                set inuse [expr {$fg >= $duty_f_lo && $fg <= $duty_f_hi}]
                set nclk [expr {round([dict get $v nclk])}]; set nin [expr {round([dict get $v nin])}]
                if {$nclk != $n_per || $nin != $n_per} {
                    lappend notes "$tag: CLK skipped cycles ($nclk CLK rises for $nin tank cycles in $n_per periods, f [format %.4f $fg] GHz)"
                    lappend lines [list $drow $tag 0 %]
                } elseif {$inuse} {
                    lappend lines [list $drow $tag [format %.3f [dict get $v duty_pct]] %]
                } else {
                    lappend info [list duty_outside_band_pct $tag [format %.3f [dict get $v duty_pct]] %]
                }
                lappend info [list f_GHz $tag [format %.5f $fg] GHz]
            }
            tb_top_startup {
                set tag "${cn}_c[dict get $c code]"
                if {[dict get $v ncyc] < 50} {
                    lappend notes "$tag: core did not start after EN ([expr {int([dict get $v ncyc])}] cycles in the window)"
                    foreach row {t_settle_f t_settle_a} { lappend lines [list $row $tag 9999 ns] }
                    continue
                }
                lappend lines [list t_settle_f $tag [format %.2f [expr {[dict get $v tsf_s]*1e9}]] ns]
                lappend lines [list t_settle_a $tag [format %.2f [expr {[dict get $v tsa_s]*1e9}]] ns]
                lappend lines [list i_avg $tag [format %.4f [expr {[dict get $v iavg_a]*1e6}]] uA]
                # the EN-off remainder is counted at I_end (20-25 ns after EN fell): an upper bound only while
                # the current is still falling toward the off current (template header)
                set ie [dict get $v ioffend_a]; set im [dict get $v ioffmid_a]; set ip [dict get $v ioffpre_a]
                if {$ie > $im || $ie > [dict get $v iact_a]} {
                    lappend notes "$tag: current after EN fell is not decaying (10-15 ns: [format %.3g [expr {$im*1e9}]] nA, 20-25 ns: [format %.3g [expr {$ie*1e9}]] nA, off before EN [format %.3g [expr {$ip*1e9}]] nA): the i_avg remainder would not be an upper bound"
                    lappend lines [list i_avg $tag 9999 uA]
                }
                lappend info [list i_after_en_uA $tag [format %.4f [expr {$ie*1e6}]] uA]
                lappend info [list seq_delay_ns $tag [format %.2f [expr {[dict get $v tdelay_s]*1e9}]] ns]
                lappend info [list f_final_GHz $tag [format %.5f [expr {[dict get $v f_fin_hz]*1e-9}]] GHz]
                lappend info [list vpp_final $tag [format %.4f [dict get $v v_fin]] Vpp]
            }
            tb_top_off {
                set tag $cn
                set ua [format %.5f [expr {[dict get $v ioff_a]*1e6}]]
                if {[dict get $c temperature] == 27} {
                    lappend lines [list i_off $tag $ua uA]
                } else {
                    lappend info [list i_off_info $tag $ua uA]
                }
            }
            default { error "topb::rows: unknown template $tmpl" }
        }
    }
    # band rows per corner (every corner that ran code 15 / code 0), band_step where codes are adjacent
    foreach key [lsort [array names codes]] {
        set cl [lsort -integer -unique $codes($key)]
        if {15 in $cl} { lappend lines [list band_lo $key [format %.5f $F($key,15)] GHz] }
        if {0 in $cl}  { lappend lines [list band_hi $key [format %.5f $F($key,0)] GHz] }
        set step ""
        foreach code $cl {
            set n [expr {$code+1}]
            if {$n ni $cl} continue
            set a $F($key,$code); set b $F($key,$n)
            if {$b >= $a} {
                lappend notes "$key: not monotonic, f(code $n) = $b >= f(code $code) = $a GHz"
                set step 999; continue
            }
            set inb [expr {($a >= $band_lo_ghz && $a <= $band_hi_ghz) || ($b >= $band_lo_ghz && $b <= $band_hi_ghz)}]
            if {!$inb} continue
            set s [expr {($a-$b)*1e3}]
            if {$step eq "" || $s > $step} { set step $s }
        }
        if {$step ne ""} { lappend lines [list band_step $key [format %.3f $step] MHz] }
    }
    return [list $lines $notes $info]
}
# writes FILE atomically: a header, then one tab-separated line per list element
proc topb::write_tsv {file header lines} {
    file mkdir [file dirname $file]
    set f [open $file.tmp w]
    puts $f $header
    foreach l $lines { puts $f [join $l \t] }
    close $f
    file rename -force $file.tmp $file
}
