# plan_b.tcl — question (b): swing levers at the swing corner (ss/wcs/wcs/1.08 V/85 C/L-5 %, code 15), schematic
source [file join [file dirname [info script]] bankmods.tcl]
set C {ss wcs wcs 1.08 85 0.95 15}
v sw_x1.5 $C [bankmods 1.5 11.84 11.84 10.32]
v sw_x3 $C [bankmods 3 11.84 11.84 10.32]
v sw_x4 $C [bankmods 4 11.84 11.84 10.32]
# pair wider (ng a multiple of 24, as the core generator needs): 288/144 and 336/168
v pair_288 $C {{^(XM[12] TANK. TANK. TAIL VSS sg13_lv_nmos) w=240u l=0.13u ng=120} {\1 w=288u l=0.13u ng=144}}
v pair_336 $C {{^(XM[12] TANK. TANK. TAIL VSS sg13_lv_nmos) w=240u l=0.13u ng=120} {\1 w=336u l=0.13u ng=168}}
# tail capacitor 2 pF -> 1 pF / 3 pF (45.06 x 29.5 um)
v ct_half $C {{^(XCT TAIL VSS cap_cmim) w=45.06u l=29.5u} {\1 w=22.53u l=29.5u}}
v ct_x1.5 $C {{^(XCT TAIL VSS cap_cmim) w=45.06u l=29.5u} {\1 w=67.59u l=29.5u}}
