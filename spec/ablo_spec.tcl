# spec/ablo_spec.tcl — Ablo's specification table: the one machine-readable source of every limit.
# Read by scripts/check_spec.tcl and scripts/make_datasheet.tcl (source scripts/lib/spec.tcl).
# One `row ID {field value ...}` record per row. Fields:
#   parameter  what is measured            conditions  where/how (bench, corners)
#   unit       unit of value (no prefixes mixed: the checker compares the unit string exactly)
#   brief      the brief's figure, as text (printed beside the limit, always)
#   min / max  milestone-1 limit (either or both; "" = none)
#   verdict    confirmed | revised | added   reason  why (required unless confirmed)
#   bench      the bench of record that measures it ("" = none yet)
# Milestone 1 (issue 2): limits confirmed or revised once from docs/hand_analysis.md (section 11
# summarises); now fixed. The brief's figure stays in `brief` and is printed beside every limit.
# Conditions clarified after milestone 1 (limits untouched): duty_corner is held over the band of use
# (2.30-2.55 GHz, measured at 2.25-2.60 GHz): the wake-up receiver's LO runs only there; codes outside the
# band (up to ~2.9 GHz at code 0) are visited only by the next release's counter-based calibration, which
# needs every CLK edge but not its duty, so there the runner checks toggling on every cycle instead
# (blocks/clkbuf/README.md gives the duty measured at 2.85 GHz for information).

row spiral_L {
    parameter "spiral inductance at 2.4 GHz" conditions "Y11 of the spiral pi-model, -40/27/85 C"
    unit nH brief "1.8-2.4 nH" min 1.8 max 2.4 verdict confirmed reason ""
    bench cace/templates/tb_spiral_y11.sch
}
row spiral_Q {
    parameter "spiral Q at 2.4 GHz" conditions "Y11 of the spiral pi-model, held at -40/27/85 C (metal TCR)"
    unit 1 brief ">= 8" min 10 max "" verdict revised
    reason "at Q 8 the tank Q at 2.30 GHz, 85 C is 5.96 and 0.6 Vpp needs 2.30 mA, above any core limit; Q >= 10 needs 1.88 mA (hand_analysis section 4)"
    bench cace/templates/tb_spiral_y11.sch
}
row spiral_SRF {
    parameter "spiral self-resonance" conditions "Im(1/Y11) zero crossing, -40/27/85 C"
    unit GHz brief ">= 7.2 GHz" min 7.2 max "" verdict confirmed reason ""
    bench cace/templates/tb_spiral_y11.sch
}
row band_lo {
    parameter "band low edge (lowest code)" conditions "code 15, every corner; must reach down to"
    unit GHz brief "2.30-2.55 GHz covered" min "" max 2.30 verdict confirmed reason ""
    bench cace/templates/tb_top_static.sch
}
row band_hi {
    parameter "band high edge (highest code)" conditions "code 0, every corner; must reach up to"
    unit GHz brief "2.30-2.55 GHz covered" min 2.55 max "" verdict confirmed reason ""
    bench cace/templates/tb_top_static.sch
}
row band_step {
    parameter "largest step between adjacent codes" conditions "all 16 codes, every corner"
    unit MHz brief "(not in brief)" min "" max 70 verdict added
    reason "the band must be covered without holes and a calibration loop needs a bounded step: the 1.52:1 binary bank gives a 63 MHz worst step in band, calibration error <= +/-35 MHz (hand_analysis section 3)"
    bench cace/templates/tb_top_static.sch
}
row i_core {
    parameter "core current" conditions "tail current of the pair, VDD 1.08-1.32 V, all corners"
    unit mA brief "<= 2.0 mA" min "" max 2.4 verdict revised
    reason "NMOS-only pair forced by 1.08 V headroom (complementary stack needs 1.11-1.27 V at ss -40 C); swing floor 1.88 mA plus constant-gm tail spread needs 2.4 mA; i_active stays 3 mA (hand_analysis sections 2 and 4)"
    bench cace/templates/tb_top_static.sch
}
row i_active {
    parameter "total active current" conditions "EN high, settled, VDD 1.08-1.32 V, all corners"
    unit mA brief "<= 3 mA" min "" max 3.0 verdict confirmed reason ""
    bench cace/templates/tb_top_static.sch
}
row i_off {
    parameter "off current at 27 C" conditions "EN low, VDD 1.32 V, 27 C (85 C reported for information)"
    unit uA brief "<= 1 uA" min "" max 1.0 verdict confirmed reason ""
    bench cace/templates/tb_top_off.sch
}
row i_avg {
    parameter "average current at 1 % duty" conditions "EN 1 % duty, averaged over the EN period"
    unit uA brief "(not in brief)" min "" max 32 verdict added
    reason "the user's battery budget is set by the average: 0.01 x 3 mA + I_off + 1 uA for start-up transients; catches a bias left on between windows (hand_analysis section 7)"
    bench cace/templates/tb_top_startup.sch
}
row t_settle_f {
    parameter "EN to within 0.1 % of final frequency" conditions "EN rising, final = mean over the last 100 ns of the window"
    unit ns brief "<= 250 ns" min "" max 250 verdict confirmed reason ""
    bench cace/templates/tb_top_startup.sch
}
row t_settle_a {
    parameter "EN to within 10 % of final amplitude" conditions "EN rising, envelope of TANKP-TANKN"
    unit ns brief "<= 250 ns" min "" max 250 verdict confirmed reason ""
    bench cace/templates/tb_top_startup.sch
}
row swing {
    parameter "differential swing" conditions "TANKP-TANKN peak-to-peak, every code and corner"
    unit Vpp brief ">= 0.6 Vpp" min 0.6 max "" verdict confirmed reason ""
    bench cace/templates/tb_top_static.sch
}
row duty_mc {
    parameter "clock duty over Monte Carlo" conditions "CLK, 30 fixed-seed mismatch runs, tt 27 C 1.2 V, 2.4 GHz"
    unit % brief "50 +/- 3 %" min 47 max 53 verdict confirmed reason ""
    bench cace/templates/tb_top_static.sch
}
row duty_corner {
    parameter "clock duty at corners" conditions "CLK, MOS tt/ss/ff/sf/fs, VDD, temperature; tank 2.25-2.60 GHz (the 2.30-2.55 GHz band of use with margin), 0.15-0.6 V; CLK must toggle on every cycle at every code (checked, not a duty row)"
    unit % brief "(not in brief)" min 47 max 53 verdict added
    reason "the brief bounds duty over mismatch at one corner only; a prototype buffer failed at ss -40 C 1.08 V, so the same window is held at every corner (hand_analysis section 8)"
    bench cace/templates/tb_top_static.sch
}
row pn_1m {
    parameter "Leeson phase noise at 1 MHz offset" conditions "Leeson from tank Q, measured swing, noise factor from .noise"
    unit dBc/Hz brief "<= -100 dBc/Hz" min "" max -100 verdict confirmed reason ""
    bench cace/templates/tb_noise.sch
}
row area {
    parameter "area" conditions "bounding box of ablo_top incl. guard rings"
    unit mm2 brief "<= 0.12 mm2" min "" max 0.12 verdict confirmed reason ""
    bench blocks/ablo_top/layout/ablo_top_layout.tcl
}
