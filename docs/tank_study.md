# Tank study: swing at the slow corner and band_step vs coverage (branch `tank-study`)

Feasibility study, 2026-12-16, base commit 3d2fc47. No block is changed on this branch (a bank candidate was
laid out and measured in both views, then reverted: see (c)). Every figure below comes from a run made in this study
(corner, code and bench given) or from a formula shown here. Corner names:
`mos_cap_res_VDD_T_Lscale`, e.g. ss/wcs/wcs/1.08 V/85 C/L0.95 = "the swing corner".

## Summary

| question | answer |
|---|---|
| (a) what sets the swing at the swing corner, code 15 | The tank loss is 87 % spiral, 12 % bank switches, 0.3 % clock buffer (small-signal, 2.095 GHz). The pair is only 1.33x above the oscillation threshold, so Vpp rises faster than I·Rp (elasticity about 1.6). 0.6 Vpp needs the tail at 1.82 mA in the schematic and 1.95 mA after layout; it now gets 1.61 / 1.60 mA. The tail's spread (2.333 / 1.606 = 1.452 : 1 at 85 C) is the largest single term. |
| (b) a fix without current or area | **None closes it after layout.** The best tank lever is ideal bank switches (0.625 Vpp in the schematic, 0.556 after layout), and real switches level off at 0.570 Vpp (x3-x4 width). The pair width, the tail capacitor and the clock buffer are each worth at most ±0.02 Vpp. The spiral has no lever inside the same outer side. A tail with only rppd's spread would give 0.67 / 0.61 Vpp, but no circuit here was shown to reach that. |
| (c) band_step ≤ 70 MHz with coverage in both views, 4-bit binary | **No.** The best re-centring allowed by coverage in both views (model over 4 switch widths × 11 unit sizes × C_f) gives 70.1-70.3 MHz at the ss/wcs corner. Laid out and measured, that candidate gives 70.3 MHz there but **75.7 MHz** at ff/wcs/bcs/1.08 V/85 C/L1.05, because the codes fall differently around 2.55 GHz. With coverage signed off after layout only, a bank with a smaller unit (11.0 µm) and more C_f was laid out and measured at ≤ 66 MHz in both views at 4 alignments, covering 2.28-2.62 GHz after layout. |

**New measured failures that the datasheet does not show:**
- band_step fails after layout too: 73.4 MHz at ss/wcs/wcs/1.08 V/85 C/L1.05 (codes 1→2), and 70.6 MHz at ff/wcs/bcs/1.08 V/85 C/L1.05.
- In the schematic, band_step is 75.2 MHz at ss/wcs/wcs/**1.32 V**/85 C/L1.05, a corner that the full matrix does not run at every code. The datasheet reports 74.6 MHz.

**Recommendation (details at the end).**
- Swing: hold the swing row over the band of use, as duty_corner already is. After layout the least in-band swing at the swing corner is 0.679 Vpp (code 7, 2.338 GHz), and it is still 0.608 Vpp at 2.246 GHz. Otherwise the route is a swing-regulated tail, which lowers the worst-case current. There is no tank-sizing fix.
- band_step: the owner has to choose between signing off coverage in the post-layout view only, a 5th bit (area), or a revised limit of about 80 MHz. No bank sizing meets 70 MHz at every alignment while both views cover the band.

## What was run

All runs use ngspice 45 with the kit `.spiceinit` (`scripts/lib/spiceinit.tcl`), `PDK_ROOT=/opt/pdk`, and at most 4 jobs at a time.
- **Top static bench of record** `cace/templates/tb_top_static.sch`: 42 ns, f over 24 periods, Vpp, centre-tap (tail) current.
  - `tclsh docs/tank_study/baseline.tcl` (= `scripts/run_top_benches.tcl --short --yaml` with a 3-parameter set): all 16 codes at ss/wcs/wcs/1.08 V/85 C at L0.95 and at L1.05, plus ff/bcs/bcs/1.32 V/-40 C/L0.95 codes 13-15. It reproduces the datasheet figures exactly: 0.4957 Vpp / 2.09478 GHz / 1.6061 mA, band_step 74.600 MHz, band_lo 2.28885 GHz.
  - Scratch variants: `docs/tank_study/ts.tcl OUT PLAN.tcl [-dut NETLIST]` uses the same deck (the template netlisted as `scripts/run_top_benches.tcl` does), the same substitution and the same spiral models (`scripts/lib/top_bench.tcl`), with text edits of the DUT netlist per variant. Plans: `plan_a.tcl`, `plan_b.tcl`, `plan_spread.tcl`, `plan_bias.tcl`, `plan_xc.tcl`, `plan_cand.tcl`.
