# blocks/clkbuf — clock buffer (rev B, schematic level; duty row still open at 2.85 GHz / 1.08 V)

Converts the tank (TANKP/TANKN, common mode at VDD, 0.15–0.6 V single-ended amplitude, 2.25–2.85 GHz) to a CMOS
clock CLK. Pins `TANKP TANKN EN CLK VDD VSS` (EN high = on; EN low = every branch open). 53 devices:
17 sg13_lv_nmos, 17 sg13_lv_pmos, 11 cap_cmim, 8 rppd; no ideal element.

Files: `xschem/clkbuf.sch` + `.sym` (block), `xschem/tb_duty.sch` (bench; ideal sources only there),
`scripts/run_clkbuf_benches.tcl` (runner, `--short` for CI), `tests/test_clkbuf.tcl`. Output in `build/clkbuf/`.

## Topology and sizes (L = 0.13 µm unless stated)
1. **Bias, Vt-referenced** (rev A's rppd-from-VDD bias gave 0.46× the current at ss −40 °C 1.08 V that it gave at
   ff 85 °C 1.32 V: too little gain where it is needed, too much current where the budget binds).
   Mbs (P 1 µm, gate ENB) feeds two matched rppd 0.5×500 µm: Rin into M1 (N 1/1 µm diode) ∥ Rv (rppd 0.5×800 µm),
   Rin2 into nv, where M1b (copy of M1) sinks I(M1) and the diode Mo (N 1/1 µm) takes the rest:
   I(Mo) = I(Rin2) − I(M1) = Vgs(M1)/Rv — the VDD terms cancel: 1.0–1.2 µA over the corners (DC sweep).
   Mob (N 2/1 µm) mirrors it into the PMOS diode Mbp (0.2 µm) → bias `pb` (Cpb 5×5 µm to VDD).
2. **Two gain stages, current-biased split-gate push-pull** (the fix for ss −40 °C 1.08 V, where Vtn+|Vtp| ≈ VDD
   leaves a self-biased inverter without gain): input to both gates through cmim 4.5×4.5 µm; the NMOS (1 µm)
   gate is self-biased from the stage output through a PMOS pass device (0.15/1 µm, gate VSS), so the output
   sits at Vgs(NMOS); the PMOS (2 µm) gate is biased from `pb` through an NMOS pass device (0.15/1 µm, gate VDD),
   so the stage current is set by the bias (22–24 µA quiescent over the corners), not by VDD. A PMOS limiter
   (8 µm, gate `pb`, in series) caps the class-AB current at ≈ 4× the quiescent value for large tank swings
   (0.6 V): without it the ff 1.32 V 0.6 V 2.85 GHz case drew 0.34 mA. Small-signal gain of the two stages together at
   2.85 GHz: 1.8 (ff −40 °C 1.08 V) … 3.1 (ss −40 °C 1.08 V).
3. **Comparator**: the same split-gate push-pull (N 1 µm, P 2 µm, no limiter), but its NMOS gate is biased by the
   duty-loop voltage `vc` (rppd 0.5×20 µm); it swings rail to rail.
4. **Output**: inverters 0.6/1.2 µm → 1.5/3 µm → CLK. **CLK load: 20 fF** — one flip-flop clock input of the next
   release's counter-based band calibration plus ~10 µm of wire.
5. **Duty loop**: `fp` = avg(CLK)/2 (rppd 0.5×100 µm CLK→fp and fp→VSS_sw, cmim 2×2 µm, τ ≈ 0.4 ns) against
   `fr` ≈ VDD/4 (rppd 600 µm / 189 µm string; the 189 µm centres the duty, see below); the level shift lets a
   PMOS-input OTA (pair 4/1 µm, NMOS mirror 0.6/2 µm, tail 0.3 µm from `pb`, ≈ 3.7 µA) work at 1.08 V; it
   integrates on Cc (8×8 µm) into `vc`. A higher duty raises `fp`, raises `vc`, lowers the comparator's duty.
   The loop measures CLK itself, so every asymmetry of the path (rise/fall, skew corners, input shape) is
   corrected; what is left is the OTA offset (σ ≈ 0.8 % of duty over 30 seeds) and the difference between
   avg(CLK) and the VDD/2-crossing duty (+0.3…+0.9 %, corrected on average by the 189 µm trim).
