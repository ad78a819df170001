v {xschem version=3.4.7 file_version=1.2
* cace/templates/tb_top_static.sch — bench of record of ablo_top (EN held high) for rows band_lo, band_hi,
* band_step, swing, i_core, i_active, duty_corner, duty_mc. Run by scripts/run_top_benches.tcl (plain ngspice)
* and by CACE (cace/ablo_top.yaml via scripts/run_top_cace.tcl); both substitute CACE{...} the same way.
* Conditions: mos cap res (kit corner libraries; tt_mismatch/typ_mismatch = Monte Carlo), vdd, temperature,
* lscale (spiral L x lscale: the +/-5 % model margin), code (BAND[3:0]), seed (.option seed: mismatch draw).
* Start: the DC operating point with EN high (bias on, tail released), then a 1 mA x 0.2 ns differential kick
* at 1 ns (0.2 pC, ~0.1 V: with 2 fC the slowest corner, code 15 at ss 85 C 1.08 V, was still growing at 28 ns).
* Transient 42 ns (24 periods after 28 ns fit down to 1.8 GHz), max step 5 ps (frequency read 0.07 % low against 2 ps: measured at tt, code 0).
* Window: 24 periods from the first rising zero crossing of V(TANKP)-V(TANKN) after 28 ns.
*   f_hz = 24 / window; fdrift = f(last 12 periods)/f(first 12) - 1 (the runner requires |fdrift| <= 2e-4).
*   vpp = max - min of V(TANKP)-V(TANKN); iact_a = mean VDD current (the whole chip);
*   icore_a = mean DC current out of the spiral centre tap (= the pair's tail current);
*   duty_pct = CLK high time / period at VDD/2 over 24 CLK periods; nclk/nin = CLK rises and tank cycles
*   (must both be 24, else the buffer skipped cycles), each counted over 24 periods that start half a period
*   before its own first edge (tank: ta; CLK: its first rise after ta), so that no counted edge sits on a window
*   edge (counted in (ta, tb] a tank crossing sampled at ta was lost: MC seed 30 read 23 cycles for 24).
*   CLK load 20 fF (blocks/clkbuf README).
* Ideal sources and the 20 fF load are bench elements only. One line per run -> CACE{filename}_CACE{N}.data.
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
C {vsource.sym} -300 0 0 0 {name=VEN value="dc \{vdd\}" savecurrent=false}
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
C {isource.sym} 100 200 0 0 {name=IKICK value="pulse(0 1m 1n 0.1n 0.1n 0.2n 1)"}
C {lab_pin.sym} 100 170 0 0 {name=l22 sig_type=std_logic lab=TANKN}
C {lab_pin.sym} 100 230 0 0 {name=l23 sig_type=std_logic lab=TANKP}
C {code_shown.sym} 600 -400 0 0 {name=DECK only_toplevel=false value="
* ---- conditions: substituted per run by CACE, or by scripts/run_top_benches.tcl the same way
.lib cornerMOSlv.lib mos_CACE\{mos\}
.lib cornerCAP.lib cap_CACE\{cap\}
.lib cornerRES.lib res_CACE\{res\}
.temp CACE\{temperature\}
.option seed=CACE\{seed\}
.param vdd=CACE\{vdd\} code=CACE\{code\}
.param b3='floor(code/8)' b2='floor(code/4)-2*floor(code/8)' b1='floor(code/2)-2*floor(code/4)' b0='code-2*floor(code/2)'
* spiral model at this temperature, L scaled by lscale (written by the runner, 4 levels above the run folder)
.include CACE\{simpath\}/../../../../spiral_ct/spiral_ct_TCACE\{temperature\}_LCACE\{lscale\}.spice
.include CACE\{DUT_path\}
.control
set num_threads=1
tran 5p 42n 0 5p
let vd = v(tankp)-v(tankn)
let ivdd = -i(vdd)
let icore = i(l.x1.xl1.l2)-i(l.x1.xl1.l1)
let hv = CACE\{vdd\}/2
let ta = 0
let tm = 0
let tb = 0
meas tran vmax max vd from=28n to=42n
meas tran vmin min vd from=28n to=42n
let vpp = vmax-vmin
meas tran ta when vd=0 rise=1 td=28n
meas tran tm when vd=0 rise=13 td=28n
meas tran tb when vd=0 rise=25 td=28n
let f_hz = 0
let fdrift = 1
let iact = 0
let icor = 0
let duty = 0
let nclk = 0
let nin = 0
if tb > tm
  let f_hz = 24/(tb-ta)
  let fdrift = (12/(tb-tm))/(12/(tm-ta)) - 1
  meas tran vmax max vd from=$&ta to=$&tb
  meas tran vmin min vd from=$&ta to=$&tb
  let vpp = vmax-vmin
  meas tran iact avg ivdd from=$&ta to=$&tb
  meas tran icor avg icore from=$&ta to=$&tb
  let nv = length(time)
  let nm = nv-1
  let nm2 = nv-2
  let ac = v(clk) gt hv
  let ai = vd gt 0
  let tp = (tb-ta)/24
  let wi = (time gt ta-tp/2) * (time le tb-tp/2)
  let ri = ai[1,$&nm]*(1-ai[0,$&nm2])*wi[1,$&nm]
  let nin = mean(ri)*length(ri)
  let c0 = -1
  meas tran c0 when v(clk)=$&hv rise=1 td=$&ta
  if c0 > ta
    let wc = (time gt c0-tp/2) * (time le c0+23.5*tp)
    let rc = ac[1,$&nm]*(1-ac[0,$&nm2])*wc[1,$&nm]
    let nclk = mean(rc)*length(rc)
  end
  let hsum = 0
  let k = 1
  meas tran c24 when v(clk)=$&hv rise=25 td=$&ta
  dowhile k <= 24
    meas tran r when v(clk)=$&hv rise=$&k td=$&ta
    meas tran fl when v(clk)=$&hv fall=1 td=$&r
    let hsum = hsum+fl-r
    let k = k+1
  end
  let duty = 100*hsum/(c24-c0)
end
echo $&f_hz $&vpp $&icor $&iact $&duty $&fdrift $&nclk $&nin > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
