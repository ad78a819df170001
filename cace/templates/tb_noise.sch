v {xschem version=3.4.7 file_version=1.2
* cace/templates/tb_noise.sch — phase-noise bench of record (row pn_1m): the STATIC case of the Ablo
* core (.noise densities) and the trnoise sizing check (transient of the same static case).
* Netlisted by xschem and run by plain ngspice -b through scripts/run_noise_bench.tcl (two stages of the same netlist; method, equations
* and tolerance in docs/phase_noise.md). Ideal elements here are bench-only. Core as it is (core.sch).
* STATIC CASE: blocks/core core.sch as it is, its drains TANKP/TANKN held at VDD by the 0 V sources
* VP/VN (the tank shorted at DC and at RF). The pair's gates are the opposite drains, so both gates
* sit at AC ground: the cross-coupled loop is opened, nothing can oscillate, and each pair device is
* at the balance point of the oscillator (VGS = VDD - V(tail), I_tail/2 each). IREF is trimmed in
* stage 1 so that I(VP)+I(VN) equals the MEAN core current the core tank bench measured at the same
* corner and code (param icore). I(VP), I(VN) are the drain currents: HP/HN/HS turn them into nodes
* np, nn (1 V per A) and ns = np + nn for .noise: v(np,nn) = differential drain current (pair noise;
* the tail's cancels), v(ns) = common-mode sum (the tail noise that reaches the pair, and the pair's).
* ITP/ITN (drain-source of M1/M2) and ITT (tail-VSS) are the noise injectors: zero in stage 1 except
* for their ac test value (transfer to the outputs), trnoise(na_*, nt) in stage 2 (the transient),
* sized by the runner from the stage-1 .noise densities. The tank's loss at f0 is measured by the
* companion bench cace/templates/tb_noise_tank.sch (kept apart so the transient carries no tank).
* Per-run include corner.inc (written by the runner): .lib corners, .temp, .param vdd ibias b0..b3
* nt na_p na_n na_t acp act, and .csparam stage f0 icore ibias0 (stage 1 = op + .noise + .ac,
* stage 2 = transient 195 ns, max step 10 ps, linearized to 2.5 ps, written to trnoise.txt).
}
G {}
K {}
V {}
S {}
E {}
C {core.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -40 0 0 {name=l1 sig_type=std_logic lab=TANKP}
C {lab_pin.sym} 80 -40 0 1 {name=l2 sig_type=std_logic lab=TANKN}
C {lab_pin.sym} -20 -80 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 80 0 0 {name=l4 sig_type=std_logic lab=GND}
C {lab_pin.sym} -80 20 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -80 40 0 0 {name=l6 sig_type=std_logic lab=EN_TAIL}
C {vsource.sym} -400 0 0 0 {name=VDDS value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} -400 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 30 0 0 {name=l8 sig_type=std_logic lab=GND}
C {isource.sym} -300 0 0 0 {name=IREF value="dc \{ibias\}"}
C {lab_pin.sym} -300 -30 0 0 {name=l9 sig_type=std_logic lab=GND}
C {lab_pin.sym} -300 30 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
C {vsource.sym} -200 0 0 0 {name=VEN value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} -200 -30 0 0 {name=l11 sig_type=std_logic lab=EN_TAIL}
C {lab_pin.sym} -200 30 0 0 {name=l12 sig_type=std_logic lab=GND}
C {vsource.sym} -400 -200 0 0 {name=VP value=0 savecurrent=false}
C {lab_pin.sym} -400 -230 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 -170 0 0 {name=l14 sig_type=std_logic lab=TANKP}
C {vsource.sym} -300 -200 0 0 {name=VN value=0 savecurrent=false}
C {lab_pin.sym} -300 -230 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 -170 0 0 {name=l16 sig_type=std_logic lab=TANKN}
C {isource.sym} 200 -200 0 0 {name=ITP value="dc 0 ac \{acp\} trnoise(\{na_p\} \{nt\} 0 0)"}
C {lab_pin.sym} 200 -230 0 0 {name=l17 sig_type=std_logic lab=TANKP}
C {lab_pin.sym} 200 -170 0 0 {name=l18 sig_type=std_logic lab=x1.tail}
C {isource.sym} 300 -200 0 0 {name=ITN value="dc 0 ac 0 trnoise(\{na_n\} \{nt\} 0 0)"}
C {lab_pin.sym} 300 -230 0 0 {name=l19 sig_type=std_logic lab=TANKN}
C {lab_pin.sym} 300 -170 0 0 {name=l20 sig_type=std_logic lab=x1.tail}
C {isource.sym} 400 -200 0 0 {name=ITT value="dc 0 ac \{act\} trnoise(\{na_t\} \{nt\} 0 0)"}
C {lab_pin.sym} 400 -230 0 0 {name=l21 sig_type=std_logic lab=x1.tail}
C {lab_pin.sym} 400 -170 0 0 {name=l22 sig_type=std_logic lab=GND}
C {code_shown.sym} 900 -300 0 0 {name=deck only_toplevel=false value="
.include corner.inc
* drain-current ammeters as nodes (1 V per A): differential and common-mode outputs for .noise
HP np 0 VP 1
HN nn 0 VN 1
HS ns 0 poly(2) VP VN 0 1 1
.control
if stage = 1
  * ---- bias: trim IREF until I(VP)+I(VN) = icore (the oscillating mean current), 4 passes
  set ibv = $&ibias0
  repeat 4
    alter @iref[dc] = $ibv
    op
    let ist = i(vp) + i(vn)
    let ibn = $ibv * icore / ist
    set ibv = $&ibn
  end
  alter @iref[dc] = $ibv
  op
  let ist = i(vp) + i(vn)
  let gmp = @n.x1.xm1.nsg13_lv_nmos[gm]
  let gmt = @n.x1.xmt.nsg13_lv_nmos[gm]
  let vtail = v(x1.tail)
  echo RESULT ibias_a $ibv
  echo RESULT istat_a $&ist
  echo RESULT gm_pair_s $&gmp
  echo RESULT gm_tail_s $&gmt
  echo RESULT vtail_v $&vtail
  let fa = 0.5*f0
  let fb = 1.5*f0
  let fc = 2.5*f0
  set fa = $&fa
  set fb = $&fb
  set fc = $&fc
  * ---- .noise 1: differential drain current, band f0/2..3f0/2 (41 points, index 20 = f0)
  noise v(np,nn) itp lin 41 $fa $fb 1
  setplot previous
  let s = onoise_spectrum*onoise_spectrum
  let sm = mean(s)
  let s0 = s[20]
  let d1 = onoise_n.x1.xm1.nsg13_lv_nmos[20]*onoise_n.x1.xm1.nsg13_lv_nmos[20]
  let d2 = onoise_n.x1.xm2.nsg13_lv_nmos[20]*onoise_n.x1.xm2.nsg13_lv_nmos[20]
  echo RESULT dm_band_a2hz $&sm
  echo RESULT dm_f0_a2hz $&s0
  echo RESULT dm_m1_f0_a2hz $&d1
  echo RESULT dm_m2_f0_a2hz $&d2
  * ---- .noise 2: common-mode sum, band 3f0/2..5f0/2 (index 20 = 2 f0)
  noise v(ns) itp lin 41 $fb $fc 1
  setplot previous
  let s = onoise_spectrum*onoise_spectrum
  let sm = mean(s)
  let s0 = s[20]
  let c1 = onoise_n.x1.xm1.nsg13_lv_nmos[20]*onoise_n.x1.xm1.nsg13_lv_nmos[20]
  let c2 = onoise_n.x1.xm2.nsg13_lv_nmos[20]*onoise_n.x1.xm2.nsg13_lv_nmos[20]
  let ct = onoise_n.x1.xmt.nsg13_lv_nmos[20]*onoise_n.x1.xmt.nsg13_lv_nmos[20]
  echo RESULT cm_band_a2hz $&sm
  echo RESULT cm_2f0_a2hz $&s0
  echo RESULT cm_m1_2f0_a2hz $&c1
  echo RESULT cm_m2_2f0_a2hz $&c2
  echo RESULT cm_mt_2f0_a2hz $&ct
  * ---- .noise 3: common-mode sum at 1 MHz (the tail's near-DC noise, information only)
  noise v(ns) itp lin 2 1e6 1.001e6 1
  setplot previous
  let s = onoise_spectrum*onoise_spectrum
  let s0 = s[0]
  echo RESULT cm_1mhz_a2hz $&s0
  * ---- .ac 1 at f0: ITP -> differential output (the pair injector's transfer)
  set f0v = $&f0
  ac lin 1 $f0v $f0v
  let hp = v(np)-v(nn)
  let hp2 = mag(hp)*mag(hp)
  echo RESULT hp2_f0 $&hp2
  * ---- .ac 2 at 2 f0: ITT -> common-mode output (tail injector transfer through the tail cap)
  alter @itp[acmag] = 0
  alter @itt[acmag] = 1
  let f2 = 2*f0
  set f2v = $&f2
  ac lin 1 $f2v $f2v
  let ht2 = mag(v(ns))*mag(v(ns))
  echo RESULT ht2_2f0 $&ht2
else
  * ---- stage 2: transient of the same static case with the trnoise injectors, 2.5 ps grid
  tran 2.5p 195n 0 10p
  linearize
  let idm = i(vp) - i(vn)
  let icm = i(vp) + i(vn)
  wrdata trnoise.txt idm icm
  echo RESULT tran_done 1
end
.endc
"}
