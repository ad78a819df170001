# blocks/clkbuf_c — clock buffer, rev C (schematic, benches, layout signed off; post-layout current over budget at ff 85 °C 1.32 V 3.1 GHz; not yet in ablo_top)

Rev C of the clock buffer: candidate D of the rev C study (`blocks/clkbuf/README.md`, "Rev C study, part 5"), drawn
as a block of its own so that it can be laid out and signed off while ablo_top still uses rev B (`blocks/clkbuf`).
Same pins and function as rev B: TANKP/TANKN (tank, common mode at VDD) in, CMOS clock CLK out, EN high = on,
EN low = every branch open. 51 devices: 17 sg13_lv_nmos, 15 sg13_lv_pmos, 11 cap_cmim, 8 rppd; no ideal element.

Files: `xschem/clkbuf_c.sch` + `.sym`, `xschem/tb_duty.sch` (bench; ideal sources and the 10 fF CLK load only there),
runner `tclsh scripts/run_clkbuf_benches.tcl --block clkbuf_c [--short]` (the rev B runner, with this block's own
bench and budgets), budgets `scripts/lib/clkbuf_budgets.tcl`, test `tests/test_clkbuf_c.tcl` (through
`tests/clkbuf_checks.tcl`, shared with rev B). Post-layout: `tclsh scripts/postlayout_clkbuf.tcl -block clkbuf_c`.

