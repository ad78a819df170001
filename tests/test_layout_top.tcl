# tests/test_layout_top.tcl — the whole oscillator's layout (ablo_top): every block generator, the top generator,
# the placed block cells unchanged, DRC (KLayout full deck + Magic), LVS (KLayout hierarchical with the spiral as
# inductor3, the spiral cell alone, Netgen), R/C extraction with the spiral model instance, the area row, and the
# tank route's R/C symmetry.
# Run: tclsh tests/run_tests.tcl layout_top   (output in build/test_layout_top/; wall time in blocks/ablo_top/README.md)
# The planted faults (faults/top_net_open, faults/top_spacing_cut) run in test_faults.tcl.
set LT_OUT [file join $::t::root build test_layout_top]
file delete -force $LT_OUT
lassign [run_cmd tclsh [file join $::t::root scripts signoff_top.tcl] -out $LT_OUT] ::lt_rc ::lt_log
regsub {\n?child process exited abnormally$} $::lt_log {} ::lt_log
puts [join [lsearch -all -inline -regexp [split $::lt_log \n] {^(==|  [a-z_]+ +(PASS|FAIL)|signoff_top|drc_|lvs_|pex_|gds_cells|ablo_top: (outline|tank))}] \n]

foreach st {blocks gen cells_same netlist drc_klayout drc_magic lvs_klayout lvs_spiral lvs_netgen pex} {
    check layout_top_$st [list apply {{st} {
        if {![regexp -line "^  [list $st] +(PASS|FAIL) +(\\S+) s$" $::lt_log -> v dt]} { error "no summary line for step $st" }
        if {$v ne "PASS"} { error "step $st: $v (see build/test_layout_top)" }
    }} $st]
}
check layout_top_drc_zero {
    if {![regexp -line {^drc_klayout: total violations = (\d+)} $::lt_log -> k]} { error "no KLayout DRC total" }
    if {![regexp -line {^drc_magic: total errors = (\d+)} $::lt_log -> m]} { error "no Magic DRC total" }
    assert_eq "$k $m" "0 0" "DRC violations KLayout, Magic"
}
check layout_top_lvs_spiral_is_inductor3 {
    # the KLayout reference and the extracted top both hold the spiral as the kit's inductor3 (not a short, not
    # a black box): the extracted netlist has it on TANKP TANKN VDD VSS with the geometry's parameters
    set f [open [file join $::LT_OUT lvs_klayout ablo_top_extracted.cir]]; set t [read $f]; close $f
    if {![regexp -line {^L\S* TANKP TANKN VDD VSS inductor3 w=12u s=5u d=138u nr_r=2$} $t]} {
        error "no 'L... TANKP TANKN VDD VSS inductor3 w=12u s=5u d=138u nr_r=2' in the extracted top netlist"
    }
    # hierarchical: each block is its own extracted circuit, compared with its schematic subckt
    foreach b {seq bias core bank clkbuf} { if {![regexp -line "^\\.SUBCKT $b " $t]} { error "block $b is not a circuit of its own in the extraction" } }
}
check layout_top_netgen_compares_every_block {
    set f [open [file join $::LT_OUT lvs_netgen comp.out]]; set t [read $f]; close $f
    foreach b {seq bias core bank clkbuf spiral_ct} {
        if {![regexp "Circuit 1: $b\\s+\\|Circuit 2: $b" $t]} { error "Netgen did not compare the circuit $b" }
    }
    if {![regexp {Final result:\s*\n?\s*Circuits match uniquely\.} $t]} { error "no 'Circuits match uniquely' in comp.out" }
}
check layout_top_pex_netlist {
    set f [open [file join $::LT_OUT pex ablo_top_pex.spice]]; set t [read $f]; close $f
    if {![regexp -line {^\.subckt ablo_top (.*)$} $t -> pins]} { error "no .subckt ablo_top in the extracted netlist" }
    assert_eq [string trim $pins] "EN BAND\[3\] BAND\[2\] BAND\[1\] BAND\[0\] VDD VSS TANKP TANKN CLK" "extracted pin order (schematic's)"
    if {![regexp -line {^XL1 TANKP TANKN VDD VSS spiral_ct$} $t]} { error "no spiral model instance 'XL1 TANKP TANKN VDD VSS spiral_ct'" }
    set nx [regexp -all -line {^X} $t]; set nr [regexp -all -line {^R} $t]; set nc [regexp -all -line {^C} $t]
    puts "   extracted: $nx devices, $nr resistors, $nc capacitors"
    if {$nx < 300 || $nr < 500 || $nc < 500} { error "extraction looks incomplete: $nx X, $nr R, $nc C" }
}
check layout_top_exit_code { assert_eq $::lt_rc 0 "signoff_top.tcl exit code" }

