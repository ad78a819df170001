# Ablo — duty-cycled 2.4 GHz LC oscillator on IHP SG13G2

Ablo is the local oscillator of a wake-up-receiver testbed: an LC oscillator with an on-chip square
spiral (our own, on TopMetal2 with a TopMetal1 underpass) and a 4-bit binary MIM capacitor bank
covering 2.30–2.55 GHz at every corner, a cross-coupled core on a mirrored tail from a constant-gm
bias, a clock buffer to a rail-to-rail `CLK`, and an enable sequencer that pre-charges the bias
before it releases the tail. It is switched on by `EN` for a few hundred nanoseconds per listen
window, so what matters beyond frequency and phase noise is how fast it settles after `EN` rises
and how little it draws when `EN` is low. The specification is `spec/ablo_spec.tcl`
(milestone 1, reasons in `docs/hand_analysis.md`); the measured table is `docs/datasheet.md`.

## Set-up on a fresh machine (two commands)
```
make          # the main job: top layout sign-off, post-layout benches, full-matrix datasheet, sign-off report
make test     # the CI short form (.ci/run): every test, prints each stage's time, ends "N passed, N failed"
```
Both check the tools first (`make tools` says which one is missing) and make the project venv (`.venv`,
CACE 2.13.0 and its dependencies pinned in `requirements.txt`). `make help` lists every target.

- `make` writes `docs/datasheet.md` (every spec row: worst value, corner, limit, the brief's figure, margin,
  post-layout worst, and the bench of record as a link), the plots `docs/top_*.png`, `docs/signoff.md`
  (DRC per tool and rule, LVS by both tools, extraction, spec rows schematic vs post-layout, Monte Carlo
  statistics, planted faults) and the table below. It prints which run of how many it is at and the time
  taken. It exits non-zero when a step fails **or a spec row fails**: see "Open" below.
  Measured from a clean clone (43d2b51, 2026-12-16) as one command: **118 min 28 s** wall, main job 7080 s (top
  sign-off, post-layout short set, full-matrix datasheet 5812 s with its plain-ngspice matrix 5634 s for 1 302 runs and
  CACE short set 126 s, sign-off report 573 s), on the 8-core machine shared with other work (6 cores for its last
  hour); it exits 1 because spec rows fail (the table below), every step ran.
- `make test` on 2 cores (`CI=true taskset -c 0,1 bash .ci/run` from a clean clone of 2ec5323, 2026-12-16, the
  other cores idle): **31 min 28 s**, 306 passed, 0 failed, 7 known-open (printed as OPEN, listed by name; each turns
  into a FAIL the day it passes); 36 min 7 s from a clean clone of 2d73b23 while a `make` used the other 6 cores.
  The runner prints every stage's time at the end.

## Layout

![ablo_top layout: the spiral on top, core and bank under its ports, clock buffer, bias and sequencer to the right](docs/ablo_top_layout.png)

ablo_top, 256.06 × 468.35 µm = 0.11993 mm² (bounding box of the GDS with guard rings; limit 0.12 mm²),
rendered from the GDS by KLayout in batch (`make layout-png`). Floorplan, symmetry and sign-off:
`blocks/ablo_top/README.md`; every block's own layout section in `blocks/<block>/README.md`.

## Pinout (`blocks/ablo_top/xschem/ablo_top.sym`)
| pin | dir | layout | what |
|---|---|---|---|
| `EN` | in | Metal3, right edge | duty-cycle gate: high = oscillate; low = everything off (row i_off) |
| `BAND[3:0]` | in | Metal3, left edge | 4-bit band select, binary-weighted MIM bank, code 0 = highest frequency |
| `VDD` | supply | TopMetal2 strap, right edge (and the spiral centre tap) | 1.2 V ± 10 %, −40 to 85 °C |
| `VSS` | supply | Metal4 spine, left edge | ground, guard rings |
| `TANKP`, `TANKN` | inout | TopMetal1 at the tank plates | the differential tank (DC level VDD through the centre tap) |
| `CLK` | out | Metal3, right edge | CMOS clock from the tank, rail to rail, stated load 20 fF (blocks/clkbuf/README.md) |

