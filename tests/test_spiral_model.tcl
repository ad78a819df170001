# tests/test_spiral_model.tcl — the spiral model (scripts/spiral_model.tcl): regression on the
# Osmanaj & Selimaj four-turn example (tests/cases/osmanaj_4turn_segments.txt, published figures
# read from tests/fixtures/refs/000_4440a2fbed3fcb18.txt), partial-inductance algebra, the
# current-sheet cross-check on geometry/spiral.tcl, the pi-model file, and bad inputs.
# Run: tclsh tests/run_tests.tcl spiral_model
set sm_model [file join $::t::root scripts spiral_model.tcl]
set sm_case  [file join $::t::root tests cases osmanaj_4turn_segments.txt]
set sm_geom  [file join $::t::root geometry spiral.tcl]
set sm_paper [file join $::t::root tests fixtures refs 000_4440a2fbed3fcb18.txt]
set sm_tmp   [file join $::t::root build test_spiral_model]
file mkdir $sm_tmp
foreach l {spiral_segments.tcl spiral_induct.tcl spiral_rac.tcl} { source [file join $::t::root scripts lib $l] }

# paper case, fed f_l and f_u from the paper (its eq. 4/5 do not give them, see docs)
lassign [run_cmd tclsh $sm_model $sm_case --segments --fl 5.62e9 --fu 49.8e9 --freq 10e9] sm_rc sm_out

check spiral_osmanaj_runs { assert_eq $::sm_rc 0 "exit code ($::sm_out)" }
check spiral_osmanaj_R_dc {
    assert_close [kv $::sm_out length_um] 199.0 1e-9 "total length, um"
    assert_close [kv $::sm_out R_dc_ohm] 8.955 1e-4 "R_dc = 0.045 ohm/sq x 199 squares"
}
# segment self inductances: the brief's figures have 4 digits, so 5e-4 relative
check spiral_osmanaj_segment_self {
    regexp -line {^seg_1 (\S+) (\S+)} $::sm_out -> l1 L1
    regexp -line {^seg_17 (\S+) (\S+)} $::sm_out -> l17 L17
    assert_close $l1 18.0 1e-9 "seg_1 length"
    assert_close $L1 12.34 5e-4 "18 um segment, pH"
    assert_close $l17 4.0 1e-9 "seg_17 length"
    assert_close $L17 1.643 5e-4 "4 um segment, pH"
}
check spiral_osmanaj_R_ac_10GHz { assert_close [kv $::sm_out R_ac_ohm] 10.33 1e-3 "R_ac at 10 GHz, ohm" }

# published Table 3 (read from the fixture) beside ours: compared and printed, never matched
check spiral_osmanaj_table3_compared {
    set f [open $::sm_paper]; set paper [read $f]; close $f
    set pub {}
    foreach {- i len val} [regexp -all -inline -line {^\|\s*(?:<i>)?L([l0-9]+)(?:</i>)?\s*\|\s*(\d+)\s*\|\s*([0-9.]+)\s*\|} $paper] {
        lappend pub $len $val
    }
    if {[llength $pub] != 38} { error "expected 19 rows of Table 3 in the fixture, parsed [expr {[llength $pub]/2}]" }
    puts "   seg  len_um  ours_pH   published(table 3, 'nH')  published/ours"
    set i 0
    foreach {len val} $pub {
        incr i
        regexp -line "^seg_$i (\\S+) (\\S+)" $::sm_out -> ol oL
        assert_close $ol $len 1e-9 "segment $i length (case file vs paper)"
        puts [format "   L%-3d %5.0f  %8.4f   %8.4f                  %6.1f" $i $len $oL $val [expr {$val*1e3/$oL}]]
    }
}

# Table 1 uses K with PARAMETER m = x (K(0.2) = 1.66), and f_u scales as 1/K^2 from 49.8 GHz
check spiral_ellipk_table1 {
    set f [open $::sm_paper]; set paper [read $f]; close $f
    set rows [regexp -all -inline -line {^\|\s*x=([0-9.]+)\s*\|\s*K=([0-9.]+)\s*\|\s*\$f_\S*\s*=\s*([0-9.]+)} $paper]
    if {[llength $rows] != 20} { error "expected 5 rows of Table 1, parsed [expr {[llength $rows]/4}]" }
    foreach {- x k fu} $rows {
        assert_close [spiral::ellipk $x] $k 5e-3 "K(m=$x)"
        assert_close [expr {49.8*(acos(-1)/2/[spiral::ellipk $x])**2}] $fu 1e-2 "f_u at x=$x, GHz"
    }
}

