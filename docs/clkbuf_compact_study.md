# Clock buffer rev C, candidate D: how small can the signal path's node capacitance be? (feasibility study)

Study of 2026-12-16 (its generator was git commit 01dfd68, `blocks/clkbuf/explore/compact_path_layout.tcl`; not kept in
the tree: its floorplan became the signal-path section of `blocks/clkbuf_c/layout/clkbuf_c_layout.tcl`, which is signed
off, blocks/clkbuf_c/README.md). This is not a sign-off. The bias (`pb`) and the duty loop (`vc`) are pins, and there is no
LVS (the connectivity was checked by reading the extracted netlist: every device of the path is on its intended nets).
The extraction is C only (`-rc 0`). Every figure below comes from a run made in this session.

Generator: `blocks/clkbuf/explore/compact_path_layout.tcl`, cell `clkc`, pins `TANKP TANKN EN CLK VDD VSS pb vc`.
```
tclsh scripts/gen_layout.tcl -block clkc -gen blocks/clkbuf/explore/compact_path_layout.tcl -out build/clkc/clkc.gds
tclsh scripts/drc_magic.tcl   -mag build/clkc/magic/clkc.mag -topcell clkc -run_dir build/clkc/drc_magic
tclsh scripts/drc_klayout.tcl -gds build/clkc/clkc.gds -topcell clkc -run_dir build/clkc/drc_klayout
tclsh scripts/pex_magic.tcl   -gds build/clkc/clkc.gds -topcell clkc -pins "TANKP TANKN EN CLK VDD VSS pb vc" \
      -out build/clkc/pex/clkc_pex.spice -rc 0
```

## Floorplan (cell 43.70 × 22.06 µm = 964 µm², outer p+ ring included)
Signal flow runs left to right. There is one column per stage (stage pitch 10.28 µm), and no routing channel.
- **Rows, bottom to top:** outer p+ ring (VSS) | N row (the stage NMOS, Rs, Cd) | p+ tap strip (VSS) | n-well tap ring
  (VDD) around the P row (the stage PMOS; the pass PMOS Mfb_k and Mco at its bottom) | top strip outside the n-well (the
  pass NMOS Mpb_k / Mpbs, with their gate dropping straight onto the VDD ring; the `pb` line on Metal3) | outer ring.
- **Per stage, left to right:**
  - **Caps column.** Cn_k sits below Cp_k (0.9 µm apart), and the pair straddles the N/P boundary. Each bottom plate
    (Metal5) is the gate node. It leaves by a Metal5 tab at exactly the height of the gate pad it feeds: Cn_k at its
    lower edge to the NMOS pad, Cp_k at its upper edge to the PMOS pad.
  - **Top plates.** The top plates (the driving node) are joined by one TopMetal2 "T": a bar over both plate centres
    plus a 5 µm arm. The arm reaches a TopMetal1 landing pad that sits over the previous stage's output strap, with
    TopVia2 stacked on TopVia1. The pad keeps 2.14 µm from both stages' plates (TM1.b asks 1.64 µm). Its via stack drops
    onto the strap.
  - **Gate-node column x_s.** This column holds the tab's via stack and the pass device's column. For xn, Metal2 runs up
    over the two rings to Mfb. For xp, Metal3 runs up over the VDD rail to Mpb.
  - **Devices.** The stage NMOS and PMOS share one gate x, with gate pads on top. Both are folded (ng = 2, S D S), so
    that one shared drain column carries the output. The N drain and the P drain are joined by a Metal2 strap.
  - **Source columns.** They carry no full-height Metal2 (kit gencell `viasrc/viadrn` 0, or −1 = one via at the top).
    A full-height Metal2 on every column put 2.1 fF on the drain of one 3 µm PMOS finger pair. NMOS sources go down on
    Metal1; PMOS sources go up on a Metal2 stub to the VDD rail.
- **Comparator.** Rs (rppd 0.5 × 20 µm, 4 × 5 µm segments in its own guard ring) sits in the N row, partly under Cs.
  Its xs end goes on Metal2 to the Cs tab stack.
- **Output inverters** (1/2 µm and 2/4 µm, P over N) sit right of the comparator. Their gate lines are Metal1 through
  gaps in the tap strip and the n-well ring. `c` and `clkb` arrive by a Metal1 jog from the previous drain column.
