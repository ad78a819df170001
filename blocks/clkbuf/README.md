# blocks/clkbuf — clock buffer (rev B; laid out and signed off, but fails post-layout; duty open at ff −40 °C 1.08 V 0.6 V 2.55–2.6 GHz, toggle open at 2.9–2.95 GHz)

Converts the tank (TANKP/TANKN, common mode at VDD, 0.15–0.6 V single-ended amplitude, 2.25–2.95 GHz) to a CMOS
clock CLK. Pins `TANKP TANKN EN CLK VDD VSS` (EN high = on; EN low = every branch open). 53 devices:
17 sg13_lv_nmos, 17 sg13_lv_pmos, 11 cap_cmim, 8 rppd; no ideal element.

Files: `xschem/clkbuf.sch` + `.sym` (block), `xschem/tb_duty.sch` (bench; ideal sources only there),
`scripts/run_clkbuf_benches.tcl` (runner, `--short` for CI), `tests/test_clkbuf.tcl`. Output in `build/clkbuf/`.

## Topology and sizes (L = 0.13 µm unless stated)
1. **Bias, Vt-referenced** (rev A's rppd-from-VDD bias gave 0.46× the current at ss −40 °C 1.08 V that it gave at
   ff 85 °C 1.32 V: too little gain where it is needed, too much current where the budget binds).
   Mbs (P 1 µm, gate ENB) feeds two matched rppd 0.5×500 µm: Rin into M1 (N 1/1 µm diode) ∥ Rv (rppd 0.5×800 µm),
   Rin2 into nv, where M1b (copy of M1) sinks I(M1) and the diode Mo (N 1/1 µm) takes the rest:
   I(Mo) = I(Rin2) − I(M1) = Vgs(M1)/Rv — the VDD terms cancel: 1.0–1.2 µA over the corners (DC sweep).
   Mob (N 2/1 µm) mirrors it into the PMOS diode Mbp (0.2 µm) → bias `pb` (Cpb 5×5 µm to VDD).
2. **Two gain stages, current-biased split-gate push-pull** (the fix for ss −40 °C 1.08 V, where Vtn+|Vtp| ≈ VDD
   leaves a self-biased inverter without gain): input to both gates through cmim 4.5×4.5 µm; the NMOS (1 µm)
   gate is self-biased from the stage output through a PMOS pass device (0.15/1 µm, gate VSS), so the output
   sits at Vgs(NMOS); the PMOS (2 µm) gate is biased from `pb` through an NMOS pass device (0.15/1 µm, gate VDD),
   so the stage current is set by the bias (22–24 µA quiescent over the corners), not by VDD. A PMOS limiter
   (8 µm, gate `pb`, in series) caps the class-AB current at ≈ 4× the quiescent value for large tank swings
   (0.6 V): without it the ff 1.32 V 0.6 V 2.85 GHz case drew 0.34 mA. Small-signal gain of the two stages together at
   2.85 GHz: 1.8 (ff −40 °C 1.08 V) … 3.1 (ss −40 °C 1.08 V).
3. **Comparator**: the same split-gate push-pull (N 1 µm, P 2 µm, no limiter), but its NMOS gate is biased by the
   duty-loop voltage `vc` (rppd 0.5×20 µm); it swings rail to rail.
4. **Output**: inverters 0.6/1.2 µm → 1.5/3 µm → CLK. **CLK load: 20 fF** — one flip-flop clock input of the next
   release's counter-based band calibration plus ~10 µm of wire.
5. **Duty loop**: `fp` = avg(CLK)/2 (rppd 0.5×100 µm CLK→fp and fp→VSS_sw, cmim 2×2 µm, τ ≈ 0.4 ns) against
   `fr` ≈ VDD/4 (rppd 600 µm / 189 µm string; the 189 µm centres the duty, see below); the level shift lets a
   PMOS-input OTA (pair 4/1 µm, NMOS mirror 0.6/2 µm, tail 0.3 µm from `pb`, ≈ 3.7 µA) work at 1.08 V; it
   integrates on Cc (8×8 µm) into `vc`. A higher duty raises `fp`, raises `vc`, lowers the comparator's duty.
   The loop measures CLK itself, so every asymmetry of the path (rise/fall, skew corners, input shape) is
   corrected; what is left is the OTA offset (σ ≈ 0.8 % of duty over 30 seeds) and the difference between
   avg(CLK) and the VDD/2-crossing duty (+0.3…+0.9 %, corrected on average by the 189 µm trim).
