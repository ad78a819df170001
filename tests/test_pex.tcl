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
# 3. Bad options are refused with a message naming them, and no netlist is written.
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

# ---- 3. bad input
check pex_bad_options_refused {
    set gds [file join $::TP_OUT pexmin_30.gds]
    foreach {opt val what} {-rmin -1 "-rmin must be a resistance" -merge some "-merge must be all, rows or none" -rc 2 "-rc must be 1"} {
        set out [file join $::TP_OUT bad.spice]
        lassign [run_cmd tclsh [file join $::t::root scripts pex_magic.tcl] -gds $gds -topcell pexmin -pins "D G S B" -out $out $opt $val] rc log
        if {$rc == 0} { error "pex_magic accepted $opt $val" }
        assert_match "*$what*" $log "message for $opt $val"
        if {[file exists $out]} { error "a netlist was written for $opt $val" }
    }
}
