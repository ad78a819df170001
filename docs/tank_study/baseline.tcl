#!/usr/bin/env tclsh
# docs/tank_study/baseline.tcl — the baseline set through the runner of record: writes build/ts_base.yaml (the
# header of cace/ablo_top.yaml + three parameters) and runs
#   tclsh scripts/run_top_benches.tcl --short --yaml build/ts_base.yaml -j 4 --out build/ts_base
# swing corner ss/wcs/wcs/1.08 V/85 C/L0.95 and band_hi corner (L1.05) at all 16 codes, band_lo corner codes 13-15.
set root [file normalize [file join [file dirname [info script]] ../..]]
set f [open [file join $root cace ablo_top.yaml]]; set y [read $f]; close $f
set y [string range $y 0 [expr {[string first "\nparameters:" $y]}]]
append y "parameters:\n"
foreach {name mos cap res vdd t ls codes} {
    static_swing ss wcs wcs 1.08 85 0.95 {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    static_band_hi ss wcs wcs 1.08 85 1.05 {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    static_band_lo ff bcs bcs 1.32 -40 0.95 {13 14 15}
} {
    append y "  $name:\n    display: $name\n    tool:\n      ngspice:\n        template: tb_top_static.sch\n        jobs: 1\n    conditions:\n"
    foreach {c v} [list mos $mos cap $cap res $res vdd $vdd temperature $t lscale $ls code [join $codes {, }] seed 1] {
        append y "      $c: {enumerate: \[$v\]}\n"
    }
    append y "\n"
}
file mkdir [file join $root build]
set f [open [file join $root build ts_base.yaml] w]; puts -nonewline $f $y; close $f
cd $root
exec tclsh scripts/run_top_benches.tcl --short --yaml build/ts_base.yaml -j 4 --out [file join $root build ts_base] >@ stdout 2>@ stderr
