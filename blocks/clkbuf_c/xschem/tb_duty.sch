v {xschem version=3.4.7 file_version=1.2
* blocks/clkbuf_c/xschem/tb_duty.sch - duty/current bench of the clock buffer rev C (rows duty_corner, duty_mc).
* TANKP/TANKN: ideal sines, common mode at VDD, amplitude amp_v each (antiphase), freq f_hz; EN = en_on * VDD
* (en_on 1: on, 0: off-current case); CLK loaded with 10 fF: the clock pin of the next release's band-calibration
* counter (sg13g2_dfrbp_1 CLK 2.72-3.17 fF, kit liberty typ 1.20 V 25 C) plus its routing (blocks/clkbuf_c/README.md).
* Ideal sources: bench only. The tank load per side is taken from the currents of Vp and Vn (fundamental, in the runner). scripts/run_clkbuf_benches.tcl netlists this with xschem and
* writes clkbuf_run.inc beside the netlist (.lib corner lines, .temp, .param vdd_v amp_v f_hz en_on, .control).
}
G {}
K {}
V {}
S {}
E {}
C {clkbuf_c.sym} 300 0 0 0 {name=x1}
C {vsource.sym} 60 -40 0 0 {name=Vp value="SIN(\{vdd_v\} \{amp_v\} \{f_hz\})" savecurrent=false}
C {vsource.sym} 140 60 0 0 {name=Vn value="SIN(\{vdd_v\} \{-amp_v\} \{f_hz\})" savecurrent=false}
C {vsource.sym} 300 -180 0 0 {name=Vdd value="\{vdd_v\}" savecurrent=false}
C {vsource.sym} 120 180 0 0 {name=Ven value="\{vdd_v*en_on\}" savecurrent=false}
C {capa.sym} 460 40 0 0 {name=Cl value=10f}
C {lab_pin.sym} 200 -40 0 0 {name=l1 lab=tankp}
C {lab_pin.sym} 200 -20 0 0 {name=l2 lab=tankn}
C {lab_pin.sym} 200 20 0 0 {name=l3 lab=en}
C {lab_pin.sym} 400 0 0 1 {name=l4 lab=clk}
C {lab_pin.sym} 300 -80 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 300 80 0 1 {name=l6 lab=GND}
C {lab_pin.sym} 60 -70 0 0 {name=l7 lab=tankp}
C {lab_pin.sym} 60 -10 0 0 {name=l8 lab=GND}
C {lab_pin.sym} 140 30 0 0 {name=l9 lab=tankn}
C {lab_pin.sym} 140 90 0 0 {name=l10 lab=GND}
C {lab_pin.sym} 300 -210 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 300 -150 0 0 {name=l12 lab=GND}
C {lab_pin.sym} 120 150 0 0 {name=l13 lab=en}
C {lab_pin.sym} 120 210 0 0 {name=l14 lab=GND}
C {lab_pin.sym} 460 10 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 460 70 0 0 {name=l16 lab=GND}
C {code_shown.sym} 560 -160 0 0 {name=run only_toplevel=false value=".include clkbuf_run.inc"}