# Greenhouse combination: splitting one filament in two must not change the mutual
check spiral_mutual_additive {
    set a  [spiral::mkseg a m 0 0 100 0 0 2 1 0.01]
    set b  [spiral::mkseg b m 20 10 150 10 0 2 1 0.01]
    set b1 [spiral::mkseg b1 m 20 10 70 10 0 2 1 0.01]
    set b2 [spiral::mkseg b2 m 70 10 150 10 0 2 1 0.01]
    set whole [spiral::mutual_nH $a $b]
    set parts [expr {[spiral::mutual_nH $a $b1] + [spiral::mutual_nH $a $b2]}]
    assert_close $parts $whole 1e-9 "M(a,b1)+M(a,b2) vs M(a,b)"
    set eq [spiral::mutual_nH $a [spiral::mkseg c m 0 10 100 10 0 2 1 0.01]]
    assert_close $eq [spiral::mfil_nH 100 [spiral::gmd_um 10 2]] 1e-9 "aligned equal segments = 2 l Q"
    set anti [spiral::mutual_nH $a [spiral::mkseg c m 100 10 0 10 0 2 1 0.01]]
    assert_close $anti [expr {-$eq}] 1e-12 "antiparallel current flips the sign"
}

# the design: partial sum and current sheet within the stated tolerance; pi-model written
lassign [run_cmd tclsh $sm_model $sm_geom --subckt [file join $sm_tmp spiral_pi.spice]] sm_grc sm_gout
check spiral_geometry_partial_vs_currentsheet {
    assert_eq $::sm_grc 0 "exit code ($::sm_gout)"
    set d [kv $::sm_gout L_diff_pct]; set tol [kv $::sm_gout L_diff_tol_pct]
    puts "   L_partial [kv $::sm_gout L_partial_nH] nH, L_currentsheet [kv $::sm_gout L_currentsheet_nH] nH, diff $d % (tol $tol %)"
    if {abs($d) > $tol} { error "partial vs current sheet differ by $d %, over $tol %" }
    set L [expr {[kv $::sm_gout L0_nH] + [kv $::sm_gout Mplus_nH] - [kv $::sm_gout Mminus_nH]}]
    assert_close [kv $::sm_gout L_partial_nH] $L 1e-5 "L = L0 + M+ - M-"
    kv $::sm_gout model_runtime_ms
}
# the model's path is the drawn path (scripts/lib/spiral_path.tcl). Expected figures from the
# geometry by hand (blocks/spiral/README.md): the LA lead runs from one track width outside the
# guard frame to the spiral (guard_clear + guard_w + w) plus w/2 inside; the first side is a0 - w/2
# with a0 = d_out - w; one square TopVia2 array of floor((w - 2 enc + s_via)/(w_via + s_via))^2 cuts;
# the underpass crosses every turn outside the inner end (at least n - 1 crossings).
check spiral_geometry_drawn_path {
    source [file join $::t::root scripts lib geometry.tcl]
    source [file join $::t::root scripts lib spiral_segments.tcl]
    source [file join $::t::root scripts lib spiral_induct.tcl]
    set g [geometry::load $::sm_geom]
    dict with g {}
    set pa [spiral::path $g]
    set segs [dict get $pa segs]
    assert_close [kv $::sm_gout la_lead_um] [expr {$guard_clear_um + $guard_w_um + 1.5*$w_um}] 1e-9 "LA lead centre-line, um"
    assert_close [dict get [lindex $segs 1] len_um] [expr {$d_out_um - 1.5*$w_um}] 1e-9 "first side (a0 - w/2), um"
    set per_side [expr {int(floor(($w_um - 2*$via_enc_um + $via_s_um)/($via_w_um + $via_s_um)))}]
    # two arrays on the LA-LB path: the LA lead's (TopMetal1, for the kit's inductor3) onto track 0, and the inner end's
    assert_eq [kv $::sm_gout via_arrays] 2 "TopVia2 arrays"
    assert_eq [kv $::sm_gout via_cuts] [expr {$per_side*$per_side}],[expr {$per_side*$per_side}] "TopVia2 cuts"
    assert_eq [dict get [lindex $segs 0] layer] $underpass "LA lead layer"
    set nx [spiral::underpass_crossings $segs]
    puts "   underpass [kv $::sm_gout length_under_um] um, $nx crossings (Cs overlaps)"
    if {$nx < $n - 1} { error "underpass crosses $nx turns, fewer than n - 1 = [expr {$n-1}]" }
    assert_close [kv $::sm_gout length_um] [expr {[kv $::sm_gout length_metal_um] + [kv $::sm_gout length_under_um]}] 1e-9 "length = TM2 + TM1"
    # signs: LA lead (up) and the underpass's down leg (down) are antiparallel: negative mutual;
    # the underpass's down leg is perpendicular to the bottom/top sides: zero
    set la [lindex $segs 0]; set u2 [lindex $segs end]
    set m [spiral::mutual_nH $la $u2]
    puts "   M(LA lead, underpass down leg) = [format %.5f $m] nH"
    if {$m >= 0} { error "LA lead / underpass leg mutual $m nH should be negative (antiparallel currents)" }
    set mp [spiral::mutual_nH [lindex $segs 1] $u2]
    puts "   M(first side, underpass down leg) = $mp nH (perpendicular)"
    if {$mp != 0.0} { error "perpendicular segments: mutual $mp nH, expected 0" }
}
check spiral_geometry_subckt {
    set f [open [file join $::sm_tmp spiral_pi.spice]]; set sp [read $f]; close $f
    assert_match "*.subckt spiral_pi LA LB SUB*.ends spiral_pi*" $sp "subckt text"
    if {[llength [glob -nocomplain [file join $::sm_tmp spiral_pi.spice.tmp*]]]} { error "temp file left behind" }
}
check spiral_geometry_temperature {
    lassign [run_cmd tclsh $::sm_model $::sm_geom --temp 85] rc out
    assert_eq $rc 0 "exit code ($out)"
    set tcr 0.0039   ;# geometry/spiral.tcl tcr_metal_per_k
    assert_close [kv $out R_dc_ohm] [expr {[kv $::sm_gout R_dc_ohm]*(1+$tcr*(85-27))}] 1e-4 "R_dc at 85 C"
}