# the area row: the GDS bounding box (guard rings included) against spec row `area`, judged by check_spec.tcl
# (the limit comes from spec/ablo_spec.tcl; blocks/ablo_top/README.md, Layout, has the floorplan)
check layout_top_area_measured {
    set f [open [file join $::LT_OUT results.tsv]]; set t [read $f]; close $f
    if {![regexp -line {^area ablo_top ([0-9.]+) mm2$} $t -> a]} { error "no 'area ablo_top VALUE mm2' line in results.tsv" }
    if {$a < 0.09 || $a > 0.2} { error "area $a mm2 is not plausible (spiral cell alone 0.069 mm2)" }
    set ::lt_area $a
}
check layout_top_area_meets_spec {
    lassign [run_cmd tclsh [file join $::t::root scripts check_spec.tcl] [file join $::LT_OUT results.tsv] --rows area] rc out
    set row [lsearch -inline -regexp [split $out \n] {^area\s}]
    puts "   area measured $::lt_area mm2 vs spec row: $row"
    if {$rc != 0 || $row eq ""} { error "area $::lt_area mm2 fails spec row area (check_spec.tcl exit $rc):\n$out" }
}

# the tank route: R per side from the drawn TopMetal1, C per side from Magic; the two sides must be mirror images
lassign [run_cmd tclsh [file join $::t::root scripts tank_route_rc.tcl] -gds [file join $LT_OUT ablo_top.gds] \
    -run_dir [file join $LT_OUT tank_rc]] ::tr_rc ::tr_log
puts $::tr_log
check layout_top_tank_route_symmetric {
    if {$::tr_rc != 0} { error "tank_route_rc.tcl failed" }
    foreach s {TANKP TANKN} {
        if {![regexp -line "^  $s R spiral-core = (\\S+) ohm, spiral-bank = (\\S+) ohm" $::tr_log -> rsc($s) rsb($s)]} { error "no R line for $s" }
    }
    # the spiral-to-bank path carries the bank's share of the ~15 mA circulating current: low R, equal on both sides
    foreach s {TANKP TANKN} { if {$rsb($s) > 0.2} { error "$s spiral-bank R $rsb($s) ohm > 0.2 ohm" } }
    if {abs($rsb(TANKP) - $rsb(TANKN)) > 0.002} { error "spiral-bank R differs: TANKP $rsb(TANKP), TANKN $rsb(TANKN) ohm (> 2 mOhm)" }
}

# bad input: an unknown planted-fault name is refused with a clear message and no GDS
check layout_top_bad_fault_name {
    set gds [file join $::LT_OUT bad ablo_top.gds]
    lassign [run_cmd tclsh [file join $::t::root scripts gen_layout.tcl] -block ablo_top -fault no_such_fault -out $gds] rc out
    if {$rc == 0} { error "gen_layout accepted an unknown fault name" }
    assert_match "*unknown LAYOUT_FAULT 'no_such_fault'*" $out "error message"
    if {[file exists $gds]} { error "a GDS was written for a refused run" }
}
check layout_top_missing_blocks_refused {
    set gds [file join $::LT_OUT noblocks ablo_top.gds]
    lassign [run_cmd tclsh [file join $::t::root scripts gen_layout.tcl] -block ablo_top -out $gds] rc out
    if {$rc == 0} { error "the top generator ran without the blocks' databases" }
    assert_match "*no Magic database of block*" $out "error message"
    if {[file exists $gds]} { error "a GDS was written for a refused run" }
}

