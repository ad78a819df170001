# blocks/bank — Ablo 4-bit binary cap_cmim bank

`xschem/bank.sch` / `bank.sym` (subckt `bank TANKP TANKN B0 B1 B2 B3 VDD VSS`; B3 = MSB, 1 = cap
on), from docs/hand_analysis.md section 3: B = 1.447 pF, LSB Cb = 96.5 fF, switch W/Cb = 535 µm/pF.

Per bit i (weight 2^i): TANKP – CPi – Ai – MSi – BNi – CNi – TANKN. CPi has its top plate on TANKP and
CNi on TANKN, so both bottom plates (Metal5) sit on the switch nodes, as the hand analysis's C_j assumes.

| bit | CPi = CNi (2Cb) cap_cmim | MSi (nmos, L 0.13 µm) | RAi = RBi (rppd 0.5 µm wide) |
|---|---|---|---|
| 0 | 1 unit (11.29 µm square, 193 fF) | 51.6 µm, 10 fingers of 5.16 µm | 28 µm ≈ 14.6 kΩ |
| 1 | 2 units, 386 fF | 103.2 µm, 10 f of 10.32 µm | 14 µm ≈ 7.3 kΩ |
| 2 | 4 units, 772 fF | 206.4 µm, 20 f | 7 µm ≈ 3.7 kΩ |
| 3 | 8 units, 1544 fF | 412.8 µm, 40 f | 3.5 µm ≈ 1.9 kΩ |

C_f: 0.74 pF TANKP–TANKN as two mirrored halves, CFP (top plate TANKP) and CFN (top plate TANKN),
each m = 2 parallel 11.84 × 10.32 µm caps (370.1 fF per side at typ; was one 11.84 × 20.69 µm cap per
side, see Layout). (The unit and C_f were re-centred on branch top, issue 4: unit 11.84 µm; the table
above still gives the 11.29 µm sizes of the first layout.) CDP/CDN: dummy unit caps, both plates on TANKP (TANKN), no electrical effect.
Switch-node bias: Ai and BNi go through RAi/RBi to BBi = NOT Bi (inverter MIPi 1 µm / MINi
0.5 µm): bit on → nodes at 0 V, VGS = VDD; bit off → nodes at VDD, switch reverse-biased (low
Coff). Never biased from EN; R ≤ 20 kΩ as the hand analysis asks, scaled 1/2^i so every bit has
the same R·C (≈ 3.5 ns). Reason: with 14.6 kΩ on every bit, code 0 at tt read 2.948 GHz over
60–110 ns but 2.978 GHz over 200–300 ns (stand-in spiral), i.e. something still settles for
> 60 ns; the likeliest cause is the off switch nodes, whose DC the large swing rectifies through
the junctions (τ = 14.6 kΩ × ≈1.8 pF ≈ 26 ns on the MSB). NOT yet re-verified with the scaled R
(a 300 ns comparison run did not finish on the loaded machine).

Measured by blocks/core/xschem/tb_core.sch (see blocks/core/README.md).

## Layout (`layout/bank_layout.tcl`)
```
make layout BLOCK=bank          # tclsh scripts/signoff_block.tcl -block bank: GDS, DRC x2, LVS x2, PEX -> build/bank/
make postlayout-bank            # tclsh scripts/postlayout_bank.tcl: Q, per-bit R, tank bench pre vs post (~20 min)
tclsh tests/run_tests.tcl layout_bank ; tclsh faults/run_faults.tcl bank_msb_short
```
**Schematic changes made for the layout** (all sizes are still read from `bank.sch` by the generator):
- Every bit cap is 2^i units of the LSB cap (m = 2^i): the binary weights come from one unit (ratio
  matching, monotonicity), and the MSB's 32.03 µm square was refused by Magic (TopMetal1 > 30 µm,
  Slt.c). Same total C: the old 15.99/22.63/32.03 µm squares were 2.0005/3.999/8.000 units by the kit's
  area + perimeter coefficients.
- CNi's plates swapped (top plate on TANKN): P and N are mirror images and both bottom plates are on
  the switch nodes.
- Switch fingers: the old w/ng (51.6/26, 103.2/52, 206.4/103, 412.8/206) were off the 5 nm grid (the
  generator refuses them). Now 10.32 µm fingers, 5 per 51.6 µm unit (odd: a unit device is symmetric,
  source and drain columns swap under a mirror); the LSB is 10 × 5.16 µm (two half units in one row).
