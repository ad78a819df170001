# docs/tank_study/bankmods.tcl — text edits of the bank in the ablo_top netlist (xschem form of bank.sch):
#   bankmods S U CFW CFL  -> switch widths x S (same finger count), unit cap U x U um (bit caps and dummies),
#                            each C_f half = m 2 caps of CFW x CFL um. Current design: 1 11.84 11.84 10.32
proc bankmods {s u cfw cfl} {
    set m {}
    foreach b {0 1 2 3} w {51.6 103.2 206.4 412.8} {
        lappend m "^(XMS$b \\S+ \\S+ \\S+ VSS sg13_lv_nmos w=)${w}u" "\\1[format %.4g [expr {$s*$w}]]u"
    }
    lappend m {^(XC[PND]\d? \S+ \S+ cap_cmim) w=11.84u l=11.84u} "\\1 w=${u}u l=${u}u"
    lappend m {^(XCF[PN] \S+ \S+ cap_cmim) w=11.84u l=10.32u m=2} "\\1 w=${cfw}u l=${cfl}u m=2"
    return $m
}
