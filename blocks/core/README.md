# blocks/core — Ablo oscillator core

`xschem/core.sch` / `core.sym` (subckt `core TANKP TANKN VDD VSS IBIAS EN_TAIL`), sized from
docs/hand_analysis.md sections 2 and 4. Devices: sg13_lv_nmos/pmos and cap_cmim only.

| device | role | size |
|---|---|---|
| M1, M2 | NMOS-only cross-coupled pair, drains = TANKP/TANKN | 240 µm / 0.13 µm, 120 fingers each |
| MT | tail | 100 µm / 1 µm, 20 fingers |
| MR | mirror reference (diode, IBIAS in) | 5 µm / 1 µm (1:20, nominal IBIAS 107.5 µA → 2.15 mA) |
| CT | tail capacitor, TAIL (top plate) – VSS (Metal5 bottom plate) | cap_cmim 45.06 × 29.5 µm ≈ 2.0 pF (was 36.46 µm square: see Layout) |
| MGN/MGP | transmission gate IBIAS→tail gate GT (closed when EN_TAIL high) | 2 µm / 0.13 µm |
| MPD | pulls GT to VSS when EN_TAIL low (tail off) | 1 µm / 0.13 µm |
| MIP/MIN | ENB inverter | 1 / 0.5 µm, 0.13 µm |
| MDP, MDM | layout dummies, every terminal on VSS (see Layout) | MDP 8 × 2 µm / 0.13 µm (pair row ends), MDM 2 × 5 µm / 1 µm (mirror row ends) |

L = 1 µm for the mirror (not 0.5 µm): the tail's VDS (≈ 0.4–0.6 V) differs from the diode's VGS
and at 0.5 µm the ratio came out 21.3 (2.29 mA); at 1 µm it is 20.6 (2.21 mA at tt).

The tank is outside the block: the centre-tapped spiral (`spiral_ct LA LB CT SUB`, CT to VDD) and
blocks/bank. Bench: `xschem/tb_core.sch` (transient; freq from 80 zero crossings of
V(TANKP)−V(TANKN) after 60 ns, Vpp, mean VDD current), run by
`tclsh scripts/run_core_benches.tcl [--short|--full] [--standin]` → build/core/results.tsv;
test `tclsh tests/run_tests.tcl core`; planted fault `faults/pair_width_cut`.

CACE: no cace/templates for these rows yet; the Tcl runner produces the results table (the brief's
fallback). While scripts/spiral_model.tcl has no `--subckt-ct`, the runner stops unless given
`--standin` (a build-only coupled-halves stand-in, k = 0.5, results marked STAND-IN).

## Layout

Generator `layout/core_layout.tcl` (Magic Tcl, `lay::` library, sizes read from `core.sch`); sign-off
`make layout BLOCK=core` (= `tclsh scripts/signoff_block.tcl -block core`), post-layout
`tclsh scripts/postlayout_core.tcl -form full`, test `tclsh tests/run_tests.tcl layout_core`, planted fault
`tclsh faults/run_faults.tcl core_pair_missized`.

**Floorplan** (cell `core`, **60.22 × 61.64 µm = 0.0037 mm²**, origin = lower-left of the outer p+ ring):

| zone (bottom → top) | content |
|---|---|
| y 0–12 | logic as P-over-N columns (MIN/MIP, MGN/MGP, MPD), PMOS in an n-well ring whose top side carries the VDD rail; IBIAS, EN_TAIL pins on the left edge |
| y 12–23 | mirror row in its own p+ guard ring: MDM · MT(10 f) · MR · MT(10 f) · MDM, MR on the pair's axis (x = 30.11) |
| y 1.5–32 | CT 45.06 × 29.5 µm over logic and mirror: its Metal5 bottom plate is VSS, a ground shield over them |
| y 33–38 | TAIL pad: Metal4 bus between the two TAIL bars → Via4 / 20 TopVia1 → 5 × 5 µm TopMetal1 pad → 2 × 2 TopVia2 → TopMetal2 bridge → 2 × 2 TopVia2 on the CT top plate |
| y 39–62 | the pair in its own p+ guard ring; TANKP / TANKN risers (Metal5, 8 µm) down both sides, pins at the top edge |

**Pair (M1/M2).** Each device = 12 gencells of 10 fingers (2 µm / 0.13 µm), 4 rows × 6 groups in a
checkerboard (row 1 `A B A B A B`, row 2 `B A B A B A`, rows 3/4 the same; A = M1, B = M2): common centroid
in x and y. Even finger count per group so both group ends are sources (TAIL); drains are all internal,
shared columns (least drain C). One dummy finger (MDP, gate/source/drain/body on VSS, Metal1 to the guard
ring) at both ends of every row. Rows face each other in pairs across a routing channel with two Metal4
tracks (N low, P high, 1.4 µm); each group's drains go Via2 → a Metal3 drain strap (the column half next to
the channel) → a Metal3 riser → Via3 → its own track; its gate contacts (channel side only) are joined by a
Metal1 bar → Metal1 riser → Via1..3 → the other device's track (cross-coupling). A row pair maps onto itself
under the mirror about its channel centre line with M1↔M2 swapped (a long drain riser of the lower row is a
long one of the upper row, etc.), and the array onto itself under the left-right mirror with the swap;
the P tracks run from the left riser to the array's right end, the N tracks mirror them. TAIL: a Metal3 strap
over the other half of every row's columns (all sources, Via2 each), Metal4 over it (Via3 along), a
Metal3+Metal4 spine between rows 2 and 3, Metal2+Metal3 bars (2 µm) down both array sides to the TAIL bus,
the CT pad and the mirror's drain strap.

