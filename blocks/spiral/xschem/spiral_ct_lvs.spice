* spiral_ct_lvs.spice — LVS reference of the tapped spiral (layout cell spiral_ct): the kit's inductor3
* with the parameters the kit's KLayout LVS deck extracts from our layout. Written by
* blocks/spiral/layout/spiral_lvs_netlist.tcl from geometry/spiral.tcl (n = 3 turns, d_out = 196.0 um);
* do not edit. w, s as drawn; nr_r = 2 TopMetal2 pieces inside IND (spiral + tap landing);
* d = d_out - 2 (nr_r - 1) s - 2 nr_r w. Terminals in port x order: LA (x 6.000 um), LB (x 34.000 um), LC (x 167.000 um).
* Top-level LVS: append this file to the top's LVS netlist (lvs_klayout.tcl -include); see blocks/spiral/README.md.
* Pins: LA LB LC SUB, in the order of the model's .subckt spiral_ct LA LB CT SUB and of spiral_ct.sym:
* the tap is called LC here, as in the layout (the kit's name for the inductor3 tap, on its IND text).
.subckt spiral_ct LA LB LC SUB
L1 LA LB LC SUB inductor3 w=12u s=5u d=138u nr_r=2 m=1
.ends spiral_ct
