# Phase noise at 1 MHz (row pn_1m): method, equations, measured figures

The brief asks for "Leeson's formula from the tank's Q, the swing and a noise factor; the noise
sources are `trnoise` sources sized from a `.noise` analysis, and the figure is checked on a static
case". This is the bench of record for row `pn_1m` (≤ −100 dBc/Hz at 1 MHz offset).

**Leeson is a model, not a simulated phase noise.** ngspice 45 has no periodic steady-state or
periodic-noise analysis. The figure below is Leeson's formula fed with quantities that are each
measured by a simulation: the swing and frequency of the oscillating core, the tank loss at f0, and
the device noise densities of a static case. The oscillator's own phase noise is never simulated.

## Files and commands

| file | what |
|---|---|
| `cace/templates/tb_noise.sch` | the static case: `.noise` (stage 1) and the trnoise transient (stage 2) |
| `cace/templates/tb_noise_tank.sch` | the tank's loss at f0: spiral_ct + bank.sch, and the spiral alone |
| `blocks/core/xschem/tb_core.sch` | the core tank bench (unchanged): swing, f0, mean core current |
| `scripts/run_noise_bench.tcl` | the runner (plain ngspice): `[--short\|--full] [--out DIR] [-j N]` |
| `scripts/lib/psd.tcl` | periodogram (radix-2 FFT, rectangular window), band mean, Parseval |
| `tests/test_noise.tcl` | short form, with a deliberately mis-sized trnoise that must fail |

```
tclsh scripts/run_noise_bench.tcl --short -j 2        # -> build/noise/results.tsv, details.tsv
tclsh scripts/check_spec.tcl build/noise/results.tsv --rows pn_1m
tclsh tests/run_tests.tcl noise                        # the CI short form
tclsh scripts/run_noise_bench.tcl --full -j 2 --out build/noise_full   # every code, 4 corners
```
`results.tsv` holds `pn_1m CORNER VALUE dBc/Hz` lines (the format of `scripts/check_spec.tcl`)
and `# info` lines with F, Q_t, Q_L, Rp, Ps, Vpp, f0 and the trnoise check of each run;
`details.tsv` has every figure of every run. The runner also runs the spiral Y11 bench
(`scripts/spiral_bench.tcl`) into `OUT/spiral/` and prints its Q beside the Q used here.
Exit 1 on a failed simulation, a core that did not start, a bias trim that did not converge or a
trnoise check out of tolerance; a run whose trnoise check failed gets no `pn_1m` line.

## 1. The static case

`core.sch` as it is, with both drains held at VDD by 0 V sources (VP, VN): the tank is shorted at
DC and at RF. Each pair device's gate is the other one's drain, so both gates sit at AC ground:
the cross-coupled loop is open and nothing can oscillate, yet each device is exactly at the
oscillator's balance point (V_GS = VDD − V_tail, I_tail/2 each). The mirror reference IREF is
trimmed (4 passes, `alter`) until I(VP) + I(VN) equals the **mean core current measured by the
core tank bench at the same corner and code** (agreement ≤ 1 %, checked; measured < 0.01 %).

