# blocks/bank — Ablo 4-bit binary cap_cmim bank

`xschem/bank.sch` / `bank.sym` (subckt `bank TANKP TANKN B0 B1 B2 B3 VDD VSS`; B3 = MSB, 1 = cap
on), from docs/hand_analysis.md section 3: B = 1.447 pF, LSB Cb = 96.5 fF, switch W/Cb = 535 µm/pF.

Per bit i (weight 2^i): TANKP – CPi – Ai – MSi – BNi – CNi – TANKN.

| bit | CPi = CNi (2Cb) cap_cmim | MSi (nmos, L 0.13 µm) | RAi = RBi (rppd 0.5 µm wide) |
|---|---|---|---|
| 0 | 11.29 µm square, 193 fF | 51.6 µm, 26 fingers | 28 µm ≈ 14.6 kΩ |
| 1 | 15.99 µm, 386 fF | 103.2 µm, 52 f | 14 µm ≈ 7.3 kΩ |
| 2 | 22.63 µm, 772 fF | 206.4 µm, 103 f | 7 µm ≈ 3.7 kΩ |
| 3 | 32.03 µm, 1544 fF | 412.8 µm, 206 f | 3.5 µm ≈ 1.9 kΩ |

CF: fixed 1.034 pF cap_cmim (26.20 µm square, 1.0339 pF measured at 2.4 GHz, cap_typ) TANKP–TANKN. It was
0.884 pF (24.22 µm); raised by 0.15 pF in issue 4 because the whole oscillator (blocks/ablo_top, real bias and
clock-buffer load) put code 15 at 2.2923 GHz at ff/cap_bcs/res_bcs/1.32 V/−40 °C with the spiral L −5 % (7.7 MHz
under the 2.30 GHz band_lo limit, and the 5 ps bench step reads 0.07 % ≈ 1.6 MHz low), while code 0 had 260 MHz
to spare at ss/wcs/wcs/1.08 V/85 °C, L +5 % (2.8105 GHz). With 1.034 pF the same two corners read 2.2313 GHz and
2.6645 GHz (margins 69 and 115 MHz); the full-matrix figures are in blocks/ablo_top/README.md.
Switch-node bias: Ai and BNi go through RAi/RBi to BBi = NOT Bi (inverter MIPi 1 µm / MINi
0.5 µm): bit on → nodes at 0 V, VGS = VDD; bit off → nodes at VDD, switch reverse-biased (low
Coff). Never biased from EN; R ≤ 20 kΩ as the hand analysis asks, scaled 1/2^i so every bit has
the same R·C (≈ 3.5 ns). Reason: with 14.6 kΩ on every bit, code 0 at tt read 2.948 GHz over
60–110 ns but 2.978 GHz over 200–300 ns (stand-in spiral), i.e. something still settles for
> 60 ns; the likeliest cause is the off switch nodes, whose DC the large swing rectifies through
the junctions (τ = 14.6 kΩ × ≈1.8 pF ≈ 26 ns on the MSB). NOT yet re-verified with the scaled R
(a 300 ns comparison run did not finish on the loaded machine).

Measured by blocks/core/xschem/tb_core.sch (see blocks/core/README.md).
