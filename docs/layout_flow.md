# Layout flow for the active blocks (seq, bias, core, bank, clkbuf, ablo_top)

Each block gets a Magic Tcl generator, `blocks/<block>/layout/<block>_layout.tcl`. It uses the kit's
device generators for the devices and draws everything else with `scripts/lib/layout.tcl`. One driver
signs it off. The sequencer (`blocks/seq/layout/seq_layout.tcl`, about 230 lines) is the worked example;
start by copying it.

```
make layout BLOCK=seq                                 # = tclsh scripts/signoff_block.tcl -block seq
tclsh scripts/gen_layout.tcl -block seq               # the generator alone -> build/seq/seq.gds
tclsh scripts/signoff_block.tcl -block seq -steps gen,lvs   # quick loop while routing
```

## What the driver does (`scripts/signoff_block.tcl -block B`)

| step | tool | pass when |
|---|---|---|
| gen | `scripts/gen_layout.tcl`: your generator in batch Magic → `build/B/B.gds`, Magic database in `build/B/magic/` | generator ran to `lay::write_gds` |
| netlist | xschem on `blocks/B/xschem/B.sch`: the LVS netlist (`lvs_netlist`, M-prefix transistors, rppd `expr_eng()` evaluated) for KLayout, and the plain netlist with `top_is_subckt` (X prefix, as Magic writes it) for Netgen | both give the same `.subckt B` pin list |
| drc_klayout | the kit's full deck, `--no_density`, on the GDS (runs in the background) | 0 violations |
| drc_magic | Magic `drc(full)` on the generator's Magic database (`drc_magic.tcl -mag`) | 0 errors |
| lvs_klayout | the kit's LVS, `--run_mode=deep` (sign-off) | "netlists match", nothing unpaired |
| lvs_netgen | Magic extraction of the GDS + Netgen with the kit's setup file (second opinion) | "Circuits match uniquely" and no property error; otherwise Netgen's lines naming the net or the device, the parameter and both values are printed |
| pex | Magic R/C extraction → `build/B/pex/B_pex.spice` (what it extracts, fixes, options: docs/pex.md) | `.subckt B` with the schematic's pins in the schematic's order, net C equal to Magic's .ext within 1 % |

The driver exits 1 on any failure and prints a table with the wall time of each step. Measured on the
sequencer (8-core machine, shared): gen 1.0–1.4 s, netlist 0.2 s, Magic DRC 1.5 s, KLayout LVS 7–11 s,
Netgen 1.2–1.8 s, PEX 1.0 s, KLayout DRC 29–49 s (in the background), total 35–51 s. Under
`taskset -c 0,1` it took 34.7 s. KLayout DRC dominates, and it grows with the block.

Why Magic checks its own database rather than the GDS: Magic's GDS reader rebuilds a MIM cap's contact
region from the TopVia1 cuts, 0.12 µm inside the TopMetal1 plate. It then flags the plate's own rim as
"unrelated metal6" (MIM.e). Measured on a bare kit `cap_cmim`: 0 errors as generated, 4 after GDS write
and read. The GDS is written from that same database, and KLayout checks the GDS.

## The library (`scripts/lib/layout.tcl`, sourced inside Magic)

```tcl
lay::begin seq                                   ;# top cell
set sch [lay::sch_devices blocks/seq/xschem/seq.sch]   ;# every kit device of the schematic: w_um l_um ng m
set n [lay::mos I1N nmos $x $y N w 0.5 l 0.13 ng 1 m 1 gate top]
set p [lay::mos I1P pmos $x $yP N w 1 l 0.13 gate bottom gx [lay::cx [lay::gate $n 0]]]
set R [lay::device R1 sg13g2::rppd $x $y N {w 0.5 l 50 nx 4}]
set C [lay::device C1 sg13g2::cap_cmim $x $y N {w 29.5 l 44.2 wmax 30 lmax 44.2}]
lay::col $n 1 m2 ; lay::gate $n 0 m1 ; lay::term $R R2_0 m2 ; lay::term $C C1 m6   ;# terminal boxes
lay::wire metal2 0.2 x0 y0 x1 y1 ...             ;# Manhattan path
lay::via 1 3 $x $y                               ;# via stack metal1..metal3, 0.4 um pads
lay::ptap_ring 0 0 $W $H 0.6                     ;# p+ ring (VSS); lay::ntap_ring adds the n-well
lay::pin EN metal3 x0 y0 x1 y1 3 in              ;# index = position in the schematic's pin list
lay::write_gds $::env(LAYOUT_GDS)                ;# last line of every generator
```

- **Devices.** `lay::mos` and `lay::device` call `magic::gencell` with the instance NAME. They put the
  lower-left of the bounding box at (x, y). Orientation is N, FN (mirrored left-right), FS (mirrored
  top-bottom) or S. They return a dict with the bounding box and the terminals, read back from the
  generated cell. Each terminal is the box of its metal on every metal it reaches. `lay::mos` takes
  schematic parameters: `w` is the TOTAL width and `ng` the number of fingers, so the gencell gets w/ng per
  finger. Source/drain columns reach metal2 (viasrc/viadrn 100); gate contacts stay on metal1
  (viagate 0), on the `gate top|bottom|both` side. `lay::col DEV i` is diffusion column i, counted
  left to right as placed: columns alternate S/D and the generator labels them D0 S1 D2 …. `lay::gate DEV i`
  is gate contact i. `gx` moves the device so that its gate sits on a given x. Use it to put a PMOS over
  its NMOS: the gencell's cell width depends on w. `lay::shift` moves a placed device.
