# tests/test_spiral_layout.tcl — the spiral layout: generator, both DRCs, layout check, LVS, extraction,
# geometry variants and bad input, on the tapped cell spiral_ct (design of record; the kit's inductor3 in
# LVS), plus the 2-terminal option (-no-ct, the kit's inductor) and the top-level flow of spiral_ct.sym.
# Run: tclsh tests/run_tests.tcl spiral_layout
# Output goes to build/test_spiral_layout/. Each step prints its own measured-vs-expected lines and time.
set SL_ROOT $::t::root
set SL_OUT [file join $SL_ROOT build test_spiral_layout]
file delete -force $SL_OUT
file mkdir $SL_OUT
source [file join $SL_ROOT scripts lib geometry.tcl]
source [file join $SL_ROOT blocks spiral layout spiral_lvs_netlist.tcl]

# run a project Tcl script, print its output, return {exitcode output}
proc sl_tcl {script args} {
    set t0 [clock milliseconds]
    lassign [run_cmd tclsh [file join $::SL_ROOT {*}$script] {*}$args] rc out
    # Tcl's exec appends this line when the child exits non-zero; it is not the child's output
    regsub {\n?child process exited abnormally$} $out {} out
    puts [string trim $out]
    puts [format "   -> exit %d in %.1f s" $rc [expr {([clock milliseconds]-$t0)/1000.0}]]
    return [list $rc $out]
}
proc sl_pass {what script args} {
    lassign [sl_tcl $script {*}$args] rc out
    assert_eq $rc 0 "$what exit code"
    return $out
}
# write a variant geometry file into build/ (the design geometry plus overrides)
proc sl_variant {name overrides} {
    set f [file join $::SL_OUT $name.tcl]
    set h [open $f w]
    puts $h "include [file join $::SL_ROOT geometry spiral.tcl]"
    foreach {k v} $overrides { puts $h "geom $k $v" }
    close $h
    return $f
}

set SL_GEOM [file join $SL_ROOT geometry spiral.tcl]
set SL_D [file join $SL_OUT design]
set SL_GDS [file join $SL_D spiral_ct.gds]
set SL_D2 [file join $SL_OUT design_2t]
set SL_GDS2 [file join $SL_D2 spiral.gds]
set SL_CTREF [file join $SL_ROOT blocks spiral xschem spiral_ct_lvs.spice]

