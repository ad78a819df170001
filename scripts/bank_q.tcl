#!/usr/bin/env tclsh
# scripts/bank_q.tcl — small-signal loss of the cap bank at 2.4 GHz, schematic (pre) vs extracted (post):
# the bank's differential admittance Y = G + jB between TANKP and TANKN for codes 0, 1, 2, 4, 8, 15
# (ngspice .ac, one frequency), its Q = B/G, and per bit the series R and C of the switched branch,
# from dY_i = Y(code 2^i) - Y(code 0): Z = 1/dY_i, R_i = Re Z, C_i = -1/(w Im Z) (the branch that the bit
# adds, with its off-state admittance removed: an effective series RC, not a single device's R).
# Bias: TANKP = TANKN = VDD (the spiral's centre tap), Bi at 0 or VDD, drive +-0.5 V differential.
# Two decks per netlist and corner: "bank" (as designed) gives C, G and Q of the whole bank; "branch" has
# each rppd bias resistor replaced by an ideal 1 H inductor (a local .subckt rppd, bench only; no
# cornerRES.lib): the same DC bias of the switch nodes (a resistor to nowhere would let them float to the
# junction-leakage balance, measured 0.4 V on an on switch) but no loss at 2.4 GHz, so that an off bit
# loses nothing in its bias resistors and dG_i is the switched branch alone: the per-bit R.
# Per bit i (branch decks): R_i = dG_i/(w Cb_i)^2 with dG_i = G(code 2^i) - G(code 0): the series R that
# the bit's on-branch adds (for w R Cb << 1 an on-branch of series R and C has G = (w C)^2 R; the off branch
# is nearly lossless once its bias resistors are gone). Cb_i = the bit's on capacitance, its two caps in
# series: m_i units (CPi's m in the schematic) x C_unit / 2, C_unit measured in the same deck (one unit
# cap_cmim, same corner). Not 1/Re(dY): that also carries the off-state capacitance, which the layout changes.
# Also printed: the bank's term in the tank's 1/Q at code 15, G/(w C_tot) with C_tot = C_bank(15) +
# C_par (0.43 pF, hand analysis section 3, upper end: the larger term), against the hand analysis's
# budget 0.016 (section 3: (B/C_tot)/Q_sw = 0.635/40).
# Run: tclsh scripts/bank_q.tcl [-pex build/bank/postlayout/pex/bank_pex_rf.spice] [-out build/bank/q]
#        [-corners "tt,typ,typ,27 ss,wcs,wcs,85"]   (mos,cap,res,temp per corner)
# Prints one table per corner and RESULT lines (RESULT key corner value); exit 0 when every simulation
# ran and every figure is finite, 1 otherwise (this script judges no limit: tests/test_layout_bank.tcl does).
set root [file normalize [file join [file dirname [info script]] ..]]
proc die {msg} { puts stderr "bank_q: FAIL: $msg"; exit 1 }
set pex [file join $root build bank postlayout pex bank_pex_rf.spice]
set out [file join $root build bank q]
set corners {{tt typ typ 27} {ss wcs wcs 85}}
foreach {k v} $argv {
    switch -- $k {
        -pex { set pex [file normalize $v] }
        -out { set out [file normalize $v] }
        -corners { set corners [lmap c [split [string trim $v] " "] {split $c ,}] }
        default { die "unknown option '$k' (usage: bank_q.tcl \[-pex F\] \[-out DIR\] \[-corners \"mos,cap,res,T ...\"\])" }
    }
}
foreach c $corners {
    if {[llength $c] != 4} { die "corner '$c': give mos,cap,res,temp (e.g. tt,typ,typ,27)" }
}
if {![file readable $pex]} { die "no extracted netlist $pex (run: make layout BLOCK=bank, then scripts/postlayout_bank.tcl, which extracts it)" }
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
source [file join $root scripts lib spiceinit.tcl]
set f_hz 2.4e9
set w [expr {2*acos(-1)*$f_hz}]
set vdd 1.2
set c_par 0.43e-12    ;# hand analysis section 3: C_par = 400-432 fF
set budget 0.016      ;# hand analysis section 3: the bank's term in 1/Q_t at code 15
set codes {0 1 2 4 8 15}

