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
make          # the main job: runs the benches of record and writes docs/datasheet.md
make test     # the CI short form: every test, ends with "N passed, N failed"
```
`make test` from a clean clone took 5 min 37 s on 8 cores (86 passed, 0 failed, 1 skipped: the
clock buffer's duty, a known-open requirement printed as OPEN). The longest stages: spiral layout
sign-off 104 s, core benches 80 s, clock buffer 70 s, planted faults 53 s. A full 2-core
(`taskset -c 0,1`) run after the one-thread-per-ngspice fix is still to be timed end to end.

Both make the project venv (`.venv`, CACE 2.13.0 and its dependencies pinned in
`requirements.txt`) and check the tools first (`make tools` says which one is missing). CACE is
served under its own name at the pinned version; no substitute package was needed.
`make help` lists every target. `.ci/run` runs `make test`.

## Pinout
| pin | dir | what |
|---|---|---|
| `EN` | in | duty-cycle gate: high = oscillate, low = everything off (off-current row) |
| `BAND[3:0]` | in | 4-bit band select, binary-weighted cap bank, code 0 = highest frequency |
| `VDD`, `VSS` | supply | 1.2 V ± 10 %, −40 to 85 °C |
| `TANKP`, `TANKN` | out | the differential tank |
| `CLK` | out | CMOS clock from the tank, rail to rail |

## Status
| part | state |
|---|---|
| specification table, hand analysis (milestone 1) | `spec/ablo_spec.tcl`, `docs/hand_analysis.md` |
| spec checker | `scripts/check_spec.tcl` (results format in its header) |
| spiral: model, π-model (+ centre-tapped), Y11 bench (CACE + plain ngspice), layout, DRC (KLayout + Magic), layout with the centre tap drawn (cell `spiral_ct`), layout check, LVS (the kit's 3-terminal `inductor3` device), 3-terminal RC extraction, top-level symbol `spiral_ct.sym`, 3 planted faults | `scripts/spiral_model.tcl`, `blocks/spiral/` (its README says how each step runs) |
| core + bank (`blocks/core`, `blocks/bank`) | schematics and a short-form tank bench (`scripts/run_core_benches.tcl`): band, step, core current and swing pass at typical + extremes with the centre-tapped spiral model; not yet on the datasheet |
| bias + sequencer (`blocks/bias`, `blocks/seq`) | schematics, PVT bench (135 points) and XSPICE-vs-transistor equivalence (`scripts/run_bias_benches.tcl`) |
| clock buffer (`blocks/clkbuf`) | rev B schematic and benches (spec conditions: duty at 2.25–2.60 GHz, toggle check at 2.85–2.95 GHz): duty 44.85–52.01 % over 45 corners × 5 inputs (1 of 225 out: ff −40 °C 1.08 V 0.6 V 2.6 GHz), MC 47.9–51.0 % (30 seeds), ≤ 0.268 mA, tank ≤ 7.2 fF/side; CLK toggles every cycle at 2.95 GHz with a code-0 swing of 0.35 V (10 corners at 1.08 V). Rev C (post-layout fix) not reached: sizing study in blocks/clkbuf/README.md (part 2: a CML front end with a class-A converter does not fit 0.45 mA at 10 fF per node). Laid out (90.5 × 99.3 µm, `make layout BLOCK=clkbuf` clean) but **fails post-layout** (stages tolerate ~1 fF per node, layout adds 8–15 fF; blocks/clkbuf/README.md). Known-open checks in `make test` |
| layout flow + sequencer layout | `scripts/lib/layout.tcl`, `scripts/signoff_block.tcl` (`make layout BLOCK=seq`: GDS, KLayout + Magic DRC, KLayout + Netgen LVS, R/C extraction), `docs/layout_flow.md`; `blocks/seq` laid out and signed off, post-layout delay in its window (`blocks/seq/README.md`, Layout) |
| cap bank layout | `blocks/bank/layout/bank_layout.tcl` (unit-cap rows, `make layout BLOCK=bank` signs off), `make postlayout-bank` (Q, per-bit R, tank bench pre vs post; `blocks/bank/README.md`, Layout) |
| ablo_top (`blocks/ablo_top`, issue 4) | schematic + benches of record `cace/templates/tb_top_{static,startup,off}.sch`, plain-ngspice and CACE runners on the same templates, short set in `make test`, full matrix in `make` (not yet run: ~1 h on 8 free cores); bank re-sized for post-layout band centring. Short set: all rows pass but band_step (74.7 MHz at ss/wcs/85 °C/L+5 %) and swing (0.52 Vpp at code 15, 2.1 GHz, below the band), both known-open; `blocks/ablo_top/README.md` |
| ablo_top layout | not yet (issue 5); rows without a bench of record (pn_1m, area) show hand estimates, marked as such |

The spiral at the design point (n 3, w 12 µm, s 5 µm, d_out 196 µm, TopMetal2 over a TopMetal1
underpass and leads, centre tap drawn): L 2.13 nH, Q 13.3 at 27 °C and 11.3 at 85 °C, SRF 28 GHz (Y11
bench), 256 × 268 µm with its guard frame. `docs/datasheet.md` has the measured rows (regenerate it with
`make datasheet` after a spiral change).

## Re-running one piece by hand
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