## What changed from rev B, and why (measured in the study deck `blocks/clkbuf/explore/revc_split.tcl`)
| device(s) | rev B | rev C | why |
|---|---|---|---|
| Ml1, Ml2 (PMOS limiters in series with the stages' PMOS) | 8 µm | removed (Mp1/Mp2 sources on VDD) | their headroom cost gain at 1.08 V |
| Mn1/Mp1, Mn2/Mp2 (gain stages) | 1 / 2 µm | 3 / 6 µm | gain at 2.6 GHz with layout capacitance: rev B tolerated ~1 fF per node |
| Mbp (PMOS bias diode) | 0.2 µm | 0.3 µm | stage current 61–67 µA at 1.08 V (93–101 µA at ff 1.32 V) |
| Mn3/Mp3 (comparator) | 1 / 2 µm | 2 / 4 µm | drive of node c |
| Mi3n/Mi3p, Mi4n/Mi4p (inverters) | 0.6/1.2, 1.5/3 µm | 1/2, 2/4 µm | heavier inverters load c and lose the sf corners (study) |
| Rrb (VDD/4 trim) | 189 µm | 200 µm | the study deck's value, not re-centred (schematic duty sits 0–2 % below 50 %, the 5 fF study 0.3–2.2 % above) |
| Cd (TANKN dummy) | 2 × 2 µm | 3.2 × 3.2 µm | equal tank load per side (15.9 fF each at ss −40 °C 1.08 V 2.6 GHz) |
Everything else (Vt-referenced bias, pass-device self-bias, duty loop, EN gating) is rev B's.

## Budgets (block budgets, not spec rows; `scripts/lib/clkbuf_budgets.tcl`)
- **CLK load 10 fF** (rev B's bench: 20 fF). CLK drives the clock pin of the next release's band-calibration counter:
  the kit's `sg13g2_dfrbp_1` CLK pin is 2.80 fF (rise 2.72–3.17 fF; liberty `sg13g2_stdcell_typ_1p20V_25C.lib`),
  so 10 fF is that pin plus its routing with margin. Rev B's 20 fF ("a flip-flop input plus ~10 µm of wire") was a
  guess 6–7 × the pin. At ff 85 °C 1.32 V 0.6 V 3.1 GHz the 20 fF would cost 0.04 mA (study: 0.499 vs 0.459 mA).
- **Supply current ≤ 0.45 mA** (rev B: 0.30). What the i_active row (≤ 3.0 mA) leaves: its worst run with rev B is
  2.7926 mA (ff/bcs/bcs/1.32 V/85 °C, code 0, docs/datasheet.md); at that corner (ff 85 °C 1.32 V, 0.6 V, 2.9–3.1 GHz)
  rev C draws 0.3846–0.4006 mA and rev B 0.2579–0.2706 mA (this bench, schematic), so i_active with rev C is about
  2.79 + 0.13 = 2.92 mA (the trial swap below measured 2.9363 mA before layout and 2.9958 mA after). 0.45 mA is the
  most the block may draw before i_active would pass only by the rounding.
- **Tank load ≤ 25 fF per side** (rev B: 10 fF; rev B's extracted layout put 22 fF on TANKP). A tank side holds about
  3.7 pF at 2.55 GHz (L 2.13 nH: 1.83 pF differential); 25 fF is 0.7 % of it, −0.34 % in frequency (−9 MHz at the band
  top), inside band_hi's post-layout margin (98 MHz). Rev C's inputs load 13–18 fF per side before layout.
- **Parallel loss ≥ 5 kΩ per side**: as rev B (2 × 5 kΩ adds 2.2 % to 1/Rp of the worst tank, hand_analysis §4).
- **EN-low current ≤ 30 nA** at ff 27 °C 1.32 V (rev B: 10 nA): the wider devices leak 18.4 nA; the chip's i_off row
  (≤ 1 µA) has 0.79 µA left (0.206 µA worst), so 30 nA is under 4 % of what is left.

## Results (schematic; all runs of this session, CLK load 10 fF)
Short form (`tclsh tests/run_tests.tcl clkbuf_c`, 8 checks, ~70 s on 2 jobs): duty_corner 47.92 … 50.44 % over the
7 corner cases, duty_mc 5 seeds mean 49.00 % σ 0.76 %, toggle fs −40 °C 1.08 V 0.35 V 2.95 GHz 8/8, current ≤ 0.366 mA,
tank load ≤ 18.43 fF and ≥ 7.26 kΩ per side, EN-low 18.35 nA, MC seed 1 re-run bit for bit: 8 passed, 0 failed.

Full form (`tclsh scripts/run_clkbuf_benches.tcl --block clkbuf_c --out build/clkbuf_c/full -j 3`, 436 runs, 27 min on a
loaded machine): duty_corner 225 runs (45 PVT corners × 0.15 V at 2.25/2.40/2.60 GHz and 0.6 V at 2.25/2.60 GHz)
**47.71 … 50.64 %**, every cycle counted; duty_mc 30 seeds mean 49.03 %, σ 0.65 %, 47.58 … 50.06 %; toggle outside
the band (0.35 and 0.6 V at 2.85 and 2.95 GHz, 45 corners) 180 of 180 without a skipped cycle (duty for information
49.20 … 51.02 %); current ≤ 0.4069 mA; tank load ≤ 18.97 / 15.97 fF and ≥ 6.55 kΩ per side; EN-low 18.35 nA. The
schematic's duty sits low in the window (47.7 % at worst); after layout it moves up by 0.4–3.2 % (Layout).

The study deck with an ideal 5 fF on every internal node (the compact-layout estimate) gave, over 45 PVT corners ×
{0.15 V 2.6 GHz, 0.6 V 2.6 GHz, 0.15 V 2.25 GHz}: no skipped cycle, duty 50.28–52.18 %, ≤ 0.454 mA; 30 MC seeds mean
50.96 % σ 0.55 %; it skips cycles from 6–7 fF per node at the slow 1.08 V corners (blocks/clkbuf/README.md, part 5).
A compact layout of the signal path alone (docs/clkbuf_compact_study.md) extracted
2.8–6.2 fF per node and toggles at every stress corner with those figures (margin: ×1.5 on all nodes still toggles).

## Layout (`layout/clkbuf_c_layout.tcl`; `make layout BLOCK=clkbuf_c`; test `tclsh tests/run_tests.tcl layout_clkbuf_c`)
Generator: `blocks/clkbuf_c/layout/clkbuf_c_layout.tcl`. Sign-off: `tclsh scripts/signoff_block.tcl -block clkbuf_c`.
Every size (W, L, ng, m, cap and rppd sizes) is read from `xschem/clkbuf_c.sch` with `lay::sch_devices`. All 51 devices are
drawn with the kit's generators. The generator stops if a schematic device has no place in the floorplan.

### Cell
**80.70 × 97.48 µm = 0.00787 mm²**, outer p+ ring included. Rev B is 90.50 × 99.28 µm (0.00898 mm²), so the cell
fits in rev B's 90 × 99 µm slot.

Pins keep rev B's edges and layers (`.subckt clkbuf_c TANKP TANKN EN CLK VDD VSS`):

| pin | edge | layer | position |
|---|---|---|---|
| TANKP | left | metal3 | y 70.15 |
| TANKN | left | metal3 | y 61.00 |
| EN | left | metal3 | y 58.15 |
| CLK | right | metal3 | y 0.95 |
| VDD | full width | metal2 rail | y 79.93–80.53 |
| VSS | full width | metal2 rail | y 0–0.6 |

TANKP and TANKN are equal metal3 lines, 7.39 µm from the left edge to the first landing. A VSS metal3 shield of the same
length runs between them, tied to the ring.

### Floorplan (x right, y up)
- **Bottom band.** The seven slow rppd sit here, as rev B's gencells: 50 µm series segments, with both ends at the top.
  - Rin, Rin2 and Rv sit under the signal path.
  - Rf, Rd, Rrt and Rrb sit under the slow section.
- **Bus strip** above the band: six metal3 lines at a 0.7 µm pitch, bottom to top vs, g, nv, vc, EN, CLK.
  - vs, g and nv carry the resistor ends that lie under the path over to the slow section.
  - vc comes from Rc3, on a metal4 drop.
  - EN is the left-edge pin. Mco's gate is also fed down to this line on metal4.
  - CLK comes from Mi4's drain strap. It runs to a metal4 riser at the right edge, which goes down to the pin line at
    y 0.95. Rf's CLK end taps this line from below.
  - Each bus net enters the slow channel on a metal4 riser at the channel's left end.
- **Signal path (left, 43.6 × 24.1 µm, in its own p+ ring).** This is the floorplan of the compact study
  (docs/clkbuf_compact_study.md). One column per stage, no routing channel:
  - the path: TANKP → Cn1/Cp1 → stage 1 (Mn1/Mp1, with Mfb1/Mpb1) → Cn2/Cp2 → stage 2 → Cn3/Cp3 → comparator (Mn3/Mp3,
    Rc3 as 4 × 5 µm segments under Cn3, Mco) → Mi3 → Mi4;
  - each coupling-cap pair sits beside the gates it feeds, and its Metal5 tabs land at the gate-pad heights;
  - the top plates reach the previous stage's drain strap through a TopMetal2 T onto a TopMetal1 landing;
  - Cd (TANKN) sits in the lower left;
  - rows, bottom to top: N row | p+ tap strip | n-well ring (stage PMOS, Mfb, Mco) | top strip (pass NMOS Mpb, and the pb
    line, which is carried right to the slow channel).
  - **Difference from the study.** The schematic has ng = 1, so the stage devices are drawn with one finger, not folded.
    To hold the stage-output capacitance, the N drain has its via1 only at the column's top end and the P drain only at
    its bottom end. The metal2 output strap therefore spans only the gap between the rows. This took a/b from 6.73/6.55
    to 5.77/5.63 fF, and c from 3.80 to 3.22 fF.
- **Slow section (right).** This is rev B's table-driven generator, with the same track router:
  - NMOS row in a p+ ring, then the channel (9 of 11 tracks used), then the PMOS row in an n-well tap ring, then the cap
    band (Cpb, Cf | Cr, Cc, with TopMetal2 bridges);
  - section A is the bias (Mei M1 M1b Mo Mob / Meip Mbs Mbp Mbpo);
  - section B is the duty-loop OTA (Mma Mmb Mvo Msw / Mt2 Mea Meb).
- **Rails and rings.** Both n-well rings share one top-side y, so the VDD metal2 rail is one straight strip. Guard rings:
  the outer p+ ring (VSS), the path's p+ ring, the slow NMOS p+ ring, the two n-well tap rings (VDD), and each rppd in
  its gencell p+ ring, tied to the outer or path ring.

### Sign-off (`tclsh scripts/signoff_block.tcl -block clkbuf_c`, taskset 3 cores, 2026-12-16)

| step | result | time |
|---|---|---|
| gen | PASS | 4.9 s |
| KLayout full DRC (kit deck, no density) | **PASS, 0 violations** | 48.1 s (background) |
| Magic DRC(full) | **PASS, 0 errors** | 2.6 s |
| KLayout LVS (deep) | **PASS, netlists match** | 11.7 s |
| Netgen LVS | **PASS, circuits match uniquely, no property error** (51 devices, 27 nets; rppd 60 → 8) | 1.1 s |
| PEX | **PASS**, `build/clkbuf_c/pex/clkbuf_c_pex.spice` | 4.5 s |

PEX details: 103 devices, 1322 R, 602 C. The net C agrees with Magic's .ext to within 0.06 %. Total time: 53.3 s.

### Node capacitance, from the PEX netlist (fF)
Method:
- Each value is the sum of every C element that touches any node of the net: to VSS, to VDD and to other nets.
  Coupling inside the net is not counted.
- Magic names the internal nets after a device terminal. The nets were identified by their connections: the cap
  bottoms on nmos/pmos gates, and the drains of the stage NMOS.
- The values are wiring plus MIM-plate parasitics. The device capacitances are in the models.
- "∥MIM" is the part that goes to the other plate of the net's own coupling cap.

| node | total | to VSS | to VDD | largest to other nets | target |
|---|---|---|---|---|---|
| xn1 | **2.64** | 1.30 | 0.24 | TANKP 0.43 (∥MIM), xp1 0.33, a 0.27 | ≤ ~3 |
| xp1 | **2.67** | 0.79 | 1.02 | TANKP 0.36 (∥MIM), xn1 0.33 | ≤ ~3 |
| a (stage-1 out) | **5.77** | 2.05 | 1.71 | xn2 0.47, b 0.40, TANKP 0.40 | ≤ ~6 |
| xn2 | **2.64** | 1.05 | 0.38 | a 0.47 (∥MIM), xp2 0.33, b 0.27 | ≤ ~3 |
| xp2 | **2.74** | 0.38 | 1.29 | a 0.38 (∥MIM), xn2 0.33, pb 0.14 | ≤ ~3 |
| b (stage-2 out) | **5.63** | 2.21 | 1.76 | xn3 0.47, a 0.40, xp3 0.39 | ≤ ~6 |
| xn3 | **2.71** | 1.23 | 0.28 | b 0.47 (∥MIM), xp3 0.33 | ≤ ~3 |
| xp3 | **2.80** | 0.50 | 1.31 | b 0.39 (∥MIM), xn3 0.33, pb 0.13 | ≤ ~3 |
| c | **3.22** | 0.91 | 1.70 | clkb 0.31, EN 0.17 | ≤ ~3.5 |
| clkb | **2.75** | 0.74 | 1.25 | CLK 0.36, c 0.31 | ≤ ~3.5 |
| CLK | 12.52 | 7.44 | 1.68 | EN 1.48, fp 0.74, clkb 0.36 | – |
| TANKP | 3.59 | 2.15 | 0.11 | xn1 0.43, a 0.40, xp1 0.36 | – |
| TANKN | 2.28 | 2.01 | 0.00 | EN 0.13, TANKP 0.12 | – |

CLK is long because of where its pin sits: the output stage is at the top left, and the pin is at the bottom right
(y 0.95, rev B's position). The route is a 38 µm metal3 bus plus a 57 µm metal4 riser.

### Post-layout duty bench
How it was run:
- `tclsh scripts/run_clkbuf_benches.tcl --block clkbuf_c --cases "..." -j 3` gave the pre-layout `tb_duty.spice` in the
  out folder.
- For post-layout, a copy of that netlist had the schematic's `.subckt clkbuf_c … .ends` replaced by
  `.include clkbuf_c_pex.spice` (as `scripts/postlayout_clkbuf.tcl` does for rev B), and was run with `--netlist`.
- The bench has a 10 fF CLK load. CLK toggled on every cycle in every case, with no skipped cycles.

| case | duty pre % | duty post % | I pre mA | I post mA | tank Cp/Cn pre fF | tank Cp/Cn post fF |
|---|---|---|---|---|---|---|
| tt 27 °C 1.2 V 0.15 V 2.4 GHz | 48.80 | **49.96** | 0.315 | 0.367 | 16.64 / 15.88 | 20.45 / 18.28 |
| ss −40 °C 1.08 V 0.15 V 2.6 GHz | 49.54 | **51.43** | 0.287 | 0.327 | 15.90 / 15.88 | 20.11 / 18.28 |
| sf 85 °C 1.08 V 0.15 V 2.6 GHz | 48.55 | **50.90** | 0.277 | 0.313 | 14.57 / 15.88 | 19.09 / 18.29 |
| fs −40 °C 1.08 V 0.15 V 2.6 GHz | 49.79 | **51.16** | 0.297 | 0.342 | 16.21 / 15.88 | 20.30 / 18.28 |
| ff 85 °C 1.32 V 0.6 V 3.1 GHz | 49.80 | **50.18** | 0.401 | **0.475** | 13.19 / 15.89 | 17.73 / 18.29 |
| MC seed 1, tt 27 °C 1.2 V 0.15 V 2.4 GHz | 48.37 | **51.58** | 0.330 | 0.350 | 17.07 / 15.88 | 20.09 / 18.37 |

Against the duty rows and the block budgets (`scripts/lib/clkbuf_budgets.tcl`):
- **Duty:** every case is inside 47–53 % after layout.
- **Current:** the ff 85 °C 1.32 V 3.1 GHz case exceeds 0.45 mA after layout (0.475 mA). Pre-layout it was 0.401 mA.
  - Cause: the extra 75 µA ≈ (c + clkb + CLK ≈ 18.5 fF) × 1.32 V × 3.1 GHz, and CLK's 12.5 fF is two thirds of that.
  - The compact study had already flagged this corner as circuit-limited: 0.44 mA at 10 fF and 0.48 mA at 20 fF.
  - Measured variant, not committed: the same layout with CLK pinned on the right edge at the bus height (y 58.85),
    without the riser down to y 0.95. CLK falls to 8.79 fF. ff 85 °C 1.32 V 0.6 V 3.1 GHz reads **0.461 mA**, duty
    50.15 %; ss −40 °C reads 51.38 %, 0.318 mA.
  - So the pin position costs about 14 µA, and even without it the case stays above 0.45 mA. About 3.8 µA per fF on
    c/clkb/CLK at that corner.
- **Tank load:** 13.2–17.1 fF per side before layout, 17.7–20.5 fF after (budget 25 fF per side, see Budgets). Layout
  adds about 3.8 fF on TANKP (its caps' plate fringe: 0.8 fF in parallel with the MIM, 0.40 fF to a) and 2.4 fF on
  TANKN, so the sides differ by 2.2 fF after layout (0.8 fF before); Cd (3.2 µm) was sized on schematic figures.
- **Tank R:** the parallel loss resistance Rp/Rn stays above the 5 kΩ floor (post: Rp 7.9–13.8 kΩ, Rn > 2 MΩ).

## Open
- **Current after layout** at ff 85 °C 1.32 V 0.6 V 3.1 GHz: 0.475 mA against the 0.45 mA budget (known-open check in
  tests/test_layout_clkbuf_c.tcl, issue 5). Most of the extra is CLK's routing to rev B's pin position; the rest is
  the circuit's (stage currents rise from 61–67 µA at 1.08 V to 93–101 µA at ff 1.32 V: PMOS channel-length modulation
  at L 0.13 µm). Whether i_active (≤ 3.0 mA) holds is decided at ablo_top; the budget is an estimate from rev B's run.
- Into ablo_top: replace `x_clk` (rev B) by this block in the schematic, the layout (same pin edges; 80.70 × 97.48 µm
  fits rev B's 90.50 × 99.28 µm slot) and the benches' CLK load (20 → 10 fF), then re-run the datasheet.
  **Trial swap, measured** (2026-12-16, on a branch, not in main): x_clk = clkbuf_c in ablo_top.sch (and in its
  xschemrc), the block name in the top generator and in scripts/signoff_top.tcl, the top benches' CLK load 10 fF.
  The top generator needed no other change (the smaller cell moves bias and seq up 1.80 µm); top sign-off: KLayout
  and Magic DRC 0, KLayout LVS match, Netgen match (no property error), area unchanged 0.11993 mm². Short sets:

  | row | main (rev B) schematic / post | rev C before layout | rev C after layout | worst corner |
  |---|---|---|---|---|
  | i_active | 2.7926 / 2.6179 mA | 2.9363 | **2.9958** (limit 3.0) | ff/bcs/bcs/1.32 V/85 °C code 0 |
  | i_avg | 27.20 / 28.02 µA | **42.45** | **46.77** (limit 32) | ff/bcs/bcs/1.32 V/85 °C code 15 |
  | duty_corner | CLK skips / CLK does not toggle | **45.55 %** | **45.41 %** | sf/typ/typ/1.08 V/85 °C code 8 |
  | duty_mc | 0 % (skips) / 0 % | **46.44 %** | **46.45 %** | MC seeds 2/4, code 8 |
  | t_settle_f / _a | 194 / 214 ns schematic | 178.0 / 181.0 ns | 183.4 / 185.9 ns | sf/wcs/wcs/1.08 V/−40 °C code 15 |
  | band_lo / band_hi | 2.2972 / 2.9328 GHz | 2.2866 / 2.9586 | 2.1947 / 2.6454 | (as main) |
  | swing, band_step | fail (tank, docs/tank_study.md) | 0.4918 Vpp, 74.3 MHz | 0.4326 Vpp | (as main) |

  CLK counts 24 of 24 edges in every static run before and after layout (rev B did not toggle after layout). What
  fails and why (measured):
  - **duty**: the static bench reads CLK 28–42 ns after its kick, and rev C's duty loop has not settled by then: the
    same run (sf/typ/typ/1.08 V/85 °C code 8, before layout) reads 45.54 % at 28–42 ns, 47.62 % at 46–60 ns and
    49.91 % at 86–100 ns; the block bench reads after 50 ns, which hid it. Measured lever: Cc 8 × 8 → 4 × 4 µm (the
    same schematic ablo_top runs at 28–42 ns): MC seeds 1–5 code 8 46.4–48.0 % → 48.9–51.8 %, tt code 8 47.29 → 50.45 %,
    tt code 0 47.59 → 50.67 %, sf/typ/typ/1.08 V/85 °C code 8 45.54 → 49.79 % (3 µm: 50.29 %). The block re-generated
    with Cc 4 µm signs off (DRC 0, LVS match, cell 76.74 × 94.48 µm), but its extracted ss −40 °C run logs a singular
    matrix at the operating point (node inside Rc3; ngspice recovers by gmin stepping), which the runner counts as a
    failed run; so the block stays at 8 µm until that is understood (and the loop's stability is re-checked over the
    block matrix).
  - **i_avg**: the bench bounds the off-time current by the current 20–25 ns after EN falls, charged for the rest of
    the 40 µs period; rev C still draws 12.7–19.0 µA (before layout) then, decaying to ~0.4 µA in 300 ns: the stage
    PMOS gates (xp1, xp2, xp3) are pulled toward VDD only through the NMOS pass devices from pb (VDD − Vt), where rev B's
    EN-gated limiters cut the stages at once. Candidate: an EN-gated PMOS pull-up on each xp node (tried in the block
    bench with the tank still driven: 23 → 12 µA at 20–25 ns at ff 85 °C 1.32 V, but a driven tank is not the chip's
    off state; to be judged in the top start-up bench).
  - **i_active** passes by 4.2 µA after layout: the stage currents' rise at 1.32 V has to come down.
