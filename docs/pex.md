# Post-layout extraction (`scripts/pex_magic.tcl`)

```
tclsh scripts/pex_magic.tcl -gds build/core/core.gds -topcell core -pins "TANKP TANKN VDD VSS IBIAS EN_TAIL" \
      -out build/core/pex/core_pex.spice [-rc 1|0] [-rmin 1] [-merge rows|fingers|all|none] [-mim 1|0]
tclsh tests/run_tests.tcl pex          # regression (minimal case, MIM case, seq, core), 20 s on 2 cores
```
One flow for every block. With `-rc 1` it includes, for every `cap_cmim`, the top-plate path **computed**
from the drawn geometry (section 4): nothing block-specific remains (the bank's former `pex_bank_top.tcl`
and `-cap lumped` are gone). Low-ohm RF paths (the bank) use `-merge fingers -rmin 0.01` (sections 2, 3, 5).

## What Magic extracts here

Magic 8.3.629 with the kit's `ihp-sg13g2-extract.tech` (style ngspice):
- **Devices** with their drawn parameters: every MOS **finger** is its own device (w = finger width,
  ad/as/pd/ps of its own diffusion; a column shared by two fingers is split between them), cap_cmim,
  rppd. The kit models carry the device capacitances (junctions from ad/as/pd/ps, overlap, fringe).
- **Wiring capacitance** from the tech file's tables (aF/µm² area, aF/µm perimeter and sidewall, 8 µm
  side halo): each net's capacitance to substrate (the `node` record of the `.ext`) and coupling
  capacitors between nets (`cap` records). Diffusion has no wiring C entry ("device capacitances to
  substrate are taken care of by the models"): the junction C is **not** counted twice.
- **Resistance** (`-rc 1` only): `extresist` cuts each net into a resistor network from the sheet and
  via resistances; ext2spice writes it with the capacitance on the network's nodes.
- No inductance (the spiral comes from its own model).
- **Not** the path to a MIM cap's top plate: section 4 (computed instead).

## The fixes and why

### 1. Coupling capacitance counted a second time, to ground (`-rc 1`)

Symptom (core): C(TANKP/TANKN → VSS) 155.8 fF with `-rc 1` against 21.1 fF with `-rc 0`, couplings equal.
Cause: `extresist` reads the `.ext` and always runs in "signal" mode, where `ResReadCapacitor` adds every
coupling capacitor to the capacitance of **both** of its nets ("coupling capacitors are added twice,
moving the capacitance to the substrate", resis/ResReadExt.c), while the node's own substrate C is not
read. It spreads that sum over the net's resistor nodes as C to substrate; ext2spice then writes those
node caps **and** the lumped substrate C **and** the coupling capacitors. For TANKN: 21.16 (substrate) +
31.01 (to TANKP) + 103.56 (to TAIL) = 155.73 fF to VSS, plus the same 134.6 fF again as couplings.
The minimal case shows the same: the drain net's C to substrate is 2.62 fF (`-rc 0`) and 10.52 fF with
the old `-rc 1` = 2.62 + 7.41 (to S) + 0.50 (to G). (Editing the ext2sim `.sim` changes nothing: this
Magic reads the `.ext`.) Not the diffusion area: the tech file has no diffusion cap.

Fix (`scripts/lib/pex_fix.tcl`, in the Magic run): extresist reads a copy of the `.ext` with the coupling
lines removed and each net's substrate C given as one `cap NET PEX_GROUND C` line (a name on no layout),
so it spreads exactly the substrate C; ext2spice then reads the original `.ext` with the substrate C of
the resistively extracted nets set to 0 (it is on their resistor nodes now). `ext2spice cthresh 0`.
**Self-check** in every run: each net's total C in the written netlist (all its nodes, to substrate and
to other nets) must equal Magic's `.ext` sum (node C + couplings) within 1 %, else pex_magic exits 1
(worst measured: seq 0.03 %, bias 0.03 %, core 0.00 %; with the former cthresh 0.01 fF the R-node
netlists lost up to 1.2 %).

| net C, fF (GDS of this session) | `-rc 0` | `-rc 1` before | `-rc 1` now |
|---|---|---|---|
| minimal case D, to substrate / total | 2.620 / 10.522 | 10.523 / 18.423 | 2.620 / 10.522 |
| core TANKN, to VSS / total | 21.161 / 155.735 | 155.739 / 290.3 | 21.161 / 155.734 |
| core TAIL (M2_R4G4.D0), total | 282.13 | — | 282.13 |
| seq, all capacitors | 43.1 | 77.8 | 43.1 |

`tests/test_pex.tcl`: every net of the minimal case, the seq and the core, total and to substrate,
`-rc 1` = `-rc 0` within 1 % / 2 % (measured worst 0.005 %, 0.008 %, 0.001 %); the minimal case's
30 µm of 1 µm Metal3 adds 2.241 fF in both modes = the tech file's 30 × (11.994 aF/µm² × 1 µm + 2 × 31.352
aF/µm) = 2.241 fF.