- **Post-layout:** `tclsh scripts/signoff_top.tcl -steps blocks,gen,pex` in the worktree gives `build/ablo_top/pex/ablo_top_pex.spice` (Magic R/C, spiral = our model). The same static deck runs on it.
  - It reproduces the datasheet's post-layout figures: swing 0.4364 Vpp at 2.02066 GHz, band_hi 2.64818 GHz, band_lo 2.19620 GHz.
  - Plans: `plan_post.tcl`, `plan_post_b.tcl`, `plan_post_c.tcl`, `plan_xc_post.tcl`, `plan_cand_post.tcl`. One extracted static run takes about 75-125 s.
- **Small-signal split of the tank loss** (`ac_tank.tcl`): each part driven alone, differentially, around its DC point (tank nodes at VDD). Y_diff = (i_P − i_N)/2 per 1 V differential; G = Re Y, C = Im Y/ω.
- **Bank alone, all 16 codes** (`bank_ac.tcl`), on a grid of switch width × S, unit side U and C_f length (`grid.tcl`, `bankmods.tcl`).
- **Band model** (`band_model.tcl`): 1/f² = a·(C_bank(code) + C_rest) is fitted per corner on the measured transient frequencies of the committed design (residual ≤ 4 MHz over 16 codes). The post-layout view adds the per-code C that the extracted runs need (328 fF at code 0, 213 fF at code 15 at ss/wcs/85 C/L1.05).
  - The model predicted the laid-out candidate to ±0.5 MHz (table in (c)).
- **Spiral geometry** (`spiral_var.tcl`): `scripts/spiral_model.tcl` on variants of `geometry/spiral.tcl` with the same d_out, then the centre-tapped model driven differentially.
- **Tail split** (`op_split.tcl`): DC operating point, IBIAS through a 0 V source, and the tail current.

## (a) What sets the swing at ss/wcs/wcs/1.08 V/85 C/L0.95, code 15 (tank 2.095 GHz)

**Tank loss, small-signal at 2.0948 GHz** (`ac_tank.tcl`, IBIAS 80 µA for the core):

| part | G (mS) | parallel R (Ω) | share of the loss | C (fF) |
|---|---|---|---|---|
| spiral (L_eff 2.013 nH) | 3.970 | 251.9 | **87.3 %** | −2868 (inductive) |
| bank, code 15 | 0.564 | 1773 | **12.4 %** | 2562 |
| clock buffer (enabled, 20 fF on CLK) | 0.012 | 80 700 | 0.3 % | 3 |
| tank total | 4.547 | **219.9** | | |
| core pair at balance (tail on) | −6.06 | −165 | α = 6.06/4.547 = **1.33** | 286 |

- The spiral's parallel R depends strongly on frequency, at the same corner: 251.9 Ω at 2.095 GHz, 302.5 Ω at 2.30, 328.7 Ω at 2.40 and 370.2 Ω at 2.55 GHz (≈ f^1.9).
- Code 15 at this corner sits 205 MHz below the band, and that alone costs 17 % of Rp against 2.30 GHz.
- The frequency of code 15 at the slow corner is tied to band_lo at the fast corner: f15(slow)/f15(fast) = 2.0948/2.2972 = 0.912 (cap wcs/bcs, L ±5 %, MOS). Any design that meets band_lo in the schematic therefore has its swing corner at ≤ 2.10 GHz.
- The model's R is evaluated at 2.4 GHz. At 2.095 GHz that is 1.7 % pessimistic in Rp: same geometry, L×1, R at 2.0948 GHz gives 284.0 Ω, and × 0.95² = 256.3 Ω against 251.9 Ω.

