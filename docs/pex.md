# Post-layout extraction (`scripts/pex_magic.tcl`)

```
tclsh scripts/pex_magic.tcl -gds build/core/core.gds -topcell core -pins "TANKP TANKN VDD VSS IBIAS EN_TAIL" \
      -out build/core/pex/core_pex.spice [-rc 1|0] [-rmin 1] [-merge rows|all|none]
tclsh tests/run_tests.tcl pex          # regression (minimal case + seq + core), 18 s on 2 cores
```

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
Reading: `-rmin 1` is identical to all resistors (f to 0.1 MHz, Vpp, I) at 2.9× the speed; `-rmin 5` and
dropping VSS/VDD resistance move Vpp by +0.5–0.7 % and the current by +1 % (VSS resistance degenerates
the tail mirror), so the default is 1 Ω. R itself costs −0.8 MHz and −1.4 % Vpp against C only.
`-rc 1` is now 1.5× the C-only time (was 27×); `-merge all` is the fastest C-only form (+10 MHz: the
kit's fringe C once per device, the schematic's form). A whole-oscillator transient of ~300 ns scales
from these 110 ns: ≈ 5.5 min with `-rc 1`.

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

`tclsh tests/run_tests.tcl pex`: 18 s under `taskset -c 0,1` (2 generators, 8 extractions). Extraction
itself: 1–3 s per block. `tclsh tests/run_tests.tcl layout` (layout_bias, layout_core, layout_seq,
spiral_layout) under `taskset -c 0,1`: 103 passed, 0 failed, 451 s (bias 68 s, core 112 s, seq 44 s,
spiral 227 s); the core's short post-layout form takes 75 s now (39 s before: `-merge rows` has 24 pair
devices instead of 2; `-merge all` would bring it back at +10 MHz).

## Limits

- Coupling capacitors stay lumped on the nets' main nodes (only the substrate C is distributed over the
  resistor network), as ext2spice writes them.
- Finger merge recognises kit-gencell rows (contacted S/D columns, horizontal or vertical rows); any
  other MOS stays one device per finger. Dummies with S = D are not merged into rows.
- The kit's `cfrw/ng` makes the fringe C depend on how fingers are grouped into instances: drawn rows
  (default) vs the schematic's single instance differ by 0.4 fF per extra instance.