### 2. One device per finger: the kit's per-device fringe C 120 times

Magic's per-finger ad/as/pd/ps do **not** double-count shared diffusions: the fingers' sums equal the
drawn geometry (core M1: tank side 45.6 p / 285.6 µm = the kit's own ng = 120 formula), and the PSP
junction part is 38.0 fF in both forms (measured with ad = pd = 0). The 193.5 vs 145.1 fF drain C comes
from the kit's model card: `cfrw = 2e-16/ng` (sg13g2_moslv_parm.lib) — the outer fringe gate C is per
**device**, 0.4 fF for a 2 µm finger, so 120 one-finger devices carry 120 × 0.4 = 48 fF more than one
ng = 120 device (measured 1.296 vs 0.893 fF per finger). The old `-rc 0` "merge conservative" kept that
form (M = 120 of ng = 1) and also took the first finger's ad for all (ends lost).

Fix (`pexfix::merge_fingers`, after ext2spice, both modes): fingers that share diffusion — same row,
one contacted S/D column apart (≤ l + 0.6 µm; the gencell's pitch is l + 0.38 µm, two gencells are
≥ l + 0.89 µm apart), same gate/bulk net, same w and l, sharing a S/D net — are written as one device
with ng = count, w = total, ad/as/pd/ps = the sums (so the model sees the drawn junctions). With R, the
row takes its middle finger's terminal nodes; the other fingers' nodes stay in the resistor network.
`-merge rows` (default) = the drawn form (the core pair: 12 rows of ng = 10 per device, as LVS sees
the gencells); `-merge all` also joins rows on identical nodes (C only: the schematic's ng = 120).

With R, a merged row is one device on its **middle** finger's nodes: the whole row's current then runs
through the straps to that finger, which the drawing does not do (each finger has its own column).
`-merge fingers` keeps every finger on its own R nodes, written as 1/nf of its row's device (w = the
row's, ng = nf, m = 1/nf, ad/as/pd/ps = nf × its own; the kit's wrapper passes m to PSP's `mult`, which
scales every current and charge): the same model as the row (fringe once per row, drawn junctions) and
the network feeding every finger, at one instance per finger (the device count of `-merge none`).
C only, fingers and rows are the same circuit (test: drain current and 2.4 GHz admittance equal to
1e-6). Measured on the bank (tt; ss/wcs/85 °C in brackets, `bank_q.tcl`, `-rmin 0`): MSB series R
2.005 Ω rows, **1.864 Ω fingers**, 1.863 Ω none; bank term in 1/Q_t at code 15: 0.0130 (0.0161) rows,
**0.0121 (0.0152) fingers**, 0.0121 (0.0152) none; C at code 0: 1.262 pF rows and fingers, 1.2985 pF
none (the +37 fF is the fringe of 84 one-finger devices). The core's pair (ng = 10 rows, 2 mA) was not
re-measured with fingers: its `-rc 1` figures below are rows.

Core M1, tank-side C at tt, V = 0.6 V, 2.4 GHz: ng = 1 × 120 (before) **193.5 fF**, 12 × ng = 10 (rows)
**149.6 fF**, ng = 120 (all, = schematic) **145.1 fF**. Minimal case: one device, ng = 10, drain
3.8 pµm² / 23.8 µm, source 4.4 / 28.4 (test).

### 3. Simulation speed (`-rc 1` stays R and C)

Where the time went: the core's old `-rc 1` netlist had 277 devices (fingers) and 3863 resistors.
Device count dominates (each PSP instance is evaluated at every step): merging fingers alone took the
R+C bench from ≈ 935 s to 356 s. `extresist tolerance` does not help here (1…1000: same 3863 R; 10000:
C lost). `-rmin OHM` shorts resistors below OHM after extraction (`pexfix::collapse_r`: nodes merged,
capacitors follow, parallel R and C combined; net C unchanged, checked). `-rskip NETS` leaves nets
without R (`extresist ignore`).

Core tank bench `tb_core`, tt typ typ 1.20 V 27 °C, **code 0**, 110 ns transient (2 ps max step, 55026
points), ngspice alone, one job at a time on the shared 8-core machine (load ≈ 7):

| netlist | devices / R / C | f GHz | Vpp V | I mA | sim s |
|---|---|---|---|---|---|
| schematic (pre) | — | 2.9525 | 1.691 | 2.215 | 36 |
| old `-rc 0` (merge conservative, ng = 1 × M) | 12 / 0 / 26 | 2.7523 | 1.598 | 2.225 | 35 |
| old `-rc 1` | 277 / 3863 / 1096 | 2.6934 | 1.556 | 2.215 | 889 ¹ |
| `-rc 1`, couplings fixed, fingers not merged (`-merge none -rmin 0`) | 277 / 3863 / 1101 | 2.7521 | 1.594 | 2.222 | 935 ¹ |
| `-rc 1 -rmin 0` (all R) | 43 / 3863 / 1101 | 2.8469 | 1.620 | 2.198 | 356 |
| **`-rc 1` (default `-rmin 1`)** | 43 / 1202 / 609 | **2.8469** | **1.620** | **2.198** | **122** |
| `-rc 1 -rmin 5` | 43 / 856 / 320 | 2.8463 | 1.631 | 2.219 | 96 |
| `-rc 1 -rskip "VSS VDD"` | 35 / 588 / 608 | 2.8464 | 1.628 | 2.218 | 87 |
| **`-rc 0`** (default `-merge rows`) | 43 / 0 / 26 | **2.8477** | **1.643** | **2.215** | **80** |
| `-rc 0 -merge all` | 12 / 0 / 26 | 2.8580 | 1.647 | 2.219 | 30 |

¹ bench wall time (xschem + ngspice, 2 jobs on the machine).
`-rmin 1` is for blocks whose paths are many ohms. On the bank (sub-ohm straps and TopMetal1 streets, a
switch of 1.5 Ω) it shorts what matters: `-rmin 0.05` already takes the MSB's R from 1.864 to 1.651 Ω and
the bank term from 0.0121 to 0.0098 (tt); `-rmin 0.01` equals `-rmin 0` (R to 1 mΩ, term to 0.0001) with
2124 instead of 5879 resistors, hence `postlayout_bank.tcl` uses `-merge fingers -rmin 0.01`.

Reading: `-rmin 1` is identical to all resistors (f to 0.1 MHz, Vpp, I) at 2.9× the speed; `-rmin 5` and
dropping VSS/VDD resistance move Vpp by +0.5–0.7 % and the current by +1 % (VSS resistance degenerates
the tail mirror), so the default is 1 Ω. R itself costs −0.8 MHz and −1.4 % Vpp against C only.
`-rc 1` is now 1.5× the C-only time (was 27×); `-merge all` is the fastest C-only form (+10 MHz: the
kit's fringe C once per device, the schematic's form). A whole-oscillator transient of ~300 ns scales
from these 110 ns: ≈ 5.5 min with `-rc 1`.

### 4. MIM top plates: computed, not extracted (`-rc 1`, `-mim 1` default; `scripts/lib/pex_mim.tcl`)

Why: the `cap_cmim` top terminal is the `mimcap` layer (`device csubcircuit cap_cmim *mimcap m5`), which
has no resistance class in the kit's extraction deck (only metals, vias, contacts, wells; no value for
Vmim or the MIM top electrode in the kit at all, nor in the process spec). Measured:
- fixture `tests/fixtures/pex_mim_layout.tcl` (one cap, a TopVia2/TopMetal2 bridge, a 4 × 40 µm
  TopMetal1 strip to the pin T): with `-mim 0` the cap is written `X0 T B.t0 cap_cmim`: on the port node,
  and the 40 µm strip gets no resistor at all;
