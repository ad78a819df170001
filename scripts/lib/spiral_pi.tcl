# scripts/lib/spiral_pi.tcl — the spiral's pi-model (Yue & Wong single-pi): element values from
# the segment list and the geometry's stack figures, and the .subckt text. Source it; procs:
#   spiral::pi_values G SEGS L_NH RS_OHM NCROSS   dict Ls_nH Rs_ohm Cs_fF Cox_fF Rsub_ohm Csub_fF
#                                                 (Cox, Rsub, Csub are the values of EACH side)
#   spiral::pi_subckt V G ORIGIN                   .subckt text, ports LA LB SUB
#   spiral::pi_ct_subckt V1 V2 H G ORIGIN ?LEAD?   centre-tapped .subckt spiral_ct LA LB CT SUB (below)
#   spiral::ct_overlap_caps G SEGS LEAD POINT      the tap lead's overlap C under the tracks, lumped to LA/LB
# Model: LA -Ls-Rs- LB, Cs across LA-LB; each side LA/LB -Cox- node -(Rsub || Csub)- SUB.
#   Cox  = eps0 eps_ox (A_metal/h_metal + A_under/h_under) / 2 per side   (plate over silicon)
#   Cs   = Ncross w^2 eps0 eps_ox / (h_metal - h_under - t_under)         (underpass overlaps)
#   Csub = eps0 eps_si A / t_sub / 2 per side;  Rsub = 2 rho_sub t_sub / A per side
# A = sum of segment length x width. Heights and eps_ox come from the kit's itf (geometry file);
# eps_si, eps0 are physical constants; rho_sub and t_sub are the geometry's substrate figures.
namespace eval spiral {
    variable eps0_f_per_m 8.8541878128e-12   ;# vacuum permittivity (physical constant)
}

proc spiral::pi_values {g segs L_nH Rs_ohm ncross} {
    variable eps0_f_per_m
    dict with g {}
    set a2 0.0; set a1 0.0
    foreach s $segs {
        set a [expr {[dict get $s len_um]*[dict get $s w_um]}]
        if {[dict get $s layer] eq $metal} { set a2 [expr {$a2+$a}] } else { set a1 [expr {$a1+$a}] }
    }
    set um 1e-6
    set cox [expr {$eps0_f_per_m*$eps_r_ox*($a2/$h_metal_um + $a1/$h_under_um)*$um/2.0}]
    set gap_um [expr {$h_metal_um - $h_under_um - $t_under_um}]
    set cs  [expr {$ncross*$w_um*$w_um*$eps0_f_per_m*$eps_r_ox/$gap_um*$um}]
    set atot_m2 [expr {($a1+$a2)*$um*$um}]
    set csub [expr {$eps0_f_per_m*$eps_r_si*$atot_m2/($t_sub_um*$um)/2.0}]
    set rho_ohm_m [expr {$rho_sub_ohm_cm*0.01}]
    set rsub [expr {2.0*$rho_ohm_m*$t_sub_um*$um/$atot_m2}]
    return [dict create Ls_nH $L_nH Rs_ohm $Rs_ohm Cs_fF [expr {$cs*1e15}] Cox_fF [expr {$cox*1e15}] \
                Rsub_ohm $rsub Csub_fF [expr {$csub*1e15}] A_metal_um2 $a2 A_under_um2 $a1 ncross $ncross]
}

proc spiral::pi_subckt {v g origin} {
    dict with v {}
    dict with g {}
    set L {}
    lappend L "* spiral_pi — pi-model of the Ablo spiral, written by scripts/spiral_model.tcl; do not edit."
    lappend L "* $origin"
    lappend L "* Ls: partial inductance L0 + M+ - M- (Grover self, GMD/Greenhouse mutual) of the geometry's segments"
    lappend L "* Rs: R_ac = R_dc \[1+(f/f_l)^2+(f/f_u)^5\]^(1/10), rsh_metal_ohm = $rsh_metal_ohm (itf RPSQ), tcr $tcr_metal_per_k/K"
    lappend L "* Cs: $ncross underpass overlaps of w_um = $w_um, gap h_metal-h_under-t_under (itf), eps_r_ox = $eps_r_ox (itf)"
    lappend L "* Cox: plate to silicon, h_metal_um = $h_metal_um / h_under_um = $h_under_um (itf dielectric sums), half each side"
    lappend L "* Rsub, Csub: rho_sub_ohm_cm = $rho_sub_ohm_cm, t_sub_um = $t_sub_um, eps_r_si = $eps_r_si (physical constant), half area each side"
    lappend L "* This pi-model is our own model of the spiral (the allowed exception to the no-ideal-element rule)."
    lappend L ".subckt spiral_pi LA LB SUB"
    lappend L [format "Ls  LA  nmid %.6gn" $Ls_nH]
    lappend L [format "Rs  nmid LB  %.6g" $Rs_ohm]
    lappend L [format "Cs  LA  LB   %.6gf" $Cs_fF]
    lappend L [format "CoxA LA  nsa %.6gf" $Cox_fF]
    lappend L [format "RsubA nsa SUB %.6g" $Rsub_ohm]
    lappend L [format "CsubA nsa SUB %.6gf" $Csub_fF]
    lappend L [format "CoxB LB  nsb %.6gf" $Cox_fF]
    lappend L [format "RsubB nsb SUB %.6g" $Rsub_ohm]
    lappend L [format "CsubB nsb SUB %.6gf" $Csub_fF]
    lappend L ".ends spiral_pi"
    return [join $L \n]
}