**Transient decomposition** (top static bench, the swing corner, code 15):

| run | Vpp | f (GHz) | tail (mA) |
|---|---|---|---|
| as designed, schematic | 0.4957 | 2.0948 | 1.606 |
| bank switches ideal (each MSi → 1 mΩ) | **0.6252** | 2.0981 | 1.612 |
| clock buffer off the tank (inputs at VDD) | 0.4990 | 2.0961 | 1.607 |
| both | 0.6293 | 2.0994 | 1.612 |
| tail forced (IBIAS ideal) 70 / 80 / 90 / 100 / 110 / 120 µA | 0.3855 / 0.4878 / 0.5813 / 0.6705 / 0.7569 / 0.8416 | 2.093-2.099 | 1.397 / 1.591 / 1.784 / 1.976 / 2.169 / 2.362 |
| **as designed, post-layout** | **0.4364** | 2.0207 | 1.602 |
| post-layout, bank switches ideal (16 extracted units → 1 mΩ) | 0.5555 | 2.0237 | 1.606 |
| post-layout, + 10 / 20 / 30 µA into IBIAS | 0.5274 / 0.6121 / 0.6929 | 2.022 | 1.791 / 1.980 / 2.167 |

k = Vpp/(I·Rp) = 0.4957/(1.606 mA · 219.9 Ω) = 1.40, close to the hand analysis's 1.442 (§4). The amplitude does not scale linearly:
- Vpp rises 1.57 % per 1 % of tail current (slope 0.484 V/mA at 1.6 mA). The pair is gm-limited: α = 1.33, not hard-switched.
- Removing the bank's 12 % of the loss gives +26 % swing.
- Interpolated, **0.6 Vpp needs the tail at 1.824 mA in the schematic (+13.6 %) and 1.953 mA after layout (+21.9 %)**. For 0.65 Vpp after layout: 2.07 mA.

**Tail current spread** (the swing corner and the ceiling corner are both at 85 °C; code 15, L0.95):

| corner (85 C) | tail, oscillating (mA) | Vpp | DC: IBIAS (µA) | DC: mirror ratio |
|---|---|---|---|---|
| ss/wcs/wcs/1.08 V (swing corner) | 1.606 | 0.4957 | 80.83 | 19.74 |
| rppd bcs only | 1.909 (×1.188) | 0.6394 | 96.50 (×1.194) | 19.59 |
| 1.32 V only | 1.745 (×1.086) | 0.5904 | 84.67 (×1.048) | 20.48 (×1.037) |
| MOS ff only | 1.811 (×1.128) | 0.5741 | 88.20 (×1.091) | 20.40 (×1.033) |
| ff/bcs/bcs/1.32 V (ceiling) | 2.333 (×1.452) | 1.0373 | 110.66 (×1.369) | 20.83 (×1.055) |

Split of the 1.452 : 1:

| factor | rppd | MOS corner | VDD |
|---|---|---|---|
| contribution (products agree to 0.3 %) | 1.188 | 1.128 | 1.086 |
| of which in the bias block | 1.194 | 1.091 | 1.048 |
| of which in the core's 1:20 mirror | – | 1.033 | 1.037 |

The bias's triode resistor MTR is not the cause: replacing it with an rppd (`plan_bias.tcl`, 3 or 5 µm) leaves the ratio at 1.435 / 1.432.

**Answer (a).**
- The swing is set by I·Rp with a gm-limited pair.
- Rp is 87 % spiral at a frequency 9 % below the band, which band_lo forces, plus 12 % bank switches. The clock buffer is negligible.
- The deficit is 14 % of I·Rp in the schematic and 22 % after layout.
- The tail's spread is the largest single term: it leaves the swing corner at 69 % of the ceiling current.

## (b) Levers without more current or area, and what each costs

Schematic Vpp from the swing corner, code 15 (`plan_b.tcl`, `plan_a.tcl`); post-layout where run.

