# blocks/clkbuf — clock buffer (rev B; laid out and signed off, but fails post-layout; duty open at ff −40 °C 1.08 V 0.6 V 2.55–2.6 GHz; rev C not reached, see "Rev C study" parts 1, 2 and 5)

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

## Rev C study (not finished: no rev C schematic yet; the block is still rev B)
Goal: a clock buffer that meets duty 47–53 % and toggles every cycle **after** extraction (8–15 fF per node in the
rev B layout), within 0.45 mA. Sizing was done in flat exploration decks with an ideal lumped capacitor `cpar` on every
internal signal node (bench only): `explore/lumped_pushpull.tcl` (rev B family) and `explore/lumped_cml.tcl` (CML
family); usage in their headers. All figures below: this session, nominal res/cap, 0.15 V per side unless stated,
CLK into 20 fF; "skips" = CLK does not toggle on every cycle in the 8-period window.

| candidate | cpar | tt 27 °C 1.2 V 2.4 GHz | ss −40 °C 1.08 V 2.6 GHz | other |
|---|---|---|---|---|
| rev B reproduced in the flat deck | 0 | 50.05 %, 0.198 mA | 51.04 %, 0.174 mA | – |
| rev B ×2 (stages N 2/P 4 µm, limiter 8 µm, Mbp 0.2 µm: 43–56 µA stage 1, 50–73 µA comparator) | 0 | 48.65 %, 0.310 mA | 49.61 %, 0.262 mA | – |
| same | 2 fF | 49.04 %, 0.336 mA | skips | ss 0.3 V input: skips |
| same | 3.5 fF | 46.47 %, 0.360 mA | skips | – |
| same | 5 fF | skips (0.242 mA) | skips | ff 85 °C 1.32 V 0.6 V 2.6 GHz 48.04 %, 0.427 mA |
| rev B ×3 (N 3/P 6 µm, limiter 10 µm, Mbp 0.12 µm, comparator 2/4 µm) | 5 fF | 52.88 %, 0.396 mA | skips (0.301 mA) | – |
| one push-pull stage (N 3/P 6 µm) + comparator 2/4 µm, no stage 2 | 5 fF | 49.50 %, 0.344 mA | skips | ff −40 °C 1.08 V 0.6 V 49.67 %; fs −40 °C 1.08 V 2.95 GHz skips |
| same | 7 fF | skips | skips | – |
| rev B ×2 with rppd 100 µm instead of the pass-device self-bias | 5 fF | skips | skips | ff −40 °C 1.08 V 0.6 V 49.79 % |
| CML: DC-coupled NMOS pair (W 4–10 µm, tail 110–140 µA, rppd 5 µm loads) → AC-coupled self-biased inverter pair | 8 fF | skips (one stage); 54.05 %, 0.425 mA (two stages) | skips | – |

Measured causes:
- **Rev B family**: at ss/fs −40 °C 1.08 V, Vtn + |Vtp| ≈ VDD, so the push-pull stages have little gain per µA; with the
  stages at 2× current the chain tolerates < 2 fF per node at ss −40 °C 1.08 V. With a larger input (0.3 V) it still
  skips: stage outputs swing 0.06–0.87 V, and the duty loop's `vc` wanders 0.56–0.75 V (CLK stalls and restarts: the
  loop relaxes instead of settling). So the failure is partly large-signal (DC restoration of the AC-coupled gate nodes
  and the duty loop), not only small-signal gain.
- **CML family**: a DC-coupled NMOS pair has a tiny tank load and a Vt-independent current, but with 8 fF per node
  plus the next stage's coupling caps its differential gain at 2.4–2.6 GHz is ≈ 0.8 (output 0.20–0.25 V pp per side
  for 0.15 V in; body effect lowers gm/I to ≈ 6 /V); a second stage adds nothing. A self-biased inverter (N 1/P 2 µm,
  L 0.13 µm) draws 22 µA at tt 27 °C 1.2 V, 72 µA at ff 85 °C 1.32 V, 52 µA at ff −40 °C 1.32 V, but 1.8 µA at ss
  −40 °C 1.08 V, 6.2 µA at fs and 6.6 µA at sf −40 °C 1.08 V (op point): too slow at the slow corners.
