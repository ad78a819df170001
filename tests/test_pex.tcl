# tests/test_pex.tcl — regression of the extraction flow scripts/pex_magic.tcl (docs/pex.md).
# Run: tclsh tests/run_tests.tcl pex      (about 20 s on 2 cores; output in build/test_pex/)
# 1. The minimal case tests/fixtures/pex_min_layout.tcl (one 10-finger NMOS, a Metal3 wire), drawn with a
#    30 and a 60 um wire, extracted C-only (-rc 0) and R+C (-rc 1):
#    - the wire's capacitance per um (60 um minus 30 um) equals the tech file's metal3 area + 2 x perimeter
#      values (ihp-sg13g2-extract.tech, read here) within 3 %;
#    - the 10 fingers come out as ONE device, ng = 10, w = 20 um, with the drawn junction geometry: on the
#      drain net (5 inner columns) ad = 3.8 pum2, pd = 23.8 um; on the source net as = 4.4, ps = 28.4 (the
#      kit's own ng formula for even ng, z1 = 0.34, z2 = 0.38 um);
#    - -rc 1 and -rc 0 give the same total C on every net and the same C to substrate (the double count of
#      coupling C that extresist used to add to ground) within 1 %, and -rc 1 has resistors.
# 2. The same agreement on the sequencer and the core (their generators, -rc 1 vs -rc 0), 2 %.
# 3. The MIM top-plate path (tests/fixtures/pex_mim_layout.tcl: one cap_cmim, a TopVia2/TopMetal2 bridge, a
#    TopMetal1 strip to the pin T): the resistance pex_magic puts between the cap's top terminal and T equals
#    the drawn figures by hand (2 TopVia2 + bridge + strip, with the kit's values read here) plus a plate
#    term between 0 and rho6 L/(3W); with -mim 0 the top terminal is T itself (Magic's own, the reason).
# 4. -merge fingers: 10 instances of w = 20 um, ng = 10, m = 0.1 whose m-weighted drain area is the drawn
#    3.8 pum2; C only, its drain current and 2.4 GHz drain admittance equal -merge rows' (ngspice).
# 5. Bad options are refused with a message naming them, and no netlist is written.
set TP_OUT [file join $::t::root build test_pex]
file delete -force $TP_OUT
file mkdir $TP_OUT
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set ::env(PDK) ihp-sg13g2