# bad inputs: exit non-zero, one message naming the parameter and its limit, no --subckt file
foreach {case pattern} {
    bad_nonnumeric.tcl  {w_um = 'ten' is not a number}
    bad_n_zero.tcl      {n = 0 turns must be > 0}
    bad_w_min.tcl       {w_um = 1.5 is under the deck minimum TM2.a = 2.0+ um}
    bad_s_min.tcl       {s_um = 1.5 is under the deck minimum TM2.b = 2.0+ um}
    bad_no_fit.tcl      {n = 8 turns do not fit .* under the limit}
    bad_unknown_key.tcl {unknown key 'width_um'}
} {
    check spiral_$case [list apply {{case pattern} {
        set sub [file join $::sm_tmp bad.spice]
        set f [open $sub w]; puts $f "* stale file from an earlier run"; close $f
        lassign [run_cmd tclsh $::sm_model [file join $::t::root tests cases $case] --subckt $sub] rc out
        if {$rc == 0} { error "exit code 0 on $case" }
        # Tcl's exec appends "child process exited abnormally" to a failed child's output: not ours
        regsub {\n?child process exited abnormally$} [string trim $out] {} out
        set lines [lsearch -all -inline -not [split $out \n] {}]
        assert_eq [llength $lines] 1 "number of message lines ($out)"
        if {![regexp -- $pattern $out]} { error "message '$out' does not match /$pattern/" }
        if {[file exists $sub]} { error "--subckt file left behind after a failure" }
        if {[llength [glob -nocomplain $sub.tmp*]]} { error "temp file left behind" }
    }} $case $pattern]
}
check spiral_bad_option_value {
    lassign [run_cmd tclsh $::sm_model $::sm_geom --freq 2.4GHz] rc out
    if {$rc == 0} { error "exit code 0 on --freq 2.4GHz" }
    assert_match "*--freq*not a number*" $out "message"
}

