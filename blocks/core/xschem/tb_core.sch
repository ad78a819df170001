v {xschem version=3.4.7 file_version=1.2
* blocks/core/xschem/tb_core.sch — transient tank bench of the Ablo core (block bench: the rows band_lo, band_hi,
* band_step, i_core, swing are of record on cace/templates/tb_top_static.sch): core.sch + bank.sch + the spiral's centre-tapped
* pi-model (spiral_ct LA LB CT SUB, CT to VDD), in the code block since it is written per run.
* Ideal sources (bench only): VDD, IBIAS reference current, EN_TAIL step at 1 ns, BAND bits, and a
* 10 uA x 0.2 ns differential kick. Per-run include corner.inc (written by
* scripts/run_core_benches.tcl) holds the .lib corners, .temp and params vdd ibias b0..b3.
* Measures over 60-110 ns (max step 2 ps): f from 80 periods (rising zero crossings) of V(TANKP)-V(TANKN), Vpp of the
* difference, and the mean VDD current (= core tail current; the bank draws no static current).
}
G {}
K {}
V {}
S {}
E {}
C {core.sym} 0 0 0 0 {name=x1}
C {bank.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} -80 -40 0 0 {name=l1 sig_type=std_logic lab=TANKP}
C {lab_pin.sym} 80 -40 0 0 {name=l2 sig_type=std_logic lab=TANKN}
C {lab_pin.sym} -20 -80 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 80 0 0 {name=l4 sig_type=std_logic lab=GND}
C {lab_pin.sym} -80 20 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -80 40 0 0 {name=l6 sig_type=std_logic lab=EN_TAIL}
C {lab_pin.sym} 320 -40 0 0 {name=l7 sig_type=std_logic lab=TANKP}
C {lab_pin.sym} 480 -40 0 0 {name=l8 sig_type=std_logic lab=TANKN}
C {lab_pin.sym} 320 0 0 0 {name=l9 sig_type=std_logic lab=B0}
C {lab_pin.sym} 320 20 0 0 {name=l10 sig_type=std_logic lab=B1}
C {lab_pin.sym} 320 40 0 0 {name=l11 sig_type=std_logic lab=B2}
C {lab_pin.sym} 320 60 0 0 {name=l12 sig_type=std_logic lab=B3}
C {lab_pin.sym} 380 -80 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 120 0 0 {name=l14 sig_type=std_logic lab=GND}
C {vsource.sym} -400 0 0 0 {name=VDDS value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 30 0 0 {name=l16 sig_type=std_logic lab=GND}
C {isource.sym} -300 0 0 0 {name=IREF value="dc \{ibias\}"}
C {lab_pin.sym} -300 -30 0 0 {name=l17 sig_type=std_logic lab=GND}
C {lab_pin.sym} -300 30 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {vsource.sym} -200 0 0 0 {name=VEN value="pulse(0 \{vdd\} 1n 0.1n 0.1n 1 2)" savecurrent=false}
C {lab_pin.sym} -200 -30 0 0 {name=l19 sig_type=std_logic lab=EN_TAIL}
C {lab_pin.sym} -200 30 0 0 {name=l20 sig_type=std_logic lab=GND}
C {vsource.sym} -400 200 0 0 {name=VB0 value="dc \{b0*vdd\}" savecurrent=false}
C {lab_pin.sym} -400 170 0 0 {name=l21 sig_type=std_logic lab=B0}
C {lab_pin.sym} -400 230 0 0 {name=l22 sig_type=std_logic lab=GND}
C {vsource.sym} -300 200 0 0 {name=VB1 value="dc \{b1*vdd\}" savecurrent=false}
C {lab_pin.sym} -300 170 0 0 {name=l23 sig_type=std_logic lab=B1}
C {lab_pin.sym} -300 230 0 0 {name=l24 sig_type=std_logic lab=GND}
C {vsource.sym} -200 200 0 0 {name=VB2 value="dc \{b2*vdd\}" savecurrent=false}
C {lab_pin.sym} -200 170 0 0 {name=l25 sig_type=std_logic lab=B2}
C {lab_pin.sym} -200 230 0 0 {name=l26 sig_type=std_logic lab=GND}
C {vsource.sym} -100 200 0 0 {name=VB3 value="dc \{b3*vdd\}" savecurrent=false}
C {lab_pin.sym} -100 170 0 0 {name=l27 sig_type=std_logic lab=B3}
C {lab_pin.sym} -100 230 0 0 {name=l28 sig_type=std_logic lab=GND}
C {isource.sym} 100 200 0 0 {name=IKICK value="pulse(0 10u 2n 0.1n 0.1n 0.2n 1)"}
C {lab_pin.sym} 100 170 0 0 {name=l29 sig_type=std_logic lab=TANKN}
C {lab_pin.sym} 100 230 0 0 {name=l30 sig_type=std_logic lab=TANKP}
C {code_shown.sym} 600 -200 0 0 {name=tank only_toplevel=false value="
.include corner.inc
.include spiral_ct.spice
XL TANKP TANKN VDD 0 spiral_ct
.control
tran 2p 110n 0 2p
let vd = v(tankp)-v(tankn)
meas tran ta when vd=0 rise=1 td=60n
meas tran tb when vd=0 rise=81 td=60n
meas tran vmax max vd from=60n to=110n
meas tran vmin min vd from=60n to=110n
meas tran iavg avg i(vdds) from=60n to=110n
let f_hz = 80/(tb-ta)
let vpp = vmax-vmin
let icore_a = -iavg
echo RESULT vpp $&vpp
echo RESULT icore_a $&icore_a
echo RESULT f_hz $&f_hz
.endc
"}
