v {xschem version=3.4.7 file_version=1.2
* blocks/seq/xschem/seq.sch — Ablo enable sequencer, transistor level (pins VDD VSS EN EN_B EN_TAIL).
* EN rising: I1/I2 buffer EN to EN_B at once (bias on); EN_B charges C1 (cap_cmim 29.5 x 44.2 um, ~2 pF)
* through R1 (rppd 0.5 x 200 um, ~104 kohm); the slow node rc drives a long-L inverter I3 (0.5/1) and I4;
* NAND (NP1/NP2/NN1/NN2) of EN_B and d2 plus I5 releases EN_TAIL after about 105 ns (tt, 27 C).
* EN falling: EN_B and, through the NAND, EN_TAIL fall at once; MRN (gate enn) discharges C1 so the next
* EN starts from a clean pre-charge delay. Static CMOS: no static current in either state once rc settles.
* C1 was 36.5 x 36.5 um; for the layout it is 29.5 um wide (Magic's DRC flags TopMetal1 wider than 30 um,
* Slt.c, on the cap's top plate) and 44.2 um long: 2 % less C than before, which re-centres the pre-charge
* delay for the extracted parasitics (+2.8 .. 3.3 %, blocks/seq/README.md, Layout).
* Drawn by build/bias/gen/gen_sch.tcl (one lab_pin per terminal). Behavioural reference:
* blocks/seq/xspice/seq_ref.spice; equivalence bench tb_seq_equiv.sch (scripts/run_bias_benches.tcl).
}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=I1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 30 2 0 {name=l_I1P_D sig_type=std_logic lab=enn}
C {lab_pin.sym} -20 0 0 0 {name=l_I1P_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -30 2 0 {name=l_I1P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 2 0 {name=l_I1P_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=I1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 260 -30 2 0 {name=l_I1N_D sig_type=std_logic lab=enn}
C {lab_pin.sym} 220 0 0 0 {name=l_I1N_G sig_type=std_logic lab=EN}
C {lab_pin.sym} 260 30 2 0 {name=l_I1N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 0 2 0 {name=l_I1N_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 0 0 0 {name=I2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 500 30 2 0 {name=l_I2P_D sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 460 0 0 0 {name=l_I2P_G sig_type=std_logic lab=enn}
C {lab_pin.sym} 500 -30 2 0 {name=l_I2P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 0 2 0 {name=l_I2P_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 0 0 0 {name=I2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 740 -30 2 0 {name=l_I2N_D sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 700 0 0 0 {name=l_I2N_G sig_type=std_logic lab=enn}
C {lab_pin.sym} 740 30 2 0 {name=l_I2N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 0 2 0 {name=l_I2N_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=R1
w=0.5e-6
l=200e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 960 -30 2 0 {name=l_R1_P sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 960 30 2 0 {name=l_R1_M sig_type=std_logic lab=rc}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1
model=cap_cmim
w=29.5e-6
l=44.2e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 -30 2 0 {name=l_C1_P sig_type=std_logic lab=rc}
C {lab_pin.sym} 1200 30 2 0 {name=l_C1_M sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 0 0 0 {name=MRN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 -30 2 0 {name=l_MRN_D sig_type=std_logic lab=rc}
C {lab_pin.sym} 1420 0 0 0 {name=l_MRN_G sig_type=std_logic lab=enn}
C {lab_pin.sym} 1460 30 2 0 {name=l_MRN_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 0 2 0 {name=l_MRN_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=I3P
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 30 2 0 {name=l_I3P_D sig_type=std_logic lab=d1}
C {lab_pin.sym} 1660 0 0 0 {name=l_I3P_G sig_type=std_logic lab=rc}
C {lab_pin.sym} 1700 -30 2 0 {name=l_I3P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 0 2 0 {name=l_I3P_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=I3N
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 190 2 0 {name=l_I3N_D sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 220 0 0 {name=l_I3N_G sig_type=std_logic lab=rc}
C {lab_pin.sym} 20 250 2 0 {name=l_I3N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 220 2 0 {name=l_I3N_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 220 0 0 {name=I4P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 260 250 2 0 {name=l_I4P_D sig_type=std_logic lab=d2}
C {lab_pin.sym} 220 220 0 0 {name=l_I4P_G sig_type=std_logic lab=d1}
C {lab_pin.sym} 260 190 2 0 {name=l_I4P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 220 2 0 {name=l_I4P_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 220 0 0 {name=I4N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 500 190 2 0 {name=l_I4N_D sig_type=std_logic lab=d2}
C {lab_pin.sym} 460 220 0 0 {name=l_I4N_G sig_type=std_logic lab=d1}
C {lab_pin.sym} 500 250 2 0 {name=l_I4N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 220 2 0 {name=l_I4N_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 220 0 0 {name=NP1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 740 250 2 0 {name=l_NP1_D sig_type=std_logic lab=nt}
C {lab_pin.sym} 700 220 0 0 {name=l_NP1_G sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 740 190 2 0 {name=l_NP1_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 220 2 0 {name=l_NP1_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 220 0 0 {name=NP2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 250 2 0 {name=l_NP2_D sig_type=std_logic lab=nt}
C {lab_pin.sym} 940 220 0 0 {name=l_NP2_G sig_type=std_logic lab=d2}
C {lab_pin.sym} 980 190 2 0 {name=l_NP2_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 220 2 0 {name=l_NP2_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=NN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 190 2 0 {name=l_NN1_D sig_type=std_logic lab=nt}
C {lab_pin.sym} 1180 220 0 0 {name=l_NN1_G sig_type=std_logic lab=EN_B}
C {lab_pin.sym} 1220 250 2 0 {name=l_NN1_S sig_type=std_logic lab=nx}
C {lab_pin.sym} 1220 220 2 0 {name=l_NN1_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 220 0 0 {name=NN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1460 190 2 0 {name=l_NN2_D sig_type=std_logic lab=nx}
C {lab_pin.sym} 1420 220 0 0 {name=l_NN2_G sig_type=std_logic lab=d2}
C {lab_pin.sym} 1460 250 2 0 {name=l_NN2_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 220 2 0 {name=l_NN2_B sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 220 0 0 {name=I5P
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 250 2 0 {name=l_I5P_D sig_type=std_logic lab=EN_TAIL}
C {lab_pin.sym} 1660 220 0 0 {name=l_I5P_G sig_type=std_logic lab=nt}
C {lab_pin.sym} 1700 190 2 0 {name=l_I5P_S sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 220 2 0 {name=l_I5P_B sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=I5N
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 410 2 0 {name=l_I5N_D sig_type=std_logic lab=EN_TAIL}
C {lab_pin.sym} -20 440 0 0 {name=l_I5N_G sig_type=std_logic lab=nt}
C {lab_pin.sym} 20 470 2 0 {name=l_I5N_S sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 440 2 0 {name=l_I5N_B sig_type=std_logic lab=VSS}
C {iopin.sym} 0 -200 0 0 {name=p0 lab=VDD}
C {iopin.sym} 160 -200 0 0 {name=p1 lab=VSS}
C {ipin.sym} 320 -200 0 0 {name=p2 lab=EN}
C {opin.sym} 480 -200 0 0 {name=p3 lab=EN_B}
C {opin.sym} 640 -200 0 0 {name=p4 lab=EN_TAIL}