| lever | Vpp sch | Vpp post | cost / note |
|---|---|---|---|
| none | 0.4957 | 0.4364 | |
| bank switch width ×1.5 / ×2 / ×3 / ×4 | 0.5364 / 0.5556 / 0.5700 / 0.5701 | ×2 in place: 0.4891 | **Code-0 bank C +77 / +146 / +267 / +370 fF** (ss/wcs/85 C, AC). Post-layout ×2 moves code 0 from 2.6482 to **2.5426 GHz (band_hi fails)** unless re-centred. After re-centring, band_step is unchanged (table in (c): 70.1-70.7 MHz for ×1…×2). Layout: the bank would get wider (more fingers per row); not drawn. The gain levels off at 0.570 Vpp: the on-switch loss is not only R_on. |
| bank switches ideal (bound) | 0.6252 | 0.5555 | not realisable; even this misses 0.6 after layout |
| clock buffer off the tank (bound) | 0.4990 | – | 0.3 % of the loss: nothing to win |
| pair 288/0.13 (ng 144) / 336/0.13 (ng 168) | 0.5021 / 0.5040 | – | code 15 moves down 19 / 37 MHz (more pair C); gm is near its weak-inversion limit |
| tail capacitor 1 pF / 3 pF (now 2 pF) | 0.4795 / 0.4957 | – | 3 pF also needs area the core does not have |
| spiral geometry at d_out 196 µm (n, w, s) | – | – | Rp at 2.095 GHz, 85 C (L×1): n3 w12 s5 (now) 284.0 Ω, 2.117 nH; w14: 272.1 Ω, 1.898 nH; w16: 253.8 Ω, 1.700 nH (below the L row); w10: 287.6 Ω, 2.363 nH; n4 w10: 3.170 nH (above the 2.4 nH row). **No lever** (≤ +1.3 % inside the L row). |
| bias without MTR (R1 + rppd) | spread 1.435 vs 1.452 | – | +1.2 % tail at the same ceiling: ≈ +0.01 Vpp |
| core mirror with no VDD/MOS term (e.g. cascoded tail) | ≈ 0.54 (tail 2.333/1.376 = 1.695 mA, tail-sweep interpolation) | ≈ 0.48 | core redesign; 1.055 of the spread |
| tail with rppd-only spread (a zero-TC, zero-PSRR reference) | ≈ 0.665 (tail 2.333/1.188 = 1.964 mA, interpolated; forced 1.976 mA gives 0.6705) | ≈ 0.605 (forced 1.980 mA gives 0.6121) | no such reference from lv MOS + rppd has been shown; the rppd term alone is 1.188-1.194 |
| swing-regulated tail (amplitude loop: peak detector → tail mirror) | 0.6 at 1.82 mA | 0.6 at 1.95 mA, 0.65 at 2.07 mA | The lowest-Rp corner needs the most tail, and it needs only 2.07 mA post for 0.65 Vpp. The ceiling corner (1.04 Vpp now) would get less. **i_core max would fall from 2.33 to about 2.07 mA** and free current for the clock buffer. New circuit: its area, its own current and the t_settle_a ≤ 250 ns loop settling are not studied here. |
| hold the row over the band of use (spec condition, like duty_corner) | in band ≥ 0.6509 (code 10, 2.319 GHz) | in band ≥ 0.679 (code 7, 2.338 GHz); 0.643 at 2.290 GHz; 0.608 at 2.246 GHz; 0.575 at 2.201 GHz | A spec-condition change, the owner's call. The brief's row is "differential swing ≥ 0.6 Vpp" without a frequency condition. |

**Answer (b).**
- No tank-level sizing closes the row after layout: the best realisable tank change gets 0.49 post / 0.57 sch.
- Closing it needs either a tail that tracks the tank (an amplitude loop) or the swing row held over the band of use.
- The cheap partial step is wider MS2/MS3: +0.06 Vpp sch for ×2. It is range-neutral only after re-centring, and the re-centred post-layout view of a wider switch was not measured, because the layout for it was not drawn.

## (c) band_step ≤ 70 MHz and coverage in both views, 4-bit binary bank

**The design as committed, measured** (`baseline.tcl`, `plan_xc.tcl`, `plan_post.tcl`, `plan_xc_post.tcl`):

