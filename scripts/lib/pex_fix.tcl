# scripts/lib/pex_fix.tcl — the corrections and the reduction scripts/pex_magic.tcl applies to Magic 8.3's
# extraction (why and the measurements: docs/pex.md). Pure Tcl; sourced inside Magic (1, 2) and by
# pex_magic.tcl (3, 4).
#  1. pexfix::ext_for_extresist EXT   before `extresist`: extresist reads the .ext and, because it always runs
#     in "signal" mode, adds every coupling capacitor `cap A B C` to the capacitance of BOTH A and B
#     (resis/ResReadExt.c, ResReadCapacitor: "coupling capacitors are added twice, moving the capacitance
#     to the substrate") while it ignores the node's own capacitance to substrate. It then spreads that sum
#     over the net's resistor nodes as capacitance to substrate, and ext2spice writes it on top of the
#     lumped substrate C and the coupling capacitors: every coupling is counted a second time, to ground.
#     The fix rewrites the .ext extresist reads: no coupling lines; each net's substrate C (the node
#     record's C) as one `cap NET PEX_GROUND C` line, so extresist spreads exactly the substrate C
#     (PEX_GROUND is a name on no layout: extresist never extracts it, ext2spice never sees it).
#     The original .ext is kept as EXT.orig.
#  2. pexfix::ext_restore EXT RESEXT  after `extresist`: the original .ext back for ext2spice (couplings
#     intact) with the substrate C of each net that extresist wrote resistor nodes for set to 0 (that C is
#     now on the net's rnodes in RESEXT; otherwise it would be written twice).
#  3. pexfix::merge_fingers TEXT EXT ?RESEXT?  after ext2spice: Magic writes each finger of a multi-finger
#     transistor as its own device (ng = 1). The kit's sg13_lv_nmos/pmos scale the outer-fringe gate
#     capacitance as cfrw = 2e-16/ng (sg13g2_moslv_parm.lib), i.e. per DEVICE, so 120 one-finger devices
#     carry 120x the fringe C of one ng = 120 device (measured: 193.5 vs 145.1 fF drain C, the junction
#     part 38.0 fF in both forms). The fingers that share diffusion (a row drawn by one gencell: neighbours
#     one contacted S/D column apart, same gate/bulk net, same w and l) are written back as ONE device
#     with ng = the finger count, w = their total width and ad/as/pd/ps = the sums of the fingers' own
#     (Magic already splits a shared column between its two fingers, so the sums are the drawn geometry).
#     With R extraction the merged device takes the terminal nodes of the row's middle finger (the other
#     fingers' terminal nodes stay in the resistor network).
#  4. pexfix::collapse_r (below): resistors under a threshold shorted, for simulation speed.
namespace eval pexfix {}

