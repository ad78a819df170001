v {xschem version=3.4.7 file_version=1.2
* cace/templates/tb_top_startup.sch — bench of record of ablo_top for rows t_settle_f, t_settle_a, i_avg.
* Run by scripts/run_top_benches.tcl (plain ngspice) and by CACE (cace/ablo_top.yaml); same conditions as
* tb_top_static.sch. Start: the DC operating point with EN low (the true off state).
* EN pulsed at 1 % duty: rises at 5 ns, high for the WINDOW of 400 ns, period 40 us. Transient to 430 ns
* (25 ns after EN falls), max step 10 ps. Measured: 10 ps against 5 ps (tt code 15)
* moved t_settle_f/t_settle_a by 0.03 ns and i_avg by 0.05 % in half the run time (20 ps against 10 ps at the
* slowest corner: +0.15 ns, not adopted without a per-cycle check). f_fin reads 0.12 % low at 10 ps, the same in
* every cycle, so settling against it is unaffected; f_fin is for information only (the band rows come from
* tb_top_static.sch at 5 ps). Start-up seed: a 1 uA DC offset current across the tank (bench only;
* it stands for the pair and tank offsets). Deterministic: ngspice 45 trnoise ignores .option seed and setseed
* (measured: three runs, three results). Against the tank's thermal noise (trnoise, 50 ps samples) the 20 mV
* point came 5.0 ns later at tt (128.6 vs 123.6 ns): the offset seed is the conservative one.
* FINAL: frequency and amplitude averaged over the last 100 ns of the window (EN + 300 ns .. EN + 400 ns):
*   f_fin = rising zero crossings of V(TANKP)-V(TANKN) in it / their span; v_fin = mean per-cycle Vpp.
* Instantaneous frequency of each cycle = 1 / (time between consecutive rising zero crossings), counted
* from the first time the difference exceeds 20 mV; per-cycle Vpp = max - min between those crossings.
*   t_settle_f = end of the last cycle whose frequency is off f_fin by more than 0.1 %, minus EN (50 %);
*   t_settle_a = end of the last cycle whose Vpp is off v_fin by more than 10 %, minus EN.
* i_avg over the EN period = (charge drawn from VDD over 0..430 ns + I_end x (40 us - 430 ns)) / 40 us,
*   I_end = mean VDD current over 425..430 ns (ioffend). 25 ns after EN falls the bias node is still
*   discharging (a few uA, decaying toward the off current ioffpre, 1..4 ns): counting the whole remainder
*   at I_end is an UPPER bound as long as the current is falling, so the runner requires ioffend <= ioffmid
*   (415..420 ns) and I_end below the i_active of the window. Also: tdelay = EN_TAIL rise - EN (sequencer),
*   iact over the final window, ncyc = cycles counted. Ideal sources: bench only.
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
C {vsource.sym} -300 0 0 0 {name=VEN value="pulse(0 \{vdd\} 5n 0.1n 0.1n 400n 40u)" savecurrent=false}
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
C {isource.sym} 100 200 0 0 {name=IOFS value="dc 1u"}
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
* start-up seed: IOFS, a 1 uA DC offset current across the tank (see the header)
.include CACE\{simpath\}/../../../../spiral_ct/spiral_ct_TCACE\{temperature\}_LCACE\{lscale\}.spice
.include CACE\{DUT_path\}
.control
set num_threads=1
* EN: rises at 5 ns, high for the 400 ns window, period 40 us (1 % duty); simulated to 25 ns after EN falls
let t_en = 5n
let t_win = 400n
let t_per = 40u
let t_end = 430n
tran 10p 430n 0 10p
let vd = v(tankp)-v(tankn)
let ivdd = -i(vdd)
let hv = CACE\{vdd\}/2
meas tran ten when v(en)=$&hv rise=1
meas tran tentail when v(x1.en_tail)=$&hv rise=1
let twe = ten+t_win
let tfin = twe-100n
meas tran ioffpre avg ivdd from=1n to=4n
meas tran ioffend avg ivdd from=425n to=430n
meas tran ioffmid avg ivdd from=415n to=420n
meas tran qsim integ ivdd from=0 to=430n
let iavg = (qsim + ioffend*(t_per-t_end))/t_per
meas tran iact avg ivdd from=$&tfin to=$&twe
* oscillation start: first time V(TANKP)-V(TANKN) exceeds 20 mV after EN
let tst = 1
meas tran tst when vd=0.02 rise=1 td=$&ten
* rising zero crossings from tst to the end of the window; per-cycle Vpp between consecutive crossings
let tc = vector(2000)
let vp = vector(2000)
let n = 0
let tprev = tst
let tnext = 0
dowhile tprev < twe
  let tnext = 1
  meas tran tnext when vd=0 rise=1 td=$&tprev
  if tnext > twe
    break
  end
  let tc[n] = tnext
  let n = n+1
  let tprev = tnext+1p
end
* a core that does not start (fewer than 50 cycles) writes its cycle count with zero figures: the runner
* reports that the core did not start and fails the settling rows
let tsf = 0
let tsa = 0
let f_fin = 0
let v_fin = 0
let tdl = tentail-ten
echo * envelope: t_end_of_cycle-EN Vpp period (period printed on its own: echo keeps 6 digits) > CACE\{simpath\}/envelope.txt
if n >= 50
let k = 0
dowhile k < n-1
  let ta = tc[k]
  let tb = tc[k+1]
  meas tran mx max vd from=$&ta to=$&tb
  meas tran mn min vd from=$&ta to=$&tb
  let vp[k] = mx-mn
  let k = k+1
end
* final = mean over the last 100 ns of the window: frequency from the crossings in it, Vpp of its cycles
let k = 0
let kf = -1
let kl = -1
dowhile k < n
  if tc[k] >= tfin
    if kf < 0
      let kf = k
    end
    let kl = k
  end
  let k = k+1
end
let f_fin = (kl-kf)/(tc[kl]-tc[kf])
let vsum = 0
let k = kf
dowhile k < kl
  let vsum = vsum+vp[k]
  let k = k+1
end
let v_fin = vsum/(kl-kf)
* settle: end of the last cycle whose instantaneous frequency (1/period) is off f_fin by > 0.1 %,
* and of the last cycle whose Vpp is off v_fin by > 10 %; the oscillation's first cycle counts as unsettled
let tsf = tc[0]
let tsa = tc[0]
let k = 0
dowhile k < n-1
  let fk = 1/(tc[k+1]-tc[k])
  if abs(fk/f_fin-1) > 1e-3
    let tsf = tc[k+1]
  end
  if abs(vp[k]/v_fin-1) > 0.1
    let tsa = tc[k+1]
  end
  let k = k+1
end
let tsf = tsf-ten
let tsa = tsa-ten
let tdl = tentail-ten
* per-cycle envelope for the datasheet plot (not a spec figure): cycle end time - EN [s], cycle Vpp [V]
let k = 0
dowhile k < n-1
  let et = tc[k+1]-ten
  let ev = vp[k]
  let ep = tc[k+1]-tc[k]
  echo $&et $&ev $&ep >> CACE\{simpath\}/envelope.txt
  let k = k+1
end
end
echo $&tsf $&tsa $&iavg $&f_fin $&v_fin $&iact $&ioffpre $&ioffend $&tdl $&n $&ioffmid > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