- C_f split into the two mirrored halves above, so that each tank node carries one C_f bottom plate.
- C_f per side as m = 2 parallel 11.84 × 10.32 µm caps instead of one 11.84 × 20.69 µm cap (for the ablo_top
  area row: the C_f row becomes one cap tall, the bank 161.02 → 150.65 µm). Electrically the same C_f:
  ngspice AC at 2.4 GHz on the kit model, one cap vs m = 2 (the kit's area + 40 aF/µm perimeter terms;
  10.32 µm is the 5 nm grid value closest at typ): 370.06 → 370.11 fF typ (+0.015 %), 333.31 → 333.46 fF
  bcs (+0.04 %), 406.80 → 406.77 fF wcs (−0.01 %). The pre-layout bank is electrically unchanged at that
  level (0.05 fF of 0.74 pF), so the tank bench was not re-run for it.
- Dummies CDP/CDN added (the LSB row's outer slot); rppd w/l written as 0.5e-6/28e-6 (the sign-off
  driver evaluates the rppd expression; "0.5u" does not parse there).

Pre-layout effect, core tank bench `scripts/run_core_benches.tcl --short` (13 runs, 2 at once,
3 min 5 s), old schematic → new: f within −3.1…−0.1 MHz at every point (largest: ss_typ_wcs code 0,
2.9628 → 2.9597 GHz; tt code 0 2.9525 → 2.9495), Vpp +0.002…+0.021 V (the wider fingers lose a little
less), band_step tt 54.04 → 53.74 MHz. Band unchanged; all five rows pass as before.

**Floorplan.** 103.42 × 150.65 µm (0.01558 mm², measured with unit 11.84 µm and the C_f row of two caps
per side); origin at the lower-left outer corner of the p+ ring; centre line x = 51.71 µm. The N half is the mirror image of the P half.
- 8 unit rows (pitch 13.29 µm), LSB at the bottom: bits 0 1 2 2 3 3 3 3. Each row, from the left:
  CPa | TANKP street | CPb | tap | SWa | channel | SWb | tap | CNb | TANKN street | CNa. A row is one
  pair of identical branches: CPa+CPb bottom plates are one Metal5 plane that runs on over the upper
  half of both switches (Ai), the CN plane over their lower half (BNi). Inside each switch device
  (the kit nmos, 5 fingers of 10.32 µm, metal1-only columns) Metal3+Metal4 straps and via1…via4 arrays
  join every A column in the upper half and every BN column in the lower half: the tank current goes
  through arrays spread over the device, never one cut. Rotating a row by 180° about its centre maps
  P onto N exactly (caps, bridges, straps); the caps and streets are also mirror images.
- The LSB row: CP0/CN0 in the inner slot, the dummies in the outer slot, its switch as two half units,
  so that it looks like every other row.
- TANKP/TANKN: one TopMetal1 street (14 µm) per half between the cap columns, from the LSB row to the
  top edge. Every top plate reaches its street through a TopMetal2 bridge with TopVia2 arrays (15 cuts
  on the plate, 35 on the street shared by the row's two caps; 12/28 for each C_f cap, pex_magic's count).
  Magic's MIM.e forbids TopMetal1 leaving a plate, hence the bridges — with the two C_f island strips the
  only TopMetal2 in the block.
- C_f row (top, nearest the pins, one cap tall): CFP_0/CFP_1 in the outer/inner P column, CFN_0/CFN_1
  mirrored. The CFP bottom plates (TANKN) are one Metal5 plane over the upper half, from the outer P cap
  under the P street and through the inner P cap into the channel region, where a TopMetal1 island
  (TopVia1 array) and a TopMetal2 strip (TopVia2 array) join it to the inner N cap's top plate and, through
  that cap's bridge, the N street; CFN's bottom plates (TANKP) are the 180° image over the lower half.
  (With `m = 1` in bank.sch the generator still draws the former one-cap-per-side row.)
- Channel: Metal2 lines Ai (left), Bi (centre), BNi (right) from the bias band to each bit's rows; Ai
  and BNi via2…via4 onto the row's plane, Bi via1 onto the gate lines (top and bottom contact rows).
- Taps: a p+ tap stripe beside each switch column, from the bottom to the top side of the guard ring;
  a 0.6 µm p+ guard ring (VSS) around the block; the rppd guard rings tied to the tap stripes.
- Bottom: bias band above the VDD rail (RAi left of the P tap, RBi mirrored; rppd in odd segment counts,
  28 µm = 5 × 5.6, 14 µm = 5 × 2.8), inverters bottom left (MINi on the ring, input tracks, MIPi in an
  n-well ring whose top side is the VDD rail).

