# blocks/core — Ablo oscillator core

`xschem/core.sch` / `core.sym` (subckt `core TANKP TANKN VDD VSS IBIAS EN_TAIL`), sized from
docs/hand_analysis.md sections 2 and 4. Devices: sg13_lv_nmos/pmos and cap_cmim only.

| device | role | size |
|---|---|---|
| M1, M2 | NMOS-only cross-coupled pair, drains = TANKP/TANKN | 240 µm / 0.13 µm, 120 fingers each |
| MT | tail | 100 µm / 1 µm, 20 fingers |
| MR | mirror reference (diode, IBIAS in) | 5 µm / 1 µm (1:20, nominal IBIAS 107.5 µA → 2.15 mA) |
| CT | tail capacitor, TAIL–VSS | cap_cmim 36.46 × 36.46 µm ≈ 2.0 pF |
| MGN/MGP | transmission gate IBIAS→tail gate GT (closed when EN_TAIL high) | 2 µm / 0.13 µm |
| MPD | pulls GT to VSS when EN_TAIL low (tail off) | 1 µm / 0.13 µm |
| MIP/MIN | ENB inverter | 1 / 0.5 µm, 0.13 µm |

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

## Interface to the real bias (issue 4): the mirror stays 1:20
The 107.5 µA above (and in scripts/run_core_benches.tcl, an ideal source) was the hand-analysis design
point. The bias block (blocks/bias, addendum A) delivers ≈ 81 µA at tt/27 °C and was levelled against this
very 1:20 mirror: its ceiling case is ff/bcs/1.32 V/85 °C. At the top level (blocks/ablo_top, real bias, real
sequencer, clock-buffer load; bench cace/templates/tb_top_static.sch, short set) the tail current measured
through the spiral centre tap is 1.70 mA at tt/27 °C/1.2 V, 1.61 mA at ss/wcs/wcs/1.08 V/85 °C and 2.33 mA at
ff/bcs/bcs/1.32 V/85 °C (i_core ≤ 2.4 mA: 2.8 % margin; i_active there 2.99 mA against 3 mA). A larger ratio
breaks i_core and i_active at the fast hot corner, a smaller one the swing, so the ratio is kept; the gap is
closed by measuring with the real bias (full-matrix figures in blocks/ablo_top/README.md). The rows band_*,
swing, i_core are now of record on the top bench; this block bench stays as the core's own short check.
