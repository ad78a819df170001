# scripts/lib/signoff.tcl — plumbing shared by the sign-off wrappers (drc_klayout, drc_magic,
# lvs_klayout, extract_spiral): kit paths, a fresh run folder, the Python the kit's KLayout runners
# need, and running a Magic batch script. Each caller defines `fail MSG` (prints, exits 1).
# Usage: source [file join [file dirname [info script]] lib signoff.tcl]
namespace eval signoff {}

# kit file under $PDK_ROOT/ihp-sg13g2/libs.tech (fails naming it when absent)
proc signoff::kit_file {what args} {
    global env
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set p [file join $pdk ihp-sg13g2 libs.tech {*}$args]
    if {![file readable $p]} { fail "$what not found: $p (set PDK_ROOT)" }
    return $p
}
# run folder: the given one or build/KIND/CELL under the repo root, emptied
proc signoff::fresh_dir {given root kind cell} {
    set d [expr {$given ne "" ? [file normalize $given] : [file join $root build $kind $cell]}]
    file delete -force $d
    file mkdir $d
    return $d
}
# a python that has the klayout module and docopt (the kit's run_drc.py / run_lvs.py need both)
proc signoff::klayout_python {} {
    foreach cand {python3 /opt/eda/bin/python} {
        if {![catch {exec $cand -c "import klayout.db, docopt" 2>@1}]} { return $cand }
    }
    fail "no python with the klayout and docopt modules (tried python3, /opt/eda/bin/python)"
}
# runs SCRIPT (a file in RUN_DIR) in batch Magic with the kit's rc; the script prints DONE_TAG at its
# end and FAIL_TAG MSG on a caught error. Returns {output seconds}; fails on a crash or FAIL_TAG.
proc signoff::run_magic {run_dir script rc done_tag fail_tag} {
    set t0 [clock milliseconds]
    set code [catch {exec sh -c "cd '$run_dir' && magic -dnull -noconsole -rcfile '$rc' '$script' </dev/null" 2>@1} out]
    set f [open [file join $run_dir magic.log] w]; puts $f $out; close $f
    set dt [expr {([clock milliseconds]-$t0)/1000.0}]
    if {$code || ![string match *$done_tag* $out]} {
        fail "Magic crashed or did not finish (exit $code, log $run_dir/magic.log):\n[join [lrange [split $out \n] end-10 end] \n]"
    }
    if {[regexp -line "^$fail_tag (.*)\$" $out -> m]} { fail "Magic: $m (log $run_dir/magic.log)" }
    return [list $out $dt]
}

# signoff::schematic_netlists SCH CELL NDIR LIBDIRS — the two xschem netlists of a schematic for sign-off:
# NDIR/CELL_lvs.spice (lvs_netlist: M-prefix MOS, the kit's KLayout LVS form; the rppd symbol's expr_eng(EXPR)
# evaluated to a number) and NDIR/CELL_subckt.spice (top_is_subckt: X prefix, what Magic writes, for Netgen).
# LIBDIRS: folders appended to XSCHEM_LIBRARY_PATH (the block's xschem/ folders). Both must give the same
# .subckt pin list. Returns a dict: lvs_txt lvs_net sub_txt sub_net pins. Errors (with the reason) on any failure.
proc signoff::xschem_netlist {sch dir name tcl libdirs} {
    set rcf [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    file mkdir $dir
    set net [file join $dir $name]
    file delete -force $net
    set lib ""
    foreach d $libdirs { append lib ":$d" }
    if {[catch {exec xschem -n -s -q -x --rcfile $rcf --tcl "$tcl; append XSCHEM_LIBRARY_PATH $lib" -o $dir --netlist_filename $name $sch 2>@1} msg]} {
        error "xschem netlisting of $sch failed: $msg"
    }
    if {![file exists $net]} { error "xschem wrote no $net" }
    set f [open $net]; set t [read $f]; close $f
    if {[regexp {IS MISSING} $t]} { error "xschem: a symbol is missing in $net" }
    regsub -all {\n\+} $t { } t   ;# join continuation lines
    return $t
}
proc signoff::subckt_pins {txt cell what} {
    if {![regexp -line -nocase "^\\.subckt\\s+[list $cell]\\s+(.*)$" $txt -> pl]} { error "$what netlist has no '.subckt $cell'" }
    return [regexp -all -inline {\S+} $pl]
}
proc signoff::schematic_netlists {sch cell ndir libdirs} {
    set lvs_txt [signoff::xschem_netlist $sch $ndir ${cell}_lvs_raw.spice "set lvs_netlist 1" $libdirs]
    while {[set i [string first "expr_eng(" $lvs_txt]] >= 0} {
        set j [expr {$i + 9}]; set depth 1
        while {$depth > 0} {
            if {$j >= [string length $lvs_txt]} { error "unbalanced expr_eng( in the LVS netlist" }
            set c [string index $lvs_txt $j]
            if {$c eq "("} { incr depth } elseif {$c eq ")"} { incr depth -1 }
            incr j
        }
        set e [string range $lvs_txt [expr {$i + 9}] [expr {$j - 2}]]
        if {[catch {expr $e} v]} { error "cannot evaluate expr_eng($e) in the LVS netlist: $v" }
        set lvs_txt [string replace $lvs_txt $i [expr {$j - 1}] [format %.6g $v]]
    }
    set lvs_net [file join $ndir ${cell}_lvs.spice]
    set f [open $lvs_net w]; puts -nonewline $f $lvs_txt; close $f
    set sub_txt [signoff::xschem_netlist $sch $ndir ${cell}_subckt.spice "set top_is_subckt 1" $libdirs]
    set pins [signoff::subckt_pins $lvs_txt $cell LVS]
    set pins2 [signoff::subckt_pins $sub_txt $cell subckt]
    if {$pins ne $pins2} { error "the two xschem netlists disagree on the pin order: {$pins} vs {$pins2}" }
    return [dict create lvs_txt $lvs_txt lvs_net $lvs_net sub_txt $sub_txt sub_net [file join $ndir ${cell}_subckt.spice] pins $pins]
}

# step NAME CMD ARGS... — runs one sign-off step, prints "== NAME (T s)" and its output, appends
# {NAME PASS|FAIL T} to the caller's global `results`; returns 1 on success. record NAME OK T adds a row.
proc step {name args} {
    global results
    set t0 [clock milliseconds]
    set rc [catch {exec {*}$args 2>@1} txt]
    regsub {\nchild process exited abnormally$} $txt {} txt
    set dt [expr {([clock milliseconds]-$t0)/1000.0}]
    puts "== $name ([format %.1f $dt] s)"
    puts $txt
    lappend results [list $name [expr {$rc ? "FAIL" : "PASS"}] $dt]
    return [expr {!$rc}]
}
proc record {name ok dt} { global results; lappend results [list $name [expr {$ok ? "PASS" : "FAIL"}] $dt] }