- **Checks built in.** Every parameter you give is compared with what the generator drew: the kit's
  `*_check` procs clamp silently (for example cap_cmim to 30 µm unless wmax/lmax are given). A name used
  twice is an error, and so is a port index used twice.
- **Repairs built in** (measured kit-generator issues):
  - MOS whose metal2 column stubs are under the 0.144 µm² minimum area (M2.d; e.g. w = 0.5 µm) get the
    stubs lengthened to 0.75 µm.
  - Every rppd cell gets an EXTBlock (111/0) box in the GDS, because Magic's cifout never writes it.
    Without it neither KLayout's LVS nor Magic's GDS reader sees the resistor. `lay::marker` adds such
    GDS-only boxes, and gen_layout inserts them after Magic.
  - The rppd end pads enclose their contact bar by 0.025 µm at the outer end, and CntB.h1 asks for
    0.05 µm. The seq generator widens them by 0.03 µm; copy that if you use rppd.

## Conventions (follow them so that ablo_top can be assembled from the blocks)

- **Grid** 5 nm. Use µm everywhere. The origin is the lower-left outer corner of the block's p+ ring.
- **Guard ring.** A 0.6 µm p+ substrate-tap ring (psd + contacts + metal1) goes around the whole block
  as its outline, and it is VSS. PMOS sit inside an n-well tap ring (VDD). Where the NMOS gate lines
  must cross into it, leave metal1 gaps in its bottom side (`lay::ntap_ring … $gaps`); the n+
  diffusion stays continuous.
- **Rails.** VSS is metal1 (the ring) with a metal2 rail of the same 0.6 µm over its bottom side,
  strapped by via1 every 2 µm. VDD is metal1 (the n-well ring's top side) with the same kind of metal2
  rail. Both metal2 rails run the full block width.
- **Routing layers.** Metal1 is for gate lines and short jogs. Metal2 is for drain straps (vertical) and
  stage-to-stage links (horizontal). Metal3 is for long horizontal nets and signal pins. Metal4 and up
  are only for what must cross the block (the seq's riser to its cap). TopMetal2 is used only where
  Magic demands it (see the cap below). Keep the blocks free of TopMetal2 near the spiral.
- **Pins.** Names and order are the schematic's; the port index is the position in its `.subckt` line,
  so the extracted `.subckt` has the same order. Signals go on metal3 at the block edge: inputs on the
  left, outputs on the right. VDD and VSS go on metal2 over the rails, full width.
- **Orientation.** Signal flow runs left to right. In a P-over-N column the source is on the left
  column (to its rail) and the drain on the right (metal2 strap N to P). The gate line runs through the
  channel on metal1, and the gate input arrives at the left-column x and jogs on metal1. Mirror (FN) the
  two halves of a matched pair about their common axis, and keep the pair in one row.
- **Caps (cap_cmim).** Keep one side of the plate ≤ 30 µm: Magic flags TopMetal1 wider than 30 µm
  (Slt.c). Do not run TopMetal1 out of the plate: Magic's MIM.e rejects any TopMetal1 leaving the MIM,
  even the kit's own arrayed caps. Connect the top plate with TopVia2 → a TopMetal2 bridge → TopVia2 down
  onto a TopMetal1 pad at least 1.64 µm from the plate, then TopVia1/Via4… down (`lay::via 6 7` at both
  ends, a 2 µm `metal7` wire, `lay::via 4 6` under the pad; see `seq_layout.tcl`). Take the bottom plate
  (Metal5) out with a Metal5 tab.
- **Resistors (rppd).** Long rppd go as `nx` series segments of one gencell, joined by metal1 (and
  metal2) jumpers. Both KLayout and Netgen merge series segments back into the schematic's single
  device. Each segment adds one contact pair (about 0.14 kΩ at w = 0.5 µm): count it in a timing
  budget.
- **Planted faults.** The generator reads `$::env(LAYOUT_FAULT)` (`-fault NAME` of the driver) and must
  refuse unknown names.

## Post-layout benches

`build/B/pex/B_pex.spice` has the schematic's `.subckt` name and pins. To use it, netlist your bench with
xschem, replace the schematic's `.subckt B … .ends` with `.include B_pex.spice`, and run the same corners.
`scripts/postlayout_seq.tcl` does this for the sequencer. Floating resistor-body nodes (only capacitors
on them) are removed by `pex_magic.tcl` and counted: the kit's rppd model already holds that capacitance.

What the extraction does and does not extract is in docs/pex.md. For an RF figure:
- Every `cap_cmim` top plate gets its tank-side path (plate, TopVia2, TopMetal2 bridge, TopVia2, the
  TopMetal1 it lands on, to the pin or to the TopVia1 below) **computed** from the drawn geometry inside
  `pex_magic.tcl` (`-rc 1`; Magic itself would tie every top plate to its net's port node with no
  resistance). It assumes the cap rule above (a TopMetal2 bridge, exact when straight, landing on
  TopMetal1) and fails naming the cap when a plate has no bridge or a bridge lands nowhere. Nothing
  block-specific to add.
- Low-ohm paths (the bank's switches and streets): extract with `-merge fingers -rmin 0.01`. The
  default `-rmin 1` shorts sub-ohm wiring, and `-merge rows` puts each finger row on its middle finger's
  nodes (bank: +0.14 Ω on the MSB, bank term 0.0152 → 0.0161 at ss). `scripts/postlayout_bank.tcl` does
  this.

## CI budget

Measured on 2 cores for the sequencer: `tclsh tests/run_tests.tcl layout_seq` 56 s (sign-off plus
post-layout sims), and its two planted faults 22.5 s. Five more blocks plus the top at about 1 min each
fit the ~25 min layout share, if each block's test is kept to sign-off plus a short post-layout bench.