proc tp_si {v} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[afpnumk])?$} $v -> n s]} { error "not a number: '$v'" }
    return [expr {$n * [dict get {"" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $s]]}]
}
proc tp_read {f} { set h [open $f]; set t [read $h]; close $h; return $t }
# per net (R-node suffix .tN/.nN stripped): total C and C to net SUB, in fF
proc tp_netc {file sub} {
    set tot [dict create]; set gnd [dict create]
    foreach l [split [tp_read $file] \n] {
        if {![regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} continue
        regsub {\.[tn]\d+$} $a {} a; regsub {\.[tn]\d+$} $b {} b
        set c [expr {[tp_si $v]*1e15}]
        foreach {n o} [list $a $b $b $a] {
            dict set tot $n [expr {([dict exists $tot $n] ? [dict get $tot $n] : 0.0) + $c}]
            if {$o eq $sub} { dict set gnd $n [expr {([dict exists $gnd $n] ? [dict get $gnd $n] : 0.0) + $c}] }
        }
    }
    return [list $tot $gnd]
}
proc tp_pex {gds top pins out args} {
    lassign [run_cmd tclsh [file join $::t::root scripts pex_magic.tcl] -gds $gds -topcell $top -pins $pins \
        -out $out -run_dir $out.run {*}$args] rc log
    if {$rc != 0} { error "pex_magic $top $args failed:\n$log" }
    return $log
}
proc tp_gen {block gen gds {env {}}} {
    foreach {k v} $env { set ::env($k) $v }
    lassign [run_cmd tclsh [file join $::t::root scripts gen_layout.tcl] -block $block {*}[expr {$gen ne "" ? [list -gen $gen] : ""}] -out $gds] rc log
    foreach {k v} $env { unset ::env($k) }
    if {$rc != 0} { error "gen_layout $block failed:\n$log" }
}
# every net: |C(rc1) - C(rc0)| / C(rc0) <= tol, total and to substrate; returns the worst, printed
proc tp_agree {f1 f0 sub tol {cmin 0.5}} {
    lassign [tp_netc $f1 $sub] t1 g1
    lassign [tp_netc $f0 $sub] t0 g0
    set worst 0.0; set msg ""
    foreach {kind a b} [list total $t1 $t0 "to $sub" $g1 $g0] {
        dict for {n c0} $b {
            if {$n eq $sub || $c0 < $cmin} continue
            set c1 [expr {[dict exists $a $n] ? [dict get $a $n] : 0.0}]
            set d [expr {abs($c1-$c0)/$c0}]
            if {$d > $worst} { set worst $d; set msg [format "%s C(%s) -rc 1 %.3f fF, -rc 0 %.3f fF" $kind $n $c1 $c0] }
        }
    }
    puts [format "   worst -rc 1 vs -rc 0: %.3f %% (%s)" [expr {$worst*100}] $msg]
    if {$worst > $tol} { error [format "%s: %.2f %% > %.1f %%" $msg [expr {$worst*100}] [expr {$tol*100}]] }
}

# ---- 1. minimal case
set fx [file join $::t::root tests fixtures pex_min_layout.tcl]
foreach L {30 60} {
    tp_gen pexmin $fx [file join $TP_OUT pexmin_$L.gds] [list PEXMIN_WIRE_UM $L]
    foreach rc {0 1} {
        set ::tp_log($L,$rc) [tp_pex [file join $TP_OUT pexmin_$L.gds] pexmin "D G S B" [file join $TP_OUT pexmin_${L}_rc$rc.spice] -rc $rc]
    }
}
check pex_min_wire_c_vs_tech {
    set tech [tp_read [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]]
    if {![regexp -line {^\s*defaultareacap\s+allm3\s+metal3\s+(\S+)} $tech -> ca]} { error "no metal3 areacap in the tech file" }
    if {![regexp -line {^\s*defaultperimeter\s+allm3\s+metal3\s+(\S+)} $tech -> cp]} { error "no metal3 perimeter cap in the tech file" }
    # aF/um2, aF/um; 30 um more wire, 1 um wide: area 30 um2, perimeter 2 x 30 um
    set hand [expr {(30*1.0*$ca + 2*30*$cp)*1e-3}]
    foreach rc {0 1} {
        lassign [tp_netc [file join $::TP_OUT pexmin_60_rc$rc.spice] B] t60
        lassign [tp_netc [file join $::TP_OUT pexmin_30_rc$rc.spice] B] t30
        set d [expr {[dict get $t60 D] - [dict get $t30 D]}]
        puts [format "   -rc %d: C(D) 60 um %.3f fF - 30 um %.3f fF = %.3f fF; hand (30 um x (%.3f aF/um2 x 1 um + 2 x %.3f aF/um)) %.3f fF" \
            $rc [dict get $t60 D] [dict get $t30 D] $d $ca $cp $hand]
        assert_close $d $hand 0.03 "-rc $rc: 30 um of 1 um Metal3, fF"
    }
}
check pex_min_one_device_drawn_junction {
    foreach rc {0 1} {
        set t [tp_read [file join $::TP_OUT pexmin_30_rc$rc.spice]]
        set mos [regexp -all -inline -line {^X\S*\s+.*sg13_lv_nmos.*$} $t]
        if {[llength $mos] != 1} { error "-rc $rc: [llength $mos] MOS lines, expected 1 (the 10 fingers merged):\n[join $mos \n]" }
        set l [lindex $mos 0]
        lassign $l - n1 - n2
        regsub {\.[tn]\d+$} $n1 {} n1; regsub {\.[tn]\d+$} $n2 {} n2
        foreach k {ad pd as ps w l ng} { if {![regexp "\\s$k=(\\S+)" $l -> P($k)]} { error "-rc $rc: no $k= in '$l'" } }
        assert_eq $P(ng) 10 "-rc $rc ng"
        assert_close [tp_si $P(w)] 20e-6 1e-6 "-rc $rc w"
        # Magic's first node is the one with ad/pd
        set geo [dict create $n1 [list [tp_si $P(ad)] [tp_si $P(pd)]] $n2 [list [tp_si $P(as)] [tp_si $P(ps)]]]
        if {![dict exists $geo D] || ![dict exists $geo S]} { error "-rc $rc: device nodes $n1/$n2, expected D and S" }
        lassign [dict get $geo D] a p; assert_close $a 3.8e-12 0.001 "-rc $rc drain area"; assert_close $p 23.8e-6 0.001 "-rc $rc drain perimeter"
        lassign [dict get $geo S] a p; assert_close $a 4.4e-12 0.001 "-rc $rc source area"; assert_close $p 28.4e-6 0.001 "-rc $rc source perimeter"
    }
}
check pex_min_rc1_equals_rc0 {
    set nr [regexp -all -line {^R} [tp_read [file join $::TP_OUT pexmin_30_rc1.spice]]]
    if {$nr < 10} { error "-rc 1 netlist has $nr resistors: no R extraction" }
    tp_agree [file join $::TP_OUT pexmin_30_rc1.spice] [file join $::TP_OUT pexmin_30_rc0.spice] B 0.01 0.1
}

# ---- 2. sequencer and core: -rc 1 vs -rc 0
foreach {blk pins sub} {seq {VDD VSS EN EN_B EN_TAIL} VSS core {TANKP TANKN VDD VSS IBIAS EN_TAIL} VSS} {
    check pex_${blk}_rc1_equals_rc0 [list apply {{blk pins sub} {
        set gds [file join $::TP_OUT $blk.gds]
        tp_gen $blk "" $gds
        foreach rc {0 1} { tp_pex $gds $blk $pins [file join $::TP_OUT ${blk}_rc$rc.spice] -rc $rc }
        tp_agree [file join $::TP_OUT ${blk}_rc1.spice] [file join $::TP_OUT ${blk}_rc0.spice] $sub 0.02
    }} $blk $pins $sub]
}

# ---- 3. MIM top-plate path (pex_mim.tcl): computed from the geometry, against the same figures by hand
set fxm [file join $::t::root tests fixtures pex_mim_layout.tcl]
lassign [run_cmd tclsh [file join $::t::root scripts gen_layout.tcl] -block pexmim -gen $fxm -out [file join $TP_OUT pexmim.gds]] ::tp_mrc ::tp_mlog
foreach mim {1 0} {
    if {$::tp_mrc == 0} {
        set ::tp_mim($mim) [tp_pex [file join $TP_OUT pexmim.gds] pexmim "T B S" [file join $TP_OUT pexmim_mim$mim.spice] -rmin 0 -mim $mim]
    }
}
# series resistance between two nodes along the netlist's resistors (the computed path is a chain)
proc tp_path_r {file from to} {
    set adj [dict create]
    foreach l [split [tp_read $file] \n] {
        if {![regexp {^[Rr]\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} continue
        dict lappend adj $a [list $b [tp_si $v]]; dict lappend adj $b [list $a [tp_si $v]]
    }
    set seen [dict create $from 0.0]; set todo [list $from]
    while {[llength $todo]} {
        set n [lindex $todo 0]; set todo [lrange $todo 1 end]
        if {![dict exists $adj $n]} continue
        foreach e [dict get $adj $n] {
            lassign $e m r
            if {[dict exists $seen $m]} continue
            dict set seen $m [expr {[dict get $seen $n] + $r}]; lappend todo $m
        }
    }
    if {![dict exists $seen $to]} { error "no resistor path from $from to $to in $file" }
    return [dict get $seen $to]
}
check pex_mim_top_path_vs_geometry {
    if {$::tp_mrc != 0} { error "fixture generation failed:\n$::tp_mlog" }
    if {![regexp {pexmim: geom plate (\S+) (\S+) (\S+) (\S+) strip (\S+) (\S+) (\S+) (\S+) bridge_y (\S+) xs (\S+) xc (\S+) pin_y (\S+)} $::tp_mlog \
            -> px0 py0 px1 py1 sx0 sy0 sx1 sy1 yb xs xc ypin]} { error "no geometry line from the fixture" }
    set tech [tp_read [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]]
    regexp -line {^\s*resist\s+\(allm6\)/metal6\s+(\d+)} $tech -> r6
    regexp -line {^\s*resist\s+\(allm7\)/metal7\s+(\d+)} $tech -> r7
    regexp -line {^\s*contact\s+via6\s+(\d+)} $tech -> rv
    set r6 [expr {$r6/1000.0}]; set r7 [expr {$r7/1000.0}]; set rv [expr {$rv/1000.0}]
    # one TopVia2 each end, the 2 um TopMetal2 bridge, the strip from the bridge up to the pin label
    set hand [expr {2*$rv + $r7*($xc-$xs)/2.0 + $r6*($ypin-$yb)/($sx1-$sx0)}]
    # the plate term: >= 0 and below a feed at one edge draining the whole plate, rho6 L/(3 W)
    set plate_max [expr {$r6*($px1-$px0)/(3.0*($py1-$py0))}]
    set t [tp_read [file join $::TP_OUT pexmim_mim1.spice]]
    if {![regexp -line {^X\S+\s+(\S+)\s+\S+\s+cap_cmim\s} $t -> top]} { error "no cap_cmim line" }
    if {$top eq "T"} { error "the cap's top terminal is still on the port node T" }
    set r [tp_path_r [file join $::TP_OUT pexmim_mim1.spice] $top T]
    puts [format "   cap top -> pin T: %.4f ohm; hand 2 x %.2f (TopVia2) + %.4f (TopMetal2) + %.4f (TopMetal1 strip) = %.4f ohm, plus a plate term 0..%.4f" \
        $r $rv [expr {$r7*($xc-$xs)/2.0}] [expr {$r6*($ypin-$yb)/($sx1-$sx0)}] $hand $plate_max]
    if {$r < $hand*(1-1e-4) || $r > ($hand + $plate_max)*(1+1e-4)} { error [format "path %.5f ohm outside %.5f..%.5f" $r $hand [expr {$hand+$plate_max}]] }
}
check pex_mim_magic_puts_top_on_port_node {
    # why the computed path exists: without it the cap's top terminal is the port node itself, no R
    if {$::tp_mrc != 0} { error "fixture generation failed" }
    set t [tp_read [file join $::TP_OUT pexmim_mim0.spice]]
    if {![regexp -line {^X\S+\s+(\S+)\s+\S+\s+cap_cmim\s} $t -> top]} { error "no cap_cmim line" }
    assert_eq $top T "-mim 0: the cap's top node (Magic's own)"
    foreach mim {0 1} { lassign [tp_netc [file join $::TP_OUT pexmim_mim$mim.spice] S] tot($mim) }
    assert_close [dict get $tot(1) T] [dict get $tot(0) T] 1e-6 "net T capacitance, -mim 1 vs -mim 0 (fF)"
}

# ---- 4. -merge fingers: every finger its own instance, 1/nf of its row; C only it equals rows exactly
check pex_min_fingers_equal_rows {
    set gds [file join $::TP_OUT pexmin_30.gds]
    foreach {rc mg} {0 rows 0 fingers 1 fingers} { tp_pex $gds pexmin "D G S B" [file join $::TP_OUT pexmin_rc${rc}_$mg.spice] -rc $rc -merge $mg }
    set t [tp_read [file join $::TP_OUT pexmin_rc1_fingers.spice]]
    set mos [regexp -all -inline -line {^X\S*\s+.*sg13_lv_nmos.*$} $t]
    if {[llength $mos] != 10} { error "-rc 1 -merge fingers: [llength $mos] MOS lines, expected 10" }
    set sad 0.0
    foreach l $mos {
        foreach k {w ng m ad as} { if {![regexp "\\s$k=(\\S+)" $l -> P($k)]} { error "no $k= in '$l'" } }
        assert_eq $P(ng) 10 "ng"; assert_close [tp_si $P(w)] 20e-6 1e-6 "w (the row's)"; assert_close $P(m) 0.1 1e-9 "m"
        lassign $l - n1 - n2
        regsub {\.[tn]\d+$} $n1 {} n1; regsub {\.[tn]\d+$} $n2 {} n2
        if {$n1 eq "D"} { set sad [expr {$sad + $P(m)*[tp_si $P(ad)]}] } elseif {$n2 eq "D"} { set sad [expr {$sad + $P(m)*[tp_si $P(as)]}] }
    }
    assert_close $sad 3.8e-12 0.001 "sum of m x drain area (the drawn 3.8 pum2)"
    # C only: the rows and fingers netlists give the same drain current and the same drain admittance
    foreach mg {rows fingers} {
        set d [file join $::TP_OUT fing_$mg]; file delete -force $d; file mkdir $d
        source [file join $::t::root scripts lib spiceinit.tcl]; spiceinit::write $d
        set f [open [file join $d deck.spice] w]
        puts $f "* rows vs fingers\n.lib cornerMOSlv.lib mos_tt\n.include [file join $::TP_OUT pexmin_rc0_$mg.spice]\nX1 d g 0 0 pexmin\nVD d 0 dc 0.6 ac 1\nVG g 0 0.6\n.control\nop\necho RESULT id \$&i(vd)\nac lin 1 2.4e9 2.4e9\nlet yr = real(i(vd))\nlet yi = imag(i(vd))\necho RESULT yr \$&yr\necho RESULT yi \$&yi\n.endc\n.end"
        close $f
        lassign [run_cmd sh -c "cd '$d' && timeout 120 ngspice -b deck.spice"] rc out
        foreach k {id yr yi} { if {![regexp -line "^RESULT $k (\\S+)" $out -> v($mg,$k)]} { error "$mg: no $k (ngspice exit $rc)\n$out" } }
    }
    puts [format "   Id rows %.6g A, fingers %.6g A; Y(2.4 GHz) rows %.6g%+.6gj, fingers %.6g%+.6gj S" \
        $v(rows,id) $v(fingers,id) $v(rows,yr) $v(rows,yi) $v(fingers,yr) $v(fingers,yi)]
    foreach k {id yr yi} { assert_close $v(fingers,$k) $v(rows,$k) 1e-6 "$k, fingers vs rows (C only)" }
}

# ---- 5. bad input
check pex_bad_options_refused {
    set gds [file join $::TP_OUT pexmin_30.gds]
    foreach {opt val what} {-rmin -1 "-rmin must be a resistance" -merge some "-merge must be rows, fingers, all or none" -rc 2 "-rc must be 1" -mim 2 "-mim must be 1"} {
        set out [file join $::TP_OUT bad.spice]
        lassign [run_cmd tclsh [file join $::t::root scripts pex_magic.tcl] -gds $gds -topcell pexmin -pins "D G S B" -out $out $opt $val] rc log
        if {$rc == 0} { error "pex_magic accepted $opt $val" }
        assert_match "*$what*" $log "message for $opt $val"
        if {[file exists $out]} { error "a netlist was written for $opt $val" }
    }
}
