v {xschem version=3.4.7 file_version=1.2
* blocks/ablo_top/xschem/ablo_top.sch — Ablo, the whole duty-cycled 2.4 GHz LC oscillator (issue 4).
* Pins: EN (high = on), BAND[3:0] (4-bit band code, BAND[3] = MSB, 1 = bank cap on, code 0 = highest f),
* VDD, VSS, TANKP, TANKN (the tank), CLK (CMOS clock).
* x_seq  (blocks/seq):    EN -> EN_B at once (bias + clock buffer on), EN_TAIL after the ~105 ns pre-charge.
* x_bias (blocks/bias):   constant-gm reference, IBIAS_OUT sources IBIAS into the core's 1:20 tail mirror.
* x_core (blocks/core):   NMOS-only cross-coupled pair, mirrored tail, 2 pF tail cap; drains = TANKP/TANKN.
* x_bank (blocks/bank):   4-bit binary cap_cmim bank + fixed C_f across the tank, B0..B3 = BAND[0..3].
* x_clk  (blocks/clkbuf): tank -> CLK, enabled by EN_B (on with the bias, before the tail is released).
* XL1    (spiral_ct):     our centre-tapped spiral model, LA = TANKP, LB = TANKN, CT = VDD, SUB = VSS.
* No ideal element: devices are sg13_lv_nmos/pmos, cap_cmim and rppd inside the blocks, plus the spiral
* model (the allowed exception). Every bench must .include the spiral_ct model (it is not netlisted here).
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=EN}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=BAND[3:0]}
C {iopin.sym} -400 -220 0 0 {name=p3 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VSS}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=TANKP}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=TANKN}
C {opin.sym} -400 -60 0 0 {name=p7 lab=CLK}
C {seq.sym} 0 0 0 0 {name=x_seq}
C {lab_pin.sym} -100 -20 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -100 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} -100 20 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -20 0 1 {name=l4 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 100 20 0 1 {name=l5 sig_type=std_logic lab=EN_TAIL}
C {bias.sym} 400 0 0 0 {name=x_bias}
C {lab_pin.sym} 300 -20 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 0 0 0 {name=l7 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 300 20 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 0 0 1 {name=l9 sig_type=std_logic lab=IBIAS}
C {core.sym} 800 0 0 0 {name=x_core}
C {lab_pin.sym} 720 -40 0 0 {name=l10 sig_type=std_logic lab=TANKP}
C {lab_pin.sym} 880 -40 0 1 {name=l11 sig_type=std_logic lab=TANKN}
C {lab_pin.sym} 780 -80 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 80 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 20 0 0 {name=l14 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 720 40 0 0 {name=l15 sig_type=std_logic lab=EN_TAIL}
C {bank.sym} 1200 0 0 0 {name=x_bank}
C {lab_pin.sym} 1120 -40 0 0 {name=l16 sig_type=std_logic lab=TANKP}
C {lab_pin.sym} 1280 -40 0 1 {name=l17 sig_type=std_logic lab=TANKN}
C {lab_pin.sym} 1120 0 0 0 {name=l18 sig_type=std_logic lab=BAND[0]}
C {lab_pin.sym} 1120 20 0 0 {name=l19 sig_type=std_logic lab=BAND[1]}
C {lab_pin.sym} 1120 40 0 0 {name=l20 sig_type=std_logic lab=BAND[2]}
C {lab_pin.sym} 1120 60 0 0 {name=l21 sig_type=std_logic lab=BAND[3]}
C {lab_pin.sym} 1180 -80 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 120 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {clkbuf.sym} 1600 0 0 0 {name=x_clk}
C {lab_pin.sym} 1500 -40 0 0 {name=l24 sig_type=std_logic lab=TANKP}
C {lab_pin.sym} 1500 -20 0 0 {name=l25 sig_type=std_logic lab=TANKN}
C {lab_pin.sym} 1500 20 0 0 {name=l26 sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 1700 0 0 1 {name=l27 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1600 -80 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 80 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {spiral_ct.sym} 2000 0 0 0 {name=XL1}
C {lab_pin.sym} 1960 0 0 0 {name=l30 sig_type=std_logic lab=TANKP}
C {lab_pin.sym} 2040 0 0 1 {name=l31 sig_type=std_logic lab=TANKN}
C {lab_pin.sym} 2000 -40 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 40 0 0 {name=l33 sig_type=std_logic lab=VSS}
