# blocks/clkbuf/explore/deck_lib.tcl - what the clock-buffer study decks (lumped_*.tcl, revc_split.tcl) share:
# the corner/bench header and the CLK duty measurement. Sourced by each deck; nothing to run by itself.
namespace eval deck {}
# corner libraries (mm = "" or "_mismatch"), temperature, bench parameters, the ideal bench sources (tank sines
# in antiphase at common mode VDD, EN high) and the CLK load of cload_ff fF
proc deck::head {corner mm cap res T vdd amp f cload_ff} {
    return ".lib cornerMOSlv.lib mos_$corner$mm
.lib cornerCAP.lib cap_$cap$mm
.lib cornerRES.lib res_$res$mm
.temp $T
.param vdd_v=$vdd amp_v=$amp f_hz=$f
Vdd VDD 0 {vdd_v}
Vp TANKP 0 SIN({vdd_v} {amp_v} {f_hz})
Vn TANKN 0 SIN({vdd_v} {-amp_v} {f_hz})
Ven EN 0 {vdd_v}
Cl CLK 0 ${cload_ff}f
"
}
# .control lines: CLK edges at VDD/2 (h) after t0, high time summed over nper periods into hsum; ta/tb = the
# first and the (nper+1)-th rising edge. A CLK that does not toggle nper times leaves tb (and the duty) undefined.
proc deck::duty_meas {h t0 nper} {
    return "meas tran ta when v(clk)=$h rise=1 td=$t0
meas tran tb when v(clk)=$h rise=[expr {$nper+1}] td=$t0
let hsum=0
let k=1
dowhile k <= $nper
meas tran r when v(clk)=$h rise=\$&k td=$t0
meas tran fl when v(clk)=$h fall=1 td=\$&r
let hsum=hsum+fl-r
let k=k+1
end
"
}
# rev B's bias: EN inverter, Vt-referenced current I(Mo) = Vgs(M1)/Rv (Rin/Rin2 from VDD cancel), mirrored by Mob
# into the PMOS diode Mbp -> pb (PMOS current-source bias of the stages), pb pulled to VDD when EN is low
proc deck::bias_revb {rin rv wb wo lt wob wbp lbp} {
    return "XMei enb EN 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMeip enb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMbs vs enb VDD VDD sg13_lv_pmos w=1u l=0.13u
XRin vs g 0 rppd w=0.5e-6 l=${rin}e-6
XRin2 vs nv 0 rppd w=0.5e-6 l=${rin}e-6
XRv g 0 0 rppd w=0.5e-6 l=${rv}e-6
XM1 g g 0 0 sg13_lv_nmos w=${wb}u l=1u
XM1b nv g 0 0 sg13_lv_nmos w=${wb}u l=1u
XMo nv nv 0 0 sg13_lv_nmos w=${wo}u l=${lt}u
XMob pb nv 0 0 sg13_lv_nmos w=${wob}u l=${lt}u
XMbp pb pb VDD VDD sg13_lv_pmos w=${wbp}u l=${lbp}u
XMbpo pb EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XCpb pb VDD cap_cmim w=5e-6 l=5e-6
"
}
# rev B's duty loop: avg(CLK)/2 (Rf/Rd, Cf) against VDD/4 (Rrt/Rrb, Cr), PMOS-input OTA (tail Mt2 from pb) integrating
# on Cc (wcc um square) into vc; vc pulled to VSS when EN is low
proc deck::loop_revb {rrb wmt2 wcc} {
    return "XMsw vss_sw EN 0 0 sg13_lv_nmos w=2u l=0.13u
XRf CLK fp 0 rppd w=0.5e-6 l=100e-6
XRd fp vss_sw 0 rppd w=0.5e-6 l=100e-6
XCf fp 0 cap_cmim w=2e-6 l=2e-6
XRrt VDD fr 0 rppd w=0.5e-6 l=600e-6
XRrb fr vss_sw 0 rppd w=0.5e-6 l=${rrb}e-6
XCr fr 0 cap_cmim w=2e-6 l=2e-6
XMt2 ce pb VDD VDD sg13_lv_pmos w=${wmt2}u l=0.13u
XMea md fp ce VDD sg13_lv_pmos w=4u l=1u
XMeb vc fr ce VDD sg13_lv_pmos w=4u l=1u
XMma md md 0 0 sg13_lv_nmos w=0.6u l=2u
XMmb vc md 0 0 sg13_lv_nmos w=0.6u l=2u
XCc vc 0 cap_cmim w=${wcc}e-6 l=${wcc}e-6
XMvo vc enb 0 0 sg13_lv_nmos w=0.3u l=0.13u
"
}