| corner (all L1.05 unless noted) | band_step sch (MHz, codes) | band_step post | code 0 sch / post (GHz) |
|---|---|---|---|
| ss/wcs/wcs/1.08 V/85 C | 74.6 (4→5) | **73.4 (1→2)** | 2.9642 / 2.6482 |
| ss/wcs/wcs/1.32 V/85 C | **75.2 (4→5)** | – | 2.9713 / – |
| tt/wcs/wcs/1.2 V/27 C | 74.3 (4→5) | – | 2.9592 / – |
| ff/wcs/bcs/1.08 V/85 C (datasheet's band_hi worst) | 71.9 (4→5) | 70.6 (1→2) | 2.9328 / **2.6271** |
| band_lo: ss/bcs/bcs/1.32 V/−40 C/L0.95, code 15 | – | – | 2.29718 / 2.20316 (≤ 2.30) |
| band_lo: ff/bcs/bcs/1.32 V/−40 C/L0.95, code 15 | – | – | 2.28885 / 2.19620 |

The binding pair is **schematic band_lo** (2.8 MHz margin) and **post-layout band_hi** (77 MHz margin). The layout adds 328 fF at code 0 but 213 fF at code 15 (ss/wcs/85 C/L1.05; 206 fF at code 15, ff/bcs/−40 C). The bank must span the PVT spread plus that difference between views. This is why the LSB is large.

The step near the top of the band is step ≈ 2π²·f³·L·ΔC_LSB.
- Which two codes straddle 2.55 GHz moves with VDD and temperature.
- A code can sit up to one step above 2.55 GHz and still count.
- So the worst alignment scales a measured step by ((2.55 GHz + step)/f_upper)³. For the design as committed that gives 83 MHz (sch) and 80 MHz (post). The measured 75.2 MHz is one alignment of it.

**Best re-centring allowed by both views** (`band_model.tcl ... best 0.0083 0.0211`; coverage at the worst corners from the measured offsets: band_lo sch at ss/bcs = ff prediction + 8.3 MHz, band_hi post at ff/wcs/bcs = ss prediction − 21.1 MHz; zero margin). Grid: switch ×S, unit U µm, C_f length (w 11.84 µm, C_f additive):

| S | best U / C_f l (µm) | step at ss/wcs/1.08 V sch / post | worst-alignment bound sch / post |
|---|---|---|---|
| 1 | 11.7 / 10.98 | 70.3 / 68.7 | 81.1 / 77.9 |
| 1.5 | 12.0 / 9.96 | 70.7 / 69.1 | 82.4 / 78.4 |
| 2 | 12.2 / 9.08 | 70.1 / 68.4 | 82.3 / 77.6 |
| 3 | 12.5 / 8.00 | 75.1 / 64.3 | 81.3 / 75.4 |

With 10-15 MHz coverage margins the best is 70.7 MHz (S 1.5) / 72.1 MHz (S 1).

**Candidate laid out and measured** (S 1, unit 11.7 µm, C_f per side m = 2 × 11.365 × 11.44 µm, which has the same C as 11.84 × 10.98 within 0.3 fF). C_f is made longer and narrower so the bank keeps its height. A shorter bank (unit 11.6 µm, C_f 11.6 × 11.225 µm) made the top generator refuse: "bias/seq reach the bottom bands".
- `signoff_top.tcl -out build/ablo_top_cand`: Magic DRC 0, KLayout DRC pass, Netgen LVS match, extraction done.
- **KLayout LVS does NOT match** on the bank cell ("Net TANKP is not matching any net"). Not investigated, so the candidate is not a verified change. The sizing is kept as `bank_variants.tcl cand`, and bank.sch on this branch is main's.

| candidate | model | measured sch | measured post |
|---|---|---|---|
| band_step ss/wcs/wcs/1.08 V/85 C/L1.05 | 70.3 sch / 68.7 post | 70.3 (4→5) | 68.8 (1→2) |
| band_step ss/wcs/wcs/1.32 V/85 C/L1.05 | – | 70.9 (4→5) | 69.3 (1→2) |
| band_step ff/wcs/bcs/1.08 V/85 C/L1.05 | – | **75.7 (3→4: 2.6111 → 2.5353)** | 66.2 (1→2) |
| band_lo ss/bcs/bcs/1.32 V/−40 C/L0.95 (≤ 2.30) | 2.2929 | 2.29295 | 2.19897 |
| band_lo ff/bcs/bcs/1.32 V/−40 C/L0.95 | 2.2846 | 2.28464 | 2.19204 |
| band_hi ss/wcs/wcs/1.08 V/85 C/L1.05 (≥ 2.55) | 2.6073 post | 2.90839 | 2.60761 |
| band_hi ff/wcs/bcs/1.08 V/85 C/L1.05 | 2.5862 post | 2.87866 | 2.58799 |
| swing, swing corner, code 15 | – | 0.4985 | 0.4387 |

**Coverage signed off in the post-layout view only** (the schematic band_lo is not required).
- `band_model.tcl ... best_post 0.022 0.0361` keeps 15 MHz margin on both edges at the worst corners. Its pick is S 1 (switches as now), unit 11.0 µm, C_f length 10.56 µm at w 11.84.
- It was laid out as unit 11.0 µm with C_f per side m = 2 × 7.33 × 17.04 µm. That is the same C within 0.3 %, and the C_f row grows by what the unit rows lose, so the bank keeps its height (`bank_variants.tcl po`).
- `signoff_top.tcl -out build/ablo_top_po`: KLayout LVS match, Netgen match, extraction done.
- **Both DRC decks flag 2 (KLayout) / 4 (Magic) Metal2 spacing errors (M2.b).** KLayout puts them in the bank cell at x 48.67-48.92, y 35.84-36.08 µm: two Metal2 corners 0.125 µm apart in the switch channel, brought together by the narrower unit pitch. A generator fix is needed; not done here.
- Measured:

| post-layout-only design | model | measured sch | measured post |
|---|---|---|---|
| band_step ss/wcs/wcs/1.08 V/85 C/L1.05 | 62.2 / 62.6 | 62.2 (5→6) | 62.6 (1→2) |
| band_step ss/wcs/wcs/1.32 V/85 C/L1.05 | – | 62.6 (5→6; 4→5 is 66.8 with both codes above 2.55) | 63.1 (1→2) |
| band_step tt/wcs/wcs/1.2 V/27 C/L1.05 | – | 65.9 (4→5) | 62.2 (1→2) |
| band_step ff/wcs/bcs/1.08 V/85 C/L1.05 | – | 63.9 (4→5) | 60.2 (1→2) |
| band_lo ss/bcs/bcs/1.32 V/−40 C/L0.95 (≤ 2.30) | – | 2.38818 (fails, by design) | **2.28093** |
| band_lo ff/bcs/bcs/1.32 V/−40 C/L0.95 | 2.2763 post | 2.37762 | 2.27264 |
| band_hi ff/wcs/bcs/1.08 V/85 C/L1.05 (≥ 2.55) | 2.6142 post | 2.91569 | **2.61610** |
| band_hi ss/wcs/wcs/1.08 V/85 C/L1.05 | 2.6353 post | 2.94680 | 2.63723 |
| swing, swing corner, code 15 | – | 0.5840 (2.181 GHz) | **0.5184** (2.097 GHz; was 0.4364) |

- band_step is ≤ 66 MHz in both views at all four alignments, and post-layout coverage holds with 19 MHz (band_lo) and 66 MHz (band_hi) of margin.
- The bank gets smaller (unit 11.0 µm), not larger. Code 15 at the swing corner moves up by about 80 MHz, which raises the post-layout swing by 0.08 Vpp (still < 0.6).
- The cost is that the schematic view no longer covers 2.30 GHz (code 15 reads 2.378-2.388 GHz at the band_lo corners).
- Two runs of each set were terminated from outside the study (exit 143; the machine was shared) and re-run (`plan_po_rerun.tcl`).

**What would be needed for both views.**
- With the layout-added C scaled down in the model (env `LAYSCALE`): at 0.6× the best is 65.6 MHz (bound 73.0); at 0.4× it is 59.9 MHz (bound 70.0).
- So the layout's C on the tank would have to fall by about 60 %. The README's known levers (switch-node columns, source stubs of the pair) are worth far less than that.
- A 5th bit halves the LSB step but needs area that does not exist (0.06 % margin).

**Answer (c).** No.
- At one alignment the best both-view design reaches 70.3 MHz (sch) and 68-69 MHz (post).
- Other supply/temperature corners put a code just above 2.55 GHz, and the same design then measures 75.7 MHz.
- A ≤ 70 MHz guarantee at every alignment needs ΔC_LSB about 15 % smaller than coverage in both views allows (bound 81-83 → 70 MHz).

## Recommendation and cost

1. **swing** (owner's decision: no design change found).
   - Preferred: the row's condition becomes the band of use (2.30-2.55 GHz, measured at 2.25-2.60 GHz as for duty_corner).
     - Measured at the swing corner: ≥ 0.679 Vpp after layout and ≥ 0.651 Vpp in the schematic.
     - At 2.246 GHz it is still 0.608 Vpp after layout.
     - This is a condition change with the same precedent as duty_corner ("conditions clarified after milestone 1, limits untouched").
     - Cost: none in current or area. The calibration loop of the next release visits out-of-band codes and needs CLK to toggle there. The schematic CLK toggled on all 24 cycles at 0.4957 Vpp; after layout the clock buffer does not toggle at any code yet (issue 5).
   - If the swing must hold at every code: an amplitude-regulated tail. It needs at most about 2.07 mA at the worst-Rp corner for 0.65 Vpp after layout, less than today's 2.33 mA ceiling. It is a new block (area, current and settling not yet known).
   - Not recommended: switch widening (+0.05-0.06 Vpp, range cost) or pair / tail-capacitor / spiral changes (≤ ±0.02 Vpp or none).
2. **band_step** (owner's decision).
   - Either coverage is signed off in the post-layout view only, with the re-centred bank of (c): unit 11.0 µm, C_f per side 2 × 7.33 × 17.04 µm, same bank height and a smaller bank. Measured band_step ≤ 66 MHz in both views; post-layout band 2.281 / 2.616 GHz at the worst corners; +0.08 Vpp post-layout swing at code 15 for free. Costs: the schematic view's band_lo (2.388 GHz), and 2 Metal2 spacing errors in the generated bank that have to be fixed first.
   - Or the limit is revised to about 80 MHz. Note that the brief fixes the table after milestone 1, so this is the brief owner's call, not the project's: worst alignment of the committed design 83 MHz sch / 80 MHz post by the f³ scaling, 75.2 MHz measured. The residual calibration error becomes ±40 MHz.
   - The 4-bit binary bank cannot meet 70 MHz in both views at every alignment.
3. Datasheet method. band_step runs all codes only at a few corners, and it misses the worst alignment. It should run the top-of-band codes (0-7 sch, 0-3 post) at the cap-wcs / L1.05 corners over VDD and temperature, not only at the bounding corner, and band_step should also be run post-layout.

## Files (docs/tank_study/)

| file | what |
|---|---|
| ts.tcl | static-bench variant runner (template, substitution and spiral models as the runner of record; text edits of the DUT) |
| plan_*.tcl | the variants above |
| baseline.tcl | the baseline set through scripts/run_top_benches.tcl --yaml (writes build/ts_base.yaml) |
| ac_tank.tcl | small-signal loss split of the tank |
| bank_ac.tcl, bankmods.tcl, grid.tcl | the bank alone: C and G per code for sizing variants |
| band_model.tcl | band model calibrated on the measured frequencies; best re-centring (modes table / best / best_post / row; best takes about 6 min) |
| spiral_var.tcl | spiral geometry variants at fixed d_out |
| op_split.tcl | DC split of the tail spread (bias vs mirror) |
| collect.tcl | reads finished runs |
| bank_variants.tcl | applies the bank sizings of (c) (`cand`, `po`) to bank.sch in a worktree (not applied on this branch) |

Reproduce with, for example, `tclsh docs/tank_study/ts.tcl build/ts_a docs/tank_study/plan_a.tcl -j 3`. For post-layout, run `tclsh scripts/signoff_top.tcl -steps blocks,gen,pex` first, then add `-dut build/ablo_top/pex/ablo_top_pex.spice`.
