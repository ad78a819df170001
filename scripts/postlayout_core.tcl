#!/usr/bin/env tclsh
# scripts/postlayout_core.tcl — the oscillator core before and after layout, on the core tank bench.
# Run: tclsh scripts/postlayout_core.tcl [-gds build/core/core.gds] [-out build/core/postlayout]
#        [-form short|full] [-jobs 2]
#   (needs the sign-off GDS: make layout BLOCK=core)
# 1. Magic C extraction of the GDS (scripts/pex_magic.tcl -rc 0: lumped wiring C per net, the pair's fingers
#    merged back into one device per terminal set; see blocks/core/README.md, Layout, for why not the R/C
#    netlist of the sign-off: it simulates 27x slower and carries ~135 fF per tank net of substrate C
#    that the C extraction of the same GDS does not have).
# 2. Extracted C of TANKP and TANKN (sum of every capacitor on the net, by the other net) and their
#    difference: CHECK |dC| <= 1 % of C (layout symmetry target, not a spec row).
# 3. The core tank bench (scripts/run_core_benches.tcl, tb_core.sch: core + bank + spiral model) with
#    --core-netlist = the extracted core (post) and, in -form full, the schematic (pre), codes 0 and 15:
#      short (CI)  typical only, post only
#      full        typical + the short table's band/swing extremes: ff_bcs_bcs_1.32V_-40C_L0.95
#                  (band_lo worst), ss_wcs_wcs_1.08V_85C_L1.05 (band_hi worst), ss_typ_wcs_1.08V_85C
#                  (swing worst), pre and post
#    Prints f, Vpp and mean current per point, post - pre, and one CHECK per post figure against the
#    spec rows (spec/ablo_spec.tcl): code 15 f <= band_lo max, code 0 f >= band_hi min, Vpp >= swing min,
#    I <= i_core max.
# Exit: 0 all checks pass, 1 a check fails, 2 a tool or simulation failed.
set root [file normalize [file join [file dirname [info script]] ..]]
proc die {msg} { puts stderr "postlayout_core: FAIL: $msg"; exit 2 }
set gds [file join $root build core core.gds]
set out [file join $root build core postlayout]
set form short; set jobs 2
foreach {k v} $argv {
    switch -- $k {
        -gds  { set gds [file normalize $v] }
        -out  { set out [file normalize $v] }
        -form { if {$v ni {short full}} { die "-form '$v' (short or full)" }; set form $v }
        -jobs { if {![string is integer -strict $v] || $v < 1} { die "-jobs '$v' (an integer >= 1)" }; set jobs $v }
        default { die "unknown option '$k' (usage: postlayout_core.tcl \[-gds F\] \[-out DIR\] \[-form short|full\] \[-jobs N\])" }
    }
}
if {![file readable $gds]} { die "no layout $gds (run: make layout BLOCK=core)" }
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
source [file join $root scripts lib spec.tcl]
spec::load
set LIM(band_lo) [dict get $spec::row(band_lo) max]
set LIM(band_hi) [dict get $spec::row(band_hi) min]
set LIM(swing)   [dict get $spec::row(swing) min]
set LIM(i_core)  [dict get $spec::row(i_core) max]
set LIM(dc_pct)  1.0      ;# |C(TANKP) - C(TANKN)| / C, layout symmetry target (%)
set corners [expr {$form eq "full" ? {tt_typ_typ_1.20V_27C ff_bcs_bcs_1.32V_-40C_L0.95 ss_wcs_wcs_1.08V_85C_L1.05 ss_typ_wcs_1.08V_85C} : {tt_typ_typ_1.20V_27C}}]
set codes {0 15}
file delete -force $out
file mkdir $out
set t0 [clock milliseconds]

# ---- 1. C extraction
set pins {TANKP TANKN VDD VSS IBIAS EN_TAIL}
set pex [file join $out core_pex_c.spice]
if {[catch {exec tclsh [file join $root scripts pex_magic.tcl] -gds $gds -topcell core -pins $pins -out $pex \
                -run_dir [file join $out pex_run] -rc 0 2>@1} m]} { die "C extraction failed:\n$m" }
puts [join [lsearch -all -inline -regexp [split $m \n] {devices|total C}] \n]

