v {xschem version=3.4.7 file_version=1.2
* blocks/spiral/xschem/spiral_ct.sym — MINIMAL primitive symbol of the centre-tapped spiral model
* `spiral_ct LA LB CT SUB` (tclsh scripts/spiral_model.tcl geometry/spiral.tcl --subckt-ct OUT).
* Placeholder made for ablo_top (issue 4) until the spiral engineer's own spiral_ct.sym + drawn tap land:
* it only emits `Xname LA LB CT SUB spiral_ct`; every bench .includes the model file itself.
}
G {}
K {type=primitive
format="@name @pinlist spiral_ct"
template="name=XL1"
}
V {}
S {}
E {}
L 4 -40 0 -30 0 {}
L 4 30 0 40 0 {}
L 4 0 -40 0 -8 {}
L 4 0 20 0 40 {}
A 4 -22.5 0 7.5 0 180 {}
A 4 -7.5 0 7.5 0 180 {}
A 4 7.5 0 7.5 0 180 {}
A 4 22.5 0 7.5 0 180 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=LA dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=LB dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=CT dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=SUB dir=inout}
T {@name} -30 -30 0 0 0.2 0.2 {}
T {spiral_ct} -30 22 0 0 0.15 0.15 {}
T {LA} -40 -14 0 0 0.12 0.12 {}
T {LB} 30 -14 0 0 0.12 0.12 {}
T {CT} 4 -34 0 0 0.12 0.12 {}
T {SUB} 4 28 0 0 0.12 0.12 {}
