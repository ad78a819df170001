v {xschem version=3.4.7 file_version=1.2
* blocks/clkbuf_c/xschem/clkbuf_c.sch - Ablo clock buffer, rev C (blocks/clkbuf_c/README.md; candidate D of
* blocks/clkbuf/README.md "Rev C study, part 5"). Rev B's topology without the current limiters, resized:
* TANKP -> two split-gate push-pull gain stages (N 3 / P 6 um: NMOS gate ac-coupled and self-biased from the
* output through a PMOS pass device, PMOS gate ac-coupled and biased from pb) -> split-gate comparator (N 2 / P 4 um)
* whose NMOS bias vc is set by the duty loop -> inverters 1/2 um, 2/4 um -> CLK (stated load 10 fF).
* Duty loop: avg(CLK)/2 (rppd divider + cmim) against VDD/4 (rppd string), pmos-input OTA integrating on Cc.
* Bias: Vt-referenced current I(Rin2) - I(M1b) = Vgs(M1)/Rv into nv, mirrored to the PMOS bias pb (Mbp 0.3 um).
* TANKN carries a dummy cap (tank load per side). EN low: every branch open (Mbs, Msw off; pb pulled to VDD;
* vc pulled to VSS, c pulled to VDD). Pins tied by net labels.
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mei l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Meip l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l5 sig_type=std_logic lab=enb}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 -30 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=Mbs l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l9 sig_type=std_logic lab=vs}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=Rin w=0.5e-6 l=500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l13 sig_type=std_logic lab=vs}
C {lab_pin.sym} 600 30 0 1 {name=l14 sig_type=std_logic lab=g}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Rin2 w=0.5e-6 l=500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l15 sig_type=std_logic lab=vs}
C {lab_pin.sym} 800 30 0 1 {name=l16 sig_type=std_logic lab=nv}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=Rv w=0.5e-6 l=800e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l17 sig_type=std_logic lab=g}
C {lab_pin.sym} 1000 30 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l19 sig_type=std_logic lab=g}
C {lab_pin.sym} 1180 0 0 0 {name=l20 sig_type=std_logic lab=g}
C {lab_pin.sym} 1220 30 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=M1b l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l23 sig_type=std_logic lab=nv}
C {lab_pin.sym} 1380 0 0 0 {name=l24 sig_type=std_logic lab=g}
C {lab_pin.sym} 1420 30 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 0 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mo l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l27 sig_type=std_logic lab=nv}
C {lab_pin.sym} -20 200 0 0 {name=l28 sig_type=std_logic lab=nv}
C {lab_pin.sym} 20 230 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=Mob l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l31 sig_type=std_logic lab=pb}
C {lab_pin.sym} 180 200 0 0 {name=l32 sig_type=std_logic lab=nv}
C {lab_pin.sym} 220 230 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 200 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=Mbp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l35 sig_type=std_logic lab=pb}
C {lab_pin.sym} 380 200 0 0 {name=l36 sig_type=std_logic lab=pb}
C {lab_pin.sym} 420 170 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 200 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=Mbpo l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l39 sig_type=std_logic lab=pb}
C {lab_pin.sym} 580 200 0 0 {name=l40 sig_type=std_logic lab=EN}
C {lab_pin.sym} 620 170 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 200 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=Cpb model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 1 {name=l43 sig_type=std_logic lab=pb}
C {lab_pin.sym} 800 230 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1000 200 0 0 {name=Cn1 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 1 {name=l45 sig_type=std_logic lab=TANKP}
C {lab_pin.sym} 1000 230 0 1 {name=l46 sig_type=std_logic lab=xn1}
C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=Cp1 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l47 sig_type=std_logic lab=TANKP}
C {lab_pin.sym} 1200 230 0 1 {name=l48 sig_type=std_logic lab=xp1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=Mfb1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 0 1 {name=l49 sig_type=std_logic lab=a}
C {lab_pin.sym} 1380 200 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 170 0 1 {name=l51 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 1420 200 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mpb1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l53 sig_type=std_logic lab=pb}
C {lab_pin.sym} -20 400 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 430 0 1 {name=l55 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 20 400 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Mn1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l57 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 400 0 0 {name=l58 sig_type=std_logic lab=xn1}
C {lab_pin.sym} 220 430 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=Mp1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l65 sig_type=std_logic lab=a}
C {lab_pin.sym} 580 400 0 0 {name=l66 sig_type=std_logic lab=xp1}
C {lab_pin.sym} 620 370 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 400 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 800 400 0 0 {name=Cn2 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 370 0 1 {name=l69 sig_type=std_logic lab=a}
C {lab_pin.sym} 800 430 0 1 {name=l70 sig_type=std_logic lab=xn2}
C {sg13g2_pr/cap_cmim.sym} 1000 400 0 0 {name=Cp2 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 370 0 1 {name=l71 sig_type=std_logic lab=a}
C {lab_pin.sym} 1000 430 0 1 {name=l72 sig_type=std_logic lab=xp2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=Mfb2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 430 0 1 {name=l73 sig_type=std_logic lab=b}
C {lab_pin.sym} 1180 400 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 370 0 1 {name=l75 sig_type=std_logic lab=xn2}
C {lab_pin.sym} 1220 400 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=Mpb2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l77 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1380 400 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 430 0 1 {name=l79 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 1420 400 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mn2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l81 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 600 0 0 {name=l82 sig_type=std_logic lab=xn2}
C {lab_pin.sym} 20 630 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=Mp2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l89 sig_type=std_logic lab=b}
C {lab_pin.sym} 380 600 0 0 {name=l90 sig_type=std_logic lab=xp2}
C {lab_pin.sym} 420 570 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 600 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=Cn3 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 570 0 1 {name=l93 sig_type=std_logic lab=b}
C {lab_pin.sym} 600 630 0 1 {name=l94 sig_type=std_logic lab=xn3}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=Cp3 model=cap_cmim w=4.5e-6 l=4.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l95 sig_type=std_logic lab=b}
C {lab_pin.sym} 800 630 0 1 {name=l96 sig_type=std_logic lab=xp3}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=Rc3 w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 1 {name=l97 sig_type=std_logic lab=vc}
C {lab_pin.sym} 1000 630 0 1 {name=l98 sig_type=std_logic lab=xn3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=Mpb3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l99 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1180 600 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 630 0 1 {name=l101 sig_type=std_logic lab=xp3}
C {lab_pin.sym} 1220 600 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=Mn3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l103 sig_type=std_logic lab=c}
C {lab_pin.sym} 1380 600 0 0 {name=l104 sig_type=std_logic lab=xn3}
C {lab_pin.sym} 1420 630 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 600 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Mp3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l107 sig_type=std_logic lab=c}
C {lab_pin.sym} -20 800 0 0 {name=l108 sig_type=std_logic lab=xp3}
C {lab_pin.sym} 20 770 0 1 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 800 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=Mco l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 830 0 1 {name=l111 sig_type=std_logic lab=c}
C {lab_pin.sym} 180 800 0 0 {name=l112 sig_type=std_logic lab=EN}
C {lab_pin.sym} 220 770 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 800 0 1 {name=l114 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=Mi3n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l115 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 380 800 0 0 {name=l116 sig_type=std_logic lab=c}
C {lab_pin.sym} 420 830 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 800 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 800 0 0 {name=Mi3p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 830 0 1 {name=l119 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 580 800 0 0 {name=l120 sig_type=std_logic lab=c}
C {lab_pin.sym} 620 770 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 800 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=Mi4n l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l123 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 780 800 0 0 {name=l124 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 820 830 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 800 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=Mi4p l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 830 0 1 {name=l127 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 980 800 0 0 {name=l128 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1020 770 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 800 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1200 800 0 0 {name=Cd model=cap_cmim w=3.2e-6 l=3.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 770 0 1 {name=l131 sig_type=std_logic lab=TANKN}
C {lab_pin.sym} 1200 830 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=Msw l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l133 sig_type=std_logic lab=vss_sw}
C {lab_pin.sym} 1380 800 0 0 {name=l134 sig_type=std_logic lab=EN}
C {lab_pin.sym} 1420 830 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 800 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=Rf w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 1 {name=l137 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 0 1030 0 1 {name=l138 sig_type=std_logic lab=fp}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=Rd w=0.5e-6 l=100e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 970 0 1 {name=l139 sig_type=std_logic lab=fp}
C {lab_pin.sym} 200 1030 0 1 {name=l140 sig_type=std_logic lab=vss_sw}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=Cf model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 1 {name=l141 sig_type=std_logic lab=fp}
C {lab_pin.sym} 400 1030 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 600 1000 0 0 {name=Rrt w=0.5e-6 l=600e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 970 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 1030 0 1 {name=l144 sig_type=std_logic lab=fr}
C {sg13g2_pr/rppd.sym} 800 1000 0 0 {name=Rrb w=0.5e-6 l=200e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 970 0 1 {name=l145 sig_type=std_logic lab=fr}
C {lab_pin.sym} 800 1030 0 1 {name=l146 sig_type=std_logic lab=vss_sw}
C {sg13g2_pr/cap_cmim.sym} 1000 1000 0 0 {name=Cr model=cap_cmim w=2e-6 l=2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l147 sig_type=std_logic lab=fr}
C {lab_pin.sym} 1000 1030 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1000 0 0 {name=Mt2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 1 {name=l149 sig_type=std_logic lab=ce}
C {lab_pin.sym} 1180 1000 0 0 {name=l150 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1220 970 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1000 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1000 0 0 {name=Mea l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1030 0 1 {name=l153 sig_type=std_logic lab=md}
C {lab_pin.sym} 1380 1000 0 0 {name=l154 sig_type=std_logic lab=fp}
C {lab_pin.sym} 1420 970 0 1 {name=l155 sig_type=std_logic lab=ce}
C {lab_pin.sym} 1420 1000 0 1 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Meb l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l157 sig_type=std_logic lab=vc}
C {lab_pin.sym} -20 1200 0 0 {name=l158 sig_type=std_logic lab=fr}
C {lab_pin.sym} 20 1170 0 1 {name=l159 sig_type=std_logic lab=ce}
C {lab_pin.sym} 20 1200 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=Mma l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 1 {name=l161 sig_type=std_logic lab=md}
C {lab_pin.sym} 180 1200 0 0 {name=l162 sig_type=std_logic lab=md}
C {lab_pin.sym} 220 1230 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 1200 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=Mmb l=2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l165 sig_type=std_logic lab=vc}
C {lab_pin.sym} 380 1200 0 0 {name=l166 sig_type=std_logic lab=md}
C {lab_pin.sym} 420 1230 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1200 0 0 {name=Cc model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1170 0 1 {name=l169 sig_type=std_logic lab=vc}
C {lab_pin.sym} 600 1230 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=Mvo l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l171 sig_type=std_logic lab=vc}
C {lab_pin.sym} 780 1200 0 0 {name=l172 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 1230 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {ipin.sym} 0 1600 0 0 {name=p1 lab=TANKP}
C {ipin.sym} 120 1600 0 0 {name=p2 lab=TANKN}
C {ipin.sym} 240 1600 0 0 {name=p3 lab=EN}
C {iopin.sym} 360 1600 0 0 {name=p4 lab=VDD}
C {iopin.sym} 480 1600 0 0 {name=p5 lab=VSS}
C {opin.sym} 600 1600 0 0 {name=p6 lab=CLK}