**Pins** (`make layout BLOCK=bank` prints them):
| pin | layer | box (µm) |
|---|---|---|
| TANKP | TopMetal1 | (15.48, 148.65)–(29.48, 150.65), top edge, 14 µm wide |
| TANKN | TopMetal1 | (73.94, 148.65)–(87.94, 150.65), top edge (mirror of TANKP about x = 51.71) |
| B0 / B1 / B2 / B3 | Metal3 | left edge x 0–0.6, y centres 4.93 / 4.33 / 3.73 / 3.13 |
| VDD | Metal2 rail | y 9.11–9.71, full width |
| VSS | Metal2 rail | y 0–0.6, full width (over the ring) |

**Sign-off** (`signoff_block.tcl`, design as committed; step times under `taskset -c 0,1`):
| check | result | s |
|---|---|---|
| KLayout full deck (no density), GDS | 0 violations (862 rules) | 66.7 |
| Magic drc(full), Magic database | 0 errors | 3.7 |
| KLayout LVS (deep) | netlists match (34 caps → 12, 84 fingers → 8 nmos, 24 rppd segments → 8) | 18.5 |
| Netgen | Circuits match uniquely, no property error | 13.0 |
| Magic PEX | build/bank/pex/bank_pex.spice, .subckt bank with the schematic's pins | 9.3 |
| total | PASS | 71.9 |

**Extraction used for simulation** (the flow of record, `scripts/pex_magic.tcl`, docs/pex.md;
`scripts/postlayout_bank.tcl` runs it with `-merge fingers -rmin 0.01`):
- extresist networks with every net's C checked against Magic's `.ext` (the coupling-C double count of
  extresist is fixed in the flow; the former `-cap lumped` option is gone);
- the tank side of every MIM top plate, which Magic does not extract (the mimcap layer has no
  resistance class: all 34 top plates sat on the TANKP/TANKN pin node), **computed** from the drawn
  geometry inside the flow (`scripts/lib/pex_mim.tcl`, generic; the bank's `pex_bank_top.tcl` is gone):
  per unit cap plate 0.0007 Ω, 15 plate-side TopVia2 0.0733 Ω, TopMetal2 0.0120 Ω, 35 street-side
  TopVia2 0.0314 Ω (shared by the row's two caps); C_f 0.0003 / 0.0306 / 0.0051 / 0.0131 Ω; a ladder up
  each 14 µm TopMetal1 street, 0.1643 Ω from the LSB row's landing to the pin (kit deck: TopMetal1
  18 mΩ/□, TopMetal2 11 mΩ/□, TopVia2 1.1 Ω/cut). The plate term is now the strip fed over the span
  of its 3-column cut array (0.0007 Ω; `pex_bank_top` took a feed at the plate edge, 0.006 Ω);
- `-merge fingers`: each switch finger on its own resistor nodes, as 1/nf of its row's device (the
  default rows form puts a whole row on its middle finger: MSB +0.14 Ω, bank term 0.0152 → 0.0161 at
  ss, over the budget: a flow artefact, not the layout);
- `-rmin 0.01`: the default 1 Ω shorts the switch straps and streets (`-rmin 0.05` already reads the MSB
  0.21 Ω low); 0.01 equals 0 to 1 mΩ with 2124 instead of 5879 resistors.
The switch side (straps, columns, bottom plates) is extresist's.