## Datasheet (summary; written by `make`, full table and plots in [docs/datasheet.md](docs/datasheet.md))
<!-- datasheet:begin -->

| row | limit | brief | worst, schematic (full set) | status | worst, post-layout (short set) |
|---|---|---|---|---|---|
| spiral_L | 1.8 .. 2.4 nH | 1.8-2.4 nH | 2.12704 nH (-40C (3 values)) | **PASS** | not run post-layout |
| spiral_Q | >= 10 | >= 8 | 11.3194 (85C (3 values)) | **PASS** | not run post-layout |
| spiral_SRF | >= 7.2 GHz | >= 7.2 GHz | 28.3659 GHz (85C (3 values)) | **PASS** | not run post-layout |
| band_lo | <= 2.30 GHz | 2.30-2.55 GHz covered | 2.29718 GHz (ss_bcs_bcs_1.32V_-40C_L0.95 (441 values)) | **PASS** | 2.19620 GHz at ff_bcs_bcs_1.32V_-40C_L0.95 (PASS) |
| band_hi | >= 2.55 GHz | 2.30-2.55 GHz covered | 2.93284 GHz (ff_wcs_bcs_1.08V_85C_L1.05 (441 values)) | **PASS** | 2.64818 GHz at ss_wcs_wcs_1.08V_85C_L1.05 (PASS) |
| band_step | <= 70 MHz | (not in brief) | 74.600 MHz (ss_wcs_wcs_1.08V_85C_L1.05 (8 values)) | **FAIL** | not run post-layout |
| i_core | <= 2.4 mA | <= 2.0 mA | 2.3328 mA (ff_bcs_bcs_1.32V_85C_L0.95_c15 (997 values)) | **PASS** | 2.3283 mA at ff_bcs_bcs_1.32V_85C_L1_c0 (PASS) |
| i_active | <= 3.0 mA | <= 3 mA | 2.7926 mA (ff_bcs_bcs_1.32V_85C_L1_c0 (997 values)) | **PASS** | 2.6179 mA at ff_bcs_bcs_1.32V_85C_L1_c0 (PASS) |
| i_off | <= 1.0 uA | <= 1 uA | 0.20638 uA (ff_typ_typ_1.32V_27C_L1 (144 values)) | **PASS** | 0.20638 uA at ff_typ_typ_1.32V_27C_L1 (PASS) |
| i_avg | <= 32 uA | (not in brief) | 27.1989 uA (ff_bcs_bcs_1.32V_85C_L1_c15 (55 values)) | **PASS** | 28.0154 uA at ff_bcs_bcs_1.32V_85C_L1_c15 (PASS) |
| t_settle_f | <= 250 ns | <= 250 ns | 194.42 ns (ss_wcs_wcs_1.08V_-40C_L1_c15 (55 values)) | **PASS** | 182.84 ns at sf_wcs_wcs_1.08V_-40C_L1_c15 (PASS) |
| t_settle_a | <= 250 ns | <= 250 ns | 213.98 ns (ss_wcs_wcs_1.08V_-40C_L1_c15 (55 values)) | **PASS** | 185.37 ns at sf_wcs_wcs_1.08V_-40C_L1_c15 (PASS) |
| swing | >= 0.6 Vpp | >= 0.6 Vpp | 0.4957 Vpp (ss_wcs_wcs_1.08V_85C_L0.95_c15 (997 values)) | **FAIL** | 0.4364 Vpp at ss_wcs_wcs_1.08V_85C_L0.95_c15 (FAIL) |
| duty_mc | 47 .. 53 % | 50 +/- 3 % | 46.671 % (mc_seed20_c8 (35 values)) | **FAIL** | 0 % at mc_seed1_c8 (FAIL) |
| duty_corner | 47 .. 53 % | (not in brief) | 0 % (tt_bcs_wcs_1.08V_-40C_L1.05_c0 (187 values)) | **FAIL** | 0 % at ff_bcs_bcs_1.32V_-40C_L0.95_c15 (FAIL) |
| pn_1m | <= -100 dBc/Hz | <= -100 dBc/Hz | -121.83 dBc/Hz (ss_typ_wcs_1.08V_85C_c15 (3 values)) | **PASS** | not run post-layout |
| area | <= 0.12 mm2 | <= 0.12 mm2 | 0.11993 mm2 (ablo_top (1 values)) | **PASS** | 0.11993 mm2 at ablo_top (PASS) |
<!-- datasheet:end -->

