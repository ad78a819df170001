# blocks/clkbuf_c — clock buffer, rev C (schematic and benches; layout in progress; not yet in ablo_top)

Rev C of the clock buffer: candidate D of the rev C study (`blocks/clkbuf/README.md`, "Rev C study, part 5"), drawn
as a block of its own so that it can be laid out and signed off while ablo_top still uses rev B (`blocks/clkbuf`).
Same pins and function as rev B: TANKP/TANKN (tank, common mode at VDD) in, CMOS clock CLK out, EN high = on,
EN low = every branch open. 51 devices: 17 sg13_lv_nmos, 15 sg13_lv_pmos, 11 cap_cmim, 8 rppd; no ideal element.

Files: `xschem/clkbuf_c.sch` + `.sym`, `xschem/tb_duty.sch` (bench; ideal sources and the 10 fF CLK load only there),
runner `tclsh scripts/run_clkbuf_benches.tcl --block clkbuf_c [--short]` (the rev B runner, with this block's own
bench and budgets), budgets `scripts/lib/clkbuf_budgets.tcl`, test `tests/test_clkbuf_c.tcl` (through
`tests/clkbuf_checks.tcl`, shared with rev B). Post-layout: `tclsh scripts/postlayout_clkbuf.tcl -block clkbuf_c`.

## What changed from rev B, and why (measured in the study deck `blocks/clkbuf/explore/revc_split.tcl`)
| device(s) | rev B | rev C | why |
|---|---|---|---|
| Ml1, Ml2 (PMOS limiters in series with the stages' PMOS) | 8 µm | removed (Mp1/Mp2 sources on VDD) | their headroom cost gain at 1.08 V |
| Mn1/Mp1, Mn2/Mp2 (gain stages) | 1 / 2 µm | 3 / 6 µm | gain at 2.6 GHz with layout capacitance: rev B tolerated ~1 fF per node |
| Mbp (PMOS bias diode) | 0.2 µm | 0.3 µm | stage current 61–67 µA at 1.08 V (93–101 µA at ff 1.32 V) |
| Mn3/Mp3 (comparator) | 1 / 2 µm | 2 / 4 µm | drive of node c |
| Mi3n/Mi3p, Mi4n/Mi4p (inverters) | 0.6/1.2, 1.5/3 µm | 1/2, 2/4 µm | heavier inverters load c and lose the sf corners (study) |
| Rrb (VDD/4 trim) | 189 µm | 200 µm | the study deck's value, not re-centred (schematic duty sits 0–2 % below 50 %, the 5 fF study 0.3–2.2 % above) |
| Cd (TANKN dummy) | 2 × 2 µm | 3.2 × 3.2 µm | equal tank load per side (15.9 fF each at ss −40 °C 1.08 V 2.6 GHz) |
Everything else (Vt-referenced bias, pass-device self-bias, duty loop, EN gating) is rev B's.

## Budgets (block budgets, not spec rows; `scripts/lib/clkbuf_budgets.tcl`)
- **CLK load 10 fF** (rev B's bench: 20 fF). CLK drives the clock pin of the next release's band-calibration counter:
  the kit's `sg13g2_dfrbp_1` CLK pin is 2.80 fF (rise 2.72–3.17 fF; liberty `sg13g2_stdcell_typ_1p20V_25C.lib`),
  so 10 fF is that pin plus its routing with margin. Rev B's 20 fF ("a flip-flop input plus ~10 µm of wire") was a
  guess 6–7 × the pin. At ff 85 °C 1.32 V 0.6 V 3.1 GHz the 20 fF would cost 0.04 mA (study: 0.499 vs 0.459 mA).
- **Supply current ≤ 0.45 mA** (rev B: 0.30). What the i_active row (≤ 3.0 mA) leaves: its worst run with rev B is
  2.7926 mA (ff/bcs/bcs/1.32 V/85 °C, code 0, docs/datasheet.md); at that corner (ff 85 °C 1.32 V, 0.6 V, 2.9–3.1 GHz)
  rev C draws 0.3846–0.4006 mA and rev B 0.2579–0.2706 mA (this bench, schematic), so i_active with rev C is about
  2.79 + 0.13 = 2.92 mA. 0.45 mA is the most the block may draw before i_active would pass only by the rounding.
- **Tank load ≤ 25 fF per side** (rev B: 10 fF; rev B's extracted layout put 22 fF on TANKP). A tank side holds about
  3.7 pF at 2.55 GHz (L 2.13 nH: 1.83 pF differential); 25 fF is 0.7 % of it, −0.34 % in frequency (−9 MHz at the band
  top), inside band_hi's post-layout margin (98 MHz). Rev C's inputs load 13–18 fF per side before layout.
- **Parallel loss ≥ 5 kΩ per side**: as rev B (2 × 5 kΩ adds 2.2 % to 1/Rp of the worst tank, hand_analysis §4).
- **EN-low current ≤ 30 nA** at ff 27 °C 1.32 V (rev B: 10 nA): the wider devices leak 18.4 nA; the chip's i_off row
  (≤ 1 µA) has 0.79 µA left (0.206 µA worst), so 30 nA is under 4 % of what is left.

## Results (schematic; all runs of this session, CLK load 10 fF)
Short form (`tclsh tests/run_tests.tcl clkbuf_c`, 8 checks, ~70 s on 2 jobs): duty_corner 47.92 … 50.44 % over the
7 corner cases, duty_mc 5 seeds mean 49.00 % σ 0.76 %, toggle fs −40 °C 1.08 V 0.35 V 2.95 GHz 8/8, current ≤ 0.366 mA,
tank load ≤ 18.43 fF and ≥ 7.26 kΩ per side, EN-low 18.35 nA, MC seed 1 re-run bit for bit: 8 passed, 0 failed.

The study deck with an ideal 5 fF on every internal node (the compact-layout estimate) gave, over 45 PVT corners ×
{0.15 V 2.6 GHz, 0.6 V 2.6 GHz, 0.15 V 2.25 GHz}: no skipped cycle, duty 50.28–52.18 %, ≤ 0.454 mA; 30 MC seeds mean
50.96 % σ 0.55 %; it skips cycles from 6–7 fF per node at the slow 1.08 V corners (blocks/clkbuf/README.md, part 5).
A compact layout of the signal path alone (study branch `clkc-study`, docs/clkbuf_compact_study.md there) extracted
2.8–6.2 fF per node and toggles at every stress corner with those figures (margin: ×1.5 on all nodes still toggles).

## Open
- Layout of the whole block (compact signal path + rev B's bias, loop and resistors), sign-off, post-layout bench.
- Full block matrix (436 runs) of this schematic: not yet in this README.
- Into ablo_top: replace `x_clk` (rev B) by this block in the schematic, the layout (same pin edges; the cell must fit
  rev B's 90.50 × 99.28 µm slot) and the benches' CLK load (20 → 10 fF), then re-run the datasheet.