- bank: all 34 top plates on the TANKP/TANKN port node; extresist's TANKP network ties the plates' TopVia2
  cuts to that node through 1.1 Ω/mΩ resistors and meshes the 14 µm street so coarsely that its bottom is
  0.03 Ω from the pin (the strip is 0.16 Ω): the current that crosses the street in the layout crosses
  nothing in the netlist (erasing the mimcc contact before extresist does not cure the street mesh:
  0.018 Ω, tried);
- core: the tail cap's TAIL pad, riser and bridge carry no R node (a dead end to extresist).
So, as the bank's `pex_bank_top.tcl` did (now generic, in the flow), the path is **computed** from the
drawn geometry with the deck's own typical values (TopMetal1 18, TopMetal2 11 mΩ/□, TopVia2 1.1,
TopVia1 2.2 Ω/cut, read from `ihp-sg13g2-extract.tech`). Magic writes the flat cell's geometry
(`gds write`, rectangles) in the same run; per cap (its MIM box from the `.ext`, its netlist line by its
top and bottom nodes):
- **plate**: the TopMetal1 plate inside the MIM, fed over the span of its TopVia2 cluster and drained
  evenly (Vmim contacts over the whole area): a strip of length L and width W, each side a_i beyond the
  cluster carrying a_i/L of the current, series R of the same loss ρ6/(3W)·Σa_i³/L²
  (ρ6·L/(3W) for a feed at one edge). 1-D: a compact cluster on a wide plate has a spreading term
  (~ρ6/π·ln(L/s) ≈ 0.02 Ω) this leaves out;
