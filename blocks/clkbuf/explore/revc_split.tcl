# blocks/clkbuf/explore/revc_split.tcl - exploration deck of the clock buffer's rev C study, part 5 (NOT the block;
# blocks/clkbuf/README.md "Rev C study, part 5"). Flat, parametric, with an ideal lumped capacitor on every internal
# signal node (the bench estimate of the extracted wiring + MIM-plate capacitance; ideal C only in this bench).
# Chain: TANKP -> NS split-gate push-pull stages (NMOS and PMOS gates each AC-coupled through a cap_cmim; NMOS gate
# self-biased from the stage output through a PMOS pass device, PMOS gate biased from pb through an NMOS pass device;
# no current limiter) -> comparator (split=1: split-gate, NMOS gate at the duty-loop voltage vc through rppd RS um,
# PMOS gate from pb; split=0: AC-coupled inverter biased from vc; noslicer=1: none) -> inverters W3/W4 -> CLK (CLOAD fF).
# Bias (Vt-referenced, pb) and duty loop (avg(CLK)/2 vs VDD/4, PMOS-input OTA on Cc) as rev B. TANKN: dummy cap.
# Variants kept for the record (README table): loop3=1 / loop1=1 put the loop on the last / first stage's NMOS gate
# through rppd (RS um) with rppd self-bias RSF um instead of the pass device.
# Defaults = candidate D of the study.  Writes NAME.cir; run ngspice -b NAME.cir in a folder that holds the project
# .spiceinit (scripts/lib/spiceinit.tcl), PDK_ROOT=/opt/pdk PDK=ihp-sg13g2. Prints
#   RES name corner T vdd amp f cpar C duty <%> per_ns <ns> i_ma <mA>   (duty empty: CLK did not toggle 8 times)
# and the stage currents i1.., is (comparator). dbg=1 adds min/max of every internal node.
#   tclsh revc_split.tcl NAME corner T_C vdd_V amp_V f_Hz cpar_fF [key=value ...]   (cpar_NODE=x: that node only)
#   e.g. tclsh revc_split.tcl d_ss ss -40 1.08 0.15 2.6e9 5
source [file join [file dirname [info script]] deck_lib.tcl]
lassign $argv name corner T vdd amp f cpar
array set P {ns 2 wn 3 wp 6 wl 0 cc 4.5 wbp 0.3 wob 2 wo 1 lt 1 wb 1 rv 800 rin 500 wfb 0.15 lfb 1
  wsn 2 wsp 4 ccs 4.5 rs 20 wfbs 0.15 lfbs 2 w3n 1 w3p 2 w4n 2 w4p 4 cd 3.5 ctk 4 noslicer 0 loop1 0 loop3 0 wcc 8 loop 1 lsp 0.13 split 1 rsf 0 rrb 200 wmt2 0.3 seed 0 mc 0 t0 60 dbg 0 tstep 5p nper 8 cload 10}