# ---- centre-tapped model (NMOS-only core: CT at the electrical midpoint, tied to VDD)
#   spiral::pi_ct_subckt V1 V2 H G ORIGIN ?LEAD?   .subckt text, ports LA LB CT SUB
# V1, V2: spiral::pi_values of each half's segments (Ls_nH = that half's partial L, Rs_ohm its R_ac;
# Cs_fF in V1 is the whole spiral's). H: dict L1_nH L2_nH M_nH from spiral::halves.
# Model: LA -L1-R1- nct -L2-R2- LB, K12 = M/sqrt(L1 L2); Cs across LA-LB as in spiral_pi. Each half
# is its own pi for the shunt path: half 1's Cox/Rsub/Csub (half of half 1's area each) at LA and
# at nct, half 2's at nct and at LB. For equal halves this is a quarter of the spiral's shunt at each
# end and a half at the tap; with the actual half areas it also carries the underpass (TopMetal1, lower
# and so a larger Cox per um2), which lies in half 2.
# LEAD (dict from scripts/spiral_model.tcl; empty = ideal tap, nct is the port CT): the drawn tap lead
# from the tap point nct to the port CT: Lct (its partial L) and Rct (R_ac, TopVia2 arrays included) in
# series, K1c/K2c its coupling to the halves (signed mutuals, current nct -> CT), CctA/CctB the lead's
# overlap with the tracks above it lumped to LA / LB by the track's position in its half (C_LA_fF,
# C_LB_fF, see spiral::ct_overlap_caps), and its own oxide/substrate shunt (vl) half at nct, half at CT.
proc spiral::pi_ct_subckt {v1 v2 h g origin {lead {}}} {
    dict with g {}
    set k [expr {[dict get $h M_nH]/sqrt([dict get $h L1_nH]*[dict get $h L2_nH])}]
    set t [expr {[llength $lead] ? "nct" : "CT"}]
    set L {}
    lappend L "* spiral_ct — centre-tapped pi-model of the Ablo spiral, written by scripts/spiral_model.tcl; do not edit."
    lappend L "* $origin"
    lappend L "* Tap at half the centre-line length (LA..tap = tap..LB). L1, L2: partial L (self + mutual within"
    lappend L "* the half) of each half; K12: M = signed cross terms between halves, k = M/sqrt(L1 L2)."
    lappend L "* L1 + L2 + 2M = the 2-terminal spiral_pi Ls. R1, R2: R_ac of each half (TopVia2 arrays in their half)."
    lappend L "* Shunt: each half's Cox/Rsub/Csub (same formulas as spiral_pi) split half to each of its ends."
    lappend L "* Cs: [dict get $v1 ncross] underpass overlaps, across LA-LB as in spiral_pi."
    if {[llength $lead]} {
        lappend L "* Tap lead (drawn, spiral::ct_lead): tap point nct -Lct-Rct- CT; K1c, K2c: its mutual with the halves;"
        lappend L "* CctA/CctB: its overlap under the tracks, lumped to LA/LB; its own Cox/Rsub/Csub half at nct, half at CT."
    } else {
        lappend L "* IDEAL tap: no lead, the tap point is the port CT."
    }
    lappend L "* This pi-model is our own model of the spiral (the allowed exception to the no-ideal-element rule)."
    lappend L ".subckt spiral_ct LA LB CT SUB"
    lappend L [format "L1  LA  n1   %.6gn" [dict get $v1 Ls_nH]]
    lappend L [format "R1  n1  %s   %.6g" $t [dict get $v1 Rs_ohm]]
    lappend L [format "L2  %s  n2   %.6gn" $t [dict get $v2 Ls_nH]]
    lappend L [format "R2  n2  LB   %.6g"  [dict get $v2 Rs_ohm]]
    lappend L [format "K12 L1  L2   %.6g"  $k]
    lappend L [format "Cs  LA  LB   %.6gf" [dict get $v1 Cs_fF]]
    set sh [list A LA $v1 C1 $t $v1 C2 $t $v2 B LB $v2]
    if {[llength $lead]} {
        dict with lead {}
        lappend L [format "Lct nct nc1  %.6gn" $Lct_nH]
        lappend L [format "Rct nc1 CT   %.6g"  $Rct_ohm]
        lappend L [format "K1c L1  Lct  %.6g"  $k1c]
        lappend L [format "K2c L2  Lct  %.6g"  $k2c]
        if {$C_LA_fF > 0} { lappend L [format "CctA CT LA  %.6gf" $C_LA_fF] }
        if {$C_LB_fF > 0} { lappend L [format "CctB CT LB  %.6gf" $C_LB_fF] }
        lappend sh D1 nct $vl D2 CT $vl
    }
    foreach {tag port v} $sh {
        set ns ns[string tolower $tag]
        lappend L [format "Cox%s %s %s %.6gf" $tag $port $ns [dict get $v Cox_fF]]
        lappend L [format "Rsub%s %s SUB %.6g" $tag $ns [dict get $v Rsub_ohm]]
        lappend L [format "Csub%s %s SUB %.6gf" $tag $ns [dict get $v Csub_fF]]
    }
    lappend L ".ends spiral_ct"
    return [join $L \n]
}

