# blocks/clkbuf/explore/lumped_cmlc.tcl - exploration deck for rev C (NOT the block): Vt-referenced EN-gated bias,
# DC-coupled NMOS CML stage(s) with rppd loads, two complementary 5-transistor OTA converters (PMOS mirror loads),
# an inverter per side with weak cross-coupling, output inverter to CLK (20 fF) and a matched dummy on the other
# side; an ideal lumped capacitor cpar_fF on every internal signal node (bench estimate of the extracted node caps).
# Writes NAME.cir (run with ngspice -b beside the project .spiceinit, PDK_ROOT=/opt/pdk PDK=ihp-sg13g2).
#   tclsh lumped_cmlc.tcl NAME corner T_C vdd_V amp_V f_Hz cpar_fF [key=value ...]
# Prints "RES name corner T vdd amp f duty <%> i_ma <mA> nclk <rises in 8 periods>".
source [file join [file dirname [info script]] deck_lib.tcl]
lassign $argv name corner T vdd amp f cpar
array set P {wx2 0 rf 20 acin 0 cc 5 rg 200 rdt 100 rdb 300 wi 8 rl 12 wt 10 lt 0.5 ns2 1 wi2 8 rl2 12 wt2 10 wc 4 wtc 4 wpd 2 wpm 2 lp 0.13 w1n 0.6 w1p 1.2 wxn 0.3 wxp 0.6 w2n 1.5 w2p 3 rv 100 rin 200 wb 4 lb 1 wo 2 ctk 5 seed 0 mc 0 t0 30 res typ cap typ tstep 5p}
foreach kv [lrange $argv 7 end] { lassign [split $kv =] k v; set P($k) $v }
set mm [expr {$P(mc) ? "_mismatch" : ""}]
set s2 [expr {$P(ns2) ? "" : "*"}]
set c1p [expr {$P(ns2) ? "o2p" : "o1p"}]; set c1n [expr {$P(ns2) ? "o2n" : "o1n"}]
set d "* explore rev C
[deck::head $corner $mm $P(cap) $P(res) $T $vdd $amp $f 20]XMei enb EN 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMeip enb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* bias: I(Mo) = Vgs(M1)/Rv (VDD terms cancel)
XMbs vs enb VDD VDD sg13_lv_pmos w=2u l=0.13u
XRin vs g 0 rppd w=0.5e-6 l=$P(rin)e-6
XRin2 vs nv 0 rppd w=0.5e-6 l=$P(rin)e-6
XRv g 0 0 rppd w=0.5e-6 l=$P(rv)e-6
XM1 g g 0 0 sg13_lv_nmos w=$P(wb)u l=$P(lb)u
XM1b nv g 0 0 sg13_lv_nmos w=$P(wb)u l=$P(lb)u
Vmo nv nvm 0
XMo nvm nv 0 0 sg13_lv_nmos w=$P(wo)u l=$P(lt)u
* stage 1
[expr {$P(acin) ? "XCia TANKP g1p cap_cmim w=$P(cc)e-6 l=$P(cc)e-6\nXCib TANKN g1n cap_cmim w=$P(cc)e-6 l=$P(cc)e-6\nXRga g1p vb 0 rppd w=0.5e-6 l=$P(rg)e-6\nXRgb g1n vb 0 rppd w=0.5e-6 l=$P(rg)e-6\nXRdt VDD vb 0 rppd w=0.5e-6 l=$P(rdt)e-6\nXRdb vb vbf 0 rppd w=0.5e-6 l=$P(rdb)e-6\nXMdf vbf EN 0 0 sg13_lv_nmos w=1u l=0.13u\nCp_g1p g1p 0 ${cpar}f\nCp_g1n g1n 0 ${cpar}f\n" : "Vga g1p TANKP 0\nVgb g1n TANKN 0\n"}]
XM1a o1n g1p t1 0 sg13_lv_nmos w=$P(wi)u l=0.13u
XM1c o1p g1n t1 0 sg13_lv_nmos w=$P(wi)u l=0.13u
XRLa VDD o1n 0 rppd w=1e-6 l=$P(rl)e-6
XRLb VDD o1p 0 rppd w=1e-6 l=$P(rl)e-6
Vmt1 t1 t1m 0
XMt1 t1m nv 0 0 sg13_lv_nmos w=$P(wt)u l=$P(lt)u
${s2}XM2a o2n o1p t2 0 sg13_lv_nmos w=$P(wi2)u l=0.13u
${s2}XM2c o2p o1n t2 0 sg13_lv_nmos w=$P(wi2)u l=0.13u
${s2}XRL2a VDD o2n 0 rppd w=1e-6 l=$P(rl2)e-6
${s2}XRL2b VDD o2p 0 rppd w=1e-6 l=$P(rl2)e-6
[expr {$P(wx2) > 0 ? "XMx2a o2n o2p t2 0 sg13_lv_nmos w=$P(wx2)u l=0.13u\nXMx2b o2p o2n t2 0 sg13_lv_nmos w=$P(wx2)u l=0.13u" : ""}]
${s2}XMt2 t2 nv 0 0 sg13_lv_nmos w=$P(wt2)u l=$P(lt)u
* converter A (out ya rises with $c1p) and B (swapped)
XMca da $c1p tc 0 sg13_lv_nmos w=$P(wc)u l=0.13u
XMcb ya $c1n tc 0 sg13_lv_nmos w=$P(wc)u l=0.13u
XPda da da VDD VDD sg13_lv_pmos w=$P(wpd)u l=$P(lp)u
XPma ya da VDD VDD sg13_lv_pmos w=$P(wpm)u l=$P(lp)u
XMtc tc nv 0 0 sg13_lv_nmos w=$P(wtc)u l=$P(lt)u
XMcc db $c1n td 0 sg13_lv_nmos w=$P(wc)u l=0.13u
XMcd yb $c1p td 0 sg13_lv_nmos w=$P(wc)u l=0.13u
XPdb db db VDD VDD sg13_lv_pmos w=$P(wpd)u l=$P(lp)u
XPmb yb db VDD VDD sg13_lv_pmos w=$P(wpm)u l=$P(lp)u
XMtd td nv 0 0 sg13_lv_nmos w=$P(wtc)u l=$P(lt)u
* inverters (rppd feedback: the converter current into a TIA centred on the inverter threshold), keepers, output, dummy
[expr {$P(rf)>0?"":"*"}]XRfa xa ya 0 rppd w=0.5e-6 l=$P(rf)e-6
[expr {$P(rf)>0?"":"*"}]XRfb xb yb 0 rppd w=0.5e-6 l=$P(rf)e-6
XI1an xa ya 0 0 sg13_lv_nmos w=$P(w1n)u l=0.13u
XI1ap xa ya VDD VDD sg13_lv_pmos w=$P(w1p)u l=0.13u
XI1bn xb yb 0 0 sg13_lv_nmos w=$P(w1n)u l=0.13u
XI1bp xb yb VDD VDD sg13_lv_pmos w=$P(w1p)u l=0.13u
[expr {$P(wxn)>0?"":"*"}]XKan xb xa 0 0 sg13_lv_nmos w=$P(wxn)u l=0.13u
[expr {$P(wxn)>0?"":"*"}]XKap xb xa VDD VDD sg13_lv_pmos w=$P(wxp)u l=0.13u
[expr {$P(wxn)>0?"":"*"}]XKbn xa xb 0 0 sg13_lv_nmos w=$P(wxn)u l=0.13u
[expr {$P(wxn)>0?"":"*"}]XKbp xa xb VDD VDD sg13_lv_pmos w=$P(wxp)u l=0.13u
XI2an CLK xb 0 0 sg13_lv_nmos w=$P(w2n)u l=0.13u
XI2ap CLK xb VDD VDD sg13_lv_pmos w=$P(w2p)u l=0.13u
XI2bn zb xa 0 0 sg13_lv_nmos w=$P(w2n)u l=0.13u
XI2bp zb xa VDD VDD sg13_lv_pmos w=$P(w2p)u l=0.13u
"
foreach n {o1n o1p t1 o2n o2p t2 da db ya yb tc td xa xb zb} { append d "Cp_$n $n 0 ${cpar}f\n" }
foreach n {TANKP TANKN} { append d "Cpt_$n $n 0 $P(ctk)f\n" }
append d "Cp_CLK CLK 0 ${cpar}f\n"
set per [expr {1.0/$f}]; set t0 [expr {$P(t0)*1e-9}]; set nper 8; set t1 [expr {$t0+$nper*$per}]; set h [expr {$vdd/2.0}]
append d ".option seed=[expr {$P(seed)?$P(seed):1}]
.control
[expr {$P(mc) ? "setseed $P(seed)\nreset\n" : ""}]tran $P(tstep) [expr {$t1+1.5*$per}] 0
[deck::duty_meas $h $t0 $nper]meas tran iavg avg i(vdd) from=\$&ta to=\$&tb
meas tran io avg i(vmo) from=$t0 to=$t1
meas tran it1 avg i(vmt1) from=$t0 to=$t1
let duty=100*hsum/(tb-ta)
let per=(tb-ta)*1e9/$nper
let ima=-1000*iavg
let iou=1e6*io
let it1u=1e6*it1
foreach nn o1n o2p ya xa t1 t2 tc
meas tran mx_\$nn max v(\$nn) from=$t0
meas tran mn_\$nn min v(\$nn) from=$t0
end
echo RES $name $corner $T $vdd $amp $f duty \$&duty per_ns \$&per i_ma \$&ima io_ua \$&iou it1_ua \$&it1u
.endc
.end
"
set fo [open $name.cir w]; puts $fo $d; close $fo
