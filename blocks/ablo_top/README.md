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

**Spiral symbol (temporary):** `blocks/spiral/xschem/spiral_ct.sym` is a minimal primitive symbol made here
(format `@name @pinlist spiral_ct`, pins LA LB CT SUB), until the spiral engineer's own spiral_ct.sym with the
drawn tap is merged; replace it then (same pins).

`xschem/xschemrc` adds the block folders to xschem's path (CACE netlists the DUT in this folder with it).

## Benches of record (cace/templates/, headers define every measure)
| bench | rows | what |
|---|---|---|
| `tb_top_static.sch` | band_lo, band_hi, band_step, swing, i_core, i_active, duty_corner, duty_mc | EN held high from the DC point, 0.2 pC kick, 40 ns at ≤ 5 ps; f, Vpp, centre-tap (tail) current, VDD current, CLK duty (20 fF load) over 24 periods after 28 ns |
| `tb_top_startup.sch` | t_settle_f, t_settle_a, i_avg | from the off state, EN 400 ns of a 40 µs period (1 %); final = last 100 ns of the window; per-cycle frequency (rising zero crossings) within 0.1 %, per-cycle Vpp within 10 %; i_avg = charge over 0–430 ns + off current for the rest of the period |
| `tb_top_off.sch` | i_off | EN low, operating point, VDD current (27 °C row, 85 °C for information) |

Runners (both read the same template files, substitute `CACE{...}` the same way and compute rows with the same
code, scripts/lib/top_bench.tcl):
```
tclsh scripts/run_top_benches.tcl --short -j 2     # CI short set (= the parameters of cace/ablo_top.yaml)
tclsh scripts/run_top_benches.tcl --full -j 8      # the full matrix (make), reasons for the reduction in its header
tclsh scripts/run_top_cace.tcl -j 2                # CACE on cace/ablo_top.yaml (the short set)
tclsh scripts/check_spec.tcl build/top/short/results.tsv
tclsh tests/run_tests.tcl top                      # both short sets, figure-by-figure comparison, spec check
tclsh faults/run_faults.tcl tail_mirror_oversized  # planted fault: MT 1:20 -> 1:30, i_core/i_active must fail
```

MEASURED_SECTION
