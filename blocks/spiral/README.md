# blocks/spiral — the spiral inductor layout

Square spiral on TopMetal2 (Magic `metal7`) with TopMetal1 (`metal6`) leads and underpass joined by
TopVia2 (`via6`) arrays, a centre tap brought out to the same edge as LA and LB (the NMOS-only core feeds
VDD through it), a closed substrate-tap guard frame, and the kit's LVS inductor markers: the design of
record is the tapped cell `spiral_ct`, which the kit's KLayout LVS deck extracts as its 3-terminal
`inductor3`; the 2-terminal cell `spiral` (the kit's `inductor`) stays as an option. Drawn by our own
generator from `geometry/spiral.tcl` (no kit inductor PCell). All output goes to `build/` (never committed).

## Files

| file | job |
|---|---|
| `layout/spiral_gen.tcl` | generator driver: geometry → shapes → Magic → GDS + LVS markers → `build/spiral/spiral_ct.gds` (cell `spiral_ct`, the tapped spiral, design of record); `-no-ct` → `build/spiral/spiral.gds` (cell `spiral`, 2-terminal) |
| `../../scripts/lib/spiral_path.tcl` | **the conductor path, shared with the model**: `spiral::path` gives the centre-line segments (LA lead, quarter turns, TopMetal1 underpass to LB) with layer, width, end points, the TopVia2 arrays, and the centre tap with its lead (`spiral::ct_lead`, tap point from `spiral::path_point`) |
| `layout/spiral_shapes.tcl` | the drawing: one rectangle per `spiral::path` segment (tap lead included), via landings, guard frame, labels, markers (pure Tcl) |
| `layout/spiral_magic.tcl` | Magic side: paints the shapes, writes the GDS |
| `layout/gds.tcl` | small GDSII reader/editor in Tcl (adds the markers Magic cannot write; read by the layout check; `add_cell` wraps a cell in a new top, used by the top-level LVS test) |
| `layout/spiral_lvs_netlist.tcl` | LVS references from the geometry (`-ct`: tapped; `-update` rewrites both committed references) |
| `xschem/spiral_ct.sym` | **the top level's symbol** (LA, LB, CT, SUB): a primitive netlisting as `X… LA LB CT SUB spiral_ct`; the model or the LVS view is joined per use (below) |
| `xschem/spiral_ct_lvs.spice` | LVS view of `spiral_ct` (committed, written from the geometry): `.subckt spiral_ct LA LB LC SUB` holding the kit's `inductor3` |
| `xschem/spiral.sym`, `spiral_lvs.sch`, `.spice` | the 2-terminal option: block symbol (LA, LB, SUB) and its LVS reference (the kit's `inductor`) |
| `xschem/spiral_pi.sym`, `tb_spiral_y11.sch` | 2-terminal pi-model symbol and the Y11 bench of the spec rows spiral_L/Q/SRF |
| `../../scripts/drc_klayout.tcl`, `drc_magic.tcl`, `lvs_klayout.tcl` | generic DRC/LVS wrappers (any block; `lvs_klayout.tcl -include` joins a primitive's LVS view) |
| `../../scripts/layout_check_spiral.tcl` | measures the GDS against the geometry (turns, w, s, d_out, guard frame), the drawn path length / via cuts against the model's `length_um` / `via_cuts`, and the tap (point, lead, pins) against the model's `ct_*` |
| `../../scripts/extract_spiral.tcl` | Magic R/C extraction, R(LA–LB), R(LA–LC), R(LB–LC) and C compared with `scripts/spiral_model.tcl` |
| `../../scripts/spiral_ct_cost.tcl` | what the drawn tap lead costs: the tapped model with the lead vs an ideal tap, in ngspice |
| `../../tests/test_spiral_layout.tcl` | all of the above, the top-level flow, geometry variants and bad input |
| `../../tests/cases/spiral_ct_top/` | a stand-in top-level schematic using `spiral_ct.sym` (for the test of the top-level flow) |
| `../../faults/spiral_spacing_cut/`, `guard_frame_removed/` | planted faults (on the tapped cell) |

## How to run (from the repo root)

```
tclsh blocks/spiral/layout/spiral_gen.tcl                  # ~1 s   -> build/spiral/spiral_ct.gds (cell spiral_ct)
tclsh scripts/drc_klayout.tcl -gds build/spiral/spiral_ct.gds -topcell spiral_ct   # ~30 s
tclsh scripts/drc_magic.tcl   -gds build/spiral/spiral_ct.gds -topcell spiral_ct   # ~25 s
tclsh scripts/layout_check_spiral.tcl                      # ~1 s (default cell spiral_ct)
tclsh scripts/lvs_klayout.tcl -gds build/spiral/spiral_ct.gds -topcell spiral_ct \
      -netlist blocks/spiral/xschem/spiral_ct_lvs.spice    # ~8 s
tclsh scripts/extract_spiral.tcl                           # ~4 s (default cell spiral_ct)
tclsh scripts/spiral_ct_cost.tcl [--temp 85]               # <1 s: tap lead vs ideal tap
make spiral-layout                                         # all of the above, ~85 s
tclsh tests/run_tests.tcl spiral                           # 231 s measured (8 shared cores), 53 checks (model + layout)
tclsh faults/run_faults.tcl spiral_width_halved spiral_spacing_cut guard_frame_removed   # ~60 s
```
The 2-terminal option: `spiral_gen.tcl -no-ct` (cell `spiral`), `layout_check_spiral.tcl -topcell spiral`,
`lvs_klayout.tcl -gds build/spiral/spiral.gds -topcell spiral -netlist blocks/spiral/xschem/spiral_lvs.spice
-schematic_top spiral_lvs`, `extract_spiral.tcl -topcell spiral`. It is the same LA–LB conductor (the
model's `spiral_pi`) without the tap lead; the test generates it and runs its layout check and LVS.

After a geometry change: `tclsh blocks/spiral/layout/spiral_lvs_netlist.tcl -update` (the test
fails until the committed LVS references agree with the geometry). Generator options:
`-geometry FILE -out GDS -no-ct`, and for the planted faults `-no-guard`, `-cut-spacing-um X`.
Bad input (anything `geometry::load` refuses, a value off the 5 nm grid, or a tap whose lead cannot be
drawn, see below): one `spiral_gen: ERROR: geometry: ...` line, exit 1, and no GDS (an older one at `-out`
is deleted first; the GDS is written to a temp dir and renamed at the end).

## Drawing

**One path.** The conductor is not computed in the layout code. `spiral::path`
(`scripts/lib/spiral_path.tcl`) computes the drawn centre-line from the geometry. `scripts/spiral_model.tcl`
uses that list for the partial inductance (self terms, and signed mutual terms between all parallel
segment pairs, leads and underpass included), for R_dc/R_ac (leads to the port ends outside the
guard frame, plus the via arrays), for the π-model areas and underpass crossings, and for the centre
tap and its lead. `spiral_shapes.tcl` draws one rectangle per segment: the centre-line widened by w/2, and
lengthened by w/2 at corners and at the vias. The layout check measures the drawn length back from the
GDS (union area / w, less w/2 per via landing on each layer) and compares it with the model's
`length_um`, and the tap lead's two parts with the model's `ct_lead_under_um` / `ct_lead_metal_um`.

Origin at the spiral's outer corner, spiral in `[0, d_out]²`, all edges on the 5 nm grid. Track t
(0 = outer) has its outer edge t·(w+s) in from the outside. Quarter turns k = 0 … 4n−1 run
counter-clockwise, bottom → right → top → left, the left side of track t descending to the bottom
of track t+1. Segment centre-line lengths are the classic ones (a0, a0, a0, a0−p, a0−p, a0−2p, …,
a0 = d_out − w, p = w + s), except that the first segment is w/2 shorter (the LA lead hangs from
track 0 half a width in from the corner, see LVS below).

- **LA**: TopMetal1 lead straight down from a TopVia2 array at the start of track 0 (the first w × w of
  the bottom side) through the guard frame. TopMetal1, not TopMetal2, because the kit's `inductor3`
  takes its LA and LB ports on TopMetal1 (`ind_derivations.lvs`: `ind_la_tm1`, `ind_lb_tm1`).
- **Inner end**: a w × w pad with a TopVia2 array (Magic fills `via6` with 0.9 µm cuts, 1.06 µm
  space, 0.5 µm enclosure) onto the TopMetal1 underpass, which leaves the spiral **downward** so
  that LB sits on the same IND edge as LA, right of it: inner end on the bottom side (n = m.25) or
  on the left/top side (n = m, m.75, when a pitch from LA remains) — straight down from the pad;
  on the right side (n = m.5) — one pitch to the left first. No underpass leg runs under its own
  track. **LB** stays on TopMetal1 out through the guard frame.
- **Centre tap (LC)** (`spiral::ct_lead`): the tap point is `spiral::path_point` at half the path's
  centre-line length, on the 5 nm grid — the same call the model's `spiral::split_half` makes, so the
  model and the layout cut the path at one point. There a TopVia2 array (w × w landing: the track itself)
  drops to a **TopMetal1 lead running straight down**, under the tracks below the tap, out of the spiral to a
  second TopVia2 array centred s + w/2 below the spiral's bottom edge (its TopMetal2 landing keeps s from
  track 0); from there **TopMetal2** runs down through the guard frame to the port end, the same y as LA and
  LB. TopMetal2 at the port because `inductor3` takes its tap LC on TopMetal2 (`ind_lc_tm2`). The lead
  must keep s from the LA lead and the underpass (TopMetal1); a geometry where it cannot (the tap on
  track 0's left side, above the LA lead, e.g. n = 2; or under the underpass, n = 3.5) is refused with a
  `geometry:` error naming the tap and what it would hit, as is `guard_clear_um ≤ s_um + w_um` (no room
  for the lower landing). The 2-terminal model and the `-no-ct` cell stay available for such a geometry.
- **Guard frame** (SUB): closed ring, inner edge `guard_clear_um` from the spiral's outer edge,
  `guard_w_um` wide: p+ substrate tap (`psd`) with a contact ring (`psc`, inset 0.5 µm) and
  Metal1, label SUB.
- **IND marker** (27/0, Magic `inductor`; Magic also writes NoRCX 148/0 and the NoFill x/23 layers
  from it) covers the spiral plus a margin: `max(guard_clear_um/2, s_um + w_um)` on the tapped cell (so
  that the tap's TopMetal2 landing lies inside IND and is w tall there, see LVS), `guard_clear_um/2` on
  the 2-terminal cell; the guard frame is outside it.
- **LVS markers** written by `gds.tcl` after Magic (Magic's cifout has no such layers): IND pin
  boxes 27/2 straddling the IND bottom edge (±1 µm, as the kit PCell draws them) on each lead,
  IND texts 27/25 `LA`/`LB`/`LC` inside them, and the TEXT 63/0 device marker `inductor3`
  (`inductor2` on the 2-terminal cell). Magic port labels: LA, LB (metal6), LC (metal7), SUB (metal1).

`spiral_gen` prints the path figures of the geometry it draws (inner-end side, underpass and LA
lead lengths, total length, via arrays, the tap point and lead, the port order);
`tclsh scripts/spiral_model.tcl geometry/spiral.tcl --segments` lists every segment. For the design
geometry (n 3, w 12, s 5, d_out 196) the path is 1924 µm of centre-line: TopMetal2 1777 µm (the turns,
first side 178 µm) and TopMetal1 147 µm (LA lead 48 µm, 42 µm of it outside the spiral; the underpass
99 µm, straight down from the inner end on track 2's left side to LB), with two TopVia2 arrays of 6 × 6.
The tap is at **(173, 57) µm** on s6 (track 1's right side), 962.000 µm from LA; its lead is 99 µm
(TopMetal1 68 µm from the tap down to (173, −11), TopMetal2 31 µm to the port) with two more 6 × 6
arrays. Ports left to right on the IND edge: LA (x 6…18), LB (34…46), LC (167…179). The cell is
256 × 268 µm (the leads reach one width below the guard frame), as before the tap.

## How the spiral is recognised in LVS

The kit deck (`rule_decks/ind_*.lvs`, `custom_extractor.lvs`) extracts an `inductor3` device (tapped
cell) or an `inductor` device (2-terminal cell) with the ports and the substrate (pwell under IND) as
terminals and parameters w, s, d, nr_r, and compares w, s, d within 5 % (nr_r is not compared). Inside IND,
TopMetal1/2 are taken out of the connectivity, so the spiral is neither a short nor a black box: the
device is the only path. Measured from our layout:

- `w` = smallest TopMetal2 width = w, `s` = smallest TopMetal2 space = s (the tap's TopMetal2 landing
  below the spiral is w wide and w tall inside IND, and s from track 0, so it does not change either);
- `nr_r` = number of separate TopMetal2 polygons inside IND. The kit's own inductors are
  octagons cut into one piece per turn; our square spiral is one piece (underpass and leads on
  TopMetal1), so the deck reads **nr_r = 1**, and **nr_r = 2** on the tapped cell (spiral + tap landing);
- `d` = length of the device-extent edge that does not touch the ports' edge, minus
  2(nr_r−1)s + 2·nr_r·w (the kit's inner-diameter formula for its octagons): **d = d_out − 2w** (2-terminal,
  172 µm) and **d = d_out − 2s − 4w** (tapped, 138 µm). That edge exists only if all ports sit on one edge of
  the extent and none touches a corner: hence all leads leave downward, LA half a width in from the
  corner. (With LA at the corner, or ports on two sides, the deck measured d = 0.)
- **Terminal order.** The deck numbers the device's terminals by the x of its ports, left to right
  (`sort_polygons`), not by their IND texts; the texts only pick the layer each port must have (LA, LB on
  TopMetal1, LC on TopMetal2). The kit's own `inductor3` has LA, LC, LB from left to right (its tap comes
  out in the middle). Ours comes out **LA, LB, LC**: the tap lies on the far side of the spiral from both
  leads, and bringing it out between them would need it to cross the underpass (two more via arrays and
  a long TopMetal1 run under the turns). So our reference lists the nets in our port order,
  `L1 LA LB LC SUB inductor3 w=12u s=5u d=138u nr_r=2`, written from the drawn port positions
  (`spiral::ct_lead` ports) by `spiral_lvs_netlist.tcl`; a reference in the kit symbol's order (LA LC LB)
  fails LVS (test `spiral_ct_lvs_catches_swapped_ports`), so do not use `sg13g2_pr/inductor3.sym` for it.
- **The tap's port is named LC** in the layout (IND text and Magic label) and in `spiral_ct_lvs.spice`: the
  deck names the net after the IND text `LC` anyway, and a second label (CT) on the same net is a "port
  mismatch" in the cell's own LVS. The model and the symbol call the same third pin CT; pins are
  positional in both subckts (LA LB CT|LC SUB), so a top-level netlist binds them alike.

So the square geometry is checked this way: LVS compares w, s and d_out (through d) within the deck's 5 %
and the port order; the turn count and the tap point are not LVS quantities for this deck and are checked
by `scripts/layout_check_spiral.tcl`, which measures turns, every width and gap, d_out, the tap point
(lead landing and TopVia2 array centre against the model's `ct_x_um`, `ct_y_um`), the port order and the
port layers exactly. The 2-terminal reference (`spiral_lvs.sch` → `spiral_lvs.spice`, `LL1 LA LB SUB
inductor w=12u s=5u d=172u nr_r=1`) is unchanged: the test checks the committed values against the geometry
and that xschem's netlist of the `.sch` equals the committed `.spice`; xschem names the subckt
`spiral_lvs`, `lvs_klayout.tcl -schematic_top spiral_lvs` compares it as `spiral`.

## Using the tapped spiral at the top level (simulation and LVS from one schematic)

The top schematic (e.g. ablo_top) places `blocks/spiral/xschem/spiral_ct.sym` (add `blocks/spiral/xschem`
to `XSCHEM_LIBRARY_PATH`) and wires LA/LB to the tank, CT to VDD, SUB to VSS. The symbol is a primitive:
in both netlist flavours it writes `XL1 TANKP TANKN VDD VSS spiral_ct` and nothing else, so the top
schematic carries no model and no device. What `spiral_ct` is, is decided by what each use joins it with:

- **Top-level bench (simulation).** The bench (a testbench schematic instantiating the top's symbol, or a
  deck including the top's netlist) writes the model per run and includes it, as `blocks/core/xschem/tb_core.sch` does:
  ```
  tclsh scripts/spiral_model.tcl geometry/spiral.tcl --temp T --subckt-ct RUN/spiral_ct.spice
  * in the bench's code block:  .include spiral_ct.spice
  ```
  `.subckt spiral_ct LA LB CT SUB` is our π-model: the two halves (L1, L2, K12, R1, R2, shunts) meet at
  the tap point `nct`, and the drawn tap lead (Lct, Rct, K1c/K2c to the halves, its overlap C to LA, its own
  Cox) runs from `nct` to the port CT.
- **Top-level LVS.** Netlist the same top schematic for LVS (`xschem ... --tcl "set lvs_netlist 1; set
  top_is_subckt 1"`), and give the LVS view of `spiral_ct` with it:
  ```
  tclsh scripts/lvs_klayout.tcl -gds TOP.gds -topcell ablo_top -netlist build/ablo_top_lvs.spice \
        -include blocks/spiral/xschem/spiral_ct_lvs.spice
  ```
  `spiral_ct_lvs.spice` defines `.subckt spiral_ct LA LB LC SUB` with the kit's `inductor3` (parameters from
  the geometry, port order as drawn). The top's layout instantiates the GDS cell `spiral_ct` from
  `spiral_gen.tcl` (same name as the subckt); the deck extracts the device inside it and compares it with
  the reference's, e.g. `L$1 TANKP TANKN VDD VSS inductor3 w=12u s=5u d=138u nr_r=2`.

`check spiral_ct_top_flow_sim_and_lvs` in `tests/test_spiral_layout.tcl` runs exactly this on a stand-in
top (`tests/cases/spiral_ct_top/spiral_ct_top.sch`, TANKP TANKN VDD VSS): the simulation netlist with the
model gives the same differential L and Q as the model instantiated directly (2.1194 nH, 13.94 at
2.4 GHz, 27 °C), and the LVS netlist with `-include spiral_ct_lvs.spice` matches a GDS top cell holding the
`spiral_ct` cell (made with `gds::add_cell`, labels on the spiral's port ends).

## What the drawn tap costs (model, `scripts/spiral_ct_cost.tcl`, 2.4 GHz)

The tapped model with the lead against the same model with an ideal tap (`--ct-ideal`: the tap point is
the port), CT and SUB at AC ground. diff: LA–LB driven differentially; halfA/halfB: one end driven to
ground through the tap, the other open; cm: LA and LB tied, driven against the tap.

| quantity | 27 °C ideal | 27 °C drawn | change | 85 °C ideal | 85 °C drawn |
|---|---|---|---|---|---|
| diff L (nH) | 2.1191 | 2.1194 | +0.02 % | 2.1190 | 2.1193 |
| diff Q | 13.944 | 13.940 | −0.03 % | 11.770 | 11.767 |
| halfA L (nH) / Q | 0.7549 / 10.16 | 0.7358 / 8.35 | −2.5 % / −17.8 % | 0.7549 / 8.57 | 0.7358 / 7.03 |
| halfB L (nH) / Q | 0.8076 / 10.58 | 0.8936 / 9.90 | +10.6 % / −6.4 % | 0.8076 / 8.92 | 0.8935 / 8.33 |
| (L_B − L_A)/mean | 6.7 % | 19.4 % | | 6.7 % | 19.4 % |
| cm L (nH) / Q | 0.2512 / 6.73 | 0.2819 / 5.50 | +12.2 % / −18.3 % | 0.2511 / 5.67 | 0.2819 / 4.61 |

The lead (R_dc 0.19 Ω, 63 pH, mutual −41 pH with half 1 under whose s6 it runs, −11 pH with half 2,
7.2 fF overlap under the tracks of which 1.6 fF acts between CT and LA, 5.8 fF own Cox) does not touch the
differential mode (the tank's L and Q change by < 0.05 %). It costs where the tap current flows: the
common mode (2 f0) path gets 12 % more L and 18 % less Q, and the halves seen through the tap become less
alike (6.7 % → 19.4 % L difference; the lead adds its own L to both and its mutual lowers half 1's and
raises half 2's). At DC the lead drops 0.19 Ω × 2.2 mA ≈ 0.4 mV. The half-length tap is where the brief
puts it; the point where L1 = L2 lies later (docs/spiral_centre_tap.md) and would not remove the lead's
own asymmetry.

## DRC notes

- Both decks report zero on the tapped design (`spiral_ct`), on the 2-terminal cell, and on every tapped
  variant tried (n2.75 with w 4 / s 2 / d_out 120, and n 1, whose tap lead runs from a top side through
  the hole under every bottom track: 0 and 0, run by hand once; CI runs the first variant).
- The KLayout deck's TM2.bR (5 µm beside > 5 µm wide lines) excludes the IND region. Measured: a
  planted 4 µm turn gap inside IND passes KLayout and is caught by Magic (TM2.bR). Keep running both.
- Magic reads the NoFill x/23 layers back as locked `obs*` types and its spacing rules treat them
  as metal, which hid a planted 1 µm TopMetal2 gap (0 errors). `drc_magic.tcl` and
  `extract_spiral.tcl` therefore unlock and erase the `obs*` types in their scratch copy (no drawn
  layer is touched; the KLayout deck checks the NoFill layers).

## Extraction (design geometry, tapped cell)

`extract_spiral.tcl` solves the extracted resistor network between each pair of ports (the third open)
and prints them next to the model's DC figures, and the C to substrate next to 2·Cox (+ the lead's Cox):

| quantity | extracted | model | ratio |
|---|---|---|---|
| R(LA–LB) | 1.858 Ω | R_dc 1.9105 Ω | 0.973 |
| R(LA–LC) | 1.104 Ω | half 1 0.940 + lead 0.192 = 1.132 Ω | 0.975 |
| R(LB–LC) | 1.131 Ω | half 2 0.970 + lead 0.192 = 1.162 Ω | 0.973 |
| R(LA–LC) + R(LB–LC) − R(LA–LB) | 0.377 Ω | 2 × lead R_dc 0.383 Ω | |
| C to substrate | 158.6 fF | 2 Cox + lead Cox 84.7 fF | 1.87 |

All cover the same conductor: leads out through the guard frame, the TopMetal1 runs and the via arrays.
The model counts centre-line squares, so each corner counts as a full square; the extraction does not.
Magic's C adds fringe; the model's Cox is plate only.