6. **Tank**: TANKN carries a cmim 2×2 µm to VSS, so both pins see ≈ 6 fF (TANKP 4.0–7.2 fF, TANKN 6.3 fF).
7. **EN low**: Mbs and Msw (2 µm, the divider/string foot) open, `pb` pulled to VDD (all PMOS off), `vc` pulled to
   VSS, the comparator output pulled to VDD so CLK = VDD and the CLK divider has no voltage across it.

## Results (full form: `tclsh scripts/run_clkbuf_benches.tcl --out build/clkbuf/full -j 2`, 436 runs, 37 min)
Conditions as spec/ablo_spec.tcl states them (row duty_corner): duty is held over the band of use (2.30–2.55 GHz),
measured at 2.25, 2.40 and 2.60 GHz, 0.15–0.6 V; outside the band (2.85 and 2.95 GHz, up to code 0) CLK must toggle
on every cycle (the next release's counter-based calibration counts edges) and its duty is information only.
45 PVT corners (tt/ss/ff/sf/fs × 1.08/1.2/1.32 V × −40/27/85 °C), nominal res/cap, CLK into 20 fF; duty measured at
VDD/2 over 8 periods after 50 ns; every duty case also passes the skipped-cycle check (8 CLK rises for 8 input cycles).

| tank input | runs | duty % min … max | in 47–53 % |
|---|---|---|---|
| 0.15 V, 2.25 GHz | 45 | 48.69 … 50.05 | 45 |
| 0.15 V, 2.40 GHz | 45 | 48.79 … 50.24 | 45 |
| 0.15 V, 2.60 GHz | 45 | 48.88 … 52.01 | 45 |
| 0.60 V, 2.25 GHz | 45 | 48.86 … 50.28 | 45 |
| 0.60 V, 2.60 GHz | 45 | 44.85 … 50.53 | 44 (**fail**: ff −40 °C 1.08 V, 44.85 %) |
| MC, 30 seeds (tt 27 °C 1.2 V, 0.15 V, 2.4 GHz) | 30 | 47.86 … 50.95, mean 49.59, σ 0.84 | 30 |

Toggle check outside the band (runner exit 1 if a cycle is skipped; duty for information only, not a duty row):

| tank input | runs | every cycle | duty % (information) |
|---|---|---|---|
| 0.15 V, 2.85 GHz | 45 | 45 | 44.24 … 76.04 |
| 0.60 V, 2.85 GHz | 45 | 45 | 41.25 … 52.61 |
| 0.15 V, 2.95 GHz | 45 | 44 (**fail**: fs −40 °C 1.08 V, 1 CLK rise in 8 cycles) | 41.91 … 61.10 |
| 0.60 V, 2.95 GHz | 45 | 45 | 44.68 … 51.85 |

Probes at the two failing corners (`--cases`, same bench): ff −40 °C 1.08 V 0.6 V reads 47.28 % at 2.50 GHz and
45.95 % at 2.55 GHz, and at 2.6 GHz 45.56 % with 0.45 V, 48.14 % with 0.3 V: the duty row fails inside the band of
use at the largest inputs of that one corner. fs −40 °C 1.08 V skips cycles at 2.90 GHz too (3 rises in 8) with
0.15 V, and toggles 8 of 8 at 2.95 GHz with 0.2 V.

- Supply current, EN high: max 0.2675 mA over all 434 runs (fs 85 °C 1.32 V 0.15 V 2.95 GHz); max 0.2461 mA in the
  band (fs 85 °C 1.32 V 0.15 V 2.6 GHz); limit 0.30 mA. With EN high and the tank at rest (the ≈100 ns before the
  tail is released) the loop holds CLK at ≈ VDD/2: 0.097 mA (ss −40 °C 1.08 V) … 0.233 mA (ff 27 °C 1.32 V).
- EN low, ff 27 °C 1.32 V: 6.45 nA (limit 10 nA); no static path.
- Tank load per side (fundamental of the source current, in the runner): C ≤ 7.20 fF (limit 10 fF); parallel loss
  ≥ 12.8 kΩ per side (limit 5 kΩ: two of them add ≤ 2.2 % to 1/Rp_diff of the worst tank, 221 Ω, hand analysis §4).
- VDD/4 trim (Rrb 189 µm) **not re-centred**: the MC mean at 2.4 GHz sits 0.41 % low (49.59 %), but with 2.60 GHz in
  the row the corner spread at 0.15 V is 48.69 … 52.01 %, i.e. centred at 50.35 %; raising the trim by 0.4 % would
  take 0.4 % off the high-side margin (0.99 % left at ff −40 °C 1.08 V 0.15 V 2.6 GHz) and does nothing for the one
  failing case (5.3 % below its window centre, on the low side).

**Open** (issue 4): row duty_corner fails at ff −40 °C 1.08 V with 0.45–0.6 V input at 2.55–2.6 GHz (44.85 % at
2.6 GHz, 0.6 V), and CLK skips cycles at fs −40 °C 1.08 V with 0.15 V at 2.9–2.95 GHz (code 0). Both are the
speed limit described in rev B (comparator and output inverters at 1.08 V, −40 °C; at ff −40 °C 1.08 V the gain of
the two stages is lowest, 1.8 at 2.85 GHz). A circuit change (more gain before the comparator at 1.08 V within the
current budget) is for the circuit owner; the tests keep both as known-open checks (OPEN in `make test`).

## Short form (CI)
`tclsh tests/run_tests.tcl clkbuf` (tests/test_clkbuf.tcl; 84 s with the MC re-run on the shared 8-core machine):
7 duty cases (tt 2.4 GHz; ss −40 °C 1.08 V 0.15 V 2.6 GHz; ff −40 °C 1.32 V 0.6 V 2.6 GHz; sf 85 °C 1.08 V and
fs −40 °C 1.32 V 0.15 V 2.4 GHz; ff −40 °C 1.08 V 2.6 GHz at 0.15 V and 0.6 V, the highest and the lowest duty of the
full form), the toggle case fs −40 °C 1.08 V 0.15 V 2.95 GHz, MC seeds 1–5, the EN-low case, and a bit-for-bit
re-run of seed 1. Known-open checks (OPEN): duty_corner/duty_mc via scripts/check_spec.tcl, and toggling at
2.95 GHz. Plain checks: the runner does not crash, current ≤ 0.30 mA, tank load ≤ 10 fF and ≥ 5 kΩ per side,
EN-low ≤ 10 nA, seed reproducibility. Transient step 5 ps: the duty agrees within 0.01 % with a 1 ps run (tt) at a
quarter of the time.

## Layout (`blocks/clkbuf/layout/clkbuf_layout.tcl`; `make layout BLOCK=clkbuf`)
**Cell 90.50 × 99.28 µm = 0.00898 mm²** (outer p+ ring included). Generated from the schematic's sizes
(`lay::sch_devices`); the connectivity table in the generator is checked by both LVS tools.

Floorplan, bottom to top: resistor band (the 8 rppd, one gencell each, 50 µm segments, ends at the top) |
NMOS row in its own p+ guard ring | routing channel (13 metal3 tracks, assigned by a constrained left-edge
router in the generator) | PMOS row in an n-well tap ring (VDD rail on its top side) | cap band (the 11
cap_cmim). Left to right the rows hold stage 1 | stage 2 | comparator | output inverters | bias | duty-loop OTA,
each under its own group of caps (Cd Cn1 Cp1 | Cn2 Cp2 | Cn3 Cp3 | Cf | Cpb | Cr Cc).
- **Matching / symmetry**: the OTA input pair Mea/Meb and its mirror Mma/Mmb are mirror images (N/FN) side by
  side with their common node (ce, VSS) in the middle; M1/M1b likewise. Matched resistor pairs side by side with
  the same orientation and segment length: Rin|Rin2 (500 µm each, 10 × 50 µm), Rf|Rd (CLK/2 divider), Rrt|Rrb
  (VDD/4 divider, 12 × 50 and 4 × 47.25 µm). No dummies.
- **Guard rings**: outer p+ ring (VSS), p+ ring around the NMOS row, n-well tap ring around the PMOS row, each
  rppd in its own p+ ring (the gencell's, tied to the outer ring).
- **Tank inputs**: TANKP/TANKN enter on the **left edge** (the edge that faces the core when the clock buffer sits
  to the right of it in the block row) on two metal3 lines with a VSS metal3 shield between them, straight to
  Cn1/Cp1 (TANKP) and Cd (TANKN), which sit at the left end of the cap band. Extracted: TANKP 6.43 fF of wiring
  (4.12 to VSS), TANKN 2.37 fF (1.71 to VSS), TANKP–TANKN 0.48 fF (5.09 fF before the shield).
- **Integrator away from CLK**: Cc is in the far top-right corner; CLK leaves the channel near the inverters on a
  metal4 riser down to a metal3 line along the bottom edge. Extracted CLK–vc coupling 0.42 fF (1.01 fF when CLK
  ran out along its channel track).
- **Pins**: TANKP metal3 x 0–0.6, y 83.39–83.69; TANKN metal3 x 0–0.6, y 81.99–82.29; EN metal3 x 0–0.6,
  y 65.60–65.90 (left edge); **CLK metal3 x 89.90–90.50, y 0.80–1.10 (right edge)**; VDD metal2 rail y 80.53–81.13
  and VSS metal2 rail y 0–0.6, full width. TopMetal2 only in the 11 cap top-plate bridges (layout_flow rule).
- Layout forced two things, no schematic change: very narrow devices (w < 0.5 µm) get the kit generator's gate
  contact moved out (`gate_to_polycont 0.32`, new optional `xp` argument of `lay::mos`; as generated, the w = 0.15 µm
  L = 1 µm PMOS fails M1.b on its own) and their column metal1 grown to the M1.d area.

**Sign-off** (`tclsh tests/run_tests.tcl layout_clkbuf` under `taskset -c 0,1`, machine shared, load ≈ 5): KLayout full
DRC 0, Magic DRC(full) 0, KLayout LVS match, Netgen "match uniquely" with no property error, PEX written (34 MOS,
11 cap_cmim, 1459 R, 629 C); gen 5.1 s, Magic DRC 2.3 s, KLayout LVS 11.9 s, Netgen 4.6 s, PEX 4.5 s, KLayout
DRC 57.3 s (background), sign-off total 62.8 s; the whole test 1 min 51 s (17 passed, 1 known-open). One KLayout
DRC run crashed (exit 11 inside the kit's deck) under load and passed when re-run: fragile, not a layout error.

**Pre vs post layout** (`tclsh scripts/postlayout_clkbuf.tcl`, tb_duty, the extracted R/C netlist substituted for
the schematic; typical, the two band corners that bound duty in the full form, MC seeds 1–5; 180 s):

| case | duty pre % | duty post % | I pre mA | I post mA | tank C pre P/N fF | tank C post P/N fF |
|---|---|---|---|---|---|---|
| tt 27 °C 1.2 V 0.15 V 2.4 GHz | 49.45 | **CLK skips** (1 rise in 8 cycles) | 0.2061 | – | 6.28/6.32 | **21.96**/9.18 |
| ff −40 °C 1.08 V 0.15 V 2.6 GHz (highest) | 52.01 | **CLK skips** (no rise) | 0.1874 | – | 5.80/6.32 | **21.90**/9.18 |
| ff −40 °C 1.08 V 0.6 V 2.6 GHz (lowest) | 44.85 | **CLK skips** (no rise) | 0.1849 | – | 4.37/6.32 | **21.17**/9.18 |
| MC seeds 1–5 (tt 27 °C 1.2 V 0.15 V 2.4 GHz) | 49.04 … 49.95 | **CLK skips** (0–1 rise in 8) | 0.2007 … 0.2189 | – | 5.98 … 6.74 / 6.27 … 6.34 | 21.82 … 21.98 / 9.18 … 9.26 |

**Post-layout the buffer does not work: OPEN (issue 5).** Measured causes:
- Extracted wiring capacitance on the high-impedance nodes of the two gain stages and the comparator input:
  a 15.3 fF, b 12.2 fF, c 13.0 fF, xn1 8.7, xp1 9.7, xn2 7.6, xp2 8.2, xn3 8.3, xp3 9.6 fF (sum of the
  extracted capacitors on each net, to VSS/VDD and to other nets). Estimated from the extraction tech file's
  tables (not measured separately): a bare 4.5 µm cap_cmim brings about 0.7 fF to its top-plate net (TopMetal1
  perimeter) and 0.9 fF to its bottom-plate net (Metal5 area and perimeter), and a 20 µm Metal4 riser about 1.3 fF.
- The rev-B stages tolerate about 1 fF per node (schematic bench, tt 27 °C 1.2 V 0.15 V 2.4 GHz, caps added inside
  the subcircuit): +1 fF on a, b, c and +0.5 fF on the six gate nodes gives 48.08 % (from 49.45 %); +3/+2 fF and
  +6/+4 fF skip cycles; +5 fF on a and b alone skips; +4 fF on the gate nodes alone skips; +5 fF on c alone is
  harmless (49.43 %). The extracted netlist with every parasitic capacitor removed (device form and wiring R kept)
  gives 49.42 % / 0.2014 mA (0.15 V) and 49.49 % (0.6 V) at tt: the devices and the resistance are not the problem.
- Tank load: the input caps form a divider with the parasitic capacitance of xn1/xp1, so TANKP now sees 21.96 fF
  (limit 10 fF per side; 6.28 fF before). TANKN 9.18 fF.
- Doubling or tripling the stages' bias current (Mob 2 → 4 or 6 µm in the extracted netlist) does not restore
  toggling at tt.
So the layout is signed off, but the circuit needs a redesign for realistic node capacitance (roughly 10–15 fF on
a/b and 8–10 fF on the gate nodes, plus the tank-load divider) before the post-layout duty row can be met; that is
the circuit owner's decision (the 0.30 mA block budget leaves about 0.03 mA). The layout test keeps the post-layout
figures as a known-open check (OPEN in `make test`), the pre-layout figures as plain checks.