**Bank at 2.4 GHz** (`scripts/bank_q.tcl` on `bank_pex_rf.spice`; ±0.5 V differential, tank nodes at VDD).
Per-bit R_i = (G(2^i) − G(0))/(ω·Cb_i)² with the bias resistors replaced by 1 H (same DC bias, no loss):
the series R each bit's on-branch adds, including its share of the street. In brackets: the former
figures (`-cap lumped` + `pex_bank_top`, same GDS, reproduced in this session).
| | tt 27 °C pre | tt post | ss/wcs/wcs 85 °C pre | ss post |
|---|---|---|---|---|
| bit 0 R (Cb 96.5 fF) | 12.12 Ω | 15.03 Ω (15.07) | 14.13 Ω | 17.04 Ω (17.09) |
| bit 1 R | 5.82 Ω | 7.79 Ω (7.81) | 6.78 Ω | 8.77 Ω (8.79) |
| bit 2 R | 2.91 Ω | 3.87 Ω (3.87) | 3.39 Ω | 4.36 Ω (4.36) |
| bit 3 R (Cb 772 fF) | 1.455 Ω | 1.864 Ω (1.865) | 1.695 Ω | 2.109 Ω (2.110) |
| Q of each bit's branch | | 44.1–46.1 | | 35.6–37.1 |
| C / Q code 0 | 1.057 pF / 40.6 | 1.262 pF / 60.2 (1.299 / 65.4) | 1.149 pF / 47.6 | 1.359 pF / 67.9 (1.397 / 73.1) |
| C / Q code 15 | 2.331 pF / 93.6 | 2.422 pF / 70.0 (2.422 / 69.8) | 2.562 pF / 73.2 | 2.654 pF / 56.7 (2.654 / 56.6) |
| bank term in 1/Q_t, code 15 (budget 0.016) | 0.0090 | **0.0121** (0.0122) | 0.0117 | **0.0152** (0.0152) |
The term is G/(ω C_tot), C_tot = C_bank + C_par 0.43 pF (hand analysis, upper end). The resistances
agree with the former figures within 0.05 Ω: the former flow had Magic's one device per finger (each
finger on its own nodes, as `-merge fingers` now) and nearly the same top-plate model. The difference
is the capacitance with the switches off: **−37 fF at code 0** (1.262 vs 1.299 pF), −0.4 fF per finger:
the kit's outer-fringe gate C (`cfrw/ng`) is per device, and the former netlist had 84 one-finger
devices where the drawing has 16 rows. The top-plate paths are 0.0023 (tt) / 0.0026 (ss) of the term
(`-mim 0`: 0.0098 / 0.0126). Code 0's low Q before layout is
the bias resistors (off bits: the switch nodes swing across RAi/RBi, 1.9 kΩ on the MSB); the parasitic
capacitance on the switch nodes lowers that swing after layout, hence the higher post Q.

**Tank bench before and after layout** (`scripts/postlayout_bank.tcl`: the core tank bench with the
extracted bank `bank_pex_rf.spice` instead of bank.sch; 8 runs each, KLU for the extracted runs, 2 at
once: pre 125 s, post 1049 s, whole script 19 min 52 s; in brackets the former post figures, `-cap lumped`):
| corner | code | f pre → post (GHz) | shift | Vpp pre → post (V) |
|---|---|---|---|---|
| tt_typ_typ_1.20V_27C | 0 | 2.9495 → 2.7536 (2.7214) | −196 MHz (−6.6 %) | 1.693 → 1.634 (1.620) |
| tt_typ_typ_1.20V_27C | 15 | 2.1368 → 2.1005 (2.1000) | −36 MHz (−1.7 %) | 1.188 → 1.109 (1.108) |
| ss_wcs_wcs_1.08V_85C_L1.05 | 0 | 2.7980 → 2.6182 (2.5880) | −180 MHz | 1.563 → 1.478 (1.461) |
| ss_wcs_wcs_1.08V_85C_L1.05 | 15 | 1.9994 → 1.9673 (1.9669) | −32 MHz | 0.872 → 0.809 (0.808) |
| ff_bcs_bcs_1.32V_-40C_L0.95 | 0 | 3.1108 → 2.8962 (2.8624) | −215 MHz | 1.827 → 1.798 (1.787) |
| ff_bcs_bcs_1.32V_-40C_L0.95 | 15 | 2.2857 → 2.2455 (2.2451) | −40 MHz | 1.540 → 1.467 (1.465) |
| ss_typ_wcs_1.08V_85C | 0 | 2.9597 → 2.7626 (2.7301) | −197 MHz | 1.575 → 1.491 (1.473) |
| ss_typ_wcs_1.08V_85C | 15 | 2.1377 → 2.1005 (2.1000) | −37 MHz | 0.915 → 0.848 (0.847) |
Spec rows on the post-layout runs (scripts/check_spec.tcl): band_lo 2.2455 GHz ≤ 2.30 (ff_bcs, margin
55 MHz, 14 before layout), band_hi 2.6182 GHz ≥ 2.55 (ss_wcs L1.05, margin 68 MHz, was 38 with the former
extraction, 248 before layout), swing 0.809 Vpp ≥ 0.6 (ss_wcs L1.05 code 15). Against the former
extraction the code-0 points are 30–34 MHz higher and 1 % more swing (the 37 fF of per-finger fringe C
it counted); code 15 within 0.5 MHz (the on-switch C dominates). The band moves down and narrows: the top by 6.4–6.9 %, the bottom by 1.6–1.8 %. The
cause is capacitance on the switch nodes, which adds to every off bit: A3–BN3 85 fF (source–drain
metal1 columns of the fingers, 10.5 fF per unit), A3/BN3 to substrate 34/33 fF, A3–TANKP 49 fF (the
merged bottom plates under the 14 µm street), the tank nodes 31/33 fF to substrate and 32 fF to each
other (C_f tabs under the streets). Drawing the columns without Metal2 (the kit generator puts Metal2
on every column) and the straps over the devices only took A3–BN3 from 181 fF to 85 fF and the
capacitance the layout adds at code 0 from +0.325 to +0.242 pF (tt, bank_q).