check spiral_layout_generate {
    lassign [sl_tcl {blocks spiral layout spiral_gen.tcl} -geometry $SL_GEOM -out $SL_GDS] rc out
    assert_eq $rc 0 "spiral_gen exit code"
    if {![file exists $SL_GDS]} { error "spiral_gen exited 0 but wrote no $SL_GDS" }
    assert_match "*(cell spiral_ct)*centre tap at*" $out "generator output (tapped cell)"
}
check spiral_layout_check {
    set out [sl_pass "layout check" {scripts layout_check_spiral.tcl} -gds $SL_GDS -geometry $SL_GEOM]
    assert_match "*layout_check_spiral: PASS*" $out "layout check verdict"
}
check spiral_ct_tap_point_equals_model {
    # the layout check measures the tap from the GDS (lead landing and TopVia2 array centre) against the
    # model's ct_x_um / ct_y_um; here: those lines are there, and they agree with a fresh model run
    set out [sl_pass "layout check" {scripts layout_check_spiral.tcl} -gds $SL_GDS -geometry $SL_GEOM]
    lassign [run_cmd tclsh [file join $::SL_ROOT scripts spiral_model.tcl] $SL_GEOM] mrc mout
    assert_eq $mrc 0 "spiral_model exit code"
    foreach {what key} {{tap point x} ct_x_um {tap point y} ct_y_um {tap TopVia2 array centre x} ct_x_um {tap TopVia2 array centre y} ct_y_um} {
        set line [lsearch -inline -glob [split $out \n] "  $what *"]
        if {![regexp {measured\s+(\S+)\s+geometry\s+(\S+)\s+OK\s*$} $line -> meas exp]} {
            error "no passing '$what' line in the layout check"
        }
        puts "  $what: GDS $meas um, model [kv $mout $key] um"
        assert_close $meas [kv $mout $key] 1e-6 "$what vs model $key"
    }
}
check spiral_drc_klayout_zero {
    set out [sl_pass "KLayout DRC" {scripts drc_klayout.tcl} -gds $SL_GDS -topcell spiral_ct -run_dir [file join $SL_D drc_klayout]]
    if {![regexp -line {total violations = (\d+)} $out -> n]} { error "no 'total violations = N' line" }
    assert_eq $n 0 "KLayout DRC violations"
}
check spiral_drc_magic_zero {
    set out [sl_pass "Magic DRC" {scripts drc_magic.tcl} -gds $SL_GDS -topcell spiral_ct -run_dir [file join $SL_D drc_magic]]
    if {![regexp -line {total errors = (\d+)} $out -> n]} { error "no 'total errors = N' line" }
    assert_eq $n 0 "Magic DRC errors"
}
check spiral_ct_lvs_reference_matches_geometry {
    # the committed tapped reference is what spiral_lvs_netlist.tcl writes for geometry/spiral.tcl
    set want [spiral_lvs::ct_text [geometry::load $SL_GEOM] geometry/spiral.tcl]
    set f [open $SL_CTREF]; set t [string trimright [read $f]]; close $f
    set dl [lsearch -inline -regexp [split $t \n] {^L}]
    puts "  committed: $dl"
    puts "  geometry:  [lsearch -inline -regexp [split $want \n] {^L}]"
    assert_eq $t $want "spiral_ct_lvs.spice (rerun spiral_lvs_netlist.tcl -update if the geometry changed)"
}
check spiral_ct_lvs_match_inductor3 {
    set out [sl_pass "LVS" {scripts lvs_klayout.tcl} -gds $SL_GDS -topcell spiral_ct -netlist $SL_CTREF -run_dir [file join $SL_D lvs]]
    assert_match "*netlists match*" $out "LVS verdict"
    set p [spiral_lvs::params [geometry::load $SL_GEOM] 1]
    if {![regexp -line {^\s+\S+\s+LA\s+LB\s+LC\s+SUB\s+inductor3\s+w=(\S+)u\s+s=(\S+)u\s+d=(\S+)u} $out -> w s d]} {
        error "the layout side has no inductor3 device on LA LB LC SUB"
    }
    foreach {k v key} [list w $w w_um s $s s_um d $d d_um] {
        puts "  extracted $k = $v um, geometry [dict get $p $key] um"
        assert_close $v [dict get $p $key] 1e-6 "extracted inductor3 $k"
    }
}
check spiral_ct_lvs_catches_wrong_d_out {
    # the reference with d_out 10 % larger must not match (the deck compares d within 5 %)
    set g [geometry::load $SL_GEOM]
    set f [sl_variant wrong_dout [list d_out_um [expr {1.1*[dict get $g d_out_um]}]]]
    set ref [file join $SL_OUT wrong_dout_ct.spice]
    sl_pass "reference netlist" {blocks spiral layout spiral_lvs_netlist.tcl} -ct -geometry $f -out $ref
    lassign [sl_tcl {scripts lvs_klayout.tcl} -gds $SL_GDS -topcell spiral_ct -netlist $ref -run_dir [file join $SL_OUT lvs_wrong_ct]] rc out
    assert_eq $rc 1 "LVS exit code against a reference with the wrong d_out"
    assert_match "*do NOT match*" $out "LVS verdict"
}
check spiral_ct_lvs_catches_swapped_ports {
    # the deck numbers inductor3's terminals by port x: the kit symbol's order (LA LC LB) is not ours
    set f [open $SL_CTREF]; set t [read $f]; close $f
    set ref [file join $SL_OUT swapped_ct.spice]
    set f [open $ref w]; puts $f [regsub -line {^(L\S*)\s+LA\s+LB\s+LC\s} $t {\1 LA LC LB }]; close $f
    lassign [sl_tcl {scripts lvs_klayout.tcl} -gds $SL_GDS -topcell spiral_ct -netlist $ref -run_dir [file join $SL_OUT lvs_swapped_ct]] rc out
    assert_eq $rc 1 "LVS exit code against LA LC LB"
    assert_match "*do NOT match*" $out "LVS verdict"
}
# ---- the top-level flow of spiral_ct.sym: one schematic (tests/cases/spiral_ct_top, a stand-in for
# ablo_top) netlisted once for simulation and once for LVS; the bench .includes the model, the LVS run
# -includes spiral_ct_lvs.spice; the layout top cell instantiates the spiral_ct cell (gds::add_cell) with
# the top's labels on the spiral's port ends
proc sl_xschem {sch dir name lvs} {
    global env
    if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
    set env(PDK) ihp-sg13g2
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    file mkdir $dir
    set out [file join $dir $name]
    file delete -force $out
    lassign [run_cmd xschem -n -s -q -x --rcfile $rc \
        --tcl "set lvs_netlist $lvs; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :[file join $::SL_ROOT blocks spiral xschem]" \
        -o $dir --netlist_filename $name $sch] xrc xout
    if {$xrc || ![file exists $out]} { error "xschem netlisting of $sch failed: $xout" }
    set f [open $out]; set t [read $f]; close $f
    if {[regexp {IS MISSING} $t]} { error "xschem: a symbol is missing in $out" }
    return $t
}
check spiral_ct_top_flow_sim_and_lvs {
    source [file join $::SL_ROOT scripts lib spiceinit.tcl]
    source [file join $::SL_ROOT blocks spiral layout gds.tcl]
    set sch [file join $::SL_ROOT tests cases spiral_ct_top spiral_ct_top.sch]
    set d [file join $::SL_OUT top_flow]
    file delete -force $d; file mkdir $d
    set sim [sl_xschem $sch $d top_sim.spice 0]
    set lvs [sl_xschem $sch $d top_lvs.spice 1]
    foreach {what t} [list simulation $sim LVS $lvs] {
        if {![regexp -line {^X\S*\s+TANKP\s+TANKN\s+VDD\s+VSS\s+spiral_ct\s*$} $t]} { error "$what netlist has no 'X.. TANKP TANKN VDD VSS spiral_ct' line" }
    }
    # simulation: the bench includes the model; the same top netlist, and the model instantiated directly
    lassign [run_cmd tclsh [file join $::SL_ROOT scripts spiral_model.tcl] $::SL_GEOM --subckt-ct [file join $d spiral_ct.spice]] mrc mout
    assert_eq $mrc 0 "spiral_model --subckt-ct ($mout)"
    set f [open [file join $d tb_top.spice] w]
    puts $f "* tb_top — bench of the stand-in top (tests/test_spiral_layout.tcl): per-use include of the model
.include spiral_ct.spice
.include top_sim.spice
Xtop tp tn vdd 0 spiral_ct_top
Vdd vdd 0 dc 0
Ip 0 tp dc 0 ac 1
In tn 0 dc 0 ac 1
XL2 tp2 tn2 0 0 spiral_ct
Ip2 0 tp2 dc 0 ac 1
In2 tn2 0 dc 0 ac 1
.control
ac lin 1 2.4e9 2.4e9
let z1 = v(tp)-v(tn)
let z2 = v(tp2)-v(tn2)
let l1 = imag(z1)/(2*pi*2.4e9)*1e9
let l2 = imag(z2)/(2*pi*2.4e9)*1e9
let q1 = imag(z1)/real(z1)
let q2 = imag(z2)/real(z2)
echo RESULT l_top \$&l1
echo RESULT l_direct \$&l2
echo RESULT q_top \$&q1
echo RESULT q_direct \$&q2
.endc
.end"
    close $f
    spiceinit::write $d
    lassign [run_cmd sh -c "cd '$d' && timeout 120 ngspice -b tb_top.spice"] src sout
    assert_eq $src 0 "ngspice exit code"
    foreach k {l_top l_direct q_top q_direct} {
        if {![regexp -line "^RESULT $k (\\S+)" $sout -> tf($k)] || ![string is double -strict $tf($k)]} { error "ngspice: no $k" }
    }
    puts "  simulation through the top netlist: L $tf(l_top) nH, Q $tf(q_top) (model directly: $tf(l_direct) nH, $tf(q_direct))"
    assert_close $tf(l_top) $tf(l_direct) 1e-9 "differential L through the top netlist"
    assert_close $tf(q_top) $tf(q_direct) 1e-9 "differential Q through the top netlist"
    # LVS: the top's LVS netlist + spiral_ct_lvs.spice against a top cell holding the spiral_ct cell
    set g [gds::read $::SL_GDS]
    set labels {}
    foreach {L D from to} {126 25 LA TANKP 126 25 LB TANKN 134 25 LC VDD 8 25 SUB VSS} {
        set t [lsearch -inline -index 2 [gds::texts $g spiral_ct $L $D] $from]
        if {$t eq ""} { error "no $from label on $L/$D in the spiral_ct cell" }
        lappend labels [list text $L $D [lindex $t 0] [lindex $t 1] $to]
    }
    set topgds [file join $d spiral_ct_top.gds]
    gds::add_cell $::SL_GDS $topgds spiral_ct_top [concat [list [list sref spiral_ct 0 0]] $labels]
    set out [sl_pass "top-level LVS" {scripts lvs_klayout.tcl} -gds $topgds -topcell spiral_ct_top \
        -netlist [file join $d top_lvs.spice] -include $::SL_CTREF -run_dir [file join $d lvs]]
    assert_match "*netlists match*" $out "top-level LVS verdict"
    if {![regexp -line {^\s+\S+\s+TANKP\s+TANKN\s+VDD\s+VSS\s+inductor3\s} $out]} { error "the top's layout has no inductor3 on TANKP TANKN VDD VSS" }
}
check spiral_2t_generate_and_lvs {
    # the 2-terminal option (-no-ct): cell spiral, the kit's inductor, the committed spiral_lvs reference
    lassign [sl_tcl {blocks spiral layout spiral_gen.tcl} -no-ct -geometry $SL_GEOM -out $SL_GDS2] rc out
    assert_eq $rc 0 "spiral_gen -no-ct exit code"
    set out [sl_pass "layout check" {scripts layout_check_spiral.tcl} -gds $SL_GDS2 -topcell spiral -geometry $SL_GEOM]
    assert_match "*layout_check_spiral: PASS*" $out "layout check verdict (2-terminal)"
    set out [sl_pass "LVS" {scripts lvs_klayout.tcl} -gds $SL_GDS2 -topcell spiral \
        -netlist [file join $SL_ROOT blocks spiral xschem spiral_lvs.spice] -schematic_top spiral_lvs -run_dir [file join $SL_D2 lvs]]
    assert_match "*netlists match*" $out "LVS verdict"
    if {![regexp -line {^\s+\S+\s+LA\s+LB\s+SUB\s+inductor\s} $out]} { error "the layout side has no inductor device on LA LB SUB" }
}
check spiral_lvs_reference_matches_geometry {
    # the committed reference must carry the parameters the deck extracts for geometry/spiral.tcl
    set p [spiral_lvs::params [geometry::load $SL_GEOM]]
    set f [open [file join $SL_ROOT blocks spiral xschem spiral_lvs.spice]]; set t [read $f]; close $f
    if {![regexp -line {^L\S*\s+LA\s+LB\s+SUB\s+inductor\s+(.*)$} $t -> params]} { error "no inductor line in spiral_lvs.spice" }
    foreach {k unit key} {w u w_um s u s_um d u d_um} {
        if {![regexp "(?:^|\\s)$k=(\[0-9.eE+-\]+)$unit" $params -> v]} { error "no $k= in '$params'" }
        puts "  $k: committed $v um, from geometry [dict get $p $key] um"
        assert_close $v [dict get $p $key] 1e-9 "spiral_lvs.spice $k (rerun spiral_lvs_netlist.tcl -update if the geometry changed)"
    }
    regexp {nr_r=(\d+)} $params -> nr
    assert_eq $nr [dict get $p nr_r] "spiral_lvs.spice nr_r"
}
check spiral_lvs_schematic_netlists_to_reference {
    # the committed .spice is xschem's netlist of the committed .sch
    set net [spiral_lvs::netlist_sch [file join $SL_ROOT blocks spiral xschem spiral_lvs.sch] [file join $SL_OUT xschem]]
    set lines {}
    foreach f [list $net [file join $SL_ROOT blocks spiral xschem spiral_lvs.spice]] {
        set h [open $f]; set t [read $h]; close $h
        lappend lines [lsearch -all -inline -regexp [split $t \n] {^[LlXx.]}]
    }
    puts "  xschem now: [join [lindex $lines 0] { | }]"
    puts "  committed:  [join [lindex $lines 1] { | }]"
    assert_eq [lindex $lines 0] [lindex $lines 1] "netlist of spiral_lvs.sch vs committed spiral_lvs.spice"
}
check spiral_extraction_prints_r_and_c {
    set out [sl_pass "extraction" {scripts extract_spiral.tcl} -gds $SL_GDS -topcell spiral_ct -geometry $SL_GEOM -run_dir [file join $SL_D extract]]
    set c [kv $out C_ext_sub_fF]
    if {!([string is double -strict $c] && $c > 0)} { error "C_ext_sub_fF = '$c' is not a positive number" }
    # layout and model differ by the corners (the model counts centre-line squares, README)
    set lo 0.8; set hi 1.3
    foreach {key pat} {R_ext_ohm {R_ext / R_dc = (\S+)} R_ext_LA_LC_ohm {R_ext_LA_LC / that = (\S+)} R_ext_LB_LC_ohm {R_ext_LB_LC / that = (\S+)}} {
        set r [kv $out $key]
        if {!([string is double -strict $r] && $r > 0)} { error "$key = '$r' is not a positive number" }
        if {![regexp -line $pat $out -> ratio]} { error "no model comparison for $key" }
        puts "  $key: ratio to the model measured $ratio, expected $lo .. $hi"
        if {$ratio < $lo || $ratio > $hi} { error "$key / model = $ratio outside $lo .. $hi" }
    }
}