- **Cd** (TANKN's dummy cap) sits at the lower left, with its bottom plate to the ring.

**DRC** of the final GDS: Magic `drc(full)` **0** errors. KLayout full kit deck (no density, `--mp=1`) **0** violations,
in 25 s. Both decks accept TopVia2 stacked straight on TopVia1.

## Extracted node capacitance (fF; sum of all the net's capacitors, to VSS/VDD and to other nets)
`compact` = this layout. `∥MIM` = the part to the other plate of the node's own coupling cap; it is in parallel with
that MIM, not a load. `rev B` = the figures in blocks/clkbuf/README.md (rev B a/b/c/xn3/xp3 = s1/s2/c/xs/xsp here).

| node | compact total | to VSS/VDD | ∥MIM | to other nets (largest) | rev B |
|---|---|---|---|---|---|
| xn1 | **2.81** | 1.64 | 0.41 | 0.76 (xp1 0.37, s1 0.32) | 8.7 |
| xp1 | **2.94** | 1.85 | 0.37 | 0.72 (xn1 0.37, s1 0.16, pb 0.12) | 9.7 |
| s1 | **6.15** | 4.11 | 0.84 | 1.21 (TANKP 0.35, s2 0.35, xn1 0.32) | 15.3 |
| xn2 | **2.82** | 1.55 | 0.43 | 0.84 (xp2 0.37, s2 0.32) | 7.6 |
| xp2 | **2.96** | 1.75 | 0.41 | 0.80 (xn2 0.37, s2 0.16, pb 0.12) | 8.2 |
| s2 | **6.07** | 4.31 | 0.84 | 0.91 (s1 0.35, xn2 0.32) | 12.2 |
| xs | **2.88** | 1.58 | 0.43 | 0.88 (xsp 0.35, vc 0.15, c 0.15) | 8.3 |
| xsp | **3.01** | 1.87 | 0.41 | 0.73 (xs 0.35, pb 0.12, c 0.12) | 9.6 |
| c | **3.41** | 2.62 | – | 0.79 (clkb 0.34, EN 0.16, xs 0.15) | 13.0 |
| clkb | **2.76** | 1.98 | – | 0.78 (CLK 0.37, c 0.34) | – |
| CLK | 3.03 | 2.55 | – | 0.49 | – |
| TANKP / TANKN | 3.78 / 2.51 | 2.49 / 2.38 | 0.79 / – | 0.50 / 0.13 | 6.43 / 2.37 (wiring) |

**Where s1 goes.** This was measured on a debug variant of the same layout (`CLKC_DBG_SPLIT=1 CLKC_DBG_NOSTRAP=1`: the
TopMetal2 arm and the strap are cut, and each piece is read from Magic's `.ext`):
- top plates + TopMetal2 bar: 2.50 fF, of which 0.84 fF is ∥MIM;
- landing pad + via stack: 1.14 fF;
- Mp1 drain column (2 × 3 µm fingers between their source columns, Metal1 at 0.21 µm): 1.52 fF;
- Mn1 drain column: 0.71 fF;
- Mfb1: 0.16 fF.

The gate nodes sit at about 2.8–3.0 fF. Of that, the fringe to the node's own top plate is 0.4 fF (∥MIM) and the
neighbouring plate 0.37 fF (both extracted). By hand from the tech file's Metal5 tables (7.136 aF/µm² area, 27.527 aF/µm
perimeter), the 4.5 µm cap's Metal5 plate (5.7 µm square, 0.6 µm beyond the MIM by rule MIM.c) accounts for about 0.9 fF
to ground. This is an estimate, not measured separately.

Layout steps measured on the way (same flow, totals in fF):

| layout step | xn1 | xp1 | s1 | c | clkb |
|---|---|---|---|---|---|
| first version: pitch 9.28, Cn/Cp 0.25 µm apart, ng = 1, full Metal2 on the columns | 3.60 | 3.63 | 8.07 | 4.60 | 3.16 |
| + caps 0.9 µm apart, landing 2.14 µm from the plates | 2.75 | 2.82 | 7.97 | 4.60 | 3.16 |
| + stage devices folded (ng = 2) | 2.81 | 3.05 | 7.32 | 4.09 | 3.16 |
| + source columns without full Metal2 | 2.79 | 3.03 | 6.35 | 3.42 | 2.76 |
| + TopVia2 stacked on TopVia1 (final) | 2.81 | 2.94 | 6.15 | 3.41 | 2.76 |

Rows 1–2 regenerated with the generator's switches give the same xn1/xp1/s1:
- row 1: `CLKC_NG=1 CLKC_SRCV=0 CLKC_STACK=0 CLKC_DL=1.79 CLKC_JOG=0 CLKC_CGAP=0.25`;
- row 2: `CLKC_NG=1 CLKC_SRCV=0 CLKC_STACK=0`.

c/clkb then read 4.49/3.15, because the inverters and the EN via have moved since those runs.

**How wiring and device capacitance were separated.** Magic's extraction (the kit's `ihp-sg13g2-extract.tech`) carries no
device capacitance. Diffusion has no wiring-C entry, and the gate areas are device types. The kit models carry the
junctions (from ad/as/pd/ps) and the gate and overlap capacitance. So the net totals above are wiring plus MIM-plate
parasitics only, and they are what goes into `cpar_NODE`.

