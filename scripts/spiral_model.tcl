#!/usr/bin/env tclsh
# scripts/spiral_model.tcl — Ablo's spiral model: partial inductance (Grover self + GMD/Greenhouse
# mutual, L = L0 + M+ - M-), Mohan current-sheet cross-check, DC and skin-effect AC resistance
# (Osmanaj & Selimaj eq. 3-5), and the pi-model subcircuit.
# Usage:
#   tclsh scripts/spiral_model.tcl FILE [--freq HZ] [--fl HZ --fu HZ] [--segments]
#                                       [--subckt OUT.spice] [--subckt-ct OUT.spice [--ct-ideal]] [--temp C]
#   FILE: a geometry file (*.tcl, `geom KEY VALUE`, e.g. geometry/spiral.tcl) or a segment-list
#         case file (*.txt, format in scripts/lib/spiral_segments.tcl, e.g. tests/cases/osmanaj_*).
#   --freq   frequency of R_ac and of the pi-model's Rs (default 2.4e9 Hz, the oscillator's)
#   --fl/--fu  skin-effect corner frequencies to use instead of eq. 4/5 from the track
#   --temp   metal temperature in C (default 27): R scales by 1 + tcr_metal_per_k (T - 27)
#   --subckt writes the pi-model .subckt spiral_pi (geometry files only), via a temp file + rename;
#            on any error OUT is removed, so no stale model survives a failed run
#   --subckt-ct writes the centre-tapped .subckt spiral_ct LA LB CT SUB (geometry files only; same
#            temp-file/removal rules): the path is split at half its length (the tap point), each half gets
#            its partial L, R_ac and shunt; the halves' mutual M is a K. Prints L_half1_nH, L_half2_nH,
#            M_halves_nH, k_halves, L_ct_sum_nH (= L1 + L2 + 2M) and L_ct_diff_pct against L_partial_nH
#            and fails if that differs by more than CT_TOL_PCT. The drawn tap lead (spiral::ct_lead) sits
#            between the tap point and the port CT: its R, partial L, mutual with each half (K1c, K2c),
#            its overlap C under the tracks and its own Cox (R_dc_ct_lead_ohm .. Cox_ct_lead_fF lines).
#            Refused (exit 1) if the geometry's tap lead cannot be drawn. See docs/spiral_centre_tap.md.
#   --ct-ideal with --subckt-ct: no lead, the tap point is the port CT (for scripts/spiral_ct_cost.tcl)
# Geometry files also print the tap point and lead (ct_segment .. ct_port_order) whenever it can be drawn.
# Prints one `key = value unit` line per figure; exits 1 with one message on any bad input.
set t_start [clock microseconds]
set libdir [file join [file dirname [file normalize [info script]]] lib]
foreach l {geometry.tcl spiral_segments.tcl spiral_induct.tcl spiral_rac.tcl spiral_pi.tcl} { source [file join $libdir $l] }

set T_NOM_C 27.0            ;# temperature of the kit's RPSQ figures (ngspice TNOM)
set L_TOL_PCT 10.0          ;# partial vs current-sheet tolerance: Mohan's fit is quoted at a few %
                            ;# (worst ~8 %) and it ignores the underpass, which the partial sum counts
set CT_TOL_PCT 0.1          ;# L1 + L2 + 2M vs L_partial: only the cut segment's Grover self term
                            ;# vs its two pieces + their end-to-end mutual differs (~0.02 %)

proc die {msg} {
    global tmpfile subckt subckt_ct
    if {[info exists tmpfile] && [file exists $tmpfile]} { file delete $tmpfile }
    # a failed run leaves no subckt behind, not even a stale one from an earlier run
    if {[info exists subckt] && $subckt ne "" && [file exists $subckt]} { file delete $subckt }
    if {[info exists subckt_ct] && $subckt_ct ne "" && [file exists $subckt_ct]} { file delete $subckt_ct }
    puts stderr "spiral_model: $msg"
    exit 1
}
proc out {key value unit} { puts [format "%-18s = %s %s" $key $value $unit] }
proc num {name v} {
    if {![string is double -strict $v]} { die "$name = '$v' is not a number" }
    return $v
}