file delete -force $out
file mkdir $out
# the schematic as a subcircuit (xschem, top_is_subckt)
set rcf [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
set sch [file join $root blocks bank xschem bank.sch]
if {[catch {exec xschem -n -s -q -x --rcfile $rcf --tcl "set top_is_subckt 1" -o $out --netlist_filename bank_pre.spice $sch 2>@1} m]} {
    die "xschem netlisting of $sch failed: $m"
}
file copy -force $pex [file join $out bank_post.spice]
# unit cap and caps per bit from the schematic netlist (XCPi TANKP Ai cap_cmim w= l= m=)
set f [open [file join $out bank_pre.spice]]; set pretxt [read $f]; close $f
for {set i 0} {$i < 4} {incr i} {
    if {![regexp -line "^XCP$i\\s+\\S+\\s+\\S+\\s+cap_cmim\\s+w=(\\S+)\\s+l=(\\S+)\\s+m=(\\d+)" $pretxt -> unit_w unit_l mi($i)]} {
        die "no 'XCP$i ... cap_cmim w= l= m=' in the schematic netlist"
    }
}

proc deck {dir net corner mode} {
    global codes vdd f_hz
    lassign $corner mos cap res t
    set d {}
    lappend d "* bank_q: differential admittance of the bank at $f_hz Hz ($net, $mos/$cap/$res, $t C, $mode)"
    lappend d ".lib cornerMOSlv.lib mos_$mos" ".lib cornerCAP.lib cap_$cap" ".temp $t"
    if {$mode eq "bank"} {
        lappend d ".lib cornerRES.lib res_$res"
    } else {
        lappend d ".subckt rppd 1 2 3 w=1 l=1 m=1 b=0" "L1 1 2 1" ".ends rppd"
    }
    lappend d ".include $net" "VDD vdd 0 $vdd"
    # one unit cap alone: C_unit at this corner
    lappend d "XCU cu 0 cap_cmim w=$::unit_w l=$::unit_l m=1" "VCU cu 0 dc 0 ac 1"
    foreach c $codes {
        set bs {}
        for {set i 0} {$i < 4} {incr i} { lappend d "VB${i}_$c b${i}_$c 0 [expr {(($c >> $i) & 1) * $vdd}]"; lappend bs b${i}_$c }
        lappend d "XB$c p$c n$c [join $bs] vdd 0 bank"
        lappend d "VP$c p$c 0 dc $vdd ac 0.5" "VN$c n$c 0 dc $vdd ac 0.5 180"
    }
    lappend d ".control" "ac lin 1 $f_hz $f_hz"
    foreach c $codes {
        # current into the bank at TANKP is -i(VP): differential current (I_P - I_N)/2 over V_d = 1 V
        lappend d "let y$c = (i(vn$c) - i(vp$c))/2" "let g$c = real(y$c)" "let b$c = imag(y$c)"
        lappend d "echo RESULT g$c \$&g$c" "echo RESULT b$c \$&b$c"
    }
    lappend d "let bu = imag(-i(vcu))" "echo RESULT bu \$&bu"
    lappend d ".endc" ".end"
    set f [open [file join $dir deck.spice] w]; puts $f [join $d \n]; close $f
}
proc run {dir} {
    set here [pwd]; cd $dir
    set rc [catch {exec timeout 600 ngspice -b deck.spice 2>@1} txt]
    cd $here
    set f [open [file join $dir ngspice.out] w]; puts $f $txt; close $f
    if {$rc} { die "ngspice failed in $dir (see ngspice.out)" }
    set r [dict create]
    foreach line [split $txt \n] {
        if {[regexp {^RESULT\s+(\S+)\s+(\S+)} $line -> k v]} {
            if {![string is double -strict $v]} { die "$dir: $k = '$v'" }
            dict set r $k $v
        }
    }
    if {[dict size $r] != 2*[llength $::codes]+1} { die "$dir: [dict size $r] RESULT lines, expected [expr {2*[llength $::codes]+1}]" }
    return $r
}
# launch all decks (at most 2 at once: each is small)
set jobs {}
foreach corner $corners {
    set cn [join $corner _]
    foreach which {pre post} {
        foreach mode {bank branch} {
            set dir [file join $out ${which}_${mode}_$cn]
            file mkdir $dir
            spiceinit::write $dir
            file copy -force [file join $out bank_$which.spice] [file join $dir bank_$which.spice]
            deck $dir bank_$which.spice $corner $mode
            lappend jobs [list $which $mode $cn $dir]
        }
    }
}
set t0 [clock milliseconds]
set res [dict create]
foreach j $jobs { lassign $j which mode cn dir; dict set res $which,$mode,$cn [run $dir] }
set dt [expr {([clock milliseconds]-$t0)/1000.0}]

proc cdiv {ar ai br bi} {   ;# (a)/(b) complex
    set d [expr {$br*$br + $bi*$bi}]
    return [list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]]
}
foreach corner $corners {
    set cn [join $corner _]
    puts "== bank at [expr {$f_hz/1e9}] GHz, corner $cn: pre = schematic, post = [file tail $pex]"
    puts [format "%-6s %10s %10s %8s %8s | %10s %10s %8s %8s" code "C_pre/pF" "G_pre/uS" Q_pre "" "C_post/pF" "G_post/uS" Q_post ""]
    foreach c $codes {
        set line [format "%-6s" $c]
        foreach which {pre post} {
            set g [dict get $res $which,bank,$cn g$c]; set b [dict get $res $which,bank,$cn b$c]
            set q [expr {$b/$g}]
            append line [format " %10.4f %10.2f %8.1f %8s |" [expr {$b/$w*1e12}] [expr {$g*1e6}] $q ""]
            dict set Q $which,$cn,$c $q
            puts "RESULT Q_${which}_c$c $cn [format %.2f $q]"
            puts "RESULT C_${which}_c$c $cn [format %.5f [expr {$b/$w*1e12}]]"
        }
        puts [string trimright $line " |"]
    }
    puts "per bit: R_i = dG_i/(w Cb_i)^2 (bias resistors replaced by 1 H), Cb_i = m_i C_unit/2"
    puts [format "%-6s %10s %12s %12s %12s %12s" bit "Cb_i/fF" "R_pre/ohm" "R_post/ohm" "dR/ohm" "Q_post"]
    for {set i 0} {$i < 4} {incr i} {
        set c [expr {1 << $i}]
        foreach which {pre post} {
            set cu [expr {[dict get $res $which,branch,$cn bu]/$w}]
            set cb [expr {$mi($i)*$cu/2.0}]
            set dg [expr {[dict get $res $which,branch,$cn g$c] - [dict get $res $which,branch,$cn g0]}]
            set R($which) [expr {$dg/pow($w*$cb,2)}]
        }
        puts [format "%-6s %10.2f %12.3f %12.3f %+12.3f %12.1f" $i [expr {$cb*1e15}] $R(pre) $R(post) [expr {$R(post)-$R(pre)}] \
            [expr {1.0/($w*$cb*$R(post))}]]
        puts "RESULT R_pre_bit$i $cn [format %.4f $R(pre)]"
        puts "RESULT R_post_bit$i $cn [format %.4f $R(post)]"
    }
    foreach which {pre post} {
        set g [dict get $res $which,bank,$cn g15]; set b [dict get $res $which,bank,$cn b15]
        set ctot [expr {$b/$w + $c_par}]
        set term [expr {$g/($w*$ctot)}]
        puts [format "%s: bank term in 1/Q_t at code 15 = G/(w C_tot) = %.4f (C_tot = C_bank %.3f pF + C_par %.2f pF; hand budget %.3f)" \
            $which $term [expr {$b/$w*1e12}] [expr {$c_par*1e12}] $budget]
        puts "RESULT qterm_$which $cn [format %.5f $term]"
    }
}
puts [format "bank_q: %d ngspice runs, %.1f s" [llength $jobs] $dt]
