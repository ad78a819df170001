# blocks/seq — enable sequencer (pre-charge the bias, then release the tail)

Files:
- `xschem/seq.sch` + `seq.sym`: transistor level, the block to be signed off. Pins VDD VSS EN EN_B EN_TAIL.
- `xspice/seq_ref.spice`: XSPICE digital behavioural reference, never signed off. It uses adc_bridge,
  d_inverter, d_and and dac_bridge.
- `xschem/tb_seq_equiv.sch`: equivalence bench.
- `layout/seq_layout.tcl`: layout generator (Magic, `scripts/lib/layout.tcl`); see Layout below.

Both benches are run by `scripts/run_bias_benches.tcl` and `tests/test_bias_seq.tcl`.

## Behaviour
- **EN rising:** EN_B follows at once (two inverters, I1/I2). EN_B charges C1 (cap_cmim 36.5 × 36.5 µm,
  ≈ 2 pF) through R1 (rppd 0.5 × 200 µm).
  - The RC node drives a long-L inverter I3 (0.5/1) and then I4.
  - NAND(EN_B, d2) followed by I5 raises EN_TAIL after the pre-charge delay.
- **EN falling:** EN_B falls at once, and EN_TAIL falls through the NAND (0.13–0.44 ns after the reference).
  MRN discharges C1, so the next EN gets the full delay again (re-arm).
- **Reference:** EN_TAIL = EN AND (EN delayed by tdly_ns = 105 ns on the rising edge only).

## Equivalence result (135 corners: 5 mos × res/cap typ/bcs/wcs paired × 3 VDD × 3 T)
| item | measured | window (reason) |
|---|---|---|
| edge order EN_B before EN_TAIL (both models) | 135/135 | must hold |
| pre-charge delay (transistor) | 77.7 – 142.3 ns (tt 104.1; reference 105) | from the bias settle at the same corner (matched bias point) up to 145 ns (§6 budget of 150 ns, less 5 ns for tail release) |
| delay − bias settle (matched corners) | ≥ 13.4 ns (fs/bcs/1.08 V/85 °C) with the old bias; after the bias retune (blocks/bias addendum A) the short form gives ≥ 18.6 ns (bias settle ≤ 65.7 ns over all 135 points) | ≥ 0 |
| EN_B rise, EN_B fall, EN_TAIL fall vs reference | ≤ 0.44 ns | ≤ 2 ns |
| re-arm (second delay − first) | ≤ 0.007 ns | ≤ 3 ns |
| off current, EN low, 27 °C | ≤ 5.6 nA (ff) | ≤ 34 nA (§7 "buffer and sequencer" row) |
| off current, EN low, 85 °C | ≤ 36 nA (ff/bcs/1.32 V) | no limit (the chip row applies at 27 °C) |

The RC delay spreads 1.83:1. rppd ±10 % and cmim ±10 % act in the same direction, and the inverter
threshold moves with corner, VDD and T. The 145 ns upper edge leaves only 2.7 ns of margin
(sf/wcs/wcs/1.08 V/−40 °C).

## What is left
- Replace I3 with a Schmitt trigger if noise on the slow node becomes a concern. The delay spread would stay,
  because it is set by RC.
- The reference has only one delay, and the window above is what "equivalent" means here.

## Layout (`layout/seq_layout.tcl`)
```
make layout BLOCK=seq          # tclsh scripts/signoff_block.tcl -block seq: GDS, DRC x2, LVS x2, PEX -> build/seq/
make postlayout-seq            # tclsh scripts/postlayout_seq.tcl: delay pre vs post layout
tclsh tests/run_tests.tcl layout_seq ; tclsh faults/run_faults.tcl seq_net_open seq_device_missized
```
**Floorplan.** The cell is 42.28 x 61.92 um (0.00262 mm2). Origin is at the lower-left outer corner of
the p+ ring. One 0.6 um p+ substrate-tap ring (VSS) forms the block outline.
- Left: R1, the rppd 0.5 x 200 um drawn as one gencell with 4 series segments of 50 um (nx 4), joined
  by metal1 and metal2 jumpers. Both ends are at the bottom (EN_B on the left segment, rc on the right).
  The rppd's own guard ring is tied to the VSS ring.
- Bottom right: the logic. One NMOS row sits on the VSS side, then a 4-track routing channel, then one
  PMOS row inside an n-well tap ring. The ring's top side is the VDD rail; its bottom side has metal1
  gaps where the gate lines cross, and its n+ stays continuous. Stages run left to right in signal
  order: I1 I2 MRN I3 I4 NAND(d2: NP2/NN2) NAND(EN_B: NP1/NN1) I5. Each stage is a P-over-N column:
  source on the left column to its rail, drain on the right column with a metal2 strap from N to P,
  and the gates joined by a metal1 line. Each PMOS is aligned on its NMOS's gate.
- Channel tracks: k0 holds the metal2 stage links and EN on metal3; k1 the NAND nt link and EN_TAIL on
  metal3; k2 EN_B on metal3; k3 rc on metal3.
