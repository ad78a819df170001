v {xschem version=3.4.7 file_version=1.2
* blocks/ablo_top/xschem/ablo_top.sym — symbol of Ablo, the whole oscillator (subckt ablo_top, schematic
* ablo_top.sch). Pins: EN (in, high = on), BAND[3:0] (in, 4-bit bus, BAND[3] = MSB, code 0 = highest f;
* netlisted as BAND[3] BAND[2] BAND[1] BAND[0]), VDD, VSS, TANKP, TANKN (tank), CLK (out, CMOS clock).
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 7 -120 0 -100 0 {}
L 4 100 -40 120 -40 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=EN dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=BAND[3:0] dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=TANKP dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=TANKN dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=CLK dir=out}
T {@name} -95 -100 0 0 0.2 0.2 {}
T {ablo_top} -40 20 0 0 0.25 0.25 {}
T {EN} -95 -46 0 0 0.12 0.12 {}
T {BAND[3:0]} -95 -6 0 0 0.12 0.12 {}
T {VDD} 5 -75 0 0 0.12 0.12 {}
T {VSS} 5 60 0 0 0.12 0.12 {}
T {TANKP} 55 -46 0 0 0.12 0.12 {}
T {TANKN} 55 -6 0 0 0.12 0.12 {}
T {CLK} 70 34 0 0 0.12 0.12 {}