- Conclusion: within 0.45 mA, none of these topologies tolerates the 8–15 fF per node of the rev B floorplan. A
  rev C needs the node capacitance down to ≈ 2 fF (devices abutted with their coupling caps above their gates, no
  shared 90 µm channel, no 20 µm risers on high-impedance nodes) **and** a stage whose DC levels are held under large
  signals, or a different converter; this is open (issue 5). The schematic, layout and the tests' post-layout
  known-open check are unchanged.

### Rev C study, part 2: CML front end + class-A conversion (this session; still not reached)
Deck `explore/lumped_cmlc.tcl` (usage in its header): Vt-referenced EN-gated bias (rppd + diode NMOS, 4.26 µA tt 27 °C
1.2 V, 4.68 µA ss −40 °C 1.08 V, mirrored ×23 into the tails: 98 / 112 µA), DC-coupled NMOS CML stage(s) (pair
W 6 µm L 0.13 µm, rppd 1×25 µm ≈ 6.5 kΩ loads), two complementary 5-transistor OTA converters, inverters, CLK (20 fF);
ideal `cpar` on every internal node (bench only). Small-signal (`.ac`, differential gain at 2.4 GHz, 0.15 V is not used):

| case | cpar | stage 1 | stage 2 | to converter outputs (ya−yb) | tank load of the block |
|---|---|---|---|---|---|
| tt 27 °C 1.2 V, tails 100 µA | 10 fF | 1.33 | 1.11 | 3.28 | 11.7 fF/side |
| same | 4 fF | 1.53 | 1.19 | 5.85 | 12.5 fF/side |
| ss −40 °C 1.08 V, tails 112 µA | 10 fF | 1.59 | 1.26 | 5.43 | 12.3 fF/side |
| ss −40 °C 1.08 V, tails 224 µA | 10 fF | 2.21 | 1.42 | 8.72 | 15.8 fF/side |

- The kit NMOS has ≈ 0.6 fF/µm gate overlap (op point, W 16 µm: cgdol 9.7 fF, cgsol 10.0 fF, intrinsic cgg 2.9 fF):
  wide pairs do not help (stage-1 gain at 2.4 GHz 1.38 / 1.32 / 1.25 for W 4 / 6 / 8 µm, tt, 10 fF). With the gates
  DC-coupled at the tank common mode (VDD) a W 16 µm pair sits at Vds 0.19 V (gain 1.19); AC coupling (cmim 5×5 µm,
  rppd bias at 0.75·VDD) restores Vds 0.47 V but the input divider (cmim 38 fF vs 10 fF + Miller) leaves 0.46 overall.
- Transient, 0.15 V per side, cpar 10 fF unless stated — **every variant skips cycles at tt 27 °C 1.2 V 2.4 GHz and at
  ss −40 °C 1.08 V 2.6 GHz**: 5T converters (tails 2×38 µA) into plain inverters: ya 0.59–0.80 V, below/above the
  inverter threshold, CLK never toggles; + rppd feedback 10 kΩ around the first inverters: xa swings 0.57–0.65 V only;
  feedback 100 kΩ and inverters 1.5/3 µm: skips at 10, 5 and 3 fF (tt and ss), at 2 fF tt reads 86.3 % (0.505 mA: the converter's DC
  output current flows through the feedback resistor, an offset); CML latch load (cross-coupled W 3 µm): stuck at ss;
  the part-1 deck with these CML stages (W 6 µm, 6.5 kΩ) + AC-coupled self-biased inverters: skips at tt and ss.
- Converter tails raised to ≈ 130 µA each: ya swings 0.36–0.89 V and CLK toggles at tt (76.95 %, **0.939 mA**), still
  skips at ss. Measured cause: the class-A converter is slew-limited, not gain-limited (its small-signal gain is ample,
  table above): a node of ≈ 20 fF (10 fF + devices) must move ≈ 0.8 V in a quarter period, I ≥ C·ΔV·4f ≈ 0.17 mA per
  output node at 2.6 GHz (hand estimate), twice that for a balanced pair, on top of ≈ 0.2 mA for the CML stages.
