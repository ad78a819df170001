# blocks/clkbuf/explore/lumped_pushpull.tcl - exploration deck (rev C sizing study, NOT the block): the rev B
# topology (split-gate push-pull stage(s) from TANKP, comparator biased by the duty loop, 2 inverters, duty loop)
# written flat with parametric sizes and an ideal lumped capacitor cpar_ff on every internal signal node (the bench
# estimate of the extracted node caps; ideal C only in this bench). Writes NAME.cir; run it with ngspice -b in a
# folder holding the project .spiceinit (scripts/lib/spiceinit.tcl) with PDK_ROOT=/opt/pdk PDK=ihp-sg13g2.
#   tclsh lumped_pushpull.tcl NAME corner T_C vdd_V amp_V f_Hz cpar_fF [key=value ...]
#   e.g. ... v5 ss -40 1.08 0.15 2.6e9 2 ns2=1 s3in=b wbp=0.2 wn1=2 wp1=4 wl1=8 wn2=2 wp2=4 wl2=8
#   (rev B itself: ns2=1 s3in=b wbp=0.2 wn1=1 wp1=2 wn2=1 wp2=2 wn3=1 wp3=2 wob=2 lt=1 wo=1 rv=800 rin=500 wmt2=0.3)
# Prints "RES name corner T vdd amp f duty <%> per_ns <ns> i_ma <mA>" (duty empty when CLK skips); dbg=1 adds
# min/max of the internal nodes. Results: blocks/clkbuf/README.md, "Rev C study".
source [file join [file dirname [info script]] deck_lib.tcl]
lassign $argv name corner T vdd amp f cpar
array set P {rfb 0 ns2 0 s3in a cc2 4.5 wn2 2 wp2 4 wl2 8 cc1 4.5 cd 3.5 wn1 2 wp1 4 wl1 8 wi 4 rl 8 wt 8 lt 0.5 wo 0.5 wob 0.5 wbp 1 wmt2 0.75 rv 160 rin 100 wb 2 cc3 4.5 wn3 2 wp3 4 w3n 0.6 w3p 1.2 w4n 1.5 w4p 3 rrb 189 ctk 4 seed 0 mc 0 t0 50 dbg 0 tstep 5p}
foreach kv [lrange $argv 7 end] { lassign [split $kv =] k v; set P($k) $v }
set mm [expr {$P(mc) ? "_mismatch" : ""}]
set d "* explore rev C
[deck::head $corner $mm typ typ $T $vdd $amp $f 20][deck::bias_revb $P(rin) $P(rv) $P(wb) $P(wo) $P(lt) $P(wob) $P(wbp) 0.13]* stage 1: split-gate push-pull straight from TANKP (rev B stage 1, scaled)
XCn1 TANKP xn1 cap_cmim w=$P(cc1)e-6 l=$P(cc1)e-6
XCp1 TANKP xp1 cap_cmim w=$P(cc1)e-6 l=$P(cc1)e-6
XCd TANKN 0 cap_cmim w=$P(cd)e-6 l=$P(cd)e-6
[expr {$P(rfb)?"XRfb1 xn1 a 0 rppd w=0.5e-6 l=$P(rfb)e-6":"XMfb1 xn1 0 a VDD sg13_lv_pmos w=0.15u l=1u"}]
[expr {$P(rfb)?"XRpb1 pb xp1 0 rppd w=0.5e-6 l=$P(rfb)e-6":"XMpb1 pb VDD xp1 0 sg13_lv_nmos w=0.15u l=1u"}]
XMn1 a xn1 0 0 sg13_lv_nmos w=$P(wn1)u l=0.13u
Vm1 VDD VDDm1 0
XMl1 sp1 pb VDDm1 VDD sg13_lv_pmos w=$P(wl1)u l=0.13u
XMp1 a xp1 sp1 VDD sg13_lv_pmos w=$P(wp1)u l=0.13u
[expr {$P(ns2) ? "" : "*"}]XCn2 a xn2 cap_cmim w=$P(cc2)e-6 l=$P(cc2)e-6
[expr {$P(ns2) ? "" : "*"}]XCp2 a xp2 cap_cmim w=$P(cc2)e-6 l=$P(cc2)e-6
[expr {$P(ns2) ? "" : "*"}][expr {$P(rfb)?"XRfb2 xn2 b 0 rppd w=0.5e-6 l=$P(rfb)e-6":"XMfb2 xn2 0 b VDD sg13_lv_pmos w=0.15u l=1u"}]
[expr {$P(ns2) ? "" : "*"}][expr {$P(rfb)?"XRpb2 pb xp2 0 rppd w=0.5e-6 l=$P(rfb)e-6":"XMpb2 pb VDD xp2 0 sg13_lv_nmos w=0.15u l=1u"}]
[expr {$P(ns2) ? "" : "*"}]XMn2 b xn2 0 0 sg13_lv_nmos w=$P(wn2)u l=0.13u
[expr {$P(ns2) ? "" : "*"}]XMl2 sp2 pb VDD VDD sg13_lv_pmos w=$P(wl2)u l=0.13u
[expr {$P(ns2) ? "" : "*"}]XMp2 b xp2 sp2 VDD sg13_lv_pmos w=$P(wp2)u l=0.13u
XCn3 $P(s3in) xn3 cap_cmim w=$P(cc3)e-6 l=$P(cc3)e-6
XCp3 $P(s3in) xp3 cap_cmim w=$P(cc3)e-6 l=$P(cc3)e-6
XRc3 vc xn3 0 rppd w=0.5e-6 l=20e-6
[expr {$P(rfb)?"XRpb3 pb xp3 0 rppd w=0.5e-6 l=$P(rfb)e-6":"XMpb3 pb VDD xp3 0 sg13_lv_nmos w=0.15u l=1u"}]
XMn3 c xn3 0 0 sg13_lv_nmos w=$P(wn3)u l=0.13u
Vm3 VDD VDDm3 0
XMp3 c xp3 VDDm3 VDD sg13_lv_pmos w=$P(wp3)u l=0.13u
XMco c EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMi3n clkb c 0 0 sg13_lv_nmos w=$P(w3n)u l=0.13u
XMi3p clkb c VDD VDD sg13_lv_pmos w=$P(w3p)u l=0.13u
XMi4n CLK clkb 0 0 sg13_lv_nmos w=$P(w4n)u l=0.13u
XMi4p CLK clkb VDD VDD sg13_lv_pmos w=$P(w4p)u l=0.13u
* duty loop (rev B)
[deck::loop_revb $P(rrb) $P(wmt2) 8]* lumped parasitics (bench estimate of extracted node caps)
"
foreach n {xn1 xp1 a xn2 xp2 b xn3 xp3 c clkb} { append d "Cp_$n $n 0 ${cpar}f\n" }
foreach n {TANKP TANKN} { append d "Cpt_$n $n 0 $P(ctk)f\n" }
append d "Cp_CLK CLK 0 ${cpar}f\n"
set per [expr {1.0/$f}]; set t0 [expr {$P(t0)*1e-9}]; set nper 8; set t1 [expr {$t0+$nper*$per}]; set h [expr {$vdd/2.0}]
append d ".option seed=[expr {$P(seed)?$P(seed):1}]
.control
[expr {$P(mc) ? "setseed $P(seed)\nreset\n" : ""}]tran $P(tstep) [expr {$t1+1.5*$per}] 0
[deck::duty_meas $h $t0 $nper]meas tran iavg avg i(vdd) from=$t0 to=$t1
meas tran i1 avg i(vm1) from=$t0 to=$t1\nmeas tran i3 avg i(vm3) from=$t0 to=$t1\nlet duty=100*hsum/(tb-ta)
let per=(tb-ta)*1e9/$nper
let ima=-1000*iavg
let vtp=v(tankp)-1.0*$vdd
let ip=-i(vp)
let qq=ip*vtp
meas tran qre avg qq from=$t0 to=$t1
[expr {$P(dbg) ? "foreach nn xn1 xp1 a b xn3 xp3 c clkb clk vc nv pb\nmeas tran mx_\$nn max v(\$nn) from=$t0\nmeas tran mn_\$nn min v(\$nn) from=$t0\nend" : ""}]
echo RES $name $corner $T $vdd $amp $f duty \$&duty per_ns \$&per i_ma \$&ima
.endc
.end
"
set fo [open $name.cir w]; puts $fo $d; close $fo
