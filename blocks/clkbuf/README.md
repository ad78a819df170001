# blocks/clkbuf — clock buffer (rev B; duty row open at ff −40 °C 1.08 V 0.6 V 2.55–2.6 GHz, toggle open at 2.9–2.95 GHz)

Converts the tank (TANKP/TANKN, common mode at VDD, 0.15–0.6 V single-ended amplitude, 2.25–2.95 GHz) to a CMOS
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

## Results (full form: `tclsh scripts/run_clkbuf_benches.tcl --out build/clkbuf/full -j 2`, 436 runs, 37 min)
Conditions as spec/ablo_spec.tcl states them (row duty_corner): duty is held over the band of use (2.30–2.55 GHz),
measured at 2.25, 2.40 and 2.60 GHz, 0.15–0.6 V; outside the band (2.85 and 2.95 GHz, up to code 0) CLK must toggle
on every cycle (the next release's counter-based calibration counts edges) and its duty is information only.
45 PVT corners (tt/ss/ff/sf/fs × 1.08/1.2/1.32 V × −40/27/85 °C), nominal res/cap, CLK into 20 fF; duty measured at
VDD/2 over 8 periods after 50 ns; every duty case also passes the skipped-cycle check (8 CLK rises for 8 input cycles).

| tank input | runs | duty % min … max | in 47–53 % |
|---|---|---|---|
| 0.15 V, 2.25 GHz | 45 | 48.69 … 50.05 | 45 |
| 0.15 V, 2.40 GHz | 45 | 48.79 … 50.24 | 45 |
| 0.15 V, 2.60 GHz | 45 | 48.88 … 52.01 | 45 |
| 0.60 V, 2.25 GHz | 45 | 48.86 … 50.28 | 45 |
| 0.60 V, 2.60 GHz | 45 | 44.85 … 50.53 | 44 (**fail**: ff −40 °C 1.08 V, 44.85 %) |
| MC, 30 seeds (tt 27 °C 1.2 V, 0.15 V, 2.4 GHz) | 30 | 47.86 … 50.95, mean 49.59, σ 0.84 | 30 |

Toggle check outside the band (runner exit 1 if a cycle is skipped; duty for information only, not a duty row):

| tank input | runs | every cycle | duty % (information) |
|---|---|---|---|
| 0.15 V, 2.85 GHz | 45 | 45 | 44.24 … 76.04 |
| 0.60 V, 2.85 GHz | 45 | 45 | 41.25 … 52.61 |
| 0.15 V, 2.95 GHz | 45 | 44 (**fail**: fs −40 °C 1.08 V, 1 CLK rise in 8 cycles) | 41.91 … 61.10 |
| 0.60 V, 2.95 GHz | 45 | 45 | 44.68 … 51.85 |

Probes at the two failing corners (`--cases`, same bench): ff −40 °C 1.08 V 0.6 V reads 47.28 % at 2.50 GHz and
45.95 % at 2.55 GHz, and at 2.6 GHz 45.56 % with 0.45 V, 48.14 % with 0.3 V: the duty row fails inside the band of
use at the largest inputs of that one corner. fs −40 °C 1.08 V skips cycles at 2.90 GHz too (3 rises in 8) with
0.15 V, and toggles 8 of 8 at 2.95 GHz with 0.2 V.

- Supply current, EN high: max 0.2675 mA over all 434 runs (fs 85 °C 1.32 V 0.15 V 2.95 GHz); max 0.2461 mA in the
  band (fs 85 °C 1.32 V 0.15 V 2.6 GHz); limit 0.30 mA. With EN high and the tank at rest (the ≈100 ns before the
  tail is released) the loop holds CLK at ≈ VDD/2: 0.097 mA (ss −40 °C 1.08 V) … 0.233 mA (ff 27 °C 1.32 V).
- EN low, ff 27 °C 1.32 V: 6.45 nA (limit 10 nA); no static path.
- Tank load per side (fundamental of the source current, in the runner): C ≤ 7.20 fF (limit 10 fF); parallel loss
  ≥ 12.8 kΩ per side (limit 5 kΩ: two of them add ≤ 2.2 % to 1/Rp_diff of the worst tank, 221 Ω, hand analysis §4).
- VDD/4 trim (Rrb 189 µm) **not re-centred**: the MC mean at 2.4 GHz sits 0.41 % low (49.59 %), but with 2.60 GHz in
  the row the corner spread at 0.15 V is 48.69 … 52.01 %, i.e. centred at 50.35 %; raising the trim by 0.4 % would
  take 0.4 % off the high-side margin (0.99 % left at ff −40 °C 1.08 V 0.15 V 2.6 GHz) and does nothing for the one
  failing case (5.3 % below its window centre, on the low side).

**Open** (issue 4): row duty_corner fails at ff −40 °C 1.08 V with 0.45–0.6 V input at 2.55–2.6 GHz (44.85 % at
2.6 GHz, 0.6 V), and CLK skips cycles at fs −40 °C 1.08 V with 0.15 V at 2.9–2.95 GHz (code 0). Both are the
speed limit described in rev B (comparator and output inverters at 1.08 V, −40 °C; at ff −40 °C 1.08 V the gain of
the two stages is lowest, 1.8 at 2.85 GHz). A circuit change (more gain before the comparator at 1.08 V within the
current budget) is for the circuit owner; the tests keep both as known-open checks (OPEN in `make test`).

## Short form (CI)
`tclsh tests/run_tests.tcl clkbuf` (tests/test_clkbuf.tcl; 84 s with the MC re-run on the shared 8-core machine):
7 duty cases (tt 2.4 GHz; ss −40 °C 1.08 V 0.15 V 2.6 GHz; ff −40 °C 1.32 V 0.6 V 2.6 GHz; sf 85 °C 1.08 V and
fs −40 °C 1.32 V 0.15 V 2.4 GHz; ff −40 °C 1.08 V 2.6 GHz at 0.15 V and 0.6 V, the highest and the lowest duty of the
full form), the toggle case fs −40 °C 1.08 V 0.15 V 2.95 GHz, MC seeds 1–5, the EN-low case, and a bit-for-bit
re-run of seed 1. Known-open checks (OPEN): duty_corner/duty_mc via scripts/check_spec.tcl, and toggling at
2.95 GHz. Plain checks: the runner does not crash, current ≤ 0.30 mA, tank load ≤ 10 fF and ≥ 5 kΩ per side,
EN-low ≤ 10 nA, seed reproducibility. Transient step 5 ps: the duty agrees within 0.01 % with a 1 ps run (tt) at a
quarter of the time.
