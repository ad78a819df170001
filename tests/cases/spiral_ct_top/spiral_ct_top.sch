v {xschem version=3.4.7 file_version=1.2
* tests/cases/spiral_ct_top/spiral_ct_top.sch — a stand-in top level for tests/test_spiral_layout.tcl: the tank
* spiral (blocks/spiral/xschem/spiral_ct.sym) between TANKP and TANKN, its tap on VDD, SUB on VSS, as
* ablo_top will have it. No include here: the bench includes the model, the LVS run the LVS subckt.
}
G {}
K {}
V {}
S {}
E {}
N -80 0 -40 0 {lab=TANKP}
N 40 0 80 0 {lab=TANKN}
N 0 -80 0 -40 {lab=VDD}
N 0 40 0 80 {lab=VSS}
C {spiral_ct.sym} 0 0 0 0 {name=XL1}
C {iopin.sym} -80 0 2 0 {name=p1 lab=TANKP}
C {iopin.sym} 80 0 0 0 {name=p2 lab=TANKN}
C {iopin.sym} 0 -80 3 0 {name=p3 lab=VDD}
C {iopin.sym} 0 80 1 0 {name=p4 lab=VSS}
