v {xschem version=3.4.7 file_version=1.2
* blocks/clkbuf_c/xschem/clkbuf_c.sym - symbol of the Ablo clock buffer rev C (subckt clkbuf_c, schematic clkbuf_c.sch).
* Pins: TANKP TANKN (tank, CM at VDD), EN (high = on; low = no supply current), CLK (CMOS out), VDD, VSS.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=TANKP dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=TANKN dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=EN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=CLK dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@name} -75 -55 0 0 0.2 0.2 {}
T {clkbuf_c} -30 -10 0 0 0.25 0.25 {}
T {TANKP} -75 -45 0 0 0.12 0.12 {}
T {TANKN} -75 -25 0 0 0.12 0.12 {}
T {EN} -75 15 0 0 0.12 0.12 {}
T {CLK} 50 -5 0 0 0.12 0.12 {}
T {VDD} 5 -55 0 0 0.12 0.12 {}
T {VSS} 5 40 0 0 0.12 0.12 {}
