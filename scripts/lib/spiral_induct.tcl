# scripts/lib/spiral_induct.tcl — partial inductance of a list of straight segments
# (scripts/lib/spiral_segments.tcl) and the current-sheet cross-check. Source it; procs:
#   spiral::self_nH L_UM W_UM T_UM        Grover thin-film self inductance (paper eq. 9)
#   spiral::gmd_um D_UM W_UM              GMD of two parallel tracks (paper eq. 12)
#   spiral::mfil_nH L_UM GMD_UM           equal parallel filaments M = 2 l Q (paper eq. 10-11)
#   spiral::gmd_rect_um DX DZ W1 T1 W2 T2 GMD of two rectangles by quadrature (stacked tracks on two layers)
#   spiral::mutual_nH S1 S2               signed mutual of two segments (Greenhouse combination)
#   spiral::partial SEGS                  dict L0_nH Mplus_nH Mminus_nH L_nH
#   spiral::currentsheet_nH N D_OUT D_IN  Mohan et al. 1999 current sheet, square coefficients
namespace eval spiral {
    variable mu0_h_per_m [expr {4e-7*acos(-1)}]   ;# vacuum permeability (physical constant)
    variable um_per_cm 1e4
}

# L = 0.002 l [ln(2l/(w+t)) + 0.50049 + (w+t)/(3l)] uH, l, w, t in cm (Grover, as in paper eq. 9)
proc spiral::self_nH {l_um w_um t_um} {
    variable um_per_cm
    set l [expr {$l_um/$um_per_cm}]; set wt [expr {($w_um+$t_um)/$um_per_cm}]
    set l_uH [expr {0.002*$l*(log(2.0*$l/$wt) + 0.50049 + $wt/(3.0*$l))}]
    return [expr {$l_uH*1e3}]
}

# GMD = d exp(-(w^2/12d^2 + w^4/60d^4 + w^6/168d^6 + w^8/360d^8 + w^10/660d^10)), d centre spacing
proc spiral::gmd_um {d_um w_um} {
    if {$d_um <= $w_um} { error "gmd: centre spacing $d_um um is not larger than the width $w_um um (series of eq. 12 needs d > w)" }
    set r2 [expr {(double($w_um)/$d_um)**2}]
    set s 0.0
    foreach {k den} {1 12 2 60 3 168 4 360 5 660} { set s [expr {$s + $r2**$k/$den}] }
    return [expr {$d_um*exp(-$s)}]
}

# M = 2 l Q nH with l in cm (= 0.2 l Q nH with l in mm, paper eq. 10);
# Q = ln(l/G + sqrt(1 + l^2/G^2)) - sqrt(1 + G^2/l^2) + G/l (eq. 11)
proc spiral::mfil_nH {l_um gmd_um} {
    variable um_per_cm
    if {$l_um <= 0} { return 0.0 }
    set x [expr {double($l_um)/$gmd_um}]
    set q [expr {log($x + sqrt(1.0+$x*$x)) - sqrt(1.0 + 1.0/($x*$x)) + 1.0/$x}]
    return [expr {2.0*($l_um/$um_per_cm)*$q}]
}

# GMD of two rectangular cross-sections (widths W1, W2 along the lateral axis, thicknesses T1, T2),
# centres DX apart laterally and DZ vertically: ln GMD = mean of ln r over both areas (Maxwell's
# definition), by 10 x 4 Gauss-Legendre points per rectangle. Needs the rectangles apart (r > 0).
namespace eval spiral {
    # 10-point Gauss-Legendre nodes/weights on [-1, 1] (Abramowitz & Stegun table 25.4), and 4-point
    variable gl10 {-0.9739065285171717 0.0666713443086881 -0.8650633666889845 0.1494513491505806
                   -0.6794095682990244 0.2190863625159820 -0.4333953941292472 0.2692667193099963
                   -0.1488743389816312 0.2955242247147529  0.1488743389816312 0.2955242247147529
                    0.4333953941292472 0.2692667193099963  0.6794095682990244 0.2190863625159820
                    0.8650633666889845 0.1494513491505806  0.9739065285171717 0.0666713443086881}
    variable gl4  {-0.8611363115940526 0.3478548451374538 -0.3399810435848563 0.6521451548625461
                    0.3399810435848563 0.6521451548625461  0.8611363115940526 0.3478548451374538}
}
proc spiral::gmd_rect_um {dx dz w1 t1 w2 t2} {
    variable gl10; variable gl4
    set p1 {}; set p2 {}
    foreach {u wu} $gl10 { foreach {v wv} $gl4 {
        lappend p1 [expr {$u*$w1/2.0}] [expr {$v*$t1/2.0}] [expr {$wu*$wv/4.0}]
        lappend p2 [expr {$dx + $u*$w2/2.0}] [expr {$dz + $v*$t2/2.0}] [expr {$wu*$wv/4.0}]
    } }
    set acc 0.0
    foreach {x1 z1 a} $p1 { foreach {x2 z2 b} $p2 {
        set acc [expr {$acc + $a*$b*0.5*log(($x1-$x2)**2 + ($z1-$z2)**2)}]
    } }
    return [expr {exp($acc)}]
}

