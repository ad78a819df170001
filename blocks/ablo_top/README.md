# blocks/ablo_top — the whole oscillator at schematic level (issue 4)

`xschem/ablo_top.sch` + `ablo_top.sym` (subckt `ablo_top EN BAND[3] BAND[2] BAND[1] BAND[0] VDD VSS TANKP TANKN CLK`).

| pin | dir | what |
|---|---|---|
| `EN` | in | high = on. EN → sequencer: `EN_B` at once (bias and clock buffer on), `EN_TAIL` after the pre-charge |
| `BAND[3:0]` | in | 4-bit bus (BAND[3] = MSB), 1 = bank capacitor on, code 0 = highest frequency; netlisted as BAND[3] BAND[2] BAND[1] BAND[0] |
| `VDD`, `VSS` | supply | 1.2 V ± 10 % |
| `TANKP`, `TANKN` | inout | the tank (pair drains, bank, spiral LA/LB, clock-buffer inputs) |
| `CLK` | out | clock buffer output |

Instances: `x_seq` (blocks/seq), `x_bias` (blocks/bias, `IBIAS_OUT` → core `IBIAS`), `x_core` (blocks/core,
`EN_TAIL` from the sequencer), `x_bank` (blocks/bank, B0..B3 = BAND[0..3]), `x_clk` (blocks/clkbuf, used as is,
`EN` = `EN_B`), `XL1` (the spiral model `spiral_ct LA LB CT SUB`: LA = TANKP, LB = TANKN, CT = VDD, SUB = VSS).
No ideal element: the blocks hold only sg13_lv_nmos/pmos, cap_cmim and rppd; the spiral is our own model
(the allowed exception). Every bench `.include`s the model file
(`tclsh scripts/spiral_model.tcl geometry/spiral.tcl --subckt-ct OUT --temp T`, L halves scaled for the
±5 % margin corners by scripts/lib/top_bench.tcl).

**Spiral symbol:** `blocks/spiral/xschem/spiral_ct.sym` is the spiral block's own (primitive, pins LA LB CT SUB;
in LVS it resolves to `spiral_ct_lvs.spice`, whose third port is LC); the temporary one of this branch is gone.

`xschem/xschemrc` adds the block folders to xschem's path (CACE netlists the DUT in this folder with it).

## Benches of record (cace/templates/, headers define every measure)
| bench | rows | what |
|---|---|---|
| `tb_top_static.sch` | band_lo, band_hi, band_step, swing, i_core, i_active, duty_corner, duty_mc | EN held high from the DC point, 0.2 pC kick, 42 ns at ≤ 5 ps; f, Vpp, centre-tap (tail) current, VDD current, CLK duty (20 fF load) over 24 periods after 28 ns. Duty rows only where the tank is at 2.25–2.60 GHz (spec conditions); elsewhere CLK must toggle on every cycle (else the row fails) |
| `tb_top_startup.sch` | t_settle_f, t_settle_a, i_avg | from the off state, EN 400 ns of a 40 µs period (1 %), ≤ 20 ps step; **final** = mean over the last 100 ns of the EN window (EN+300…EN+400 ns); per-cycle frequency from consecutive rising zero crossings of TANKP−TANKN, t_settle_f = end of the last cycle off final by > 0.1 %; per-cycle Vpp, t_settle_a = end of the last cycle off final by > 10 %; i_avg = charge over 0–430 ns + the current 20–25 ns after EN fell (still decaying: an upper bound, checked) for the rest of the 40 µs period. A core that does not start (< 50 cycles) fails both settling rows with "core did not start after EN" |
| `tb_top_off.sch` | i_off | EN low, operating point, VDD current (27 °C row, 85 °C for information) |

Runners (both read the same template files, substitute `CACE{...}` the same way and compute rows with the same
code, scripts/lib/top_bench.tcl; the blocks are taken as they are in the tree, clkbuf included):
```
tclsh scripts/run_top_benches.tcl --short -j 2     # CI short set (= the parameters of cace/ablo_top.yaml)
tclsh scripts/run_top_benches.tcl --full           # the full matrix (make), all cores, reasons for the reduction in its header
tclsh scripts/run_top_cace.tcl -j 2 [--sets P,..]  # CACE on cace/ablo_top.yaml (the short set, or some of its parameters)
tclsh scripts/check_spec.tcl build/top/short/results.tsv
tclsh tests/run_tests.tcl top                      # plain short set + CACE subset, figure-by-figure comparison, spec check
tclsh scripts/make_datasheet.tcl [--form short]    # make: spiral + top benches, docs/datasheet.md + plots
tclsh faults/run_faults.tcl pair_width_cut tail_mirror_oversized
```

## Short set (CI) and full set, with reasons
Short set = the parameters of `cace/ablo_top.yaml` (30 runs), per row typical + the two extremes:
| row(s) | typical | extremes and why |
|---|---|---|
| band_lo, band_step | tt codes 0 7 8 15 | ff/bcs/bcs/1.32 V/−40 °C/L −5 % codes 14 15 (least C: highest code-15 frequency) |
| band_hi, band_step | (same) | ss/wcs/wcs/1.08 V/85 °C/L +5 % code 0 (most C) and codes 4 5 (step ∝ f³·L·ΔC: the largest in-band step is at the top band edge of this corner; measured at all 16 codes) |
| swing | tt | ss/wcs/wcs/1.08 V/85 °C/L −5 % code 15 (least tail current, lowest Q and Rp) |
| i_core, i_active | tt | ff/bcs/bcs/1.32 V/85 °C code 0 (highest bias current) |
| duty_corner, duty_mc | tt codes 7 8 | sf/typ/typ/1.08 V/85 °C code 8 (the buffer's trip-point skew corner) + the in-band codes above; MC 5 fixed seeds (tt_mismatch, code 8, 2.43 GHz) |
| t_settle_f/a, i_avg | tt code 15 | sf/wcs/wcs/1.08 V/−40 °C (longest sequencer pre-charge), ff/bcs/bcs/1.32 V/85 °C (most current) |
| i_off | tt 1.2 V | tt/ss/ff × 1.08/1.2/1.32 V at 27 °C (leakage worst at ff 1.32 V); ff 1.32 V 85 °C for information |

Full set (`make`, scripts/run_top_benches.tcl --full): all 405 PVT corners (MOS tt/ss/ff/sf/fs × CAP × RES
typ/bcs/wcs × 1.08/1.2/1.32 V × −40/27/85 °C) at the band edges (code 15 at L −5 %, code 0 at L +5 %), all 16
codes at the corners that bound each row plus typical, 30 fixed-seed MC (static codes 0/8/15, start-up
code 15), start-up at every MOS corner × {wcs 1.08 V, bcs 1.32 V} × {−40, 85 °C}, off current at all 135
corners × 27/85 °C: ~1 250 runs, ~25 000 CPU-s (static ~20 s, start-up ~90 s, off ~2 s a run) = about an
hour on 8 free cores. Reduction reason: every code at every corner would be 19 440 static runs (~110
CPU-hours); the band edges bound band_lo/band_hi at every corner and the steps grow monotonically toward
the corner with most L and C, where all codes run.

MEASURED_SECTION