# ---------------------------------------------------------------- arguments
set file ""; set freq 2.4e9; set fl ""; set fu ""; set want_segs 0; set subckt ""; set subckt_ct ""; set temp $T_NOM_C; set ct_ideal 0
for {set i 0} {$i < $argc} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        --freq     { set freq [num --freq [lindex $argv [incr i]]] }
        --fl       { set fl   [num --fl   [lindex $argv [incr i]]] }
        --fu       { set fu   [num --fu   [lindex $argv [incr i]]] }
        --temp     { set temp [num --temp [lindex $argv [incr i]]] }
        --segments { set want_segs 1 }
        --subckt   { set subckt [lindex $argv [incr i]]; if {$subckt eq ""} { die "--subckt needs a file name" } }
        --subckt-ct { set subckt_ct [lindex $argv [incr i]]; if {$subckt_ct eq ""} { die "--subckt-ct needs a file name" } }
        --ct-ideal { set ct_ideal 1 }
        default {
            if {[string match -* $a]} { die "unknown option '$a'" }
            if {$file ne ""} { die "only one FILE allowed (got '$file' and '$a')" }
            set file $a
        }
    }
}
if {$file eq ""} { die "usage: spiral_model.tcl FILE \[--freq HZ\] \[--fl HZ --fu HZ\] \[--segments\] \[--subckt OUT\] \[--subckt-ct OUT \[--ct-ideal\]\] \[--temp C\]" }
if {$ct_ideal && $subckt_ct eq ""} { die "--ct-ideal needs --subckt-ct OUT" }
if {$freq <= 0} { die "--freq = $freq must be > 0 Hz" }
foreach {n v} [list --fl $fl --fu $fu] { if {$v ne "" && $v <= 0} { die "$n = $v must be > 0 Hz" } }
if {$temp < -273.15} { die "--temp = $temp is below absolute zero (-273.15 C)" }

# ---------------------------------------------------------------- segments
set is_geom [string equal [file extension $file] .tcl]
if {$is_geom} {
    if {[catch {geometry::load $file} g]} { die $g }
    if {[catch {spiral::segments_from_geometry $g} segs]} { die $segs }
    set chained 1
    set tcr [dict get $g tcr_metal_per_k]
} else {
    if {[catch {spiral::segments_from_case $file} r]} { die $r }
    lassign $r segs chained
    set tcr ""
    if {$subckt ne ""} { die "--subckt needs a geometry file (a case file has no stack heights)" }
    if {$subckt_ct ne ""} { die "--subckt-ct needs a geometry file (a case file has no stack heights)" }
    if {$temp != $T_NOM_C} { die "--temp needs tcr_metal_per_k, which only a geometry file gives" }
}
set rt [expr {$tcr eq "" ? 1.0 : 1.0 + $tcr*($temp - $T_NOM_C)}]   ;# resistance temperature factor

# ---------------------------------------------------------------- resistance
# seg_r S: {R_dc R_ac f_l f_u} of one segment at --temp and --freq
proc seg_r {s} {
    global rt fl fu freq
    set l [dict get $s len_um]; set w [dict get $s w_um]; set t [dict get $s t_um]
    set rsh [expr {[dict get $s rsh_ohm]*$rt}]
    set r [expr {double($rsh)*$l/$w}]
    if {$fl ne ""} { set fls $fl } else { set fls [spiral::f_l_hz $rsh $w] }
    if {$fu ne ""} { set fus $fu } elseif {[catch {spiral::f_u_hz $rsh $w $t} fus]} { die $fus }
    return [list $r [expr {$r*[spiral::rac_factor $freq $fls $fus]}] $fls $fus]
}
set len 0.0; set rdc 0.0; set rac 0.0; set fl0 ""; set fu0 ""
foreach s $segs {
    lassign [seg_r $s] r ra fls fus
    # printed corners: the spiral metal's (first turn; a case file's first segment)
    if {$fl0 eq "" && (!$is_geom || [dict get $s layer] eq [dict get $g metal])} { set fl0 $fls; set fu0 $fus }
    set len [expr {$len + [dict get $s len_um]}]
    set rdc [expr {$rdc + $r}]
    set rac [expr {$rac + $ra}]
}
set rvia 0.0
set vias {}
if {$is_geom} {
    # TopVia2 arrays of the drawn path (spiral::path): rpv_via_ohm / (nx ny) each, at --temp
    if {[catch {spiral::vias_from_geometry $g} vias]} { die $vias }
    foreach v $vias {
        set rvia [expr {$rvia + [dict get $g rpv_via_ohm]*$rt/([dict get $v nx]*[dict get $v ny])}]
    }
    set rdc [expr {$rdc + $rvia}]; set rac [expr {$rac + $rvia}]
}