# Signed mutual of two axis-parallel segments. With axial intervals [a1,b1], [a2,b2] the
# Greenhouse combination of equal-filament terms M(l) is
#   M12 = 1/2 [M(b1-a2) + M(b2-a1) - M(b1-b2) - M(a1-a2)]
# (Greenhouse 1974; the paper's eq. 13-14 are special cases); sign + if currents are parallel.
proc spiral::mutual_nH {s1 s2} {
    foreach k {x0 y0 x1 y1 z_um w_um t_um} { set A($k) [dict get $s1 $k]; set B($k) [dict get $s2 $k] }
    set h1 [expr {$A(y0) == $A(y1)}]; set h2 [expr {$B(y0) == $B(y1)}]
    if {$h1 != $h2} { return 0.0 }                      ;# perpendicular: no mutual
    if {$h1} {
        set d1 [expr {$A(x1) > $A(x0) ? 1 : -1}]; set d2 [expr {$B(x1) > $B(x0) ? 1 : -1}]
        set a1 [expr {min($A(x0),$A(x1))}]; set b1 [expr {max($A(x0),$A(x1))}]
        set a2 [expr {min($B(x0),$B(x1))}]; set b2 [expr {max($B(x0),$B(x1))}]
        set dt [expr {$A(y0) - $B(y0)}]
    } else {
        set d1 [expr {$A(y1) > $A(y0) ? 1 : -1}]; set d2 [expr {$B(y1) > $B(y0) ? 1 : -1}]
        set a1 [expr {min($A(y0),$A(y1))}]; set b1 [expr {max($A(y0),$A(y1))}]
        set a2 [expr {min($B(y0),$B(y1))}]; set b2 [expr {max($B(y0),$B(y1))}]
        set dt [expr {$A(x0) - $B(x0)}]
    }
    set d [expr {hypot($dt, $A(z_um) - $B(z_um))}]
    set w [expr {($A(w_um) + $B(w_um))/2.0}]
    if {$d > $w} {
        set g [gmd_um $d $w]
    } elseif {$b1 <= $a2 || $b2 <= $a1} {
        # collinear, end to end: the GMD is that of the cross-section itself (0.2235 (w+t), Grover)
        set g [expr {0.2235*($w + ($A(t_um)+$B(t_um))/2.0)}]
    } elseif {abs($A(z_um) - $B(z_um)) >= ($A(t_um) + $B(t_um))/2.0 || abs($dt) >= $w} {
        # stacked on two layers (the tap lead under its own track): cross-sections apart but closer than
        # w, where eq. 12's series does not hold; GMD of the two rectangles by Gauss-Legendre quadrature
        set g [gmd_rect_um $dt [expr {$A(z_um) - $B(z_um)}] $A(w_um) $A(t_um) $B(w_um) $B(t_um)]
    } else {
        error "mutual: segments [dict get $s1 name] and [dict get $s2 name] overlap (centre spacing $d um <= width $w um)"
    }
    set m [expr {0.5*([mfil_nH [expr {abs($b1-$a2)}] $g] + [mfil_nH [expr {abs($b2-$a1)}] $g] \
                     - [mfil_nH [expr {abs($b1-$b2)}] $g] - [mfil_nH [expr {abs($a1-$a2)}] $g])}]
    return [expr {$d1*$d2*$m}]
}

