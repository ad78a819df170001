# scripts/lib/gds_cells.tcl — cell-level GDSII surgery in plain Tcl, on top of blocks/spiral/layout/gds.tcl.
# Used by the top-level generator (blocks/ablo_top/layout/ablo_top_layout.tcl): Magic writes the top GDS from
# its database, in which a block's cells are not exactly its signed-off GDS (Magic's .mag loses the rppd
# contact-bar hints, and a GDS read loses the spiral's IND layers); the block cells are therefore replaced by
# their definitions from the blocks' own GDS files, byte for byte.
#   gdscells::replace IN OUT DONOR -> list of replaced cell names
#       copies IN to OUT with every cell (BGNSTR..ENDSTR) that DONOR also defines taken from DONOR. Fails if
#       the two files have different UNITS, or if DONOR defines a cell that IN does not have.
source [file join [file dirname [info script]] .. .. blocks spiral layout gds.tcl]
namespace eval gdscells {}

# {units_payload {NAME {start end} ...}} of a GDS stream: byte ranges of each cell definition
proc gdscells::index {data} {
    set cells [dict create]; set units ""
    set off 0; set n [string length $data]; set start -1; set name ""
    while {$off + 4 <= $n} {
        binary scan $data @${off}Sucucu len type dtype
        if {$len < 4} { error "gdscells: corrupt record (length $len) at byte $off" }
        switch -- $type {
            3 { set units [string range $data [expr {$off+4}] [expr {$off+$len-1}]] }
            5 { set start $off }
            6 { set name [string trimright [string range $data [expr {$off+4}] [expr {$off+$len-1}]] "\0"] }
            7 { dict set cells $name [list $start [expr {$off+$len-1}]]; set start -1 }
        }
        incr off $len
        if {$type == 4} break
    }
    return [list $units $cells]
}
proc gdscells::replace {in out donor} {
    set a [gds::_slurp $in]; set b [gds::_slurp $donor]
    lassign [index $a] ua ca
    lassign [index $b] ub cb
    if {$ua ne $ub} { error "gdscells: $in and $donor have different UNITS" }
    foreach c [dict keys $cb] { if {![dict exists $ca $c]} { error "gdscells: cell $c of $donor is not in $in" } }
    set res ""; set pos 0; set done {}
    foreach {c span} [lsort -stride 2 -integer -index {1 0} $ca] {
        lassign $span s e
        if {![dict exists $cb $c]} continue
        append res [string range $a $pos [expr {$s-1}]] [string range $b {*}[dict get $cb $c]]
        set pos [expr {$e+1}]
        lappend done $c
    }
    append res [string range $a $pos end]
    set f [open $out wb]; puts -nonewline $f $res; close $f
    return $done
}