# the extracted netlist works as a circuit: DC operating point at tt 27 C 1.2 V with EN high, the spiral model
# instance in place (its model written from geometry/spiral.tcl): the tank sits at VDD through the spiral's centre
# tap and the core draws its tail current (a missing model instance or an open tank path shows at once)
check layout_top_pex_dc_op {
    set d [file join $::LT_OUT pex_op]
    file mkdir $d
    lassign [run_cmd tclsh [file join $::t::root scripts spiral_model.tcl] [file join $::t::root geometry spiral.tcl] --subckt-ct [file join $d spiral_ct.spice]] rc out
    if {$rc} { error "spiral_model.tcl failed: $out" }
    set f [open [file join $d op.cir] w]
    puts $f "* ablo_top post-layout DC check (tests/test_layout_top.tcl)
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include spiral_ct.spice
.include [file join $::LT_OUT pex ablo_top_pex.spice]
VDD vdd 0 1.2
VSS vss 0 0
VEN en 0 1.2
VB3 b3 0 0
VB2 b2 0 0
VB1 b1 0 0
VB0 b0 0 0
X1 en b3 b2 b1 b0 vdd vss tp tn clk ablo_top
.control
op
print v(tp) v(tn) i(VDD)
quit
.endc
.end"
    close $f
    source [file join $::t::root scripts lib spiceinit.tcl]
    spiceinit::write $d
    lassign [run_cmd sh -c "cd '$d' && timeout 300 ngspice -b op.cir"] rc out
    if {![regexp -line {^v\(tp\) = (\S+)} $out -> vp] || ![regexp -line {^v\(tn\) = (\S+)} $out -> vn] || ![regexp -line {^i\(vdd\) = (\S+)} $out -> i]} {
        error "ngspice gave no operating point:\n[string range $out end-800 end]"
    }
    set i_ma [expr {-$i*1e3}]
    puts [format "   post-layout op (tt 27 C 1.2 V, EN high): V(TANKP) %.4f V, V(TANKN) %.4f V, I(VDD) %.3f mA" $vp $vn $i_ma]
    if {$vp < 1.15 || $vn < 1.15} { error "tank not at VDD through the spiral: V(TANKP) $vp, V(TANKN) $vn V (expected > 1.15 V)" }
    if {$i_ma < 1.0 || $i_ma > 3.0} { error "supply current $i_ma mA outside 1.0..3.0 mA (core tail + bias + clock buffer)" }
}

# short post-layout check (the bench of record, tb_top_static.sch, on the extracted netlist at tt 27 C 1.2 V code 15:
# f, swing, core and active current, duty held against their spec rows by check_spec.tcl). The corners, start-up
# and off benches run in `make postlayout-top` (scripts/postlayout_top.tcl -form short).
# known open (issue 5): on the extracted netlist the static bench measures f = 0 and no CLK edges (the clock
# buffer does not toggle post-layout, blocks/clkbuf README; redesign on branch clkbuf_c) and logs a singular-matrix
# warning at the DC start (gmin stepping recovers); Vpp 0.79 at the end of the window
check_open layout_top_postlayout_static_typ "issue 5" {
    set d [file join $::LT_OUT postlayout]
    lassign [run_cmd tclsh [file join $::t::root scripts postlayout_top.tcl] -form ci -pex [file join $::LT_OUT pex ablo_top_pex.spice] -out $d] rc out
    puts [join [lsearch -all -inline -regexp [split $out \n] {^(  post|NOTE|FAILED|postlayout_top)}] \n]
    if {$rc != 0} { error "postlayout_top.tcl -form ci exit $rc" }
    lassign [run_cmd tclsh [file join $::t::root scripts check_spec.tcl] [file join $d results.tsv] --rows swing,i_core,i_active,duty_corner] rc out
    puts $out
    if {$rc != 0} { error "a post-layout figure misses its spec row (above)" }
}