# ---- overlap of the tap lead's TopMetal1 with the spiral's TopMetal2 tracks above it
#   spiral::ct_overlap_caps G SEGS LEAD POINT  -> dict C_fF C_LA_fF C_LB_fF area_um2
# The lead's drawn TopMetal1 rectangle (less the tap's own w x w landing, which is the connection) is
# sampled on a w/24 grid; each sample under a TopMetal2 path segment's drawn rectangle (first segment in
# path order, so a corner counts once) is plate capacitance eps0 eps_ox dA / (h_metal - h_under - t_under)
# to the track at path position p. The track's potential is taken linear along its half, so the sample
# adds dC (1 - p/p_tap) between CT and LA in half 1 and dC (p - p_tap)/(p_tot - p_tap) between CT and LB
# in half 2 (the rest is CT to a point near the tap: no voltage across it).
proc spiral::ct_overlap_caps {g segs lead pt} {
    variable eps0_f_per_m
    dict with g {}
    set c1 [lindex $lead 0]
    lassign [lmap v [seg_rect_gu $c1] {_um $v}] x0 y0 x1 y1
    set hw [expr {$w_um/2.0}]
    set lx0 [expr {[dict get $pt x] - $hw}]; set lx1 [expr {[dict get $pt x] + $hw}]
    set ly0 [expr {[dict get $pt y] - $hw}]; set ly1 [expr {[dict get $pt y] + $hw}]
    set recs {}; set acc 0.0
    foreach s $segs {
        if {[dict get $s layer] eq $metal} {
            lappend recs [list [lmap v [seg_rect_gu $s] {_um $v}] $acc $s]
        }
        set acc [expr {$acc + [dict get $s len_um]}]
    }
    set tot $acc; set mid [dict get $pt mid_um]
    set st [expr {$w_um/24.0}]
    set nx [expr {int(round(($x1-$x0)/$st))}]; set ny [expr {int(round(($y1-$y0)/$st))}]
    set dxs [expr {($x1-$x0)/$nx}]; set dys [expr {($y1-$y0)/$ny}]
    set da [expr {$dxs*$dys}]
    set aLA 0.0; set aLB 0.0; set atot 0.0
    for {set i 0} {$i < $nx} {incr i} {
        set x [expr {$x0 + ($i+0.5)*$dxs}]
        for {set j 0} {$j < $ny} {incr j} {
            set y [expr {$y0 + ($j+0.5)*$dys}]
            if {$x > $lx0 && $x < $lx1 && $y > $ly0 && $y < $ly1} continue
            foreach r $recs {
                lassign $r b p0 s
                lassign $b bx0 by0 bx1 by1
                if {$x < $bx0 || $x > $bx1 || $y < $by0 || $y > $by1} continue
                set sx0 [dict get $s x0]; set sy0 [dict get $s y0]; set sx1 [dict get $s x1]; set sy1 [dict get $s y1]
                set along [expr {abs($sx1-$sx0) > 0 ? ($x-$sx0)*($sx1 > $sx0 ? 1 : -1) : ($y-$sy0)*($sy1 > $sy0 ? 1 : -1)}]
                set p [expr {$p0 + min([dict get $s len_um], max(0.0, $along))}]
                set atot [expr {$atot + $da}]
                if {$p <= $mid} { set aLA [expr {$aLA + $da*(1.0 - $p/$mid)}] } else { set aLB [expr {$aLB + $da*($p-$mid)/($tot-$mid)}] }
                break
            }
        }
    }
    set cpa [expr {$eps0_f_per_m*$eps_r_ox/(($h_metal_um - $h_under_um - $t_under_um)*1e-6)*1e-12*1e15}]   ;# fF per um2
    return [dict create C_fF [expr {$atot*$cpa}] C_LA_fF [expr {$aLA*$cpa}] C_LB_fF [expr {$aLB*$cpa}] area_um2 $atot]
}