**Tank pins.** TopMetal1 8 × 8 µm at the top edge: **TANKP x 2.40–10.40 µm (centre 6.40), TANKN x 49.82–57.82
µm (centre 53.82), y 53.64–61.64 µm**; 47.4 µm apart (the spiral's LA/LB leads are 28 µm apart: the top level
jogs on TopMetal1). Each pin: 64 TopVia1 (89.6 mA at 1.4 mA/via) → Metal5 riser 8 µm (16 mA at 2 mA/µm) →
114 Via4 onto its two Metal4 tracks (45.6 mA at 0.4 mA/via), counted in the GDS; rating ≥ 15 mA at every
level of the pin stack (the generator refuses to write the GDS otherwise). Below the tracks the path carries
only the pair's own current (tail 2.2 mA; each track 1.4 µm = 2.8 mA EM).

**Mirror.** MR (5/1) in the middle, MT split 10 + 10 fingers either side, one-finger dummies MDM (all VSS) at
the ends, gates towards the logic (GT on Metal3 under the row, IBIAS to MR's gate and drain on Metal2),
sources on a Metal3 VSS strap into the ring, drains on a Metal3 TAIL strap out to the TAIL bars.

**Schematic changes forced by the layout** (pre-layout bench re-run, `run_core_benches.tcl --short`:
all 13 points identical to 4 digits, e.g. tt code 0 2.9525 GHz / 1.691 Vpp / 2.215 mA before and after):
- CT 36.46 µm square → 45.06 × 29.5 µm, same C (1999.87 vs 1999.83 fF from the kit's area + perimeter
  terms): Magic flags TopMetal1 (the top plate) wider than 30 µm (Slt.c); one side ≤ 30 µm is enough, so
  one rectangle rather than parallel pieces (one device, one bridge).
- MDP (8 × one 2 µm finger) and MDM (2 × one 5 µm / 1 µm finger), every terminal on VSS: both LVS tools
  count dummies as devices (measured: KLayout and Netgen both reported an extra VSS-VSS-VSS-VSS device).
  The generator checks that MDP/MDM have the pair's/mirror's finger and the right count, and that M1/M2
  ng is a multiple of 24, and names the parameter if not.

**Sign-off** (`make layout BLOCK=core`, 8-core machine shared): KLayout full DRC 0, Magic DRC(full) 0,
KLayout LVS match, Netgen "match uniquely" with no property error, extraction written; gen 3–5 s, Magic DRC
2 s, KLayout LVS 5–14 s, Netgen 3–6 s, PEX 2 s, KLayout DRC 20–49 s, total 41–53 s.

**Extracted tank capacitance** (Magic C extraction, `postlayout_core.tcl`): **C(TANKP) 155.75 fF, C(TANKN)
155.73 fF, difference +0.018 fF (0.012 %)**; each splits into 103.6 fF to TAIL, 31.0 fF TANKP–TANKN, 21.1
fF to VSS. Most of it is the kit gencell's own full-height Metal1/Metal2 columns: one bare 10-finger group
extracts 16.7 fF on its drains (7.7 fF to the sources), × 12 groups ≈ 200 fF of the total.

**Pre vs post layout** (tb_core, codes 0 and 15, the short table's typical and band/swing extremes;
post = the extracted core substituted for core.sch; `postlayout_core.tcl -form full`, 4 min 21 s):

| corner | code | f pre GHz | f post GHz | Δf MHz | Vpp pre | Vpp post | I pre mA | I post mA |
|---|---|---|---|---|---|---|---|---|
| tt typ typ 1.20 V 27 °C | 0 | 2.9525 | 2.7523 | −200.2 | 1.691 | 1.598 | 2.215 | 2.225 |
| tt typ typ 1.20 V 27 °C | 15 | 2.1370 | 2.0555 | −81.5 | 1.168 | 1.095 | 2.218 | 2.209 |
| ff bcs bcs 1.32 V −40 °C L×0.95 (band_lo worst) | 0 | 3.1143 | 2.8903 | −224.0 | 1.825 | 1.752 | 2.303 | 2.306 |
| ff bcs bcs 1.32 V −40 °C L×0.95 | 15 | 2.2867 | 2.1941 | −92.6 | 1.526 | 1.459 | 2.310 | 2.306 |
| ss wcs wcs 1.08 V 85 °C L×1.05 (band_hi worst) | 0 | 2.8006 | 2.6197 | −180.9 | 1.560 | 1.451 | 2.149 | 2.149 |
| ss wcs wcs 1.08 V 85 °C L×1.05 | 15 | 1.9992 | 1.9278 | −71.4 | 0.850 | 0.792 | 2.126 | 2.122 |
| ss typ wcs 1.08 V 85 °C (swing worst) | 0 | 2.9628 | 2.7605 | −202.3 | 1.573 | 1.460 | 2.149 | 2.150 |
| ss typ wcs 1.08 V 85 °C | 15 | 2.1378 | 2.0553 | −82.5 | 0.894 | 0.828 | 2.128 | 2.127 |

Post-layout every point still meets band_lo (code 15 ≤ 2.30 GHz), band_hi (code 0 ≥ 2.55 GHz; closest
2.6197 GHz at ss wcs 85 °C), swing (≥ 0.6 Vpp; lowest 0.792 Vpp) and i_core (≤ 2.4 mA). **The band moves
down by 7 % at code 0 (−181 to −224 MHz) and 4 % at code 15 (−71 to −93 MHz).** At tt it splits into
(measured with the same extracted netlist with every parasitic capacitor removed: 2.8358 / 2.0905 GHz):
- −117 MHz (code 0) / −47 MHz (code 15): the device form. Magic writes every finger as its own ng = 1 device
  with its own ad/pd (merged back as m = 120); the kit's PSP gives that form 193.5 fF drain capacitance per
  device against 145.1 fF for the schematic's ng = 120 instance and 149.6 fF for the 12 × ng = 10 groups
  actually drawn (tt, VGS = VDS = 0.6 V, 2.4 GHz). This part is pessimistic, not wiring.
- −84 MHz / −35 MHz: the wiring capacitance above.
The bank's centring (blocks/bank) should take the post-layout figure; the code-0 margin to band_hi is
70 MHz at ss wcs.

**Why the post-layout bench uses the C extraction, not the sign-off's R/C netlist.** The R/C netlist
(`build/core/pex/core_pex.spice`, 277 devices, 3781 R) simulated 27× slower (940 s for two points against
32 s) and holds 155.8 fF from each tank net to VSS where the C extraction of the same GDS has 21.1 fF (the
couplings to TAIL and between the tank nets are identical in both): extresist adds node capacitors on top
of the lumped ones. With it, tt gave 2.6934 / 2.0295 GHz (codes 0 / 15). The wire resistance it leaves out
is small next to the tank: each tank net reaches 60 drain columns through ≥ 2 Via2 each, 2 Via3 per group,
114 Via4 and 64 TopVia1 in parallel.

**Run times** (measured): `tclsh tests/run_tests.tcl layout_core` under `taskset -c 0,1`: 88 s (sign-off 49 s,
post-layout short form 39 s: C extraction, symmetry, tt codes 0 and 15, post only); `faults/core_pair_missized`
18 s; `postlayout_core.tcl -form full` 4 min 21 s (16 ngspice runs, 2 at once).

**Planted fault** `core_pair_missized` (LAYOUT_FAULT=pair_missized): one M1 group drawn with 8 fingers
(M1 236 µm): KLayout LVS "netlists do NOT match", Netgen `w circuit1: 0.000236 circuit2: 0.00024
(delta=1.68%, cutoff=1%)`. Netgen's property cutoff is 1 %, i.e. a clean one-finger cut (0.8 %) would pass
that check; tried by hand with a 9-finger group, both LVS tools failed, but through the odd group's unstrapped
end column (a connection error), so the clean sub-1 % case is not demonstrated.

Open / fragile: see the 1-finger remark above; the generator needs M1/M2 ng a multiple of 24; the TAIL coupling (103.6 fF per tank net) comes
mostly from the gencell's full-height source/drain Metal2 columns and could be cut with shorter source
stubs; the tank pins are 47.4 µm apart, not at the spiral's 28 µm lead pitch.

## Interface to the real bias (issue 4): the mirror stays 1:20
The 107.5 µA above (and in scripts/run_core_benches.tcl, an ideal source) was the hand-analysis design
point. The bias block (blocks/bias) delivers ≈ 81 µA at tt/27 °C and was levelled against this very 1:20
mirror: its ceiling case is ff/bcs/1.32 V/85 °C. At the top level (blocks/ablo_top: real bias, sequencer,
rev B clock buffer, issue-4 bank; bench cace/templates/tb_top_static.sch, short set) the tail current through
the spiral centre tap is 1.70 mA at tt/27 °C/1.2 V code 0, 1.61 mA at ss/wcs/wcs/1.08 V/85 °C code 15 and
2.33 mA at ff/bcs/bcs/1.32 V/85 °C code 0 (i_core ≤ 2.4 mA: 0.07 mA margin; i_active there 2.79 mA). A larger
ratio breaks i_core at the fast hot corner, a smaller one the swing, so the ratio is kept. The rows band_*,
swing, i_core are of record on the top bench; this block bench stays as the core's own short check.