# ---- 1, 2: capacitances for extresist -------------------------------------------------------------------
proc pexfix::_read {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc pexfix::_write {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

proc pexfix::ext_for_extresist {ext} {
    set t [_read $ext]
    file copy -force $ext $ext.orig
    set subs ""
    regexp -line {^substrate "([^"]+)"} $t -> subs
    set out {}; set caps {}; set ncoup 0
    foreach l [split $t \n] {
        if {[string match "cap *" $l]} { incr ncoup; continue }
        lappend out $l
        if {[regexp {^node "([^"]+)" \S+ (\S+) } $l -> n c] && $n ne $subs && $c > 0} {
            lappend caps "cap \"$n\" \"PEX_GROUND\" $c"
        }
    }
    _write $ext "[join $out \n]\n[join $caps \n]\n"
    return [list $ncoup [llength $caps]]
}

proc pexfix::ext_restore {ext resext} {
    set rn [dict create]
    if {[file exists $resext]} {
        foreach l [split [_read $resext] \n] { if {[regexp {^rnode "([^"]+)"} $l -> n]} { dict set rn $n 1 } }
    }
    set out {}; set nz 0
    foreach l [split [_read $ext.orig] \n] {
        if {[regexp {^(node "([^"]+)" \S+ )(\S+)( .*)$} $l -> a n c b] && [dict exists $rn $n]} {
            set l "${a}0$b"; incr nz
        }
        lappend out $l
    }
    _write $ext [join $out \n]
    return $nz
}

# ---- 3: fingers back into multi-finger devices -----------------------------------------------------------
# MOS device records of an .ext / .res.ext: dict LOC -> {model sub gate gate_l src src_w src_a src_p drn drn_w
# drn_a drn_p params}; LOC = "x y" of the device (Magic internal units). Terminal 1 = a1/p1 = source.
proc pexfix::_devices {file} {
    set d [dict create]
    foreach l [split [_read $file] \n] {
        if {![string match "device msubckt *" $l]} continue
        set toks [regexp -all -inline {"[^"]*"|\S+} $l]
        lassign $toks - - model x y
        set i 7; set params {}
        while {$i < [llength $toks] && [string first = [lindex $toks $i]] > 0} { lappend params [lindex $toks $i]; incr i }
        set rest [lrange $toks $i end]
        if {[llength $rest] != 10} continue   ;# not a 4-terminal MOS (caps, resistors)
        lassign $rest sub gate gl - src sw sap drn dw dap
        foreach v {sub gate src drn} { set $v [string trim [set $v] \"] }
        lassign [split $sap ,] sa sp; lassign [split $dap ,] da dp
        foreach v {sa sp da dp} { if {![string is double -strict [set $v]]} { set $v 0 } }   ;# "0" = no area, no perimeter
        dict set d "$x $y" [dict create model $model sub $sub gate $gate gl $gl src $src sw $sw sa $sa sp $sp \
            drn $drn dw $dw da $da dp $dp params $params]
    }
    return $d
}
proc pexfix::_find {i} { upvar 1 par par; while {$par($i) != $i} { set i $par($i) }; return $i }
proc pexfix::_fmt {v unit} { return [format "%.6g%s" $v $unit] }

# PARALLEL 1: rows on the same four nodes are one device too. SPLIT 1 (-merge fingers): every finger stays
# its own instance on its own terminal nodes, written as its row's device scaled down: w = nf x w_finger,
# ng = nf, m = 1/nf, ad/as/pd/ps = nf x the finger's own (PSP scales every current and charge by m, so
# each instance is exactly 1/nf of the merged row: the kit's per-device fringe C counted once per row,
# the drawn junctions, and the resistor network feeding every finger; nf instances to evaluate). With
# R, the merged form instead puts the whole row on its middle finger's nodes: all the row's current
# through the straps to that finger (measured on the bank's switches: +0.14 ohm on the MSB, docs/pex.md).
# Returns {TEXT NFINGERS NDEVICES NROWS}. TEXT: the ext2spice netlist with every MOS line replaced.
proc pexfix::merge_fingers {text ext {resext ""} {parallel 1} {split 0}} {
    set et [_read $ext]
    if {![regexp -line {^scale \S+ \S+ (\S+)} $et -> lam]} { error "pexfix: no scale line in $ext" }
    set u [expr {$lam * 0.01}]             ;# um per internal unit (1 lambda = 10 nm in the kit's tech)
    set dev [_devices $ext]
    set rdev [expr {$resext ne "" ? [_devices $resext] : $dev}]
    # Magic's own MOS lines: counted per model, checked against the records below
    set magic_mos {}; set keep {}
    foreach line [split $text \n] {
        if {[regexp {^[Xx]\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_(?:lv|hv)_(?:nmos|pmos))\s} $line -> m]} {
            lappend magic_mos $line; continue
        }
        lappend keep $line
    }
    set recs {}
    dict for {loc r} $dev {
        # a device on no resistively extracted net is not in the .res.ext: its nodes are the nets
        set rr [expr {[dict exists $rdev $loc] ? [dict get $rdev $loc] : $r}]
        array set P {}; array unset P
        foreach p [dict get $r params] { lassign [split $p =] k v; set P($k) $v }
        if {![info exists P(l)] || ![info exists P(w)]} { error "pexfix: device at $loc has no l/w parameters" }
        lassign $loc x y
        lappend recs [dict create loc $loc x $x y $y model [dict get $r model] l $P(l) w $P(w) \
            sub [dict get $r sub] gate [dict get $r gate] src [dict get $r src] drn [dict get $r drn] \
            nsub [dict get $rr sub] ngate [dict get $rr gate] nsrc [dict get $rr src] ndrn [dict get $rr drn] \
            sa [dict get $r sa] sp [dict get $r sp] da [dict get $r da] dp [dict get $r dp]]
    }
    if {[llength $recs] != [llength $magic_mos]} {
        error "pexfix: $ext has [llength $recs] MOS records, the netlist [llength $magic_mos] MOS lines"
    }
    # check the unit against Magic's own lines: the set of (model w l) must agree
    set a {}; set b {}
    foreach r $recs { lappend a [format "%s %.4f %.4f" [dict get $r model] [expr {[dict get $r w]*$u}] [expr {[dict get $r l]*$u}]] }
    foreach line $magic_mos {
        regexp {(sg13_\S+)} $line -> m
        regexp {\sw=(\S+)u} $line -> w; regexp {\sl=(\S+)u} $line -> l
        lappend b [format "%s %.4f %.4f" $m $w $l]
    }
    if {[lsort $a] ne [lsort $b]} { error "pexfix: device sizes from $ext (unit $u um) differ from Magic's netlist" }
    # rows: union of neighbours one contacted S/D column apart (gap <= l + 0.6 um: the kit gencell's
    # finger pitch is l + 0.38 um; two separate gencells are >= l + 0.89 um apart: 2 end diffusions 0.34
    # um + 0.21 um diffusion spacing), same model/l/w/gate net/bulk net, sharing a S/D net, S != D.
    set n [llength $recs]
    for {set i 0} {$i < $n} {incr i} { set par($i) $i }
    set byrow [dict create]
    for {set i 0} {$i < $n} {incr i} {
        set r [lindex $recs $i]
        if {[dict get $r src] eq [dict get $r drn]} continue
        dict lappend byrow [list [dict get $r model] [dict get $r l] [dict get $r w] [dict get $r gate] [dict get $r sub]] $i
    }
    dict for {k idx} $byrow {
        foreach i $idx {
            set ri [lindex $recs $i]
            foreach j $idx {
                if {$j <= $i} continue
                set rj [lindex $recs $j]
                set dx [expr {abs([dict get $ri x]-[dict get $rj x])*$u}]
                set dy [expr {abs([dict get $ri y]-[dict get $rj y])*$u}]
                set lim [expr {[dict get $ri l]*$u + 0.6}]
                if {!(($dy < 1e-6 && $dx <= $lim) || ($dx < 1e-6 && $dy <= $lim))} continue
                set si [list [dict get $ri src] [dict get $ri drn]]
                if {[dict get $rj src] ni $si && [dict get $rj drn] ni $si} continue
                set par([_find $j]) [_find $i]
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $n} {incr i} { dict lappend groups [_find $i] $i }
    # one record per row: the middle finger gives the nodes and the drain net
    set rows {}; set nrows 0
    dict for {g idx} $groups {
        set idx [lsort -command [list apply {{recs a b} {
            set ra [lindex $recs $a]; set rb [lindex $recs $b]
            set c [expr {[dict get $ra x] - [dict get $rb x]}]
            if {$c == 0} { set c [expr {[dict get $ra y] - [dict get $rb y]}] }
            return [expr {$c < 0 ? -1 : ($c > 0)}]
        }} $recs] $idx]
        set mid [lindex $recs [lindex $idx [expr {[llength $idx]/2}]]]
        set dnet [dict get $mid drn]; set snet [dict get $mid src]
        set ad 0.0; set pd 0.0; set as 0.0; set ps 0.0
        foreach i $idx {
            set r [lindex $recs $i]
            if {[dict get $r drn] eq $dnet && [dict get $r src] eq $snet} {
                set ad [expr {$ad + [dict get $r da]}]; set pd [expr {$pd + [dict get $r dp]}]
                set as [expr {$as + [dict get $r sa]}]; set ps [expr {$ps + [dict get $r sp]}]
            } elseif {[dict get $r src] eq $dnet && [dict get $r drn] eq $snet} {
                set ad [expr {$ad + [dict get $r sa]}]; set pd [expr {$pd + [dict get $r sp]}]
                set as [expr {$as + [dict get $r da]}]; set ps [expr {$ps + [dict get $r dp]}]
            } else {
                error "pexfix: finger at [dict get $r loc] ([dict get $r src]/[dict get $r drn]) joined to a row $snet/$dnet"
            }
        }
        if {[llength $idx] > 1} { incr nrows }
        lappend rows [dict create model [dict get $mid model] l [dict get $mid l] wf [dict get $mid w] \
            nd [dict get $mid ndrn] ng [dict get $mid ngate] ns [dict get $mid nsrc] nb [dict get $mid nsub] \
            ad $ad pd $pd as $as ps $ps nf [llength $idx]]
    }
    if {$split} {
        # every finger on its own nodes, as 1/nf of its row's device (see the header)
        set lines {}; set k 0; set nrows 0
        dict for {g idx} $groups {
            set nf [llength $idx]
            if {$nf > 1} { incr nrows }
            foreach i $idx {
                set r [lindex $recs $i]
                set line [list X$k [dict get $r ndrn] [dict get $r ngate] [dict get $r nsrc] [dict get $r nsub] [dict get $r model] \
                    ad=[_fmt [expr {$nf*[dict get $r da]*$u*$u}] p] pd=[_fmt [expr {$nf*[dict get $r dp]*$u}] u] \
                    as=[_fmt [expr {$nf*[dict get $r sa]*$u*$u}] p] ps=[_fmt [expr {$nf*[dict get $r sp]*$u}] u] \
                    w=[_fmt [expr {$nf*[dict get $r w]*$u}] u] l=[_fmt [expr {[dict get $r l]*$u}] u]]
                if {$nf > 1} { lappend line ng=$nf m=[format %.12g [expr {1.0/$nf}]] }
                lappend lines [join $line " "]
                incr k
            }
        }
        return [list [_insert_devices $keep $lines] $n [llength $lines] $nrows]
    }
    # parallel: rows on exactly the same four NODES (C-only extraction: same nets; with R only where the
    # resistor network joins them at one node) become one device, geometry summed
    set dev2 [dict create]
    foreach r $rows {
        dict with r {}
        set key [list $model $l $wf $ng $nb [lsort [list $nd $ns]]]
        if {$parallel && [dict exists $dev2 $key]} {
            set q [dict get $dev2 $key]
            if {[dict get $q nd] ne $nd} { lassign [list $ad $pd $as $ps] as ps ad pd }
            foreach k {ad pd as ps nf} { dict set q $k [expr {[dict get $q $k] + [set $k]}] }
            dict set dev2 $key $q
        } else {
            if {!$parallel} { lappend key [dict size $dev2] }
            dict set dev2 $key $r
        }
    }
    set lines {}; set k 0
    dict for {key r} $dev2 {
        dict with r {}
        set line [list X$k $nd $ng $ns $nb $model \
            ad=[_fmt [expr {$ad*$u*$u}] p] pd=[_fmt [expr {$pd*$u}] u] as=[_fmt [expr {$as*$u*$u}] p] ps=[_fmt [expr {$ps*$u}] u] \
            w=[_fmt [expr {$nf*$wf*$u}] u] l=[_fmt [expr {$l*$u}] u]]
        if {$nf > 1} { lappend line ng=$nf }
        lappend lines [join $line " "]
        incr k
    }
    return [list [_insert_devices $keep $lines] $n [llength $lines] $nrows]
}
# the device lines go right after the .subckt header (and its + continuation lines)
proc pexfix::_insert_devices {keep lines} {
    set out {}
    set st 0   ;# 0 before .subckt, 1 in its header, 2 inserted
    foreach line $keep {
        if {$st == 1 && ![string match "+*" $line]} { lappend out {*}$lines; set st 2 }
        if {$st == 0 && [regexp -nocase {^\.subckt} $line]} { set st 1 }
        lappend out $line
    }
    if {$st == 0} { error "pexfix: no .subckt line in the netlist" }
    if {$st == 1} { lappend out {*}$lines }
    return [join $out \n]
}

# ---- 4: small resistors out (simulation speed) ------------------------------------------------------------
# pexfix::collapse_r TEXT RMIN PINS -> {TEXT NR_BEFORE NR_AFTER NNODES_MERGED}
# Every resistor below RMIN ohm is replaced by a short: its two nodes become one (named after the net's
# main node or a pin when one of them is), capacitors and device terminals follow, capacitors between two
# merged nodes are dropped (they are shorted), parallel capacitors and parallel resistors that result are
# combined. Net capacitance is unchanged (up to the shorted ones, which are inside one net). RMIN 0 = no-op.
proc pexfix::_si {v} {
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[afpnumkgt])?$} $v -> n s]} { error "pexfix: value '$v' is not a number" }
    return [expr {$n * [dict get {"" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} [string tolower $s]]}]
}
proc pexfix::_xnodes {toks} {
    set first_eq [lsearch -regexp $toks {=}]
    return [lrange $toks 1 [expr {($first_eq < 0 ? [llength $toks] - 1 : $first_eq - 1) - 1}]]
}
proc pexfix::_f {n} { upvar 1 par par; while {[info exists par($n)] && $par($n) ne $n} { set n $par($n) }; return $n }
proc pexfix::_key {n pinset} {
    set r [expr {[dict exists $pinset $n] ? 0 : ([regexp {\.[tn]\d+$} $n] ? 2 : 1)}]
    return [format "%d%06d%s" $r [string length $n] $n]
}
proc pexfix::collapse_r {text rmin pins} {
    set lines [split $text \n]
    set nr0 [llength [lsearch -all -regexp $lines {^[Rr]}]]
    if {$rmin <= 0} { return [list $text $nr0 $nr0 0] }
    # union-find over the nodes joined by small resistors
    array set par {}
    set pinset [dict create]
    foreach p $pins { dict set pinset $p 1 }
    foreach line $lines {
        if {![regexp {^[Rr]\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
        if {[_si $v] >= $rmin} continue
        set ra [_f $a]; set rb [_f $b]
        if {$ra eq $rb} continue
        # the representative: a pin, else a net's main node, else the shorter name
        if {[string compare [_key $ra $pinset] [_key $rb $pinset]] <= 0} { set par($rb) $ra; set par($ra) $ra } else { set par($ra) $rb; set par($rb) $rb }
    }
    set nmerged 0
    foreach n [array names par] { if {$par($n) ne $n} { incr nmerged } }
    set caps [dict create]; set res [dict create]; set out {}; set cpos -1; set rpos -1
    foreach line $lines {
        if {[regexp {^[Rr]\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} {
            set a [_f $a]; set b [_f $b]
            if {$a eq $b} continue
            set k [lsort [list $a $b]]
            set g [expr {1.0/[_si $v]}]
            dict set res $k [expr {([dict exists $res $k] ? [dict get $res $k] : 0.0) + $g}]
            if {$rpos < 0} { set rpos [llength $out]; lappend out "@RES@" }
            continue
        }
        if {[regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} {
            set a [_f $a]; set b [_f $b]
            if {$a eq $b} continue
            set k [lsort [list $a $b]]
            dict set caps $k [expr {([dict exists $caps $k] ? [dict get $caps $k] : 0.0) + [_si $v]}]
            if {$cpos < 0} { set cpos [llength $out]; lappend out "@CAP@" }
            continue
        }
        if {[regexp {^[Xx]} $line]} {
            set toks [regexp -all -inline {\S+} $line]
            set nodes [_xnodes $toks]
            set new {}
            foreach n $nodes { lappend new [_f $n] }
            set line [join [concat [lindex $toks 0] $new [lrange $toks [expr {[llength $nodes]+1}] end]] " "]
        }
        lappend out $line
    }
    set rl {}; set i 0
    dict for {k g} $res { lappend rl [format "R%d %s %s %.6g" $i {*}$k [expr {1.0/$g}]]; incr i }
    set cl {}; set i 0
    dict for {k c} $caps { lappend cl [format "C%d %s %s %.6gf" $i {*}$k [expr {$c*1e15}]]; incr i }
    set o2 {}
    foreach line $out {
        if {$line eq "@RES@"} { lappend o2 {*}$rl } elseif {$line eq "@CAP@"} { lappend o2 {*}$cl } else { lappend o2 $line }
    }
    return [list [join $o2 \n] $nr0 [llength $rl] $nmerged]
}
