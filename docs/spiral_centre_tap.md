# Spiral centre tap (CT): where it is, how the layout brings it out, and what the model holds

The NMOS-only core (docs/hand_analysis.md §2) feeds VDD through a DC centre tap at the spiral's
electrical midpoint. The tap is **drawn**: the tapped layout cell `spiral_ct` (blocks/spiral, design of
record) brings it out as a third port, and the kit's KLayout LVS deck extracts the cell as its 3-terminal
`inductor3`. The model is `tclsh scripts/spiral_model.tcl geometry/spiral.tcl --subckt-ct OUT`
(`.subckt spiral_ct LA LB CT SUB`), and it holds the drawn tap lead. Checks: `tclsh tests/run_tests.tcl
spiral_model` (`spiral_ct_*`) and `spiral_layout` (`spiral_ct_*`, the layout check's tap lines).
How a top-level bench and the top-level LVS use it: blocks/spiral/README.md, "Using the tapped spiral at
the top level".

## Where the tap is (geometry/spiral.tcl: n 3, w 12, s 5, d_out 196 µm)
All figures below come from `tclsh scripts/spiral_model.tcl geometry/spiral.tcl --segments --subckt-ct OUT`
(`ct_*`, `L_half*`, `R_ac_half*`, `*_ct_lead*` lines; segment list with `--segments`); rerun it after a
geometry change.
Path: the drawn conductor's centre-line, `spiral::path` in scripts/lib/spiral_path.tcl. The model
and the layout generator both use it, so the model path and the drawn path are the same path
(`scripts/layout_check_spiral.tcl` measures the drawn TopMetal2/TopMetal1 length from the GDS and
holds it against the model's `length_um`). The tap point is `spiral::path_point` at half the length, on
the 5 nm grid; the model's `spiral::split_half` and the layout's `spiral::ct_lead` both call it.
- Frame: the layout's. Origin at the spiral's outer bottom-left corner, spiral in [0, 196]², y up.
- LA lead (TopMetal1, a 6 × 6 TopVia2 array onto track 0) from the LA port at (12, −42) up to track 0's
  bottom centre-line at (12, 6): 48 µm (42 µm outside the spiral). Then the quarter turns, counter-clockwise
  (bottom → right → top → left), with lengths 178 (first side, a0 − w/2), 184, 184, 167, 167, 150, 150, … 99 µm.
- The last turn ends at (40, 57) on track 2's left side. One 6 × 6 TopVia2 array is there, and the
  TopMetal1 underpass runs 99 µm straight down to the LB port at (40, −42).
- Total length is 1924 µm (TopMetal2 1777, TopMetal1 147), so half is **962.0 µm**.

| item | value |
|---|---|
| segment | **s6**, the 6th quarter turn (7th path segment counting the LA lead): track 1, **right side**, running +y from (173, 23) to (173, 173) |
| tap point | **(173.0, 57.0) µm**, 34 µm along s6 (frac 0.227) from the s5/s6 corner at (173, 23); metal7 box of that side: x 167…179, y 17…179 |
| measured in the GDS | (173.000, 57.000) µm from the tap lead's landing and from its TopVia2 array's centre (layout check, test `spiral_ct_tap_point_equals_model`) |

Figures at 27 °C and 2.4 GHz (`--subckt-ct`):

| quantity | value |
|---|---|
| L1 (LA..tap) | 0.7528 nH |
| L2 (tap..LB) | 0.8053 nH |
| M between halves | 0.2763 nH |
| k | 0.355 |
| L1 + L2 + 2M | 2.1107 nH, against L_partial 2.1104 nH: +0.016 %, check < 0.1 % |
| R_ac half 1 | 1.106 Ω (holds the 48 µm TopMetal1 LA lead and its TopVia2 array) |
| R_ac half 2 | 1.135 Ω (holds the inner TopVia2 array and the 99 µm TopMetal1 underpass to LB) |

- **Where the 0.016 % comes from.** The tap cuts s6 in two. The two pieces' Grover self terms
  plus their end-to-end mutual differ slightly from the self term of the whole segment.
- **Shunt elements.** Each half gets its own Cox/Rsub/Csub, from the same formulas as `spiral_pi`
  applied to that half's area. Half of each goes to each end of its half, so LA and LB get about a
  quarter of the total and the tap point about a half. Half 2 has a larger Cox (20.1 fF against 19.4 fF)
  because the underpass sits lower in the stack (half 1 has the LA lead on TopMetal1 too).
- **Cs.** It stays across LA–LB, as in `spiral_pi` (3 underpass crossings, 5.60 fF).
- **Differential check.** Drive LA–LB with the CT port grounded, at 2.4 GHz (printed by
  `tclsh tests/run_tests.tcl spiral_model`, check `spiral_ct_diff_matches_2terminal`):
  - ct model (with the drawn lead): L 2.1194 nH, Q 13.94;
  - 2-terminal model: L 2.1214 nH, Q 13.73.

  L differs by 0.1 %. Q is 1.5 % higher in the ct model (the check allows 0 … 2 %). The reason is
  the tap: it is at AC ground and holds half of the substrate shunt, so this model has half the
  differential substrate loss of the 2-terminal π (a distributed line would have one third). With
  the 2-terminal model's shunt placement, the ct model matches it within 0.1 % in both L and Q.
- **Length midpoint and inductive midpoint differ.** The brief asks for the half-length point. The
  point where L1 + M = L2 + M is later, at about 51.05 % of the length: still on s6, at about (173, 77) µm,
  about 20 µm of path after the half-length point. At the half-length point L1 + M and L2 + M
  differ by about 5 % (1.029 against 1.082 nH). Moving the tap only changes common-mode and
  even-order behaviour, not the differential L. The choice is left to the core designer;
  `spiral::split_half SEGS FRAC` / `spiral::path_point SEGS FRAC` accept other fractions (the layout
  draws the lead at 0.5).

## How the layout brings the tap out (drawn: `spiral::ct_lead`)
The earlier proposal here (a TopMetal1 line running +X under track 0's right side, out through the
right-hand guard frame) would put the tap's port on another edge than LA and LB. The kit's deck measures
the device's d only when all its ports sit on one edge of the device extent, away from its corners, and
its `inductor3` wants LA/LB on TopMetal1 and the tap LC on TopMetal2 at the IND edge
(`rule_decks/ind_derivations.lvs`). So the drawn lead is:
- a w × w TopVia2 array (6 × 6) on track 1's right side at the tap point: the track itself is the landing;
- a **TopMetal1 line, w wide, running straight down** (68 µm) under the rest of s6 (its own track, the
  34 µm back to the s5/s6 corner), the s5 corner and track 0's bottom side, out of the spiral to
- a second 6 × 6 TopVia2 array centred at (173, −11), s + w/2 below the spiral (its TopMetal2 landing keeps
  s = 5 µm from track 0), and
- **TopMetal2** (31 µm) down through the guard frame (Metal1, crossed without a break) to the port end at
  (173, −42), one width outside the frame like LA and LB.

The LA lead moved to TopMetal1 for the same deck rule (with a TopVia2 array at the start of track 0). The
IND marker's margin becomes s + w = 17 µm (was guard_clear/2 = 12.5 µm), so that the tap's TopMetal2 lies
inside IND over a full w. Ports along the IND edge, left to right: LA, LB, LC (the deck numbers inductor3's
terminals in that order; the LVS reference follows it, blocks/spiral/README.md).

## The tap lead in the model (`spiral_ct` with `--subckt-ct`; `--ct-ideal` leaves it out)
The halves meet at the internal tap point `nct`; the lead runs from there to the port CT.

| element | value (27 °C, 2.4 GHz) | how |
|---|---|---|
| Rct | R_dc 0.1915 Ω, R_ac 0.2074 Ω | TopMetal1 0.018 Ω/sq × 68/12 + TopMetal2 0.011 Ω/sq × 31/12 + 2 × 1.1 Ω / 36 (two arrays), skin factor per segment as the spiral's |
| Lct | 63.2 pH | partial L of its two segments (Grover self + their end-to-end mutual) |
| K1c | −0.189 (M −41.2 pH) | signed mutual to half 1: mostly s6's last 34 µm, stacked 5.3 µm above the lead with the current the other way (GMD of the two rectangles by quadrature, `spiral::gmd_rect_um`) |
| K2c | −0.050 (M −11.2 pH) | signed mutual to half 2 |
| CctA (CT–LA) | 1.59 fF | 7.16 fF of plate overlap under the tracks (TopMetal1 top to TopMetal2 bottom 2.8 µm), each piece weighted by how far its track lies from the tap in its half (`spiral::ct_overlap_caps`); the overlap under s6 is at the tap's own potential |
| Cox/Rsub/Csub of the lead | Cox 5.81 fF in all, half at `nct`, half at CT | the spiral's formulas on the lead's area |

What the lead costs, against the ideal tap (`scripts/spiral_ct_cost.tcl`, table in blocks/spiral/README.md):
the differential mode does not see it (L +0.02 %, Q −0.03 % at 27 °C); the common-mode (2 f0) path has
12 % more L and 18 % less Q; the halves seen through the tap differ by 19.4 % in L instead of 6.7 %
(half 1 0.736 nH, Q 8.4; half 2 0.894 nH, Q 9.9 at 27 °C). DC drop at 2.2 mA: about 0.4 mV.