**Planted fault** `faults/bank_msb_short` (LAYOUT_FAULT=msb_short): a Metal3 bridge across the middle of
the first MSB row's left switch shorts A3 to BN3. Caught by LVS in 20 s: "schematic net BN3 has no
layout partner", "layout net $44 ~ schematic net A3: connections differ" (KLayout cross-reference,
printed by scripts/lvs_klayout.tcl); Netgen: rppd 8 vs 7 (RA3 ∥ RB3).

**Test** `tests/test_layout_bank.tcl`: sign-off (7 steps, DRC 0, pin positions and layers, extracted pin
order) + the short post-layout check (pex_magic `-merge fingers -rmin 0.01` with the computed top-plate
paths, every cap_cmim having one; bank_q at tt and ss/85 C: bank term ≤ 0.016, bit weights within 10 % of
binary) + an unknown fault name refused. 22 checks, 59 s alone, 66 s in the layout run, under
`taskset -c 0,1`. The fault adds 20 s to test_faults. The transient pre/post (~20 min) is not in CI.

Measured on branch `area` (unit 11.84 µm, C_f 2 × 11.84 × 10.32 µm per side), under `taskset -c 0,1`: **141 s**,
21 pass, **1 fail: bank term in 1/Q_t at code 15, ss/wcs/85 °C, post-layout 0.0171 > 0.016** (tt 0.0136,
pass; pre-layout 0.0108 tt / 0.0140 ss). Not caused by the C_f split: the same test on the same branch with
the one-cap-per-side C_f row gives 0.0179 (tt 0.0143), i.e. the split lowered it. It comes with the re-centred
unit (11.84 µm, +10 % C per unit at the same switch W): open for the bank's circuit owner (wider MS3/MS2 or
more street width), not a layout defect of this change.

**Open / fragile.**
- band_hi keeps 68 MHz after layout at ss/wcs/85 C/L+5 % (38 MHz with the former extraction's extra
  fringe C): the switch-node capacitance is the lever (fewer source–drain facing columns, e.g. a
  different finger count) or C_f can be lowered at top level now that band_lo has 55 MHz; band_step was
  not re-measured after layout (the range narrows, steps shrink).
- The bank term at ss/wcs/85 C is 0.0152 against the 0.016 budget; the margin (0.0008) is smaller than
  the extraction-form effect: the default `-merge rows` form reads 0.0161 (docs/pex.md, section 2).
  The simulation netlist must be the `-merge fingers -rmin 0.01` one.
- The top-plate paths are computed, not extracted (rectangles and cut counts, kit typical sheet values,
  nothing for Vmim/the MIM electrode); the substrate is Magic's 2-D sheet.
- An extracted-bank transient run takes about 4 min (1049 s for 8 runs, 2 at once; 146 instances, 2124
  resistors), hence not in CI.

## Issue 4: band centring (unit 11.29 → 11.84 µm, C_f 0.884 → 0.735 pF)
Layout shifts the band down (this bank −180…−215 MHz at code 0, the core's layout another −181…−224 MHz;
code 15 −32…−40 and −71…−93 MHz), and the post-layout view is the one signed off, so C_f could not go up and
the range had to widen: unit cap 11.84 µm square (+10 % C), C_f halves 11.84 × 20.69 µm (0.735 pF), switches
unchanged (W/Cb 487 µm/pF). Numbers, the decision and what it costs (band_step) are in
blocks/ablo_top/README.md. `make layout BLOCK=bank` with the new sizes: 103.42 × 161.02 µm, both DRCs 0,
KLayout + Netgen LVS match, PEX (58 s). `scripts/postlayout_bank.tcl -points
"ss_wcs_wcs_1.08V_85C_L1.05:0 ff_bcs_bcs_1.32V_-40C_L0.95:15" -q_corners tt,typ,typ,27` (1311 s, one job):
code 0 at ss/wcs/85 °C/L+5 % 2.9558 → 2.7458 GHz (−210 MHz), code 15 at ff/bcs/−40 °C/L−5 % 2.2863 →
2.2476 GHz (−39 MHz); bank term in 1/Q_t at code 15 (tt) 0.0108 pre, 0.0143 post (≤ 0.016); bit weights
post 1.049/1.042/1.028 (1 ± 0.10). The layout tables above are for the 11.29 µm unit.
