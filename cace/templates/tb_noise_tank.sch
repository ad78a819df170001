v {xschem version=3.4.7 file_version=1.2
* cace/templates/tb_noise_tank.sch — companion of tb_noise.sch (row pn_1m): the tank's loss at the
* oscillation frequency f0 of the same corner and code, for Q_t and Rp in Leeson. Passive tank =
* the spiral's centre-tapped pi-model spiral_ct (CT at VDD = AC ground, SUB at 0; spiral_ct.spice
* written per run by scripts/run_noise_bench.tcl from scripts/spiral_model.tcl, the model the spiral
* Y11 bench reads) + blocks/bank bank.sch as it is, bits B0..B3 from the code. ITK drives it
* differentially: Y_tank(f0) = 1/(V(TKP)-V(TKN)), Rp = 1/Re(Y_tank) (spiral + bank loss at f0).
* ISL drives a second spiral_ct alone: Z_L = V(SLP)-V(SLN), L = Im(Z_L)/w0, Q_L = Im/Re; the bank's
* admittance is Y_tank - 1/Z_L (Q_bank, C_bank). The pair's capacitance is left out: it shifts only
* Im(Y), and Rp is read at f0, not at this tank's own resonance. Ideal sources: bench only.
* Per-run include corner.inc (same file as tb_noise.sch's): .lib corners, .temp, .param vdd b0..b3,
* .csparam f0.
}
G {}
K {}
V {}
S {}
E {}
C {bank.sym} 400 200 0 0 {name=x2}
C {lab_pin.sym} 320 160 0 0 {name=l23 sig_type=std_logic lab=TKP}
C {lab_pin.sym} 480 160 0 1 {name=l24 sig_type=std_logic lab=TKN}
C {lab_pin.sym} 320 200 0 0 {name=l25 sig_type=std_logic lab=B0}
C {lab_pin.sym} 320 220 0 0 {name=l26 sig_type=std_logic lab=B1}
C {lab_pin.sym} 320 240 0 0 {name=l27 sig_type=std_logic lab=B2}
C {lab_pin.sym} 320 260 0 0 {name=l28 sig_type=std_logic lab=B3}
C {lab_pin.sym} 380 120 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 320 0 0 {name=l30 sig_type=std_logic lab=GND}
C {isource.sym} 600 200 0 0 {name=ITK value="dc 0 ac 1"}
C {lab_pin.sym} 600 170 0 0 {name=l31 sig_type=std_logic lab=TKN}
C {lab_pin.sym} 600 230 0 0 {name=l32 sig_type=std_logic lab=TKP}
C {isource.sym} 700 200 0 0 {name=ISL value="dc 0 ac 1"}
C {lab_pin.sym} 700 170 0 0 {name=l33 sig_type=std_logic lab=SLN}
C {lab_pin.sym} 700 230 0 0 {name=l34 sig_type=std_logic lab=SLP}
C {vsource.sym} -400 200 0 0 {name=VB0 value="dc \{b0*vdd\}" savecurrent=false}
C {lab_pin.sym} -400 170 0 0 {name=l35 sig_type=std_logic lab=B0}
C {lab_pin.sym} -400 230 0 0 {name=l36 sig_type=std_logic lab=GND}
C {vsource.sym} -300 200 0 0 {name=VB1 value="dc \{b1*vdd\}" savecurrent=false}
C {lab_pin.sym} -300 170 0 0 {name=l37 sig_type=std_logic lab=B1}
C {lab_pin.sym} -300 230 0 0 {name=l38 sig_type=std_logic lab=GND}
C {vsource.sym} -200 200 0 0 {name=VB2 value="dc \{b2*vdd\}" savecurrent=false}
C {lab_pin.sym} -200 170 0 0 {name=l39 sig_type=std_logic lab=B2}
C {lab_pin.sym} -200 230 0 0 {name=l40 sig_type=std_logic lab=GND}
C {vsource.sym} -100 200 0 0 {name=VB3 value="dc \{b3*vdd\}" savecurrent=false}
C {lab_pin.sym} -100 170 0 0 {name=l41 sig_type=std_logic lab=B3}
C {lab_pin.sym} -100 230 0 0 {name=l42 sig_type=std_logic lab=GND}
C {vsource.sym} -400 -100 0 0 {name=VDDS value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 -130 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 -70 0 0 {name=l44 sig_type=std_logic lab=GND}
C {code_shown.sym} 900 -300 0 0 {name=deck only_toplevel=false value="
.include corner.inc
.include spiral_ct.spice
XL TKP TKN VDD 0 spiral_ct
XLS SLP SLN VDD 0 spiral_ct
.control
set f0v = $&f0
ac lin 1 $f0v $f0v
let zt = v(tkp)-v(tkn)
let zs = v(slp)-v(sln)
let gt = real(1/zt)
let bt = imag(1/zt)
let rs = real(zs)
let xs = imag(zs)
echo RESULT gtank_s $&gt
echo RESULT btank_s $&bt
echo RESULT rspiral_ohm $&rs
echo RESULT xspiral_ohm $&xs
.endc
"}
