# blocks/bias — tail-current reference (constant-gm, start-up kick)

Files: `xschem/bias.sch` + `bias.sym` (pins VDD VSS EN_B IBIAS_OUT), layout generator `layout/bias_layout.tcl`, bench `xschem/tb_bias.sch`,
runner `scripts/run_bias_benches.tcl`, test `tests/test_bias_seq.tcl`. Devices: sg13_lv_nmos/pmos,
rppd only (no ideal element in the block). The schematic was drawn by a throwaway helper
(build/bias/gen/gen_sch.tcl, not kept in the tree) from the prototype deck. Each terminal has a lab_pin, no wires.

## Topology and sizes (retuned 2026-12-16, see addendum A)
- Core: a cascoded beta multiplier in weak inversion. M1 is 20/0.5 µm; M2 is 8 × 20/0.5 with R1 (rppd 1 × 24 µm,
  ≈ 6.3 kΩ) **in series with MTR** (nmos 4/1, triode, gate at VDD) in its source, so
  I_ref ≈ n·U_T·ln 8 / (R1 + R_MTR). MTR's resistance rises with T (mobility), which flattens the pure-PTAT
  slope (−40→85 °C: ×1.53 before, ×1.39 now at ss/wcs/1.08 V). It costs some VDD and mos sensitivity.
  - pmos mirror M3/M4 is 4/1, with low-voltage cascodes M3C/M4C. Their gate pc comes from diode MPC 2/2,
    fed by MNC 20/0.5.
  - nmos cascodes M1C/M2C are 10/0.5. Their gate nc comes from diode MNB 2/2, fed by MB1/MB1C.
- Output: MO/MOC, m = 9 × 3.76/1 (= 8.46 × the 4/1 reference; was m = 10 × 4/1), cascoded. It sources
  IBIAS_OUT into the core's diode-connected mirror input.
- Start-up kick: the sense leg MS1/MS1C drives rppd RS (0.5 × 200 µm) at node st. Two inverters follow: the
  low-threshold MIP/MIN, then MIP2/MIN2.
  - While st is low, MK1/MK3 (pmos) lift ng and nc, and MK4/MK6 (nmos) pull pg and pc down.
  - The kick releases as soon as the reference current lifts st.
  - It starts at every one of the 135 corners. The bench starts from the all-off state (EN_B low) every time.
- Power-down (EN_B low):
  - pg and pc are pulled to VDD, and ng and nc to VSS;
  - footswitches MSW 10/0.13 (under R1 + MTR) and MSW2 (under MNC) cut the subthreshold leakage of the wide
    nmos. MTR is a separate device: folding it into MSW (MSW 4/1) raised the 27 °C off current to 10.3 nA;
  - the kick paths open through MK5 and MKE.

## Interface (aligned with blocks/core/xschem/core.sch, read-only)
- core.sch mirrors IBIAS 1:20 (MR 5/1, ng 1 : MT 100/1, ng 20) and assumes 107.5 µA nominal. This block now
  sources **≈ 81 µA at tt/27 °C/1.2 V** (58–75 µA at −40 °C, 81–111 µA at 85 °C over PVT). The tail is
  1.66 mA at tt/27 °C, not 2.15 mA: the level is set by the 2.35 mA ceiling at ff/bcs/1.32 V/85 °C, and the
  PTAT-like slope puts 27 °C well below it. **The core engineer should change the 107.5 µA in
  run_core_benches.tcl to this block's figures (or run the core with this block).**
- The bench stand-in (tb_bias.sch) now uses the core's own MR and MT and loads MT with the core's pair
  (2 × 240/0.13, ng 120) with drains and gates at VDD, so the tail VDS is the pair's static one
  (0.46 V ss/1.08 V/−40 °C … 0.85 V ff/1.32 V/85 °C; the old stand-in held 0.3 V). Under oscillation
  the mean tail voltage is lower; that is part of what the 2 % ceiling margin covers. The pair has its own
  supply VPAIR, so IDD is the bias block alone.

## Measured (135 points: 5 mos × 3 res × VDD 1.08/1.2/1.32 × −40/27/85 °C)
I_tail through the core's mirror (stand-in above). Full sweep with the bench truncated at 260 ns
(everything except the 2 µs post-off current), build/bias/full_itail_260ns.txt; the short form
(8 points, all extremes of this table) with the full 2 µs bench is what the test runs.

| T | IBIAS_OUT µA | I_tail mA | max/min | floor(T) = 1.05·I_min | min vs floor | max vs 2.35 mA |
|---|---|---|---|---|---|---|
| −40 °C | 58.1 – 75.2 | 1.145 – 1.616 | 1.411 | 1.090 | +5.1 % | −31 % |
| 27 °C | 70.5 – 92.5 | 1.391 – 1.954 | 1.404 | 1.313 | +6.0 % | −17 % |
| 85 °C | 80.8 – 110.7 | 1.596 – 2.306 | 1.445 | 1.505 | +6.0 % | −1.9 % |

