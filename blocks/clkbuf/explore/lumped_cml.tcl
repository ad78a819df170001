# blocks/clkbuf/explore/lumped_cml.tcl - exploration deck (rev C sizing study, NOT the block): DC-coupled NMOS
# CML stage(s) from TANKP/TANKN (rppd loads, tail from a Vt-referenced bias), AC-coupled self-biased inverter pair
# (rppd feedback, EN footer) with weak cross-coupling, 2 inverters to CLK; an ideal lumped capacitor cpar_fF on every
# internal node (bench estimate of extracted node caps). Writes NAME.cir (run with ngspice -b beside the project
# .spiceinit, PDK_ROOT=/opt/pdk PDK=ihp-sg13g2).
#   tclsh lumped_cml.tcl NAME corner T_C vdd_V amp_V f_Hz cpar_fF [key=value ...]
#   e.g. ... w2 ss -40 1.08 0.15 2.6e9 8 ns2=1 wt=8 wt2=8 lt=0.5 rl=5 rl2=5 wi=10 wi2=10 wn=1 wp=2 rv=80 rin=50
# Prints "RES name corner T vdd amp f duty <%> per_ns <ns> i_ma <mA>" and min/max of the main nodes.
source [file join [file dirname [info script]] deck_lib.tcl]
lassign $argv name corner T vdd amp f cpar
array set P {wi 4 rl 8 wt 4 lt 0.5 wn 0.6 wp 1.2 rf 50 cc 4 wxn 0.2 wxp 0.4 w3n 0.6 w3p 1.2 w4n 1.5 w4p 3 wsw 6 rv 160 rin 100 wb 2 ctk 5 seed 0 mc 0 nox 0 ns2 0 wi2 4 rl2 8 wt2 8 t0 30}
foreach kv [lrange $argv 7 end] { lassign [split $kv =] k v; set P($k) $v }
set mm [expr {$P(mc) ? "_mismatch" : ""}]
set d "* explore
[deck::head $corner $mm typ typ $T $vdd $amp $f 20]* enable inverter
XMei enb EN 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMeip enb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* bias (Vt referenced, rev B scaled)
XMbs vs enb VDD VDD sg13_lv_pmos w=1u l=0.13u
XRin vs g 0 rppd w=0.5e-6 l=$P(rin)e-6
XRin2 vs nv 0 rppd w=0.5e-6 l=$P(rin)e-6
XRv g 0 0 rppd w=0.5e-6 l=$P(rv)e-6
XM1 g g 0 0 sg13_lv_nmos w=$P(wb)u l=1u
XM1b nv g 0 0 sg13_lv_nmos w=$P(wb)u l=1u
XMo nv nv 0 0 sg13_lv_nmos w=1u l=$P(lt)u
* stage 1: DC-coupled NMOS pair, rppd loads
XM1a o1n TANKP t1 0 sg13_lv_nmos w=$P(wi)u l=0.13u
XM1bb o1p TANKN t1 0 sg13_lv_nmos w=$P(wi)u l=0.13u
XRLa VDD o1n 0 rppd w=0.5e-6 l=$P(rl)e-6
XRLb VDD o1p 0 rppd w=0.5e-6 l=$P(rl)e-6
Vmt1 t1 t1m 0
XMt1 t1m nv 0 0 sg13_lv_nmos w=$P(wt)u l=$P(lt)u
[expr {$P(ns2)?"":"*"}]XM2a o2n o1n t2 0 sg13_lv_nmos w=$P(wi2)u l=0.13u
[expr {$P(ns2)?"":"*"}]XM2b o2p o1p t2 0 sg13_lv_nmos w=$P(wi2)u l=0.13u
[expr {$P(ns2)?"":"*"}]XRL2a VDD o2n 0 rppd w=0.5e-6 l=$P(rl2)e-6
[expr {$P(ns2)?"":"*"}]XRL2b VDD o2p 0 rppd w=0.5e-6 l=$P(rl2)e-6
[expr {$P(ns2)?"":"*"}]XMt2 t2 nv 0 0 sg13_lv_nmos w=$P(wt2)u l=$P(lt)u
[expr {$P(ns2)?"":"*"}]Cp_o2n o2n 0 ${cpar}f
[expr {$P(ns2)?"":"*"}]Cp_o2p o2p 0 ${cpar}f
* ac coupling + self-biased inverters (footer vsw)
XCa [expr {$P(ns2)?"o2p":"o1n"}] ga cap_cmim w=$P(cc)e-6 l=$P(cc)e-6
XCb [expr {$P(ns2)?"o2n":"o1p"}] gb cap_cmim w=$P(cc)e-6 l=$P(cc)e-6
XMna xa ga vsw 0 sg13_lv_nmos w=$P(wn)u l=0.13u
XMpa xa ga VDD VDD sg13_lv_pmos w=$P(wp)u l=0.13u
XMnb xb gb vsw 0 sg13_lv_nmos w=$P(wn)u l=0.13u
XMpb xb gb VDD VDD sg13_lv_pmos w=$P(wp)u l=0.13u
XRfa xa ga 0 rppd w=0.5e-6 l=$P(rf)e-6
XRfb xb gb 0 rppd w=0.5e-6 l=$P(rf)e-6
* weak cross-coupled inverters
[expr {$P(nox)?"*":""}]XMxna xb xa vsw 0 sg13_lv_nmos w=$P(wxn)u l=0.13u
[expr {$P(nox)?"*":""}]XMxpa xb xa VDD VDD sg13_lv_pmos w=$P(wxp)u l=0.13u
[expr {$P(nox)?"*":""}]XMxnb xa xb vsw 0 sg13_lv_nmos w=$P(wxn)u l=0.13u
[expr {$P(nox)?"*":""}]XMxpb xa xb VDD VDD sg13_lv_pmos w=$P(wxp)u l=0.13u
XMsw vsw EN 0 0 sg13_lv_nmos w=$P(wsw)u l=0.13u
* inverters
XM3na ya xa 0 0 sg13_lv_nmos w=$P(w3n)u l=0.13u
XM3pa ya xa VDD VDD sg13_lv_pmos w=$P(w3p)u l=0.13u
XM3nb yb xb 0 0 sg13_lv_nmos w=$P(w3n)u l=0.13u
XM3pb yb xb VDD VDD sg13_lv_pmos w=$P(w3p)u l=0.13u
XM4n CLK ya 0 0 sg13_lv_nmos w=$P(w4n)u l=0.13u
XM4p CLK ya VDD VDD sg13_lv_pmos w=$P(w4p)u l=0.13u
* lumped parasitics (bench estimate of the extracted node caps)
"
foreach n {o1n o1p ga gb xa xb ya yb t1 vsw} { append d "Cp_$n $n 0 ${cpar}f\n" }
foreach n {TANKP TANKN} { append d "Cpt_$n $n 0 $P(ctk)f\n" }
append d "Cp_CLK CLK 0 ${cpar}f\n"
set per [expr {1.0/$f}]; set t0 [expr {$P(t0)*1e-9}]; set nper 8; set t1 [expr {$t0+$nper*$per}]; set h [expr {$vdd/2.0}]
append d ".option seed=[expr {$P(seed)?$P(seed):1}]
.control
[expr {$P(mc) ? "setseed $P(seed)\nreset\n" : ""}]tran 5p [expr {$t1+1.5*$per}] 0
[deck::duty_meas $h $t0 $nper]meas tran tf when v(clk)=$h fall=1 td=ta
meas tran iavg avg i(vdd) from=\$&ta to=\$&tb
meas tran imin min v(clk) from=\$&ta to=\$&tb
meas tran imax max v(clk) from=\$&ta to=\$&tb
meas tran it1 avg i(vmt1) from=$t0 to=$t1
let duty=100*hsum/(tb-ta)
let per=(tb-ta)*1e9/$nper
let ima=-1000*iavg
let i_t1=-i(vdd)
foreach nn o1n o2p ga xa ya clk nv t1
meas tran mx_\$nn max v(\$nn) from=20n
meas tran mn_\$nn min v(\$nn) from=20n
end
echo RES $name $corner $T $vdd $amp $f duty \$&duty per_ns \$&per i_ma \$&ima
.endc
.end
"
set fo [open $name.cir w]; puts $fo $d; close $fo