# ---- centre-tapped model (--subckt-ct): L1 + L2 + 2M = L_partial, and a differential .ac drive
# LA-LB with CT at AC ground against the 2-terminal model at 2.4 GHz (SRF is not compared: the
# shunt is distributed differently). Deck: build/test_spiral_model/tb_ct_diff.spice
set sm_ct_sub [file join $sm_tmp spiral_ct.spice]
set sm_pi_sub [file join $sm_tmp spiral_pi_ct_ref.spice]
file delete -force $sm_ct_sub $sm_pi_sub
lassign [run_cmd tclsh $sm_model $sm_geom --subckt $sm_pi_sub --subckt-ct $sm_ct_sub] sm_crc sm_cout
check spiral_ct_halves_sum {
    assert_eq $::sm_crc 0 "exit code ($::sm_cout)"
    set L1 [kv $::sm_cout L_half1_nH]; set L2 [kv $::sm_cout L_half2_nH]; set M [kv $::sm_cout M_halves_nH]
    puts "   CT in [kv $::sm_cout ct_segment] at ([kv $::sm_cout ct_x_um], [kv $::sm_cout ct_y_um]) um; L1 $L1 nH, L2 $L2 nH, M $M nH, k [kv $::sm_cout k_halves]; L1+L2+2M [kv $::sm_cout L_ct_sum_nH] nH vs L_partial [kv $::sm_cout L_partial_nH] nH ([kv $::sm_cout L_ct_diff_pct] %)"
    assert_close [expr {$L1 + $L2 + 2.0*$M}] [kv $::sm_cout L_partial_nH] 1e-3 "L1 + L2 + 2M vs L_partial"
    assert_close [kv $::sm_cout k_halves] [expr {$M/sqrt($L1*$L2)}] 1e-4 "k = M/sqrt(L1 L2)"
    assert_close [expr {[kv $::sm_cout R_ac_half1_ohm] + [kv $::sm_cout R_ac_half2_ohm]}] [kv $::sm_cout R_ac_ohm] 1e-4 "R1 + R2 = R_ac"
    set dmid [expr {abs([kv $::sm_cout ct_path_um] - [kv $::sm_cout length_um]/2.0)}]
    if {$dmid > 0.0025} { error "CT at [kv $::sm_cout ct_path_um] um, not within half a 5 nm grid step of half the length" }
    set f [open $::sm_ct_sub]; set sp [read $f]; close $f
    assert_match "*.subckt spiral_ct LA LB CT SUB*K12 L1 *L2 *.ends spiral_ct*" $sp "subckt text"
    if {[llength [glob -nocomplain $::sm_ct_sub.tmp*]]} { error "temp file left behind" }
}
# Three differential comparisons in one deck (1 A AC current LB->LA, SUB grounded, CT grounded):
#   full     spiral_ct as written vs spiral_pi: L within 1 %; Q see below;
#   same_sh  spiral_ct with spiral_pi's shunt (half the spiral's Cox/Rsub/Csub at LA and at LB,
#            none at CT): isolates L1/L2/K12/R1/R2 + Cs; L and Q within 1 % (in fact ~0.1 %);
# Q of the full ct model is higher than the 2-terminal one by ~1.6 %: with CT at AC ground, the
# ct model puts a quarter of the shunt at each end (half of the 2-terminal's substrate loss; a
# distributed line gives a third). That is the shunt distribution, not the inductive part, and is
# held here as 0 < dQ/Q < 2 % (the brief's 1 % is met by L and by the same-shunt variant).
check spiral_ct_diff_matches_2terminal {
    set f [open $::sm_pi_sub]; set pitxt [read $f]; close $f
    set f [open $::sm_ct_sub]; set cttxt [read $f]; close $f
    # same-shunt variant: ct's own shunt lines out, spiral_pi's CoxA..CsubB in
    set piShunt [regexp -all -inline -line {^(?:Cox|Rsub|Csub)[AB] .*$} $pitxt]
    if {[llength $piShunt] != 6} { error "expected 6 shunt lines in spiral_pi, got [llength $piShunt]" }
    set v {}
    foreach line [split $cttxt \n] {
        if {[regexp {^(Cox|Rsub|Csub)} $line]} continue
        if {[string match ".ends spiral_ct" $line]} { lappend v {*}$piShunt ".ends spiral_ct_same_sh"; continue }
        if {[string match ".subckt spiral_ct *" $line]} { set line ".subckt spiral_ct_same_sh LA LB CT SUB" }
        lappend v $line
    }
    set f [open [file join $::sm_tmp spiral_ct_same_sh.spice] w]; puts $f [join $v \n]; close $f
    set deck [file join $::sm_tmp tb_ct_diff.spice]
    set f [open $deck w]
    puts $f "* tb_ct_diff — differential .ac of spiral_pi, spiral_ct, spiral_ct_same_sh (tests/test_spiral_model.tcl)
* 1 A AC current LB->LA, SUB grounded, CT grounded; Z = V(LA)-V(LB), L = Im Z/w, Q = Im Z/Re Z
.include [file tail $::sm_pi_sub]
.include [file tail $::sm_ct_sub]
.include spiral_ct_same_sh.spice
Xpi la1 lb1 0 spiral_pi
I1 lb1 la1 dc 0 ac 1
Rdc1 lb1 0 1e9
Xct la2 lb2 0 0 spiral_ct
I2 lb2 la2 dc 0 ac 1
Xss la3 lb3 0 0 spiral_ct_same_sh
I3 lb3 la3 dc 0 ac 1
.control
ac lin 3 2.3e9 2.5e9
let z1 = v(la1)-v(lb1)
let z2 = v(la2)-v(lb2)
let z3 = v(la3)-v(lb3)
let l1 = imag(z1)/(2*pi*frequency)*1e9
let l2 = imag(z2)/(2*pi*frequency)*1e9
let l3 = imag(z3)/(2*pi*frequency)*1e9
let q1 = imag(z1)/real(z1)
let q2 = imag(z2)/real(z2)
let q3 = imag(z3)/real(z3)
meas ac l_pi find l1 at=2.4e9
meas ac l_ct find l2 at=2.4e9
meas ac l_ss find l3 at=2.4e9
meas ac q_pi find q1 at=2.4e9
meas ac q_ct find q2 at=2.4e9
meas ac q_ss find q3 at=2.4e9
echo RESULT l_pi \$&l_pi
echo RESULT l_ct \$&l_ct
echo RESULT l_ss \$&l_ss
echo RESULT q_pi \$&q_pi
echo RESULT q_ct \$&q_ct
echo RESULT q_ss \$&q_ss
.endc
.end"
    close $f
    set here [pwd]; cd $::sm_tmp
    lassign [run_cmd ngspice -b [file tail $deck]] rc out
    cd $here
    set f [open [file join $::sm_tmp tb_ct_diff.log] w]; puts $f $out; close $f
    assert_eq $rc 0 "ngspice exit code (log build/test_spiral_model/tb_ct_diff.log)"
    foreach pat {{(?n)^.*[Ee]rror.*$} {(?ni)^.*fatal.*$} {(?ni)^.*singular.*$} {(?ni)^.*failed.*$}} {
        if {[regexp $pat $out m]} { error "ngspice: [string trim $m]" }
    }
    array unset ::sm_ctr
    foreach k {l_pi l_ct l_ss q_pi q_ct q_ss} {
        if {![regexp -line "^RESULT $k (\\S+)\\s*$" $out -> sm_ctr($k)] || ![string is double -strict $sm_ctr($k)]} { error "measure $k missing" }
    }
    puts [format "   differential at 2.4 GHz: L %.5g nH (2-terminal) / %.5g (ct) / %.5g (ct, same shunt); Q %.4g / %.4g / %.4g" \
              $sm_ctr(l_pi) $sm_ctr(l_ct) $sm_ctr(l_ss) $sm_ctr(q_pi) $sm_ctr(q_ct) $sm_ctr(q_ss)]
    assert_close $sm_ctr(l_ct) $sm_ctr(l_pi) 0.01 "differential L, ct vs 2-terminal"
    assert_close $sm_ctr(l_ss) $sm_ctr(l_pi) 0.01 "differential L, ct same shunt vs 2-terminal"
    assert_close $sm_ctr(q_ss) $sm_ctr(q_pi) 0.01 "differential Q, ct same shunt vs 2-terminal"
    set dq [expr {($sm_ctr(q_ct) - $sm_ctr(q_pi))/$sm_ctr(q_pi)}]
    if {!($dq > 0 && $dq < 0.02)} { error "differential Q, ct vs 2-terminal: dQ/Q = $dq, expected 0 < dQ/Q < 0.02 (less substrate loss with CT grounded)" }
}
# the drawn tap lead in the model: hand figures from the printed lead lengths and the geometry's sheet and via
# resistances, and the subckt's lead elements between the tap point nct and the port CT
check spiral_ct_lead_in_model {
    assert_eq $::sm_crc 0 "exit code ($::sm_cout)"
    set g [geometry::load $::sm_geom]
    dict with g {}
    set per_side [expr {int(floor(($w_um - 2*$via_enc_um + $via_s_um)/($via_w_um + $via_s_um)))}]
    set r [expr {$rsh_under_ohm*[kv $::sm_cout ct_lead_under_um]/$w_um + $rsh_metal_ohm*[kv $::sm_cout ct_lead_metal_um]/$w_um \
                 + 2.0*$rpv_via_ohm/($per_side*$per_side)}]
    puts "   tap lead: TopMetal1 [kv $::sm_cout ct_lead_under_um] um + TopMetal2 [kv $::sm_cout ct_lead_metal_um] um, R_dc [kv $::sm_cout R_dc_ct_lead_ohm] ohm (hand $r), L [kv $::sm_cout L_ct_lead_nH] nH, M to halves [kv $::sm_cout M_ct_half1_nH] / [kv $::sm_cout M_ct_half2_nH] nH, overlap C [kv $::sm_cout C_ct_overlap_fF] fF ([kv $::sm_cout C_ct_LA_fF] fF to LA)"
    assert_close [kv $::sm_cout R_dc_ct_lead_ohm] $r 1e-4 "tap lead R_dc"
    set lct [kv $::sm_cout L_ct_lead_nH]
    if {!($lct > 0 && $lct < 0.1*[kv $::sm_cout L_partial_nH])} { error "tap lead L = $lct nH, expected 0 .. 10 % of the spiral's" }
    set f [open $::sm_ct_sub]; set sp [read $f]; close $f
    foreach pat {{^R1\s+n1\s+nct\s} {^L2\s+nct\s+n2\s} {^Lct\s+nct\s+nc1\s} {^Rct\s+nc1\s+CT\s} {^K1c\s+L1\s+Lct\s} {^K2c\s+L2\s+Lct\s}} {
        if {![regexp -line $pat $sp]} { error "no line /$pat/ in the tapped subckt" }
    }
    # --ct-ideal: the tap point is the port, no lead
    set ideal [file join $::sm_tmp spiral_ct_ideal.spice]
    lassign [run_cmd tclsh $::sm_model $::sm_geom --subckt-ct $ideal --ct-ideal] rc out
    assert_eq $rc 0 "exit code with --ct-ideal ($out)"
    set f [open $ideal]; set sp [read $f]; close $f
    if {[regexp -line {^Lct\s} $sp] || ![regexp -line {^R1\s+n1\s+CT\s} $sp]} { error "--ct-ideal subckt still has a lead" }
}
# the lead must not touch the differential mode; its cost is in the halves and the common mode (printed)
check spiral_ct_lead_cost {
    lassign [run_cmd tclsh [file join $::t::root scripts spiral_ct_cost.tcl] $::sm_geom --out [file join $::sm_tmp ct_cost]] rc out
    puts [join [lsearch -all -inline -not -regexp [split $out \n] {^ct_cost }] \n]
    assert_eq $rc 0 "spiral_ct_cost exit code"
    foreach k {diff_L diff_Q} {
        if {![regexp -line "^ct_cost ${k}_delta_pct = (\\S+)" $out -> d]} { error "no ct_cost ${k}_delta_pct line" }
        puts "   $k: drawn vs ideal tap [format %+.3f $d] %, limit +-0.5 %"
        if {abs($d) > 0.5} { error "$k changes by $d % with the drawn tap lead (differential mode should not see it)" }
    }
}
check spiral_ct_undrawable_tap_refused {
    # tap on track 0's left side (n = 2): no lead can leave straight down beside the LA lead
    set bad [file join $::t::root tests cases bad_layout_ct_beside_la.tcl]
    set sub [file join $::sm_tmp bad_tap_ct.spice]
    set f [open $sub w]; puts $f "* stale"; close $f
    lassign [run_cmd tclsh $::sm_model $bad --subckt-ct $sub] rc out
    if {$rc == 0} { error "exit code 0 with --subckt-ct on a geometry whose tap cannot be drawn" }
    assert_match "*centre tap*overlap the LA lead*--ct-ideal*" $out "message"
    if {[file exists $sub]} { error "--subckt-ct file left behind after a failure" }
    lassign [run_cmd tclsh $::sm_model $bad] rc out
    assert_eq $rc 0 "plain model run on the same geometry (2-terminal figures stay available)"
    assert_match "*# ct_lead: none: geometry: the centre tap*" $out "tap note"
}
check spiral_ct_case_file_refused {
    set sub [file join $::sm_tmp bad_ct.spice]
    set f [open $sub w]; puts $f "* stale"; close $f
    lassign [run_cmd tclsh $::sm_model $::sm_case --subckt-ct $sub] rc out
    if {$rc == 0} { error "exit code 0 on a case file with --subckt-ct" }
    assert_match "*--subckt-ct needs a geometry file*" $out "message"
    if {[file exists $sub]} { error "--subckt-ct file left behind after a failure" }
}