- **TopVia2** on the plate: R_TV2 / n; **TopMetal2** bridge: ρ7·(|dx|/H + |dy|/W) between the plate-side
  and the landing cut centroids (H × W the bridge's bounding box: exact for a straight bridge);
- **landing**: R_TV2 / n of the bridge's cuts outside every MIM (shared by the caps of one bridge), onto
  the TopMetal1 region they land on; a ladder along that region's longer side (ρ6·ds/W_eff, W_eff =
  area / length) through every landing to the **exit**: the pin, when the region holds the label of a
  pin of the cell (bank streets), else its TopVia1 cuts (R_TV1 / n) to the net's node where Magic had put
  the cap (core, seq: what lies below TopMetal1 stays extresist's, and extresist has no node on those
  risers: their R is not included).
The cap's top terminal moves to the path's first node; the wiring C stays where Magic put it (net C
check unchanged); the resistors are then subject to `-rmin` like any other (the default 1 Ω shorts most
of them: the sign-off netlists). Any other drawing (no TopVia2 bridge, a bridge landing nowhere, a
landing region with neither the pin nor a TopVia1) is an error naming the cap: the layout flow's cap
rule (docs/layout_flow.md) is what the model assumes.

| block | per cap (computed) | landing / exit |
|---|---|---|
| bank unit cap (11.29 µm) | plate 0.0007, 15 TopVia2 0.0733, TopMetal2 0.0120, landing 35 cuts 0.0314 (2 caps) Ω | 14 µm street, 0.1643 Ω bottom landing to pin |
| bank C_f (11.29 × 25.92 µm) | plate 0.0003, 36 TopVia2 0.0306, TopMetal2 0.0051, landing 84 cuts 0.0131 Ω | same street |
| core tail cap (45.06 × 29.5 µm) | plate 0.0019, 4 TopVia2 0.275, TopMetal2 0.0177, landing 4 cuts 0.275 Ω | 5 µm pad, 20 TopVia1 0.110 Ω |
| seq C1 (29.5 × 44.2 µm) | plate 0.0058, 1 TopVia2 1.1, TopMetal2 0.0228, landing 1 cut 1.1 Ω | pad 0.0206 Ω, 1 TopVia1 2.2 Ω |