# ---- 2. TANKP / TANKN capacitance
proc si {v} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[afpnumk])?} $v -> n s]} { return 0.0 }
    return [expr {$n * [dict get {"" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $s]]}]
}
set f [open $pex]; set ptxt [read $f]; close $f
array set CN {}
foreach line [split $ptxt \n] {
    if {![regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
    set a [lindex [split $a .] 0]; set b [lindex [split $b .] 0]; set c [si $v]
    foreach {x y} [list $a $b $b $a] { if {![info exists CN($x,$y)]} { set CN($x,$y) 0.0 }; set CN($x,$y) [expr {$CN($x,$y) + $c}] }
}
set fails 0
proc check {name ok meas lim} {
    global fails
    puts [format "CHECK %-44s measured %-22s limit %-16s -> %s" $name $meas $lim [expr {$ok ? "PASS" : "FAIL"}]]
    if {!$ok} { incr fails }
}
foreach n {TANKP TANKN} {
    set tot($n) 0.0; set parts {}
    foreach k [lsort [array names CN $n,*]] {
        set tot($n) [expr {$tot($n) + $CN($k)}]
        lappend parts "[lindex [split $k ,] 1] [format %.2f [expr {$CN($k)*1e15}]]"
    }
    if {$tot($n) <= 0} { die "no capacitance on $n in $pex (extraction empty?)" }
    puts [format "extracted C(%s) = %.2f fF  (to %s)" $n [expr {$tot($n)*1e15}] [join $parts ", "]]
}
set dc [expr {($tot(TANKP) - $tot(TANKN))*1e15}]
set dpct [expr {abs($dc) / ($tot(TANKP)*1e15) * 100}]
puts [format "C(TANKP) - C(TANKN) = %+.3f fF (%.3f %%)" $dc $dpct]
check "tank C symmetry |dC|/C" [expr {$dpct <= $LIM(dc_pct)}] [format "%.3f %%" $dpct] "<= $LIM(dc_pct) %"

# ---- 3. benches
proc bench {tag args} {
    global root out jobs corners codes
    set cmd [list tclsh [file join $root scripts run_core_benches.tcl] --only $corners --codes $codes \
        --jobs $jobs --out [file join $out $tag] {*}$args]
    set rc [catch {exec {*}$cmd 2>@1} txt]
    set f [open [file join $out $tag.log] w]; puts $f $txt; close $f
    if {$rc} { die "$tag bench failed (log $out/$tag.log):\n[join [lrange [split $txt \n] end-8 end] \n]" }
    set r [dict create]
    foreach line [split $txt \n] {
        if {[regexp {^(\S+)\s+code\s+(\d+)\s+f\s+(\S+) GHz\s+Vpp\s+(\S+) V\s+I\s+(\S+) mA} $line -> c k fg v i]} {
            dict set r $c,$k [list $fg $v $i]
        }
    }
    foreach c $corners { foreach k $codes { if {![dict exists $r $c,$k]} { die "$tag: no result for $c code $k (log $out/$tag.log)" } } }
    return $r
}
set post [bench post --core-netlist $pex]
set pre [expr {$form eq "full" ? [bench pre] : ""}]
puts ""
puts [format "%-30s %4s | %9s %9s %8s | %7s %7s | %7s %7s" corner code "f pre" "f post" "df/MHz" "Vpp pre" "post" "I pre" "post"]
foreach c $corners {
    foreach k $codes {
        lassign [dict get $post $c,$k] fq vq iq
        if {$pre ne ""} {
            lassign [dict get $pre $c,$k] fp vp ip
            puts [format "%-30s %4d | %9.4f %9.4f %+8.1f | %7.3f %7.3f | %7.3f %7.3f" $c $k $fp $fq [expr {($fq-$fp)*1e3}] $vp $vq $ip $iq]
        } else {
            puts [format "%-30s %4d | %9s %9.4f %8s | %7s %7.3f | %7s %7.3f" $c $k - $fq - - $vq - $iq]
        }
    }
}
foreach c $corners {
    lassign [dict get $post $c,15] f15 v15 i15
    lassign [dict get $post $c,0] f0 v0 i0
    check "$c post band_lo (code 15)" [expr {$f15 <= $LIM(band_lo)}] [format "%.4f GHz" $f15] "<= $LIM(band_lo) GHz"
    check "$c post band_hi (code 0)" [expr {$f0 >= $LIM(band_hi)}] [format "%.4f GHz" $f0] ">= $LIM(band_hi) GHz"
    check "$c post swing" [expr {min($v0,$v15) >= $LIM(swing)}] [format "%.3f Vpp" [expr {min($v0,$v15)}]] ">= $LIM(swing) Vpp"
    check "$c post i_core" [expr {max($i0,$i15) <= $LIM(i_core)}] [format "%.3f mA" [expr {max($i0,$i15)}]] "<= $LIM(i_core) mA"
}
puts [format "run time %.1f s (form %s, %d corners x %d codes, %s)" [expr {([clock milliseconds]-$t0)/1000.0}] \
    $form [llength $corners] [llength $codes] [expr {$form eq "full" ? "pre + post" : "post only"}]]
puts "SUMMARY failures = $fails"
exit [expr {$fails ? 1 : 0}]
