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
  taken. It exits non-zero when a step fails **or a spec row fails**: see "Open" below. MAIN_JOB_TIME
- `make test` on 2 cores (`taskset -c 0,1 bash .ci/run` from a clean clone): CI_TIME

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
<!-- datasheet:end -->

## Open (measured, not hidden)
OPEN_ITEMS

## Status of the parts
| part | where |
|---|---|
| specification table, hand analysis (milestone 1) | `spec/ablo_spec.tcl`, `docs/hand_analysis.md` |
| spec checker (every figure, measured vs limit) | `scripts/check_spec.tcl` |
| spiral: model, π-model, Y11 bench, layout with centre tap, DRC, LVS as the kit's `inductor3` | `blocks/spiral/README.md`, `scripts/spiral_model.tcl` |
| blocks: core, bank, bias, seq (XSPICE reference + transistor level), clkbuf | `blocks/<block>/README.md`: schematic, benches, layout, pre vs post layout |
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