A control run checks this: the extracted netlist with every capacitor deleted, put in the deck in place of the path, gives
49.81 / 48.45 / 49.95 / 49.08 / 49.88 % (ss / sf / fs / tt / ff, the corners below). The deck itself at cpar = 0 gives
50.15 / 49.54 / 50.21 / 49.36 / 50.00 %. The difference comes from the drawn device form: ng = 2, drawn junctions and Mco.

## Candidate-D deck at the stress corners (duty %, supply current mA)
The runs:
- **(a) lumped.** `revc_split.tcl` defaults with `cpar_NODE` = the extracted totals above, everything to ground. This is
  conservative for the in-phase and ∥MIM parts. `cpar_CLK` = 3.03, plus the deck's `cload` 10 fF.
- **(b) substituted.** The same deck with its signal path (the caps, Mn/Mp, Mfb/Mpb, Rs, the inverters, Cd) and all the
  `Cp_*` capacitors replaced by the extracted `clkc` netlist. This run has every coupling capacitor in place, the drawn
  device geometry and Mco. The bias and the duty loop stay the deck's.
- **(b20)** is (b) with `cload=20`, the block's stated CLK load.
- **Reference:** the deck with a uniform `cpar` of 5 fF.

| corner | ref. cpar 5 fF | (a) lumped | (b) substituted | (b20) CLK 20 fF |
|---|---|---|---|---|
| ss −40 °C 1.08 V 0.15 V 2.6 GHz | 51.58, 0.315 | **51.37, 0.309** | **51.23, 0.308** | 51.47, 0.332 |
| sf 85 °C 1.08 V 0.15 V 2.6 GHz | 51.47, 0.297 | **51.27, 0.291** | **50.98, 0.294** | 51.10, 0.320 |
| fs −40 °C 1.08 V 0.15 V 2.6 GHz | 51.62, 0.330 | **51.38, 0.321** | **51.08, 0.322** | 51.36, 0.348 |
| tt 27 °C 1.2 V 0.15 V 2.4 GHz | 50.98, 0.357 | **50.73, 0.343** | **50.22, 0.342** | 50.40, 0.371 |
| ff 85 °C 1.32 V 0.6 V 3.1 GHz | 50.46, 0.459 | **50.35, 0.442** | **50.16, 0.444** | 50.23, 0.484 |

**CLK toggles on every cycle in every case** (8 rises in 8 periods, period correct). Reproduced from the deck: at ss −40 °C
a uniform cpar of 8 fF does not toggle.

**Margin at ss −40 °C 1.08 V 2.6 GHz**, run (a) with the extracted values scaled:

| scaling | result |
|---|---|
| × 1.5 | toggles, 51.20 % |
| × 1.75 | skips |
| × 2 | skips |
| gate nodes (xn*, xp*, xs, xsp) × 2 alone | toggles, 51.63 % |
| s1, s2, c, clkb × 2 alone | skips (76 %, wrong period) |

So the stage outputs set the limit, and those are the nodes where this layout is largest: about 6.1 fF on s1/s2. The
margin is about 1.5× on the whole path.

## Findings
- **How small.** A compact floorplan holds the extracted wiring + MIM-plate capacitance to:
  - 2.8–3.0 fF on every gate node, against 7.6–9.7 fF in rev B;
  - 6.1 fF on s1/s2 (15.3 / 12.2 fF in rev B);
  - 3.4 fF on c (13.0 fF in rev B) and 2.8 fF on clkb.

  The path fits in 964 µm².
- **Floors in this topology.**
  - **Gate nodes:** the Metal5 plate of the 4.5 µm cap (about 0.9 fF by hand estimate), plus the pass device and its via
    stack.
  - **Stage outputs:** about 2.5 fF for the two top plates' TopMetal2 bridge, 1.1 fF for the landing pad and via stack,
    and about 2.2 fF for the drain columns of the kit's S/D contacts next to their sources.

  Not tried to completion: shorter S/D contact columns (gencell `diffcov` 50 gave 48 Magic DRC errors and a finger-merge
  failure in pex; dropped).
- **Does candidate D toggle with it?** Yes, at all five stress corners, both with the figures lumped to ground and with the
  extracted netlist in place. Duty is 50.2–51.4 %. The margin is about 1.5× on the node capacitance at ss −40 °C.
- **Still open (circuit, not layout):**
  - the supply current at ff 85 °C 1.32 V 0.6 V 3.1 GHz is 0.44 mA at the deck's 10 fF CLK load and 0.484 mA at 20 fF,
    against the 0.45 mA left in the 3 mA budget;
  - the bias, the duty loop, R extraction and the tank-side load were not part of this study.