## Open (measured, not hidden)
The datasheet and `docs/signoff.md` print every failing row; in short:
- **Clock buffer after layout** (issue 5): on the extracted ablo_top the tank oscillates but `CLK` does not
  toggle (duty rows post-layout: 0 %). Rev B's self-biased stages tolerate ~1–2 fF per node; the layout adds
  8–15 fF. Four rev C studies (self-biased ×2–×3, CML + class-A converter, AC-coupled comparator, mirror-biased
  CS stages; `blocks/clkbuf/README.md`, decks in `blocks/clkbuf/explore/`) all skip cycles at ss −40 °C 1.08 V
  with 10 fF per node within the 0.45 mA left in the 3 mA budget. A fifth study (part 5, `explore/revc_split.tcl`)
  found a candidate that passes the whole block matrix (135 runs, duty 50.3–52.2 %) and 30 MC seeds (σ 0.55 %) at
  5 fF per node, but fails at 6–7 fF. That candidate is now the block **`clkbuf_c`** (rev C): a compact floorplan holds
  its signal nodes to 2.6–5.8 fF; KLayout/Magic DRC 0, KLayout and Netgen LVS match; after extraction CLK toggles every
  cycle with duty 49.96–51.58 % at typical, ss/sf/fs 1.08 V 2.6 GHz and MC; schematic full block matrix 47.71–50.64 %
  (225 runs), 30 MC σ 0.65 %. A trial swap into ablo_top (branch, measured; blocks/clkbuf_c/README.md) signs off
  (DRC 0, LVS match, same area) and CLK toggles every cycle before and after layout, but the duty rows read 45.4–46.5 %
  because rev C's duty loop settles in ~100 ns and the static bench reads at 28–42 ns (49.9 % at 86–100 ns), i_avg
  reads 46.8 µA (> 32: an off-time current tail) and i_active 2.9958 mA (limit 3.0). Those three are the open work.
- **swing** below 0.6 Vpp at code 15 at the slow corner (ss/wcs/85 °C/L −5 %, tank at ~2.09 GHz, below the band
  of use): schematic and post-layout; the tail cannot grow (i_core at ff 85 °C is at 2.33 of 2.4 mA). The tank study
  (`docs/tank_study.md`) finds no tank sizing that closes it without current or area (the tail's 1.45:1 corner spread
  is the largest term; ideal bank switches would give 0.625/0.556 Vpp); in the band of use the least swing is
  0.651 Vpp (schematic) / 0.679 Vpp (post-layout). Decision for the spec owner: the row's conditions, or a new
  amplitude-regulated tail block.
- **band_step** 74.6 MHz > 70 MHz at ss/wcs/85 °C/L +5 %: the bank was widened so the post-layout band still
  reaches 2.55 GHz (measured post-layout band_hi 2.648 GHz); a 4-bit binary bank cannot give both there
  (`blocks/ablo_top/README.md`, band centring). The tank study measured more failing corners than the full matrix
  runs at every code (75.2 MHz at ss/wcs/wcs/1.32 V/85 °C/L +5 %; post-layout 73.4 MHz) and no bank that meets 70 MHz
  with coverage in both views; with coverage signed off after layout only, a bank with an 11.0 µm unit measured
  ≤ 66 MHz in both views. Decision for the spec owner.
- The bank's loss term at ss/85 °C post-layout (0.0171 against its 0.016 hand budget), a block budget, not a spec row.
- **CLK before layout**: the full matrix finds CLK skipping cycles at code 0 (tank at 2.94–3.15 GHz, above the band
  of use, where the spec still asks CLK to toggle) at 11 corners, all at 1.08 V, mostly −40 °C; over 30 Monte Carlo
  seeds duty_mc reads 46.67 … 52.65 % (seed 20 below 47 %). Seed 30's earlier "24 CLK rises in 23 tank cycles" was the
  bench (a tank crossing sampled on its window edge; tb_top_static now counts each edge kind from half a period
  before its first edge): it reads 24/24. The clock buffer's own bench also misses at ff −40 °C 1.08 V, 0.6 V,
  2.6 GHz (44.85 %).