# Total partial inductance L = L0 + M+ - M-, where M+ / M- sum every ordered pair (i != j),
# as the paper's Table 4 does, so each pair counts twice.
proc spiral::partial {segs} {
    set L0 0.0; set mp 0.0; set mm 0.0
    set n [llength $segs]
    for {set i 0} {$i < $n} {incr i} {
        set si [lindex $segs $i]
        set L0 [expr {$L0 + [self_nH [dict get $si len_um] [dict get $si w_um] [dict get $si t_um]]}]
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            set m [mutual_nH $si [lindex $segs $j]]
            if {$m > 0} { set mp [expr {$mp + 2.0*$m}] } else { set mm [expr {$mm - 2.0*$m}] }
        }
    }
    return [dict create L0_nH $L0 Mplus_nH $mp Mminus_nH $mm L_nH [expr {$L0 + $mp - $mm}]]
}

# Mohan current sheet: L = mu0 n^2 d_avg c1/2 [ln(c2/rho) + c3 rho + c4 rho^2],
# square: c1 1.27, c2 2.07, c3 0.18, c4 0.13; d_avg = (d_out+d_in)/2, rho = (d_out-d_in)/(d_out+d_in)
proc spiral::currentsheet_nH {n d_out_um d_in_um} {
    variable mu0_h_per_m
    set rho [expr {double($d_out_um - $d_in_um)/($d_out_um + $d_in_um)}]
    set davg_m [expr {($d_out_um + $d_in_um)/2.0*1e-6}]
    set L [expr {$mu0_h_per_m*$n*$n*$davg_m*1.27/2.0*(log(2.07/$rho) + 0.18*$rho + 0.13*$rho*$rho)}]
    return [expr {$L*1e9}]
}

# ---- centre tap: split the segment list at half its total length and split the partial sum.
#   spiral::split_half SEGS [FRAC]  {H1 H2 INFO}: segments LA..CT and CT..LB, CT at FRAC (default
#                               0.5) of the total length, on the 5 nm grid (spiral::path_point, shared with
#                               the layout's tap lead); the segment holding that point is cut in two (names NAMEa / NAMEb). INFO is a dict
#                               mid_um seg index frac x y layer (the CT point on the centre-line)
#   spiral::halves H1 H2        dict L1_nH L2_nH M_nH: L1, L2 the partial inductance of each half
#                               (self + signed mutual terms within it), M the signed cross terms
#                               (sum over i in H1, j in H2 of M_ij), so L1 + L2 + 2M = partial(H1+H2)
proc spiral::split_half {segs {frac 0.5}} {
    # the tap point comes from spiral::path_point (scripts/lib/spiral_path.tcl), the same call the layout's
    # tap lead uses, so model and layout cut the path at one point (on the 5 nm grid)
    set pp [path_point $segs $frac]
    set h1 {}; set h2 {}
    set i 0
    foreach s $segs {
        incr i
        if {$i < [dict get $pp index]} { lappend h1 $s; continue }
        if {$i > [dict get $pp index]} { lappend h2 $s; continue }
        dict with s {}
        set xm [dict get $pp x]; set ym [dict get $pp y]
        set d [expr {[dict get $pp frac]*$len_um}]
        if {$d > 1e-9} {
            lappend h1 [mkseg ${name}a $layer $x0 $y0 $xm $ym $z_um $w_um $t_um $rsh_ohm]
        }
        if {$len_um - $d > 1e-9} {
            lappend h2 [mkseg ${name}b $layer $xm $ym $x1 $y1 $z_um $w_um $t_um $rsh_ohm]
        }
    }
    set info [dict create mid_um [dict get $pp mid_um] seg [dict get $pp seg] index [dict get $pp index] \
                  frac [dict get $pp frac] x [dict get $pp x] y [dict get $pp y] layer [dict get $pp layer]]
    return [list $h1 $h2 $info]
}

proc spiral::halves {h1 h2} {
    set L1 [dict get [partial $h1] L_nH]
    set L2 [dict get [partial $h2] L_nH]
    set m 0.0
    foreach a $h1 { foreach b $h2 { set m [expr {$m + [mutual_nH $a $b]}] } }
    return [dict create L1_nH $L1 L2_nH $L2 M_nH $m]
}