foreach kv [lrange $argv 7 end] { lassign [split $kv =] k v; set P($k) $v }
set mm [expr {$P(mc) ? "_mismatch" : ""}]
set d "* clkbuf rev C study deck (revc_split.tcl) $name
[deck::head $corner $mm typ typ $T $vdd $amp $f $P(cload)][deck::bias_revb $P(rin) $P(rv) $P(wb) $P(wo) $P(lt) $P(wob) $P(wbp) $P(lsp)]XCd TANKN 0 cap_cmim w=$P(cd)e-6 l=$P(cd)e-6
"
set in TANKP; set nodes {}
for {set k 1} {$k <= $P(ns)} {incr k} {
  set o s$k
  append d "XCn$k $in xn$k cap_cmim w=$P(cc)e-6 l=$P(cc)e-6\nXCp$k $in xp$k cap_cmim w=$P(cc)e-6 l=$P(cc)e-6\n"
  if {($P(loop3) && $k == $P(ns)) || ($P(loop1) && $k == 1)} {
    if {$P(rsf)} { append d "XRsf$k $o xn$k 0 rppd w=0.5e-6 l=$P(rsf)e-6\n" }
    append d "XRs$k vc xn$k 0 rppd w=0.5e-6 l=$P(rs)e-6\nXMpb$k pb VDD xp$k 0 sg13_lv_nmos w=$P(wfb)u l=$P(lfb)u\n"
    append d [deck::loop_revb $P(rrb) $P(wmt2) $P(wcc)]
  } else {
  append d "XMfb$k xn$k 0 $o VDD sg13_lv_pmos w=$P(wfb)u l=$P(lfb)u\nXMpb$k pb VDD xp$k 0 sg13_lv_nmos w=$P(wfb)u l=$P(lfb)u\n"
  }
  append d "XMn$k $o xn$k 0 0 sg13_lv_nmos w=$P(wn)u l=0.13u\nVm$k VDD VDDm$k 0\n"
  if {$P(wl) > 0} { append d "XMl$k sp$k pb VDDm$k VDD sg13_lv_pmos w=$P(wl)u l=0.13u\nXMp$k $o xp$k sp$k VDD sg13_lv_pmos w=$P(wp)u l=0.13u\n"; lappend nodes sp$k
  } else { append d "XMp$k $o xp$k VDDm$k VDD sg13_lv_pmos w=$P(wp)u l=$P(lsp)u\n" }
  lappend nodes xn$k xp$k $o; set in $o
}
if {$P(noslicer)} {
  append d "Vcs $in c 0\nVms VDD VDDms 0\n"
} else {
# slicer: AC-coupled self-biased inverter (feedback PMOS pass, gate VSS, or rppd)
append d "XCs $in xs cap_cmim w=$P(ccs)e-6 l=$P(ccs)e-6\n"
if {$P(loop)} { append d "XRs vc xs 0 rppd w=0.5e-6 l=$P(rs)e-6\n"; if {$P(rsf)} { append d "XRsf c xs 0 rppd w=0.5e-6 l=$P(rsf)e-6\n" } } elseif {$P(rs) > 0} { append d "XRs xs c 0 rppd w=0.5e-6 l=$P(rs)e-6\n" } else { append d "XMfs xs 0 c VDD sg13_lv_pmos w=$P(wfbs)u l=$P(lfbs)u\n" }
if {$P(loop)} { append d [deck::loop_revb $P(rrb) $P(wmt2) $P(wcc)] }
if {$P(split)} {
  append d "XCsp $in xsp cap_cmim w=$P(ccs)e-6 l=$P(ccs)e-6\nXMpbs pb VDD xsp 0 sg13_lv_nmos w=$P(wfb)u l=$P(lfb)u\n"
  append d "XMsn c xs 0 0 sg13_lv_nmos w=$P(wsn)u l=0.13u\nVms VDD VDDms 0\nXMsp c xsp VDDms VDD sg13_lv_pmos w=$P(wsp)u l=$P(lsp)u\n"
  lappend nodes xsp
} else {
append d "XMsn c xs 0 0 sg13_lv_nmos w=$P(wsn)u l=0.13u\nVms VDD VDDms 0\nXMsp c xs VDDms VDD sg13_lv_pmos w=$P(wsp)u l=0.13u\n"
}
}
append d "XMi3n clkb c 0 0 sg13_lv_nmos w=$P(w3n)u l=0.13u\nXMi3p clkb c VDD VDD sg13_lv_pmos w=$P(w3p)u l=0.13u\n"
append d "XMi4n CLK clkb 0 0 sg13_lv_nmos w=$P(w4n)u l=0.13u\nXMi4p CLK clkb VDD VDD sg13_lv_pmos w=$P(w4p)u l=0.13u\n"
if {!$P(noslicer)} { lappend nodes xs c }
lappend nodes clkb
foreach n $nodes { append d "Cp_$n $n 0 [expr {[info exists P(cpar_$n)] ? $P(cpar_$n) : $cpar}]f\n" }
foreach n {TANKP TANKN} { append d "Cpt_$n $n 0 $P(ctk)f\n" }
append d "Cp_CLK CLK 0 [expr {[info exists P(cpar_CLK)] ? $P(cpar_CLK) : $cpar}]f\n"
set per [expr {1.0/$f}]; set t0 [expr {$P(t0)*1e-9}]; set nper $P(nper); set t1 [expr {$t0+$nper*$per}]; set h [expr {$vdd/2.0}]
append d ".option seed=[expr {$P(seed)?$P(seed):1}]
.control
[expr {$P(mc) ? "setseed $P(seed)\nreset\n" : ""}]tran $P(tstep) [expr {$t1+1.5*$per}] 0
[deck::duty_meas $h $t0 $nper]meas tran iavg avg i(vdd) from=$t0 to=$t1
let duty=100*hsum/(tb-ta)
let per=(tb-ta)*1e9/$nper
let ima=-1000*iavg
"
for {set k 1} {$k <= $P(ns)} {incr k} { append d "meas tran i$k avg i(vm$k) from=$t0 to=$t1\n" }
append d "meas tran is avg i(vms) from=$t0 to=$t1\n"
if {$P(dbg)} { append d "foreach nn [join $nodes] clk pb\nmeas tran mx_\$nn max v(\$nn) from=$t0\nmeas tran mn_\$nn min v(\$nn) from=$t0\nend\n" }
append d "echo RES $name $corner $T $vdd $amp $f cpar $cpar duty \$&duty per_ns \$&per i_ma \$&ima\n.endc\n.end\n"
set fo [open $name.cir w]; puts $fo $d; close $fo
