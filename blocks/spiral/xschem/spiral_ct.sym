v {xschem version=3.4.7 file_version=1.2
* blocks/spiral/xschem/spiral_ct.sym — the centre-tapped Ablo spiral (pins LA LB CT SUB) for top-level
* schematics: a primitive that netlists as `XNAME LA LB CT SUB spiral_ct`, in simulation and in LVS alike.
* What `spiral_ct` resolves to is chosen per use, by what the netlist is joined with:
*   simulation: the bench .includes the model, `tclsh scripts/spiral_model.tcl geometry/spiral.tcl
*               --subckt-ct spiral_ct.spice` (.subckt spiral_ct LA LB CT SUB, our pi-model with the tap lead);
*   LVS:        the top's LVS netlist is joined with blocks/spiral/xschem/spiral_ct_lvs.spice
*               (`scripts/lvs_klayout.tcl ... -include` it): .subckt spiral_ct LA LB LC SUB holding the
*               kit's inductor3, matched against the layout cell spiral_ct (blocks/spiral/README.md).
}
G {}
K {type=primitive
format="@name @pinlist spiral_ct"
lvs_format="@name @pinlist spiral_ct"
template="name=XL1"
}
V {}
S {}
E {}
L 4 -40 0 -30 0 {}
L 4 30 0 40 0 {}
L 4 0 -20 0 -40 {}
L 4 0 20 0 40 {}
A 4 -22.5 0 7.5 0 180 {}
A 4 -7.5 0 7.5 0 180 {}
A 4 7.5 0 7.5 0 180 {}
A 4 22.5 0 7.5 0 180 {}
L 4 -30 20 30 20 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=LA dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=LB dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=CT dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=SUB dir=inout}
T {@name} -30 -30 0 0 0.2 0.2 {}
T {spiral_ct} -30 22 0 0 0.15 0.15 {}
T {LA} -40 -14 0 0 0.12 0.12 {}
T {LB} 30 -14 0 0 0.12 0.12 {}
T {CT} 4 -36 0 0 0.12 0.12 {}
T {SUB} 4 28 0 0 0.12 0.12 {}