Minimum at ss/wcs/1.08 V at every T; maximum at ff/bcs/1.32 V. 0 of 135 above 2.35 mA, 0 of 135 below
floor(T). The 85 °C row is the tight one: its window 1.505–2.35 mA is 1.562:1 and the spread is 1.445:1
(rppd ±10 % alone is 1.235:1; the core mirror's VDS term at ff/1.32 V adds about 3 %).

Other block figures (135-point sweep and short form), against the limits from §6, §7 and §10:
- **Settle** from EN_B to the tail current within ±1 %: ≤ 65.7 ns (ss/bcs/1.08 V/85 °C); limit ≤ 150 ns.
- **Bias supply current** including IBIAS_OUT: ≤ 0.177 mA (ff/bcs/1.32 V/85 °C); limit ≤ 0.20 mA.
- **Off current** with EN_B low (static, before the first EN_B): 27 °C ≤ 9.09 nA (ff/wcs/1.32 V, limit
  ≤ 10 nA, 9 % margin); 85 °C ≤ 70 nA (no limit).
- Run time: full 135-point sweep 8.6 min at 8 parallel jobs with the truncated bench (shared machine,
  load ≈ 40); `tclsh tests/run_tests.tcl bias_seq` (short form, 8 bias + 4 sequencer points, -j 4) 17 s on
  a quiet machine, 100 s under load.

## Addendum A — swing floor from the measured spiral (2026-12-16; supersedes §4's Q0 = 10 window for this block)
docs/hand_analysis.md §4 derived the block window [1.88, 2.40] mA for a spiral at the spec floor Q0 = 10.
The real spiral is better, so the lower bound becomes a design requirement from the **measured** spiral,
with the same §4 chain, applied at each temperature with the spiral's own Q(T) and L(T) (so §4's TCR
factor 0.858 is replaced by the measurement):
- Q_L = Q(2.4 GHz, T) · 2.30/2.40 (series-R loss, Q ∝ f);
- 1/Q_t = 1/Q_L + 0.016 (bank, §3);
- Rp = Q_t · ω·L(T), ω = 2π·2.30 GHz;
- I_min = 0.6 V / (1.442 · Rp) (k = 1.442 from §4's tran, 2 pF tail cap);
- requirement: I_tail ≥ floor(T) = 1.05 · I_min(T). The 5 % covers spiral refinement and the model
  error of k; it is a margin, not a spec row.
- Ceiling: I_tail ≤ 2.35 mA = the i_core row (2.4 mA, hard, all corners) less 2 % for the difference
  between the static stand-in and the oscillating core.

scripts/run_bias_benches.tcl runs scripts/spiral_bench.tcl (into build/bias/…/spiral) on every run and
recomputes the floor, so the check follows the spiral as it is refined. Values at the time of writing:

| T | Q(2.4 GHz) | L nH | Q_L(2.30) | Q_t | ωL Ω | Rp Ω | I_min mA | floor mA |
|---|---|---|---|---|---|---|---|---|
| −40 °C | 17.21 | 2.127 | 16.49 | 13.05 | 30.73 | 401.0 | 1.038 | 1.090 |
| 27 °C | 13.67 | 2.126 | 13.10 | 10.83 | 30.73 | 332.7 | 1.251 | 1.313 |
| 85 °C | 11.62 | 2.126 | 11.13 | 9.45 | 30.73 | 290.3 | 1.433 | 1.505 |

**Sensitivity to the spiral.** Earlier the same day the spiral measured Q = 15.99/12.55/10.60 and
L = 2.0965 nH (before a colleague's refinement of the spiral path). Then floor(T) = 1.172/1.430/1.651 mA
(I_min 1.116/1.362/1.572), and this design would fail the floor by −2.3/−2.7/−3.3 % at −40/27/85 °C
(it would still be 2.6 %, 2.1 % and 1.5 % above I_min itself). At 85 °C that window (1.651–2.35 mA, 1.423:1) is
narrower than the block's 1.445:1 spread, so no level fits it without trimming R1; the older spiral leaves
no design that closes with the 5 % margin. If the spiral's Q drops again, the check fails and says so.

## What is left
- The 85 °C window has ≈ 6 % at the floor and 1.9 % at the ceiling; the margins depend on the spiral
  Q staying ≥ about 10.9 at 85 °C (2.4 GHz). A 2-bit trim of R1 remains the lever if it does not.
- Core engineer: adopt ≈ 81 µA (tt/27 °C) and this block's PVT table instead of 107.5 µA; rerun with the
  oscillating core (mean tail VDS) to replace the static stand-in.
- Layout is done and signed off (section "Layout" below). The extracted parasitics add 8–27 ns to the
  settle time. At fs/bcs/1.08 V/85 °C that leaves 6.1 ns between the sequencer's post-layout pre-charge
  delay and the bias settle (17 ns before layout).
- A short mismatch Monte Carlo has been run (section "Mismatch Monte Carlo" below): σ(I_tail) ≈ 1.5–1.9 %.
  That is as large as the 2.1 % post-layout ceiling margin at ff/bcs/1.32 V/85 °C, and 1 sample of 5 goes
  over 2.35 mA. The level or the spread needs work (circuit owner).

## Layout (blocks/bias/layout/bias_layout.tcl)

`make layout BLOCK=bias` (= `tclsh scripts/signoff_block.tcl -block bias`) → `build/bias/bias.gds`, DRC,
LVS and `build/bias/pex/bias_pex.spice`. `make postlayout-bias` gives pre vs post. The test is
`tclsh tests/run_tests.tcl layout_bias`. The generator reads every W/L/m from `xschem/bias.sch`. Each
device with m > 1 is drawn as m unit transistors. It stops with a message if M2/M2C has an odd m or if MO/MOC
has an even m: the arrays below need those.

**Floorplan, 66.67 × 75.62 µm = 0.00504 mm²**, origin at the lower-left of the outer p+ ring.
- NMOS half (bottom):
  - R1 (rppd 1 × 24 µm, one straight body) with MTR directly beside it, then MSW.
  - The core in its own p+ guard ring (VSS). Row A (20/0.5 units): `Dp M2 M2 M2 M2 M1 M2 M2 M2 M2 Dp MNC`.
    M1 sits at the centroid of the eight M2 units, and the left and right halves are mirrored (source
    column outside). Row B (10/0.5 units): `Dp M2C×4 M1C M2C×4 Dp`. Each cascode stands directly above
    its row-A unit, and the drain-to-source link is a straight metal2 line. The eight b2 nodes are tied
    on metal3.
  - Dp is a dummy gate poly line at the unit pitch on each end, continuous through both rows and tied to
    the core ring. These are not dummy transistors: LVS has no way to ignore one.
  - Right of the core ring: a riser lane (8 metal4 risers), MSW2, and RS. RS is 10 series segments of
    20 µm, both ends at the bottom. The small start-up and power-down NMOS sit in row B.
- PMOS half (top), in one n-well tap ring (VDD):
  - Row P1 (gate pg): `Dp MS1 MO×4 M3 MO M4 MO×4 MB1 Dp`. The centroid of the nine MO units is the centroid
    of M3/M4. The halves are mirrored and the sources run to the VDD rail.
  - Row P2 (gate pc, the cascodes): `Dp MS1C MOC×4 M3C MOC M4C MOC×4 MB1C Dp`, unit for unit under P1.
  - The small PMOS sit to the right (MPC, MIP, MIP2, MKE, MK1, MK3, MEP, MD1, MD3).
- Routing: four channels of metal3 tracks (C0 under row A, C1 between rows A and B, C2 between the
  halves, Cp between P2 and P1), reached by metal2 verticals. Gates use a metal1 jog and a via1. A
  matched row's gates share one metal1 bar. Nets that span channels use metal4 risers. The generator
  checks metal2 of different nets for 0.21 µm spacing before drawing, and it fails on a dangling track.
- Pins (metal3 signals, metal2 rails; µm):

| pin | layer | box |
|---|---|---|
| VDD | metal2 | 0, 72.81 – 66.67, 73.41 (rail over the n-well ring, full width) |
| VSS | metal2 | 0, 0 – 66.67, 0.60 (rail over the outer ring, full width) |
| EN_B | metal3 | left edge, y 27.70 – 28.00 |
| IBIAS_OUT | metal3 | **right edge** (the edge that faces the core), y 47.10 – 47.40 |

  No metal4 or higher leaves the block. TopMetal1/TopMetal2 are not used.

**Sign-off** (`signoff_block.tcl`, measured in this session):
- KLayout full deck (no density): 0 violations (862 rules). Magic drc(full): 0 errors.
- KLayout LVS (deep): match. Netgen: "Circuits match uniquely", 38 devices and 25 nets, no property error.
  The 66 unit transistors and the RS segments merge into the schematic's devices.
- PEX: 66 MOS + 11 rppd segments, 2850 R, 622 C, 841.5 fF in total. 52 C (29.5 fF) on 11 floating
  rppd body nodes were dropped, because the rppd model already holds them.
- Run times: total 41–48 s, of which KLayout DRC 38–45 s runs in the background. Also gen 3 s,
  KLayout LVS 9 s, Netgen 4.4 s, PEX 2 s.

**Pre vs post layout**, from `tb_bias.sch` with the extracted netlist in place of `bias.sch`
(`scripts/postlayout_bias.tcl`). floor(T) comes from the spiral as measured today: 1.340 mA at 27 °C and
1.538 mA at 85 °C. The spiral's 85 °C Q is now 11.32, so the floor is higher than in addendum A.

| corner | I_tail mA pre / post | IBIAS_OUT µA pre / post | settle ns pre / post | I_off nA pre / post | window |
|---|---|---|---|---|---|
| tt/typ/1.2 V/27 °C | 1.6600 / 1.6564 | 80.95 / 80.77 | 42.9 / 50.9 | 1.61 / 1.61 | 1.340–2.35 |
| ss/wcs/1.08 V/85 °C | 1.5957 / 1.5928 (+3.6 % over floor) | 80.83 / 80.67 | 61.9 / 72.7 | 3.26 / 3.26 | 1.538–2.35 |
| ff/bcs/1.32 V/85 °C | 2.3062 / 2.3009 (−2.1 % under ceiling) | 110.66 / 110.39 | 42.9 / 69.5 | 70.1 / 70.1 | 1.538–2.35 |
| ff/wcs/1.32 V/27 °C (`-pts`) | 1.6233 / 1.6201 | 75.88 / 75.72 | 44.1 / 63.5 | 9.09 / 9.09 (limit 10) | 1.340–2.35 |

- Supply current post layout: at most 0.1766 mA (ff/bcs/1.32 V/85 °C), limit 0.20 mA. All 20 checks pass.
- I_tail falls by 0.2 % after layout, from the wiring resistance in series with R1.
- The static off current does not change. The "2 µs" off current is still decaying at that time, so it
  moves by ±35 %. It is not a static figure.
- The settle time grows by 17–62 %. Removing extracted capacitance one net at a time (ff/bcs/1.32 V/85 °C)
  shows where it comes from: pc −8 ns, st −5.5 ns, sti −4 ns, nc −3.5 ns, pg −2.8 ns. With all C
  removed the settle is back to the schematic's 43 ns, so the cause is distributed routing and device
  wiring capacitance, not one net.
- Sequencer margin at the matched corners, both post-layout. The sequencer's delay comes from its own
  extracted netlist:
  - fs/bcs/1.08 V/85 °C: seq delay 79.7 ns against bias settle 73.6 ns, margin **6.1 ns** (17.0 ns before
    layout).
  - fs/bcs/1.32 V/85 °C: 78.7 ns against 69.2 ns, margin 9.5 ns.
  - The slowest bias settle, ss/bcs/1.08 V/85 °C, is 78.1 ns post-layout, still under the 150 ns limit.
    The seq delay at that corner was not measured.
- Wall times: post-layout bench 47–62 s for 6 ngspice runs at 2 at once. `taskset -c 0,1 tclsh
  tests/run_tests.tcl layout_bias` took 111 s on the shared machine (load ≈ 5.5): 32 checks, sign-off
  48 s plus post-layout 62 s.

## Mismatch Monte Carlo (scripts/mc_bias.tcl, `make mc-bias`)

Schematic bench, kit mismatch libraries (`mos_<c>_mismatch` + `res_<r>_mismatch`) on the global corner,
`.option seed=1..5`. The same seed reproduces the same sample (checked). The draws also hit the stand-in's
core mirror (MR/MT). IBIAS_OUT is the bias block alone. 33 s for 18 runs.

| corner | nominal I_tail | 5 seeds I_tail mA | σ(I_tail) | σ(IBIAS_OUT) | window |
|---|---|---|---|---|---|
| tt/typ/1.2 V/27 °C | 1.6600 | 1.624 – 1.713 | 1.92 % | 1.83 % | inside |
| ss/wcs/1.08 V/85 °C | 1.5957 | 1.567 – 1.641 | 1.66 % | 1.57 % | inside (min 1.9 % over 1.538) |
| ff/bcs/1.32 V/85 °C | 2.3062 | 2.270 – 2.369 | 1.53 % | 1.58 % | **seed 1: 2.369 mA > 2.35 mA** |

σ of IBIAS_OUT is about equal to σ of I_tail, so the bias block dominates: the M1 and M3/M4 offsets in
weak inversion. Five seeds give σ only to about ±35 %. The conclusion holds anyway: at 85 °C the window
has ≈ 2 % at each edge after layout, about 1σ of mismatch. A trim of R1, or larger M1/M3/M4, is the
circuit owner's call.
