v {xschem version=3.4.7 file_version=1.2
* cace/templates/tb_top_off.sch — bench of record of ablo_top for row i_off: EN low, DC operating point,
* i_off = VDD current (the whole chip). Row i_off at 27 C; the runner reports 85 C for information.
* Same conditions as tb_top_static.sch. Ideal sources: bench only.
}
G {}
K {}
V {}
S {}
E {}
C {ablo_top.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -120 -40 0 0 {name=l1 sig_type=std_logic lab=EN}
C {lab_pin.sym} -120 0 0 0 {name=l2 sig_type=std_logic lab=BAND[3:0]}
C {lab_pin.sym} 0 -100 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {gnd.sym} 0 100 0 0 {name=l4 lab=GND}
C {lab_pin.sym} 120 -40 0 1 {name=l5 sig_type=std_logic lab=TANKP}
C {lab_pin.sym} 120 0 0 1 {name=l6 sig_type=std_logic lab=TANKN}
C {lab_pin.sym} 120 40 0 1 {name=l7 sig_type=std_logic lab=CLK}
C {vsource.sym} -400 0 0 0 {name=VDD value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {gnd.sym} -400 30 0 0 {name=l9 lab=GND}
C {vsource.sym} -300 0 0 0 {name=VEN value="dc 0" savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l10 sig_type=std_logic lab=EN}
C {gnd.sym} -300 30 0 0 {name=l11 lab=GND}
C {vsource.sym} -400 200 0 0 {name=VB0 value="dc \{b0*vdd\}" savecurrent=false}
C {lab_pin.sym} -400 170 0 0 {name=l12 sig_type=std_logic lab=BAND[0]}
C {gnd.sym} -400 230 0 0 {name=l13 lab=GND}
C {vsource.sym} -300 200 0 0 {name=VB1 value="dc \{b1*vdd\}" savecurrent=false}
C {lab_pin.sym} -300 170 0 0 {name=l14 sig_type=std_logic lab=BAND[1]}
C {gnd.sym} -300 230 0 0 {name=l15 lab=GND}
C {vsource.sym} -200 200 0 0 {name=VB2 value="dc \{b2*vdd\}" savecurrent=false}
C {lab_pin.sym} -200 170 0 0 {name=l16 sig_type=std_logic lab=BAND[2]}
C {gnd.sym} -200 230 0 0 {name=l17 lab=GND}
C {vsource.sym} -100 200 0 0 {name=VB3 value="dc \{b3*vdd\}" savecurrent=false}
C {lab_pin.sym} -100 170 0 0 {name=l18 sig_type=std_logic lab=BAND[3]}
C {gnd.sym} -100 230 0 0 {name=l19 lab=GND}
C {capa.sym} 300 200 0 0 {name=CL value=20f m=1}
C {lab_pin.sym} 300 170 0 0 {name=l20 sig_type=std_logic lab=CLK}
C {gnd.sym} 300 230 0 0 {name=l21 lab=GND}
C {code_shown.sym} 600 -400 0 0 {name=DECK only_toplevel=false value="
* ---- conditions: substituted per run by CACE, or by scripts/run_top_benches.tcl the same way
.lib cornerMOSlv.lib mos_CACE\{mos\}
.lib cornerCAP.lib cap_CACE\{cap\}
.lib cornerRES.lib res_CACE\{res\}
.temp CACE\{temperature\}
.option seed=CACE\{seed\}
.param vdd=CACE\{vdd\} code=CACE\{code\}
.param b3='floor(code/8)' b2='floor(code/4)-2*floor(code/8)' b1='floor(code/2)-2*floor(code/4)' b0='code-2*floor(code/2)'
.include CACE\{simpath\}/../../../../spiral_ct/spiral_ct_TCACE\{temperature\}_LCACE\{lscale\}.spice
.include CACE\{DUT_path\}
.control
set num_threads=1
op
let ioff = -i(vdd)
echo $&ioff > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