- band_lo passes the schematic full matrix by 2.8 MHz (2.2972 GHz at ss/bcs/bcs/1.32 V/−40 °C/L −5 %).

## Status of the parts
| part | where |
|---|---|
| specification table, hand analysis (milestone 1) | `spec/ablo_spec.tcl`, `docs/hand_analysis.md` |
| spec checker (every figure, measured vs limit) | `scripts/check_spec.tcl` |
| spiral: model, π-model, Y11 bench, layout with centre tap, DRC, LVS as the kit's `inductor3` | `blocks/spiral/README.md`, `scripts/spiral_model.tcl` |
| blocks: core, bank, bias, seq (XSPICE reference + transistor level), clkbuf | `blocks/<block>/README.md`: schematic, benches, layout, pre vs post layout |
| clock buffer rev C (`clkbuf_c`): schematic, full block matrix, layout signed off, post-layout bench; not yet in ablo_top | `blocks/clkbuf_c/README.md`, `tests/test_clkbuf_c.tcl`, `tests/test_layout_clkbuf_c.tcl` |
| ablo_top: schematic, benches of record (static, start-up, off), plain-ngspice and CACE runners | `blocks/ablo_top/README.md`, `cace/ablo_top.yaml`, `cace/templates/tb_top_*.sch` |
| phase noise (`.noise`, trnoise check, Leeson) | `docs/phase_noise.md`, `cace/templates/tb_noise.sch` |
| layout flow, extraction | `docs/layout_flow.md`, `docs/pex.md`, `scripts/signoff_block.tcl`, `scripts/signoff_top.tcl` |
| planted faults (`make faults`) | `faults/<name>/fault.tcl`: what is planted, the check that must fail, its message |

## Re-running one piece by hand
Every run of a bench of record keeps its deck in its own folder, with the kit's `.spiceinit` beside it, so one
bench at one corner re-runs by hand with plain ngspice (the corner is in the folder name and in the deck's
`.lib`/`.temp`/`.param` lines; edit them to move the corner):
```
cd build/top/full/runs/RUN_plain/parameters/A_edges/run_ss_wcs_wcs_1.08V_85C_L1.05_c0
PDK=ihp-sg13g2 ngspice -b tb_top_static.spice                      # band_hi corner, code 0: f, Vpp, currents, duty
tclsh scripts/run_top_benches.tcl --short --sets static_typ        # one parameter of the short set, from the template
```
Other pieces:
```
tclsh scripts/spiral_model.tcl geometry/spiral.tcl --segments     # model figures, one per line
tclsh scripts/spiral_bench.tcl                                     # Y11 bench at -40/27/85 C
tclsh scripts/check_spec.tcl build/spiral/results.tsv --rows spiral_L,spiral_Q,spiral_SRF
make spiral-layout                                                 # GDS, both DRCs, layout check, LVS, extraction
make layout BLOCK=seq                                              # a block's layout sign-off (docs/layout_flow.md)
tclsh scripts/run_clkbuf_benches.tcl --block clkbuf_c --short       # clock buffer rev C's short-form benches (--block clkbuf: rev B)
make faults                                                        # every planted fault must be caught
tclsh tests/run_tests.tcl spiral                                   # the tests whose file name contains "spiral"
```

## Tools it was run with
ngspice-45, xschem 3.4.7, Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8, Tcl 8.6, CACE 2.13.0 (venv),
IHP SG13G2 open PDK at `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to `/opt/pdk`; the Makefile forces
`PDK := ihp-sg13g2` whatever the environment says).

## Repository
```
blocks/<block>/   xschem/ (sch, sym)  layout/ (generator)  README.md
geometry/         spiral.tcl: the one spiral geometry, read by model and layout
cace/             CACE datasheet + templates/ (benches of record)
scripts/          model, runners, spec checker, sign-off wrappers (Tcl)
spec/             ablo_spec.tcl: the specification table
faults/           planted faults: override + the check that must catch it (make faults)
tests/            run_tests.tcl, test_*.tcl; cases/ (ours), fixtures/refs (copied by make refs)
docs/             hand analysis, datasheet (generated), reports
```
Generated output goes to `build/` and is never committed.