Effect on the bank (tt; ss/wcs/85 °C in brackets; `-merge fingers -rmin 0.01`): MSB series R 1.640 Ω
without the paths (`-mim 0`), 1.864 Ω with them (1.885 → 2.109); the bank term in 1/Q_t at code 15
0.0098 → **0.0121** (0.0126 → **0.0152**, budget 0.016). Core: 0.68 Ω in series with the ~2 pF tail
cap (≈ 14 Ω at 2f₀), shorted by the default `-rmin 1` of the sign-off netlist, and `postlayout_core.tcl`
runs C only; seq: the 1.1/1.1/2.2 Ω survive `-rmin 1`, in series with C1 of an RC of tens of kΩ
(`postlayout_seq` post 104.37 / 142.46 / 78.16 ns at tt / sf −40 °C / fs 85 °C, 104.37 / 142.47 / 78.17
without the path: −0.01 ns). Test
(`tests/test_pex.tcl`): the fixture's path from the cap to T, 2.3857 Ω, against the drawn figures by hand
(2 × 1.1 + 0.0283 + 0.1543 = 2.3826 Ω plus a plate term within 0…0.006 Ω); `-mim 0` keeps Magic's form.

### Pre vs post layout, core at tt (`scripts/postlayout_core.tcl -form short`, `-rc 0`)

| | code 0 f GHz | code 15 f GHz | code 0 Vpp | tank net C (wiring, total) | M1 tank-side device C |
|---|---|---|---|---|---|
| schematic | 2.9525 | 2.1370 | 1.691 | — | 145.1 fF |
| post, old flow | 2.7523 (−200 MHz) | 2.0555 (−82) | 1.598 | 155.7 fF (`-rc 1`: 290.3) | 193.5 fF |
| post, now | **2.8477 (−105 MHz)** | **2.0953 (−42)** | 1.643 | 155.7 fF (both modes) | 149.6 fF |

(old-flow code 15 and the pre figures: blocks/core/README.md, same GDS; code 0 re-measured here.)
The remaining −105 MHz is the wiring (TANKP–TAIL 103.6 fF, the gencell's full-height columns) and the
drawn device form (+4.5 fF per device over the schematic, kit fringe term).

Other blocks with the new flow (`-rc 1` default, as the sign-off writes it; old figures from their
READMEs): seq pre-charge delay post 104.37 / 142.47 / 78.17 ns (tt / sf −40 °C / fs 85 °C; was
105.04 / 143.33 / 78.73); bias settle post 50.11 / 68.47 / 45.61 ns (tt / ss 85 °C / ff 85 °C; was
50.9 / 72.7 / 69.5), every postlayout_bias check passes.

## Run times

`tclsh tests/run_tests.tcl pex`: 20 s under `taskset -c 0,1` (3 generators, 13 extractions, 2 ngspice
decks). With the computed MIM paths (this session, `taskset -c 0,1`): `tclsh tests/run_tests.tcl layout`
125 passed, 0 failed, 519 s (bank 66 s, bias 66 s, core 117 s, seq 46 s, spiral 224 s); the MIM step
adds 0.3–1.5 s per extraction on the bank (measured -mim 1 vs 0) (the flat `gds write` and the Tcl model; bank 34 caps). Extraction
itself: 1–6 s per block. Before the bank (and the MIM step): layout 103 passed, 451 s (bias 68 s, core
112 s, seq 44 s, spiral 227 s); the core's short post-layout form takes 75 s now (39 s before: `-merge rows` has 24 pair
devices instead of 2; `-merge all` would bring it back at +10 MHz).

## Limits

- MIM top plates: computed, not extracted (section 4): 1-D plate and ladder models, straight bridges;
  nothing for Vmim or the MIM top electrode (no value in the kit); below a non-pin landing only what
  extresist has (no node on the core's/seq's risers).
- `-merge fingers` gives each instance the row's mismatch (Monte Carlo on an extracted netlist would
  average it over the fingers): use rows or all for mismatch runs.
- Coupling capacitors stay lumped on the nets' main nodes (only the substrate C is distributed over the
  resistor network), as ext2spice writes them.
- Finger merge recognises kit-gencell rows (contacted S/D columns, horizontal or vertical rows); any
  other MOS stays one device per finger. Dummies with S = D are not merged into rows.
- The kit's `cfrw/ng` makes the fringe C depend on how fingers are grouped into instances: drawn rows
  (default) vs the schematic's single instance differ by 0.4 fF per extra instance.