# ---- geometry variants: every position of the inner end (n mod 1 = 0, .25, .5, .75) and a narrow track; the
# tap lands on a right (n2.75_w4, n3), top (n1) and bottom side (n2.25, n2.5), left of LB in n2.25
set SL_VARIANTS {
    n2.75_w4   {n 2.75 w_um 4.0 s_um 2.0 d_out_um 120.0}
    n1         {n 1}
    n2.25      {n 2.25}
    n2.5       {n 2.5}
    n3         {n 3}
}
foreach {name ov} $SL_VARIANTS {
    check spiral_variant_$name [list apply {{name ov} {
        set geom [sl_variant $name $ov]
        set dir [file join $::SL_OUT $name]
        set gds [file join $dir spiral_ct.gds]
        lassign [sl_tcl {blocks spiral layout spiral_gen.tcl} -geometry $geom -out $gds] rc out
        assert_eq $rc 0 "spiral_gen exit code"
        sl_pass "layout check" {scripts layout_check_spiral.tcl} -gds $gds -geometry $geom
        sl_pass "reference netlist" {blocks spiral layout spiral_lvs_netlist.tcl} -ct -geometry $geom -out [file join $dir ref.spice]
        sl_pass "LVS" {scripts lvs_klayout.tcl} -gds $gds -topcell spiral_ct -netlist [file join $dir ref.spice] -run_dir [file join $dir lvs]
        if {$name eq "n2.75_w4"} {
            # one variant goes through both DRCs as well (each takes ~20-30 s; n1, whose tap lead runs from a
            # top side through the hole under every bottom track, was run once by hand: 0 and 0, README.md)
            sl_pass "KLayout DRC" {scripts drc_klayout.tcl} -gds $gds -topcell spiral_ct -run_dir [file join $dir drc_klayout]
            sl_pass "Magic DRC" {scripts drc_magic.tcl} -gds $gds -topcell spiral_ct -run_dir [file join $dir drc_magic]
        }
    }} $name $ov]
}

# ---- bad input: one "geometry: ..." error, exit 1, and no GDS (a stale one is removed too)
set SL_BAD [concat [lsort [glob -nocomplain [file join $SL_ROOT tests cases bad_*.tcl]]]]
if {![llength $SL_BAD]} { check spiral_gen_bad_input_cases_exist { error "no tests/cases/bad_*.tcl" } }
foreach f $SL_BAD {
    set name [file rootname [file tail $f]]
    check spiral_gen_rejects_$name [list apply {{f} {
        set dir [file join $::SL_OUT bad]
        file mkdir $dir
        set gds [file join $dir spiral.gds]
        set h [open $gds w]; puts $h "stale"; close $h
        lassign [sl_tcl {blocks spiral layout spiral_gen.tcl} -geometry $f -out $gds] rc out
        assert_eq $rc 1 "exit code on [file tail $f]"
        set lines [split [string trim $out] \n]
        assert_eq [llength $lines] 1 "number of output lines (one clear error)"
        assert_match "spiral_gen: ERROR: geometry: *" [lindex $lines 0] "error message"
        assert_eq [file exists $gds] 0 "GDS present after a rejected geometry"
    }} $f]
}