The ammeter currents become nodes through CCVS (1 V per A): `v(np,nn)` is the differential drain
current (the tail's noise cancels in it by symmetry), `v(ns) = v(np)+v(nn)` the common-mode sum
(what the tail delivers into the pair's sources). `.noise` (ngspice, per-device contributions,
PSP through OSDI) gives, in A²/Hz:
- differential: over f0/2 … 3f0/2 (41 points), total and per device at f0;
- common-mode: over 3f0/2 … 5f0/2, total and per device (M1, M2, MT) at 2 f0;
- common-mode at 1 MHz (the tail's flicker; information only, see limitations).

Three injectors sit where the device noise sits: ITP/ITN drain–source of M1/M2, ITT tail–VSS. In
stage 1 they carry only an `.ac` test value: |H_p(f0)|² (ITP → differential output, measured 1.000)
and |H_t(2f0)|² (ITT → common-mode output, 0.15–0.28: the 2 pF tail capacitor shunts most of the
tail's 2 f0 noise away from the pair).

## 2. trnoise sized from `.noise`, and the check

Intrinsic densities: S_p = (M1's differential contribution at f0)/|H_p|² (M2 alike);
S_tail,pair = (common-mode total at 2 f0) − (M1 and M2 contributions at 2 f0), the tail path's
noise as it reaches the pair; S_t = S_tail,pair / |H_t(2f0)|².

ngspice `trnoise(NA NT 0 0)` draws a Gaussian sample of rms NA every NT and interpolates linearly;
its one-sided density is 2·NA²·NT·sinc⁴(f·NT). So

  NA = √( S / (2·NT·sinc⁴(f_c·NT)) ),  NT = 10 ps, f_c = f0 (pair) or 2 f0 (tail)

(the sinc⁴ correction is −0.03 dB at 2.4 GHz, −0.13 dB at 6 GHz).

Stage 2 is a transient of the same static case (same netlist, trnoise amplitudes written into
the include, 195 ns, max step 10 ps, linearized to 2.5 ps). From t = 30 ns, 65 536 points
(163.8 ns) of the differential and the common-mode current are transformed
(`scripts/lib/psd.tcl`, one-sided periodogram S_k = 2|X_k|²·dt/N, mean removed, Parseval checked
to 1e-6 on every record). The band means must equal the `.noise` band means:

  | 10·log10( mean S_tran / mean S_.noise ) | ≤ **1 dB**, differential over f0/2 … 3f0/2 and
  common-mode over 3f0/2 … 5f0/2.

**Tolerance.** A band of B = f0 over a T = 163.8 ns record averages B·T ≈ 350–480 independent
bins, so the estimate's standard deviation is 1/√(B·T) ≈ 5 % (0.22 dB). ±1 dB is ≥ 4.5 σ; the
remaining systematic terms are below 0.15 dB (sinc⁴ variation across the band, trnoise being
white where the device noise has a slight slope, the common-mode devices without an injector:
MR and the switches, < 1 % of the 2 f0 density). ngspice 45 draws trnoise from a pool seeded by
the process id (`.option seed` and `setseed` do not reach it: measured, two runs of one deck
differ), so every run is a new record and the check is statistical; the 64 runs of the full form
gave −0.54 … +0.56 dB (128 band means).

**It can fail.** `--trnoise-scale 1.41` multiplies every amplitude by √2, the classic slip of a
two-sided density taken as one-sided (NA = √(S/NT)). The test runs it on the typ static case: the
check read +2.78/+2.87, +2.88/+2.83 and +3.00/+2.92 dB (three runs, diff/cm), FAIL, and no
`pn_1m` line is written for that run. Short-form wall time on 2 cores (`taskset -c 0,1`, shared
machine): 111–139 s for the whole test file.

## 3. The tank: Q_t and Rp at f0

`tb_noise_tank.sch`, at the run's corner, temperature and code: the centre-tapped spiral model
(`scripts/spiral_model.tcl --subckt-ct`, the same model as the spiral Y11 bench, with the corner's
±5 % L scale) with the bank, driven differentially at the f0 the core bench measured:
- Rp = 1/Re(Y_tank(f0)), the differential parallel loss of spiral + bank at f0;
- the spiral alone: L = Im(Z_L)/ω0, Q_L = Im(Z_L)/Re(Z_L);
- the bank: Y_bank = Y_tank − 1/Z_L → C_bank, Q_bank (its switch loss);
- **Q_t = Rp/(ω0·L)**, i.e. 1/Q_t = 1/Q_L + (bank's loss term).

The pair's capacitance is left out of this passive tank: it changes only Im(Y), and Rp is read
at f0, not at the passive tank's own resonance. The spiral Y11 bench's Q (2.4 GHz, single-ended,
LB grounded) is printed beside Q_L(f0) as a cross-check only; it is a different drive and frequency.

## 4. Noise factor (Rael–Abidi terms)

F = 1 + (active noise referred to the tank)/(4kT/Rp), with three terms:

- **1, the tank**: spiral and bank loss at the chip temperature T, all of it in Rp.
- **F_pair = 2·γ_eff·I·Rp/(π·V0)**, γ_eff = S_p/(4kT·g_m). S_p is one pair device's intrinsic
  drain noise at f0 from `.noise` (channel, induced gate and gate-resistance noise, as the PSP
  model gives them), g_m its transconductance at the balance point, I the mean core current and V0
  the measured differential amplitude (Vpp/2). Derivation: a device's current noise reaches the
  differential tank as half its current; both devices are on only while |v_diff| < I/g_m, a
  fraction 2I/(π·g_m·V0) of the cycle, centred on the zero crossings where all of it becomes phase
  noise (twice the weight of stationary noise, half of which is AM). With the current-limited
  amplitude V0 = (2/π)·I·Rp this is Rael–Abidi's F_pair = γ (docs/hand_analysis.md §5).
- **F_tail = (4/9)·S_tail,pair(2f0)·Rp/(4kT)**: Rael–Abidi's tail term γ·(4/9)·g_m,tail·R with
  γ·g_m,tail replaced by the measured density of the tail noise that reaches the pair at 2 f0
  (so the 2 pF tail capacitor's filtering is in it), and R taken as the differential Rp, the
  larger of the two readings of R (a first-harmonic mixing estimate gives 1/π² instead of 4/9:
  the term used is an upper bound).

Not in F: the tail's low-frequency (flicker) noise, which in the current-limited regime modulates
the amplitude and reaches the phase only through amplitude-dependent capacitance (AM–PM), i.e. the
1/f³ region. It matters at 1 MHz only if the 1/f³ corner lies above 1 MHz; this bench does not
measure that corner. The common-mode density at 1 MHz is printed for information (1.2–3.0e-20
A²/Hz, mostly the mirror reference MR ×20, against 2.1–4.1e-23 A²/Hz of tail noise reaching the
pair at 2 f0).

## 5. Leeson

  L(Δf) = 10·log10[ (2·F·k·T/Ps)·(1 + (f0/(2·Q_t·Δf))²) ],  Δf = 1 MHz,
  Ps = (V0²/2)/Rp (power in Rp at the measured amplitude), T = the corner temperature.

## 6. Corners

| corner | code | why |
|---|---|---|
| tt, cap_typ, res_typ, 1.20 V, 27 °C | 8 | typical; f0 = 2.43 GHz, the code nearest 2.4 GHz |
| ss, cap_typ, res_wcs, 1.08 V, 85 °C | 15 | the row's worst: least swing (ss, low VDD), hottest (kT and the lowest spiral Q through the metal TCR), code 15 puts the whole bank's switch loss on the tank (lowest Q_t, lowest Rp) |
| ff, cap_typ, res_typ, 1.32 V, 85 °C | 0 | the largest F: most tail current (largest tail g_m and 2 f0 noise), hottest, highest f0 |

The two extremes bound the two factors of Leeson: Ps/Q_t (first) and F (second). The full form
runs all 16 codes at these three corners plus ss/cap_wcs/res_wcs 1.08 V 85 °C with L +5 % (the
lowest band and the spiral model's margin): 64 runs.

## 7. Measured figures

All figures measured in this session (ngspice 45, IHP SG13G2 kit models, spiral model of
`geometry/spiral.tcl`); `pn_1m` is deterministic (the trnoise transient checks the sizing, it does
not enter the figure).

**Short form** (`tests/test_noise.tcl`, `--short`):

| corner | code | f0 GHz | Vpp V | I mA | Rp Ω | Q_L | Q_bank | Q_t | F_pair | F_tail | F | Ps mW | trnoise dB (diff/cm) | pn_1m dBc/Hz | limit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 1.20 V 27 °C | 8 | 2.428 | 1.442 | 2.224 | 390.4 | 14.47 | 61.1 | 12.08 | 0.651 | 0.346 | 2.00 | 0.666 | +0.08 / +0.01 | **−126.00** | ≤ −100 |
| ss res_wcs 1.08 V 85 °C | 15 | 2.142 | 0.932 | 2.131 | 270.8 | 10.82 | 65.8 | 9.51 | 0.654 | 0.213 | 1.87 | 0.401 | −0.38 / +0.04 | **−122.33** | ≤ −100 |
| ff 1.32 V 85 °C | 0 | 2.955 | 1.533 | 2.269 | 472.6 | 14.76 | 48.2 | 11.99 | 0.723 | 0.272 | 2.00 | 0.621 | +0.29 / −0.03 | **−123.16** | ≤ −100 |

Static case: γ_eff = 0.85 (tt), 0.83 (ss 85 °C), 0.81 (ff 85 °C); bias trim within 0.01 % of the
oscillating mean current in every run. Spiral Y11 bench (2.4 GHz, single-ended) for comparison:
Q = 17.2 / 13.7 / 11.6 at −40 / 27 / 85 °C.

**Full form** (`--full`, 64 runs, 1690 s with 2 jobs on the shared machine), per corner over the
16 codes:

| corner | pn_1m dBc/Hz (worst … best) | worst code | F | Q_t | Ps mW |
|---|---|---|---|---|---|
| tt, typ, typ, 1.20 V, 27 °C | −125.43 … −126.04 | 0 | 1.98–2.10 | 11.4–13.7 | 0.57–0.71 |
| ss, typ, wcs, 1.08 V, 85 °C | **−122.33** … −123.93 | 15 | 1.85–1.92 | 9.5–12.2 | 0.40–0.69 |
| ff, typ, typ, 1.32 V, 85 °C | −123.15 … −123.56 | 15 | 1.90–2.00 | 9.8–12.0 | 0.46–0.62 |
| ss, wcs, wcs, 1.08 V, 85 °C, L +5 % | −122.49 … −124.40 | 15 | 1.84–1.90 | 9.3–12.1 | 0.38–0.69 |

**Row pn_1m: worst −122.33 dBc/Hz (ss, cap_typ, res_wcs, 1.08 V, 85 °C, code 15) against
≤ −100 dBc/Hz: PASS with 22.3 dB margin** (`scripts/check_spec.tcl`, 64 values). The short form's
worst corner is the full form's worst.

trnoise check over the 64 runs: 128 band means, errors −0.54 … +0.56 dB (limit ±1 dB), as
expected from σ ≈ 0.22 dB. |H_p(f0)|² = 1.000 in every run; |H_t(2f0)|² = 0.15–0.28; tail noise
reaching the pair at 2 f0: 2.1–4.1e-23 A²/Hz; common-mode density at 1 MHz: 1.2–3.0e-20 A²/Hz.

Against docs/hand_analysis.md §5: F was assumed 4 (6 dB); measured 1.84–2.10 (2.6–3.2 dB). The
hand analysis' worst case (−113.1 dBc/Hz with F = 4, Vpk 0.30 V, Q_t 7.27) is pessimistic
because the measured swing at the worst corner is 0.93 Vpp, not the 0.6 Vpp floor, and Q_t is 9.5.

## 8. Limitations

- Leeson with a noise factor is a linear time-invariant model with an LTV-derived F; it is not a
  simulated phase noise (no PSS/pnoise in ngspice 45). The pair term uses Rael–Abidi's switching
  window (linear g_m up to I/g_m); the tail term uses their coefficient as an upper bound.
- The device densities come from the static balance point, not from the cyclostationary operating
  point; the switching-window weighting stands in for the time variation.
- Flicker up-conversion (1/f³) and AM–PM conversion are not in the figure (section 4).
- The trnoise check proves the sizing of the injectors (density and placement) against `.noise`;
  it is statistical (ngspice 45 cannot seed trnoise), tolerance ±1 dB at ≥ 4.5 σ.
- Ps takes the pp of V(TANKP) − V(TANKN) over 60–110 ns of the core bench (a settled window of the
  duty-cycled start) as twice the fundamental amplitude; harmonics are small at the tank's Q.
- The tank is the spiral model plus the bank schematic: no routing or extracted parasitics yet.