# ---------------------------------------------------------------- inductance
set L0 0.0
foreach s $segs { set L0 [expr {$L0 + [spiral::self_nH [dict get $s len_um] [dict get $s w_um] [dict get $s t_um]]}] }
if {$chained} {
    if {[catch {spiral::partial $segs} P]} { die $P }
}

# ---------------------------------------------------------------- print
if {$is_geom} {
    dict with g {}
    set din [geometry::d_in_um $g]
    out n $n turns; out w_um $w_um um; out s_um $s_um um; out d_out_um $d_out_um um
    out d_in_um [format %.3f $din] um
    out rho [format %.4f [expr {double($d_out_um-$din)/($d_out_um+$din)}]] 1
    set area_side [expr {$d_out_um + 2.0*($guard_clear_um + $guard_w_um)}]
    out area_mm2 [format %.5f [expr {$area_side*$area_side*1e-6}]] mm2
}
out segments [llength $segs] 1
out length_um [format %.3f $len] um
if {$is_geom} {
    set lm 0.0; set lu 0.0; set lla 0.0
    foreach s $segs {
        if {[dict get $s layer] eq [dict get $g metal]} { set lm [expr {$lm + [dict get $s len_um]}] } else { set lu [expr {$lu + [dict get $s len_um]}] }
    }
    out length_metal_um [format %.3f $lm] um
    out length_under_um [format %.3f $lu] um
    out la_lead_um [format %.3f [dict get [lindex $segs 0] len_um]] um
    out via_arrays [llength $vias] 1
    out via_cuts [join [lmap v $vias {expr {[dict get $v nx]*[dict get $v ny]}}] ,] 1
    # centre tap: the point (half the path length) and the drawn tap lead (spiral::ct_lead)
    set ct [dict get [spiral::path $g] ct]
    if {[dict get $ct ok]} {
        set ctp [dict get $ct point]
        out ct_segment [dict get $ctp seg] name
        out ct_seg_index [dict get $ctp index] 1
        out ct_seg_frac [format %.4f [dict get $ctp frac]] 1
        out ct_side "[dict get $ctp side],track[dict get $ctp track]" name
        out ct_x_um [format %.3f [dict get $ctp x]] um
        out ct_y_um [format %.3f [dict get $ctp y]] um
        out ct_path_um [format %.3f [dict get $ctp mid_um]] um
        set cl {0.0 0.0}
        foreach c [dict get $ct segs] {
            set j [expr {[dict get $c layer] eq [dict get $g metal] ? 0 : 1}]
            lset cl $j [expr {[lindex $cl $j] + [dict get $c len_um]}]
        }
        out ct_lead_metal_um [format %.3f [lindex $cl 0]] um
        out ct_lead_under_um [format %.3f [lindex $cl 1]] um
        out ct_lead_um [format %.3f [expr {[lindex $cl 0] + [lindex $cl 1]}]] um
        out ct_via_cuts [join [lmap v [dict get $ct vias] {expr {[dict get $v nx]*[dict get $v ny]}}] ,] 1
        out ct_port_order [join [lmap p [dict get $ct ports] {lindex $p 0}] ,] name
    } else {
        puts "# ct_lead: none: [dict get $ct error]"
    }
}
out temp_c [format %.1f $temp] C
out R_dc_ohm [format %.5g $rdc] ohm
if {$is_geom} { out R_via_ohm [format %.4g $rvia] ohm }
out L0_nH [format %.6g $L0] nH
if {$chained} {
    out Mplus_nH   [format %.6g [dict get $P Mplus_nH]] nH
    out Mminus_nH  [format %.6g [dict get $P Mminus_nH]] nH
    out L_partial_nH [format %.6g [dict get $P L_nH]] nH
} else {
    puts "# no DIR on the segments: mutual terms and L_partial need the segments' positions"
}
if {$is_geom} {
    set Lcs [spiral::currentsheet_nH $n $d_out_um $din]
    set Lp [dict get $P L_nH]
    out L_currentsheet_nH [format %.6g $Lcs] nH
    out L_diff_pct [format %.3f [expr {100.0*($Lp-$Lcs)/$Lcs}]] %
    out L_diff_tol_pct $L_TOL_PCT %
}
out f_l_hz [format %.5g $fl0] Hz
out f_u_hz [format %.5g $fu0] Hz
out freq_hz [format %.5g $freq] Hz
out R_ac_ohm [format %.6g $rac] ohm
if {$chained} {
    out Q_series [format %.4g [expr {2*acos(-1)*$freq*[dict get $P L_nH]*1e-9/$rac}]] 1
}
if {$want_segs} {
    puts "# seg_i length_um L_self_pH layer"
    set i 0
    foreach s $segs {
        incr i
        puts [format "seg_%d %.3f %.4f %s" $i [dict get $s len_um] \
                  [expr {1e3*[spiral::self_nH [dict get $s len_um] [dict get $s w_um] [dict get $s t_um]]}] [dict get $s layer]]
    }
}
if {$is_geom} {
    set ncross [spiral::underpass_crossings $segs]
    set v [spiral::pi_values $g $segs [dict get $P L_nH] $rac $ncross]
    foreach {k u} {Cs_fF fF Cox_fF fF Rsub_ohm ohm Csub_fF fF} { out pi_$k [format %.5g [dict get $v $k]] $u }
    if {$subckt ne ""} {
        set tmpfile $subckt.tmp[pid]
        set origin "from [file tail $file] at temp_c = $temp, Rs at freq_hz = $freq"
        if {[catch {
            file mkdir [file dirname $subckt]
            set f [open $tmpfile w]; puts $f [spiral::pi_subckt $v $g $origin]; close $f
            file rename -force $tmpfile $subckt
        } msg]} { die "cannot write --subckt $subckt: $msg" }
        out subckt $subckt file
    }
    if {$subckt_ct ne ""} {
        # ---- centre tap: split at half length, partial L / R_ac / shunt per half
        lassign [spiral::split_half $segs] h1 h2 ctinfo
        if {[catch {spiral::halves $h1 $h2} H]} { die $H }
        set rh {0.0 0.0}
        foreach hs [list $h1 $h2] j {0 1} {
            foreach s $hs { lset rh $j [expr {[lindex $rh $j] + [lindex [seg_r $s] 1]}] }
        }
        # TopVia2 arrays of the path: each in the half that holds its path position at_um
        foreach v $vias {
            set j [expr {[dict get $v at_um] <= [dict get $ctinfo mid_um] ? 0 : 1}]
            lset rh $j [expr {[lindex $rh $j] + [dict get $g rpv_via_ohm]*$rt/([dict get $v nx]*[dict get $v ny])}]
        }
        dict with H {}
        set Lsum [expr {$L1_nH + $L2_nH + 2.0*$M_nH}]
        set Lp [dict get $P L_nH]
        set dpct [expr {100.0*($Lsum - $Lp)/$Lp}]
        out L_half1_nH [format %.6g $L1_nH] nH
        out L_half2_nH [format %.6g $L2_nH] nH
        out M_halves_nH [format %.6g $M_nH] nH
        out k_halves [format %.5f [expr {$M_nH/sqrt($L1_nH*$L2_nH)}]] 1
        out L_ct_sum_nH [format %.6g $Lsum] nH
        out L_ct_diff_pct [format %.4f $dpct] %
        out L_ct_tol_pct $CT_TOL_PCT %
        out R_ac_half1_ohm [format %.6g [lindex $rh 0]] ohm
        out R_ac_half2_ohm [format %.6g [lindex $rh 1]] ohm
        if {abs($dpct) > $CT_TOL_PCT} { die "centre tap: L1 + L2 + 2M = $Lsum nH differs from L_partial $Lp nH by $dpct %, over $CT_TOL_PCT %" }
        set v1 [spiral::pi_values $g $h1 $L1_nH [lindex $rh 0] $ncross]
        set v2 [spiral::pi_values $g $h2 $L2_nH [lindex $rh 1] $ncross]
        foreach {k u} {Cox_fF fF Rsub_ohm ohm Csub_fF fF} {
            out ct_pi_${k}_LA [format %.5g [dict get $v1 $k]] $u
            out ct_pi_${k}_LB [format %.5g [dict get $v2 $k]] $u
        }
        # ---- the drawn tap lead (spiral::ct_lead): R, L, coupling to the halves, overlap C, oxide C
        set lead {}
        if {!$ct_ideal} {
            if {![dict get $ct ok]} { die "centre tap: [dict get $ct error] (--ct-ideal models a tap without a lead)" }
            set lsegs [dict get $ct segs]
            set rl_dc 0.0; set rl_ac 0.0
            foreach c $lsegs { lassign [seg_r $c] r ra; set rl_dc [expr {$rl_dc + $r}]; set rl_ac [expr {$rl_ac + $ra}] }
            foreach v [dict get $ct vias] {
                set rv [expr {[dict get $g rpv_via_ohm]*$rt/([dict get $v nx]*[dict get $v ny])}]
                set rl_dc [expr {$rl_dc + $rv}]; set rl_ac [expr {$rl_ac + $rv}]
            }
            if {[catch {
                set Lct [dict get [spiral::partial $lsegs] L_nH]
                set M1c 0.0; set M2c 0.0
                foreach c $lsegs {
                    foreach a $h1 { set M1c [expr {$M1c + [spiral::mutual_nH $a $c]}] }
                    foreach b $h2 { set M2c [expr {$M2c + [spiral::mutual_nH $b $c]}] }
                }
            } msg]} { die "centre tap lead: $msg" }
            set ov [spiral::ct_overlap_caps $g $segs $lsegs [dict get $ct point]]
            set vl [spiral::pi_values $g $lsegs $Lct $rl_ac 0]
            out R_dc_ct_lead_ohm [format %.5g $rl_dc] ohm
            out R_ac_ct_lead_ohm [format %.5g $rl_ac] ohm
            out L_ct_lead_nH [format %.5g $Lct] nH
            out M_ct_half1_nH [format %.5g $M1c] nH
            out M_ct_half2_nH [format %.5g $M2c] nH
            out C_ct_overlap_fF [format %.5g [dict get $ov C_fF]] fF
            out C_ct_LA_fF [format %.5g [dict get $ov C_LA_fF]] fF
            out C_ct_LB_fF [format %.5g [dict get $ov C_LB_fF]] fF
            out Cox_ct_lead_fF [format %.5g [expr {2.0*[dict get $vl Cox_fF]}]] fF
            set lead [dict create Lct_nH $Lct Rct_ohm $rl_ac k1c [expr {$M1c/sqrt($L1_nH*$Lct)}] \
                          k2c [expr {$M2c/sqrt($L2_nH*$Lct)}] C_LA_fF [dict get $ov C_LA_fF] C_LB_fF [dict get $ov C_LB_fF] vl $vl]
        }
        set tmpfile $subckt_ct.tmp[pid]
        set origin "from [file tail $file] at temp_c = $temp, R at freq_hz = $freq[expr {$ct_ideal ? ", IDEAL tap (no lead, --ct-ideal)" : ""}]"
        if {[catch {
            file mkdir [file dirname $subckt_ct]
            set f [open $tmpfile w]; puts $f [spiral::pi_ct_subckt $v1 $v2 $H $g $origin $lead]; close $f
            file rename -force $tmpfile $subckt_ct
        } msg]} { die "cannot write --subckt-ct $subckt_ct: $msg" }
        out subckt_ct $subckt_ct file
    }
}
out model_runtime_ms [format %.1f [expr {([clock microseconds]-$t_start)/1000.0}]] ms