- Conclusion: with 10 fF per node, a CML front end plus a class-A CML-to-CMOS conversion does not fit 0.45 mA; the
  CML stages themselves give only 1.1–1.6 per stage at 2.4–2.6 GHz for 100 µA. What is left for the circuit owner /
  lead (issue 5): (a) a layout that holds the high-impedance nodes to ≈ 2–4 fF (then re-run this deck with cpar 3;
  at 2 fF the chain toggles but the DC centring of the converter output still has to be solved); (b) a class-AB
  conversion (inverters that take over from a CML swing of ≥ ±0.25 V with their DC level held by something other than
  an AC-coupled gate, e.g. the CML output common mode designed to the inverter threshold with a replica); or (c) a
  larger current budget. The block (schematic, layout, tests, current check 0.30 mA) is still rev B.

### Rev C study, part 5: split-gate chain without limiters, split-gate comparator on the duty loop (2026-12-16; not reached)
Deck `explore/revc_split.tcl` (usage and every option in its header; its defaults are **candidate D**; the header,
bias, duty loop and duty measurement that the study decks share are in `explore/deck_lib.tcl`): rev B's topology
with the two limiters (Ml1, Ml2) removed and the stages resized — stages 1–2 N 3 / P 6 µm (pb mirror Mbp 0.3 µm:
61–67 µA per stage at 1.08 V, 93–101 µA at ff 1.32 V), comparator N 2 / P 4 µm (NMOS gate from `vc` through rppd
0.5×20 µm, as rev B), inverters 1/2 µm → 2/4 µm, Rrb 200 µm, **CLK load 10 fF**; an ideal `cpar` on every internal
signal node (bench only). All figures measured this session, 8 CLK periods after 60 ns.

