v {xschem version=3.4.7 file_version=1.2
* blocks/core/xschem/core.sch — Ablo oscillator core: NMOS-only cross-coupled pair (M1/M2,
* 240 um / 0.13 um each), tail mirror (MR 5 um : MT 100 um, L 1 um, 1:20 from IBIAS), 2 pF cap_cmim
* tail capacitor, and the tail release switch: EN_TAIL high passes the mirror gate through a
* transmission gate (MGN/MGP); EN_TAIL low pulls the tail gate to VSS (MPD). ENB from MIP/MIN.
* The tank (centre-tapped spiral to VDD, bank) is outside: TANKP/TANKN are the pair drains.
* Layout forced two changes (blocks/core/README.md, Layout): CT is 45.06 x 29.5 um (same 2.0 pF as the
* 36.46 um square: one plate side must stay under Magic's 30 um TopMetal1 slot rule), and the layout's
* dummies are drawn here as MDP (pair row ends, 8 x one finger of the pair's finger width) and MDM (mirror
* row ends, 2 x one finger of the mirror's), every terminal on VSS, so that LVS sees them.
* IBIAS: mirror reference current IN (nominal 107.5 uA -> 2.15 mA tail). Netlist with xschem,
* see scripts/run_core_benches.tcl; the hand analysis is docs/hand_analysis.md sections 2 and 4.
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=TANKP}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=TANKN}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VSS}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=IBIAS}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=EN_TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=240u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l7 sig_type=std_logic lab=TANKP}
C {lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=TANKN}
C {lab_pin.sym} 20 30 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=240u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l11 sig_type=std_logic lab=TANKN}
C {lab_pin.sym} 180 0 0 0 {name=l12 sig_type=std_logic lab=TANKP}
C {lab_pin.sym} 220 30 0 0 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MT l=1u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 80 200 0 0 {name=l16 sig_type=std_logic lab=GT}
C {lab_pin.sym} 120 230 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 200 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 200 0 0 {name=MR l=1u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 0 {name=l19 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -220 200 0 0 {name=l20 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -180 230 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 200 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CT model=cap_cmim w=45.06u l=29.5u m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l23 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 400 230 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 400 0 0 {name=MGN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 370 0 0 {name=l25 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -220 400 0 0 {name=l26 sig_type=std_logic lab=EN_TAIL}
C {lab_pin.sym} -180 430 0 0 {name=l27 sig_type=std_logic lab=GT}
C {lab_pin.sym} -180 400 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MGP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l29 sig_type=std_logic lab=GT}
C {lab_pin.sym} -20 400 0 0 {name=l30 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 370 0 0 {name=l31 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 400 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l33 sig_type=std_logic lab=GT}
C {lab_pin.sym} 180 400 0 0 {name=l34 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 220 430 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l37 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 380 400 0 0 {name=l38 sig_type=std_logic lab=EN_TAIL}
C {lab_pin.sym} 420 370 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 400 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l41 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 580 400 0 0 {name=l42 sig_type=std_logic lab=EN_TAIL}
C {lab_pin.sym} 620 430 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MDP l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 200 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 230 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MDM l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 230 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
