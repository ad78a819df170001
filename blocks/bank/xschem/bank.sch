v {xschem version=3.4.7 file_version=1.2
* blocks/bank/xschem/bank.sch — Ablo 4-bit binary cap_cmim bank + fixed C_f (hand_analysis section 3),
* drawn as a UNIT array for layout (blocks/bank/README.md, Layout): every bit cap is 2^i unit caps
* (cap_cmim 11.84 x 11.84 um, 212 fF, m = 2^i; the MSB stays under Magic's 30 um TopMetal1 slot limit).
* Issue 4 (band centring, blocks/ablo_top/README.md): unit 11.29 -> 11.84 um (+10 % C) and C_f 0.884 -> 0.735 pF,
* because layout shifts the band down (code 0 about -360 MHz at ss/wcs/85 C, code 15 about -130 MHz at ff/bcs/-40 C):
* the range had to widen so that band_hi holds after layout while band_lo holds on the schematic.
* Bit i (weight 2^i, Cb = 106 fF * 2^i): TANKP - CPi (2Cb, top plate TANKP) - Ai - MSi - BNi -
* CNi (2Cb, top plate TANKN) - TANKN: P and N mirror each other, bottom plates (Metal5) on the switch nodes.
* Switch MSi: nmos W = 51.6 um per unit (487 um/pF * Cb; 535 before issue 4 widened the unit) (51.6 um LSB ... 412.8 um MSB), L 0.13 um, gate = Bi; finger width
* 10.32 um (5 fingers per 51.6 um unit; LSB 5.16 um x 10, drawn as two half units), on the 5 nm grid.
* Switch nodes biased from BANDB_i (inverter MIPi/MINi from Bi) via rppd RAi/RBi, 0.5 um wide,
* 28/2^i um long (14.6, 7.3, 3.7, 1.9 kohm: the same R*C ~ 3.5 ns per bit).
* bit on -> nodes at 0 V (VGS = VDD); bit off -> nodes at VDD (switch reverse-biased, low Coff).
* Never biased from EN. C_f = 0.735 pF TANKP-TANKN as two mirrored halves CFP (top plate TANKP) and
* CFN (top plate TANKN), each m = 2 parallel 11.84 x 10.32 um caps (0.370 pF per side; layout: one in each
* cap column, so the C_f row is one unit tall. Was one 11.84 x 20.69 um cap per side: ngspice AC at 2.4 GHz
* gives 370.11 vs 370.06 fF typ, 333.46 vs 333.31 bcs, 406.77 vs 406.80 wcs: the same C within 0.05 %). CDP/CDN: dummy unit caps (both plates on
* TANKP / TANKN: no electrical effect) filling the LSB row of the layout's unit array.
* Pins TANKP TANKN B0 B1 B2 B3 VDD VSS.
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=TANKP}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=TANKN}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=B0}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=B1}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=B2}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=B3}
C {iopin.sym} -400 -60 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 -200 0 0 {name=CFP model=cap_cmim w=11.84u l=10.32u m=2 spiceprefix=X}
C {lab_pin.sym} -200 -230 0 0 {name=l9 sig_type=std_logic lab=TANKP}
C {lab_pin.sym} -200 -170 0 0 {name=l10 sig_type=std_logic lab=TANKN}
C {sg13g2_pr/cap_cmim.sym} -100 -200 0 0 {name=CFN model=cap_cmim w=11.84u l=10.32u m=2 spiceprefix=X}
C {lab_pin.sym} -100 -230 0 0 {name=l11 sig_type=std_logic lab=TANKN}
C {lab_pin.sym} -100 -170 0 0 {name=l12 sig_type=std_logic lab=TANKP}
C {sg13g2_pr/cap_cmim.sym} -200 -450 0 0 {name=CDP model=cap_cmim w=11.84u l=11.84u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -480 0 0 {name=l13 sig_type=std_logic lab=TANKP}
C {lab_pin.sym} -200 -420 0 0 {name=l14 sig_type=std_logic lab=TANKP}
C {sg13g2_pr/cap_cmim.sym} -100 -450 0 0 {name=CDN model=cap_cmim w=11.84u l=11.84u m=1 spiceprefix=X}
C {lab_pin.sym} -100 -480 0 0 {name=l15 sig_type=std_logic lab=TANKN}
C {lab_pin.sym} -100 -420 0 0 {name=l16 sig_type=std_logic lab=TANKN}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CP0 model=cap_cmim w=11.84u l=11.84u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l17 sig_type=std_logic lab=TANKP}
C {lab_pin.sym} 0 30 0 0 {name=l18 sig_type=std_logic lab=A0}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MS0 l=0.13u w=51.6u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 0 {name=l19 sig_type=std_logic lab=A0}
C {lab_pin.sym} 80 200 0 0 {name=l20 sig_type=std_logic lab=B0}
C {lab_pin.sym} 120 230 0 0 {name=l21 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 120 200 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CN0 model=cap_cmim w=11.84u l=11.84u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l23 sig_type=std_logic lab=TANKN}
C {lab_pin.sym} 300 30 0 0 {name=l24 sig_type=std_logic lab=BN0}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RA0 w=0.5e-6 l=28.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l25 sig_type=std_logic lab=A0}
C {lab_pin.sym} 0 430 0 0 {name=l26 sig_type=std_logic lab=BB0}
C {sg13g2_pr/rppd.sym} 200 400 0 0 {name=RB0 w=0.5e-6 l=28.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 370 0 0 {name=l27 sig_type=std_logic lab=BN0}
C {lab_pin.sym} 200 430 0 0 {name=l28 sig_type=std_logic lab=BB0}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MIP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l29 sig_type=std_logic lab=BB0}
C {lab_pin.sym} 380 400 0 0 {name=l30 sig_type=std_logic lab=B0}
C {lab_pin.sym} 420 370 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 400 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 400 0 0 {name=MIN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 370 0 0 {name=l33 sig_type=std_logic lab=BB0}
C {lab_pin.sym} 530 400 0 0 {name=l34 sig_type=std_logic lab=B0}
C {lab_pin.sym} 570 430 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 570 400 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CP1 model=cap_cmim w=11.84u l=11.84u m=2 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l37 sig_type=std_logic lab=TANKP}
C {lab_pin.sym} 700 30 0 0 {name=l38 sig_type=std_logic lab=A1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MS1 l=0.13u w=103.2u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l39 sig_type=std_logic lab=A1}
C {lab_pin.sym} 780 200 0 0 {name=l40 sig_type=std_logic lab=B1}
C {lab_pin.sym} 820 230 0 0 {name=l41 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 820 200 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CN1 model=cap_cmim w=11.84u l=11.84u m=2 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l43 sig_type=std_logic lab=TANKN}
C {lab_pin.sym} 1000 30 0 0 {name=l44 sig_type=std_logic lab=BN1}
C {sg13g2_pr/rppd.sym} 700 400 0 0 {name=RA1 w=0.5e-6 l=14.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 370 0 0 {name=l45 sig_type=std_logic lab=A1}
C {lab_pin.sym} 700 430 0 0 {name=l46 sig_type=std_logic lab=BB1}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=RB1 w=0.5e-6 l=14.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 370 0 0 {name=l47 sig_type=std_logic lab=BN1}
C {lab_pin.sym} 900 430 0 0 {name=l48 sig_type=std_logic lab=BB1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=MIP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 430 0 0 {name=l49 sig_type=std_logic lab=BB1}
C {lab_pin.sym} 1080 400 0 0 {name=l50 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1120 370 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 400 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 400 0 0 {name=MIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 370 0 0 {name=l53 sig_type=std_logic lab=BB1}
C {lab_pin.sym} 1230 400 0 0 {name=l54 sig_type=std_logic lab=B1}
C {lab_pin.sym} 1270 430 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=CP2 model=cap_cmim w=11.84u l=11.84u m=4 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l57 sig_type=std_logic lab=TANKP}
C {lab_pin.sym} 1400 30 0 0 {name=l58 sig_type=std_logic lab=A2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MS2 l=0.13u w=206.4u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l59 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1480 200 0 0 {name=l60 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1520 230 0 0 {name=l61 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 1520 200 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=CN2 model=cap_cmim w=11.84u l=11.84u m=4 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l63 sig_type=std_logic lab=TANKN}
C {lab_pin.sym} 1700 30 0 0 {name=l64 sig_type=std_logic lab=BN2}
C {sg13g2_pr/rppd.sym} 1400 400 0 0 {name=RA2 w=0.5e-6 l=7.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 370 0 0 {name=l65 sig_type=std_logic lab=A2}
C {lab_pin.sym} 1400 430 0 0 {name=l66 sig_type=std_logic lab=BB2}
C {sg13g2_pr/rppd.sym} 1600 400 0 0 {name=RB2 w=0.5e-6 l=7.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 370 0 0 {name=l67 sig_type=std_logic lab=BN2}
C {lab_pin.sym} 1600 430 0 0 {name=l68 sig_type=std_logic lab=BB2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MIP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l69 sig_type=std_logic lab=BB2}
C {lab_pin.sym} 1780 400 0 0 {name=l70 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1820 370 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 400 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 400 0 0 {name=MIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 370 0 0 {name=l73 sig_type=std_logic lab=BB2}
C {lab_pin.sym} 1930 400 0 0 {name=l74 sig_type=std_logic lab=B2}
C {lab_pin.sym} 1970 430 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1970 400 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=CP3 model=cap_cmim w=11.84u l=11.84u m=8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l77 sig_type=std_logic lab=TANKP}
C {lab_pin.sym} 2100 30 0 0 {name=l78 sig_type=std_logic lab=A3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MS3 l=0.13u w=412.8u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 0 {name=l79 sig_type=std_logic lab=A3}
C {lab_pin.sym} 2180 200 0 0 {name=l80 sig_type=std_logic lab=B3}
C {lab_pin.sym} 2220 230 0 0 {name=l81 sig_type=std_logic lab=BN3}
C {lab_pin.sym} 2220 200 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=CN3 model=cap_cmim w=11.84u l=11.84u m=8 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 0 {name=l83 sig_type=std_logic lab=TANKN}
C {lab_pin.sym} 2400 30 0 0 {name=l84 sig_type=std_logic lab=BN3}
C {sg13g2_pr/rppd.sym} 2100 400 0 0 {name=RA3 w=0.5e-6 l=3.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 370 0 0 {name=l85 sig_type=std_logic lab=A3}
C {lab_pin.sym} 2100 430 0 0 {name=l86 sig_type=std_logic lab=BB3}
C {sg13g2_pr/rppd.sym} 2300 400 0 0 {name=RB3 w=0.5e-6 l=3.5e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 370 0 0 {name=l87 sig_type=std_logic lab=BN3}
C {lab_pin.sym} 2300 430 0 0 {name=l88 sig_type=std_logic lab=BB3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 400 0 0 {name=MIP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 430 0 0 {name=l89 sig_type=std_logic lab=BB3}
C {lab_pin.sym} 2480 400 0 0 {name=l90 sig_type=std_logic lab=B3}
C {lab_pin.sym} 2520 370 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 400 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 400 0 0 {name=MIN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2670 370 0 0 {name=l93 sig_type=std_logic lab=BB3}
C {lab_pin.sym} 2630 400 0 0 {name=l94 sig_type=std_logic lab=B3}
C {lab_pin.sym} 2670 430 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2670 400 0 0 {name=l96 sig_type=std_logic lab=VSS}