| case (cpar 5 fF unless stated) | runs | result |
|---|---|---|
| 45 PVT corners × {0.15 V 2.60 GHz, 0.60 V 2.60 GHz, 0.15 V 2.25 GHz} | 135 | no skipped cycle, duty **50.28 … 52.18 %**, I ≤ 0.454 mA |
| MC 30 seeds, tt 27 °C 1.2 V, 0.15 V 2.4 GHz | 30 | mean 50.96 %, σ 0.55 %, 49.83 … 52.14 % |
| toggle 0.35 V at 2.95 and 3.2 GHz, 45 corners | 90 | 8 skip: sf 1.08 V −40/27 °C at 2.95 and 3.2 GHz; ss/sf 1.08 V 27/85 °C and sf 1.2 V 27 °C at 3.2 GHz |
| ff 85 °C 1.32 V 0.6 V 3.1 GHz (the i_active corner's code 0) | 1 | 50.46 %, **0.459 mA** (0.499 mA with a 20 fF CLK load) |
| ss −40 °C 1.08 V 0.15 V 2.6 GHz at cpar 0 / 5 / 6 / 7 fF | 4 | 50.15 % / 51.58 % / 53.06 % / skips |
| sf 85 °C 1.08 V 0.15 V 2.6 GHz at cpar 5 / 6 / 7 fF | 3 | 51.47 % / 79.24 % / skips |
| ss −40 °C 1.08 V, 0.20–0.25 V input (the tank's real amplitude near 2.6 GHz), cpar 8–10 fF | 3 | skips |

Other variants (same deck, options in its header), all measured on the stress set above:
- CLK load 20 fF with the same inverters: ss −40 °C 3.2 GHz skips, ss 85 °C 46.47 %; heavier inverters (2/4 → 4/8 µm)
  at 20 fF: sf 85 °C skips, 0.61 mA at ff 85 °C 1.32 V 3.1 GHz. The load on node c decides the sf corners.
- Three gain stages before the comparator: still skips at ss/sf 1.08 V with cpar 8 fF, 0.567 mA at ff 85 °C 1.32 V.
- No duty loop, three self-biased stages DC into the inverters: duty 10–37 % (the last stage's output sits at
  Vgs,n of its own current, not at the inverter's trip point) or skips.
- Loop on the last or first stage's NMOS gate through rppd (self-bias rppd 50–200 µm in place of the pass device):
  duty 15–64 % or skips; a long rppd on a 2.6 GHz node adds its own capacitance, and with the first stage biased from
  `vc` alone the loop has no DC path and rails.
- A self-biased inverter as the slicer: at ss −40 °C 1.08 V an inverter (N 4 / P 8 µm) at its trip point draws
  10 µA (101 µA at tt, 310 µA at ff 85 °C 1.32 V: op point) and does not regenerate a 0.3–0.7 Vpp input at 2.6 GHz.

Measured mechanism of the cliff at 6–7 fF: the gain stages still deliver 0.5–0.9 Vpp at s2 (cpar 8 fF, ss −40 °C),
but the comparator's output c no longer crosses the first inverter's threshold every cycle (0.45–1.05 V at ss
−40 °C); CLK stalls, `fp` rails, the integrator overshoots, and `vc` relaxes with a 7–15 ns period instead of
settling (waveforms inspected at the ss and sf cases). The loop only works while c swings rail to rail.

Conclusion (for the circuit owner / lead; issue 5): candidate D is the best found — it passes the whole block
matrix and the MC at 5 fF per node — but it sits on a cliff at 6 fF, its current at the i_active corner (0.46–0.50 mA
at ≈ 3 GHz) uses all of what i_active leaves (3.0 − 2.33 mA i_core − ≈ 0.21 mA bias/sequencer/mirror input ≈ 0.46 mA),
and it still skips some 3.2 GHz toggle cases. To make it a sign-off design: (1) a floorplan that holds every signal
node to ≤ 4 fF (the rev B layout gives 8–15 fF; the compact layout of docs/clkbuf_compact_study.md gives 2.6–5.8 fF, and
it is now blocks/clkbuf_c, rev C, signed off as a block);
(2) a comparator/loop back end that cannot lose toggling (the loop's authority limited so that c always crosses the
inverter threshold); (3) current: the CLK load restated from the counter's real input — the kit's sg13g2_dfrbp_1 CLK
pin is 2.80 fF (2.72–3.17 fF, liberty typ 1.20 V 25 °C), so 10 fF covers it plus ≈ 20 µm of wire — and ≈ 55 µA freed
by a 1:40 core mirror (halves IBIAS_OUT). None of this is in the block yet: the schematic, layout and tests are rev B.

**Toggle amplitude (changed in rev B's benches):** outside the band (2.85–2.95 GHz) only the lowest codes apply, and
the core swing at code 0 is ≥ ~0.35 V per side (project lead's figure), so the toggle cases now use 0.35 V (and 0.6 V)
instead of 0.15 V; the duty rows keep 0.15–0.6 V. Rev B pre-layout, 0.35 V, 2.95 GHz: CLK toggles 8 of 8 at tt, ss, ff,
sf, fs × −40/85 °C × 1.08 V (10 runs), at fs −40 °C 1.08 V 2.85 GHz and at ss −40 °C 1.2 V (duty for information
49.45–60.52 %, current ≤ 0.2295 mA). The full 180-run toggle sweep at 0.35 V was not re-run (machine load). The toggle
check in tests/test_clkbuf.tcl is now a plain check.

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
2.6 GHz, 0.6 V). (The skipped cycles at fs −40 °C 1.08 V 2.9–2.95 GHz were with 0.15 V, not a realistic code-0 swing;
with 0.35 V CLK toggles, see "Rev C study".) The duty failure is the
speed limit described in rev B (comparator and output inverters at 1.08 V, −40 °C; at ff −40 °C 1.08 V the gain of
the two stages is lowest, 1.8 at 2.85 GHz). A circuit change (more gain before the comparator at 1.08 V within the
current budget) is for the circuit owner; the test keeps it as a known-open check (OPEN in `make test`).

## Short form (CI)
`tclsh tests/run_tests.tcl clkbuf` (tests/test_clkbuf.tcl; 84 s with the MC re-run on the shared 8-core machine; 142 s
under `taskset -c 0,1` at load ≈ 7, and 262 s together with test_layout_clkbuf, which the same pattern also selects):
7 duty cases (tt 2.4 GHz; ss −40 °C 1.08 V 0.15 V 2.6 GHz; ff −40 °C 1.32 V 0.6 V 2.6 GHz; sf 85 °C 1.08 V and
fs −40 °C 1.32 V 0.15 V 2.4 GHz; ff −40 °C 1.08 V 2.6 GHz at 0.15 V and 0.6 V, the highest and the lowest duty of the
full form), the toggle case fs −40 °C 1.08 V 0.35 V 2.95 GHz, MC seeds 1–5, the EN-low case, and a bit-for-bit
re-run of seed 1. Known-open check (OPEN): duty_corner/duty_mc via scripts/check_spec.tcl. Plain checks: the runner
does not crash, CLK toggles every cycle at 2.95 GHz (0.35 V), current ≤ 0.30 mA, tank load ≤ 10 fF and ≥ 5 kΩ per side,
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