6. **Tank**: TANKN carries a cmim 2×2 µm to VSS, so both pins see ≈ 6 fF (TANKP 4.0–7.2 fF, TANKN 6.3 fF).
7. **EN low**: Mbs and Msw (2 µm, the divider/string foot) open, `pb` pulled to VDD (all PMOS off), `vc` pulled to
   VSS, the comparator output pulled to VDD so CLK = VDD and the CLK divider has no voltage across it.

## Results (full form: `tclsh scripts/run_clkbuf_benches.tcl --out build/clkbuf/full -j 2`, 256 runs, 21 min)
45 PVT corners (tt/ss/ff/sf/fs × 1.08/1.2/1.32 V × −40/27/85 °C), nominal res/cap, CLK into 20 fF, each at five tank
inputs; duty measured at VDD/2 over 8 periods after 50 ns; every run passed the skipped-cycle check (8 CLK rises
for 8 input cycles).

| tank input | runs | duty % min … max | in 47–53 % |
|---|---|---|---|
| 0.15 V, 2.40 GHz | 45 | 48.79 … 50.24 | 45 |
| 0.15 V, 2.25 GHz | 45 | 48.69 … 50.05 | 45 |
| 0.60 V, 2.25 GHz | 45 | 48.86 … 50.28 | 45 |
| 0.15 V, 2.85 GHz | 45 | 44.24 … 76.04 | 37 (**fail**: tt 27/85 °C, ss 85 °C, ff −40/27 °C, fs −40/27/85 °C, all at 1.08 V) |
| 0.60 V, 2.85 GHz | 45 | 41.25 … 52.61 | 42 (**fail**: ff −40 °C 1.08 V, sf −40 °C 1.08 V, ff −40 °C 1.2 V) |
| MC, 30 seeds (tt 27 °C 1.2 V, 0.15 V, 2.4 GHz) | 30 | 47.86 … 50.95, mean 49.59, σ 0.84 | 30 |

- Supply current, EN high: max 0.261 mA over all 255 runs (fs 85 °C 1.32 V 0.15 V 2.85 GHz); max 0.234 mA at
  2.4 GHz; limit 0.30 mA. With EN high and the tank at rest (the ≈100 ns before the tail is released) the loop holds
  CLK at ≈ VDD/2: 0.097 mA (ss −40 °C 1.08 V) … 0.233 mA (ff 27 °C 1.32 V).
- EN low, ff 27 °C 1.32 V: 6.4 nA (limit 10 nA); no static path.
- Tank load per side (fundamental of the source current, in the runner): C ≤ 7.2 fF (limit 10 fF); parallel loss
  ≥ 12.9 kΩ per side (limit 5 kΩ: two of them add ≤ 2.2 % to 1/Rp_diff of the worst tank, 221 Ω, hand analysis §4).

**Open**: row duty_corner is not met at 2.85 GHz with VDD 1.08 V (11 of 225 cases; one at 1.2 V). There the
comparator and output inverters are at the edge of their speed: the open-loop duty-vs-vc slope reaches 3.7 %/10 mV
and the path's state wanders from cycle to cycle, so the loop cannot hold it (a larger Cc or a longer settle did not
help; a larger comparator and first inverter made it worse). The tank's own band is 2.30–2.55 GHz, where all
corners pass. Next steps: more gain before the comparator at 1.08 V within the current budget, or a comparator with
hysteresis-free regeneration.

## Short form (CI)
`tclsh tests/run_tests.tcl clkbuf`: 6 corners (tt 2.4 GHz; ss −40 °C 1.08 V 2.85 GHz 0.15 V; ff −40 °C 1.32 V
2.85 GHz 0.6 V; sf 85 °C 1.08 V; fs −40 °C 1.32 V; fs −40 °C 1.08 V 2.85 GHz — the worst full-form case, so the
open duty check shows as OPEN), MC seeds 1–5, the EN-low case, and a bit-for-bit re-run of seed 1. Plain checks:
current ≤ 0.30 mA, tank load ≤ 10 fF and ≥ 5 kΩ per side, EN-low ≤ 10 nA, seed reproducibility.
Transient step 5 ps: the duty agrees within 0.01 % with a 1 ps run (tt) at a quarter of the time.