- Top right: C1 (cap_cmim 29.5 x 44.2 um). Bottom plate (Metal5) = VSS through a tab and a via stack
  onto the ring. Top plate = rc: metal3 track -> Metal4 riser -> TopVia1 -> TopMetal1 pad -> TopVia2 ->
  TopMetal2 bridge -> TopVia2 onto the plate. TopMetal1 never leaves the plate because of Magic's MIM.e
  (docs/layout_flow.md).

**Pins.** The layer of each pin is what the top level connects to:
| pin | layer | box (um) |
|---|---|---|
| EN | Metal3 | (0, 4.18)-(0.6, 4.48), left edge |
| EN_B | Metal3 | (41.68, 5.38)-(42.28, 5.68), right edge |
| EN_TAIL | Metal3 | (41.68, 4.78)-(42.28, 5.08), right edge |
| VDD | Metal2 rail | y 13.31-13.91, full width |
| VSS | Metal2 rail | y 0-0.6, full width (over the ring's metal1) |

**Matching and symmetry.** The block has no matched pair. What sets the timing is R1*C1. The four R1
segments are identical, adjacent, in the same orientation and under one guard ring, so their
mismatch and gradients average. C1 is one plate. Every P/N column is drawn the same way, so the
stage loads are alike.

**Schematic changes made for the layout** (`xschem/seq.sch`):
- C1 went from 36.5 x 36.5 um to 29.5 x 44.2 um. The width is set by Magic's Slt.c: its DRC flags a
  TopMetal1 plate wider than 30 um, and the kit's Magic cap generator stops at 30 um for that reason.
- The length gives 2 % less C than before. That re-centres the delay for the extracted parasitics,
  which add +2.9 to +3.4 % (table below). About half of it is the I3 output d1: I3 (0.5/1) switches on a
  slow ramp with a tiny current, so 3.4 fF of wiring on d1 costs 1.9 ns at sf/-40 C (measured by
  deleting those capacitors from the extracted netlist). The four R1 segments add 0.7 ns (three more
  contact pairs).
- Pre-layout figures after the change, from the full 135-point run (`scripts/run_bias_benches.tcl`,
  5 min 48 s, all checks pass). The table above is for the old C1.
  - Delay: 76.1 to 139.4 ns (tt 101.9 ns). The extremes are the same corners as before:
    fs/bcs/bcs/1.32 V/85 C and sf/wcs/wcs/1.08 V/-40 C.
  - Delay - bias settle: at least 17.0 ns (fs/bcs/bcs/1.08 V/85 C).
  - Edges vs reference: within 0.42 ns. Off current at 27 C: at most 5.6 nA.

**Sign-off figures** (all from `signoff_block.tcl`, design as committed):
| check | result |
|---|---|
| KLayout full deck (no density), GDS | 0 violations (862 rules) |
| Magic drc(full), Magic database | 0 errors |
| Magic drc(full) on the GDS read back | 4 x MIM.e. This is a reader artefact: a bare kit cap_cmim gives the same 4. Not the sign-off view (docs/layout_flow.md) |
| KLayout LVS (deep) | netlists match: 7 PMOS, 8 NMOS, R1 (4 segments merged, l = 200 um), C1 |
| Netgen (kit setup) | Circuits match uniquely, 17 devices / 11 nets, no property error |
| Magic R/C extraction | 20 devices, ~1550 R, 134 C, 77.8 fF total; 24 C (25.8 fF) on the 4 rppd body nodes removed (the rppd model holds them) |

**Pre-charge delay, schematic vs extracted layout** (`scripts/postlayout_seq.tcl`). Window: from the
bias settle at the matched corner up to 145 ns.
| corner | pre | post | change | bias settle |
|---|---|---|---|---|
| tt/typ/typ/1.2 V/27 C | 101.93 ns | 105.04 ns | +3.05 % | 42.9 ns |
| sf/wcs/wcs/1.08 V/-40 C (longest) | 139.35 ns | 143.33 ns | +2.86 % | 45.4 ns |
| fs/bcs/bcs/1.32 V/85 C (shortest) | 76.15 ns | 78.73 ns | +3.39 % | 45.3 ns |

After layout, EN_TAIL's fall is within 0.31-0.46 ns of the reference, and EN_B still rises before
EN_TAIL. The post-layout margin to 145 ns at the worst corner is 1.7 ns.

**Run times** (wall, shared 8-core machine):
- Sign-off steps: gen 1.0-1.6 s, netlists 0.2 s, Magic DRC 1.5 s, KLayout LVS 7-12 s, Netgen 1.2-1.8 s,
  PEX 1.0 s, KLayout DRC 29-49 s in the background. Total 35-51 s.
- Post-layout bench: 21 s (9 ngspice runs, 2 at once).
- Under `taskset -c 0,1`: `tests/run_tests.tcl layout_seq` 56 s (24 checks), the two planted layout
  faults 22.5 s.
