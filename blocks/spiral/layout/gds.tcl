# blocks/spiral/layout/gds.tcl — minimal GDSII stream reader/editor in plain Tcl (no Magic, no KLayout).
# Used by spiral_gen.tcl (adds the kit's LVS inductor markers, which Magic's cifout cannot write:
# IND pin 27/2, IND text 27/25, TEXT 63/0) and by scripts/layout_check_spiral.tcl (reads the shapes).
# Usage: source this file;
#   gds::read FILE            -> dict {dbu_um X cells {NAME {boundaries {{L D {x y x y ...}} ...} texts {{L D x y STRING} ...} srefs N}}}
#                                (coordinates in database units; dbu_um = database unit in micrometres)
#   gds::add_elements IN OUT CELL ELEMS   copies IN to OUT inserting ELEMS before CELL's ENDSTR;
#                                ELEMS: {box L D x0 y0 x1 y1} / {text L D x y STRING} / {sref CELL x y},
#                                coordinates in um.
#   gds::add_cell IN OUT NEWCELL ELEMS    copies IN to OUT with a new cell NEWCELL holding ELEMS (e.g. an
#                                sref of a cell of IN plus labels: a wrapper top cell).
# GDSII record layout: 2-byte length (incl. header), 1-byte record type, 1-byte data type, big-endian.
namespace eval gds {
    # record type codes (GDSII stream format, Calma spec)
    # (decimal, because switch compares strings)
    variable rt_endlib 4  rt_units 3  rt_bgnstr 5  rt_strname 6  rt_endstr 7  rt_sname 18
    variable rt_boundary 8  rt_path 9  rt_sref 10  rt_aref 11  rt_text 12
    variable rt_layer 13  rt_datatype 14  rt_xy 16  rt_endel 17  rt_texttype 22  rt_string 25
    variable rt_box 45
}

# 8-byte GDSII real (excess-64, base-16 exponent) -> double
proc gds::_real8 {bytes} {
    binary scan $bytes Wu all
    set first [expr {$all >> 56}]
    set sign [expr {($first & 0x80) ? -1.0 : 1.0}]
    set expo [expr {($first & 0x7f) - 64}]
    set mant [expr {$all & 0x00ffffffffffffff}]
    return [expr {$sign * double($mant) / 2.0**56 * 16.0**$expo}]
}

proc gds::_slurp {path} {
    if {![file readable $path]} { error "gds: cannot read '$path'" }
    set f [open $path rb]; set data [::read $f]; close $f
    return $data
}

# iterate records: returns list of {offset length type dtype payload}
proc gds::_records {data} {
    set recs {}
    set off 0
    set n [string length $data]
    while {$off + 4 <= $n} {
        binary scan $data @${off}Sucucu len type dtype
        if {$len < 4} { error "gds: corrupt record (length $len) at byte $off" }
        lappend recs [list $off $len $type $dtype [string range $data [expr {$off+4}] [expr {$off+$len-1}]]]
        incr off $len
        if {$type == 0x04} break   ;# ENDLIB
    }
    return $recs
}

proc gds::read {path} {
    variable rt_units; variable rt_strname; variable rt_boundary; variable rt_box
    variable rt_text; variable rt_layer; variable rt_datatype; variable rt_texttype; variable rt_xy
    variable rt_string; variable rt_endel; variable rt_sref; variable rt_aref; variable rt_path
    set data [_slurp $path]
    set dbu_um 0
    set order {}
    array set B {}; array set T {}; array set S {}
    set cell ""; set el ""; set L 0; set D 0; set xy {}; set str ""
    foreach r [_records $data] {
        lassign $r off len type dtype pl
        if {$type == $rt_units} {
            # second real of UNITS: database unit in metres
            set dbu_um [expr {[_real8 [string range $pl 8 15]] * 1e6}]
        } elseif {$type == $rt_strname} {
            set cell [string trimright $pl "\0"]
            lappend order $cell
            set B($cell) {}; set T($cell) {}; set S($cell) 0
        } elseif {$type == $rt_boundary || $type == $rt_box} { set el boundary
        } elseif {$type == $rt_text} { set el text
        } elseif {$type == $rt_path} { set el path
        } elseif {$type == $rt_sref || $type == $rt_aref} { set el sref
        } elseif {$type == $rt_layer} { binary scan $pl S L
        } elseif {$type == $rt_datatype || $type == $rt_texttype} { binary scan $pl S D
        } elseif {$type == $rt_xy} { binary scan $pl I* xy
        } elseif {$type == $rt_string} { set str [string trimright $pl "\0"]
        } elseif {$type == $rt_endel} {
            switch -- $el {
                boundary { lappend B($cell) [list $L $D $xy] }
                text { lappend T($cell) [list $L $D {*}[lrange $xy 0 1] $str] }
                path { error "gds: PATH element in cell $cell (layer $L/$D) is not supported by this reader" }
                sref { incr S($cell) }
            }
            set el ""
        }
    }
    set cells [dict create]
    foreach c $order { dict set cells $c [dict create boundaries $B($c) texts $T($c) srefs $S($c)] }
    return [dict create dbu_um $dbu_um cells $cells]
}

# rectangles {x0 y0 x1 y1} (um) of layer L/D in CELL; errors on a non-rectangular boundary.
proc gds::rects {g cell L D} {
    set dbu [dict get $g dbu_um]
    set out {}
    foreach b [dict get $g cells $cell boundaries] {
        lassign $b l d xy
        if {$l != $L || $d != $D} continue
        set xs {}; set ys {}
        foreach {x y} $xy { lappend xs $x; lappend ys $y }
        set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
        if {[llength $xs] != 2 || [llength $ys] != 2 || [llength $xy] != 10} {
            error "gds: non-rectangular boundary on $L/$D in $cell ([expr {[llength $xy]/2}] points)"
        }
        lappend out [list [expr {[lindex $xs 0]*$dbu}] [expr {[lindex $ys 0]*$dbu}] \
                          [expr {[lindex $xs 1]*$dbu}] [expr {[lindex $ys 1]*$dbu}]]
    }
    return $out
}

# texts {x y STRING} (um) of layer L/D in CELL
proc gds::texts {g cell L D} {
    set dbu [dict get $g dbu_um]
    set out {}
    foreach t [dict get $g cells $cell texts] {
        lassign $t l d x y s
        if {$l == $L && $d == $D} { lappend out [list [expr {$x*$dbu}] [expr {$y*$dbu}] $s] }
    }
    return $out
}

proc gds::_rec {type dtype payload} {
    return [binary format Sucucu [expr {4 + [string length $payload]}] $type $dtype]$payload
}
proc gds::_str {s} {
    if {[string length $s] % 2} { append s "\0" }
    return $s
}

# encode ELEMS (um) with database unit dbu_um
proc gds::_encode {elems dbu_um} {
    variable rt_boundary; variable rt_text; variable rt_layer; variable rt_datatype; variable rt_xy
    variable rt_endel; variable rt_texttype; variable rt_string
    set out ""
    foreach e $elems {
        set kind [lindex $e 0]
        if {$kind eq "box"} {
            lassign $e - L D x0 y0 x1 y1
            set c {}
            foreach v [list $x0 $y0 $x1 $y1] { lappend c [expr {round($v/$dbu_um)}] }
            lassign $c a b cc d
            append out [_rec $rt_boundary 0 ""] [_rec $rt_layer 2 [binary format S $L]] \
                [_rec $rt_datatype 2 [binary format S $D]] \
                [_rec $rt_xy 3 [binary format I* [list $a $b $cc $b $cc $d $a $d $a $b]]] [_rec $rt_endel 0 ""]
        } elseif {$kind eq "text"} {
            lassign $e - L D x y s
            append out [_rec $rt_text 0 ""] [_rec $rt_layer 2 [binary format S $L]] \
                [_rec $rt_texttype 2 [binary format S $D]] \
                [_rec $rt_xy 3 [binary format I2 [list [expr {round($x/$dbu_um)}] [expr {round($y/$dbu_um)}]]]] \
                [_rec $rt_string 6 [_str $s]] [_rec $rt_endel 0 ""]
        } elseif {$kind eq "sref"} {
            variable rt_sref; variable rt_sname
            lassign $e - name x y
            append out [_rec $rt_sref 0 ""] [_rec $rt_sname 6 [_str $name]] \
                [_rec $rt_xy 3 [binary format I2 [list [expr {round($x/$dbu_um)}] [expr {round($y/$dbu_um)}]]]] \
                [_rec $rt_endel 0 ""]
        } else {
            error "gds: unknown element kind '$kind'"
        }
    }
    return $out
}

proc gds::add_elements {in out cell elems} {
    variable rt_units; variable rt_strname; variable rt_endstr
    set data [_slurp $in]
    set dbu_um 0; set cur ""; set done 0
    set result ""
    foreach r [_records $data] {
        lassign $r off len type dtype pl
        if {$type == $rt_units} { set dbu_um [expr {[_real8 [string range $pl 8 15]] * 1e6}] }
        if {$type == $rt_strname} { set cur [string trimright $pl "\0"] }
        if {$type == $rt_endstr && $cur eq $cell} {
            if {$dbu_um <= 0} { error "gds: no UNITS record before cell $cell in $in" }
            append result [_encode $elems $dbu_um]
            set done 1
        }
        append result [string range $data $off [expr {$off+$len-1}]]
    }
    if {!$done} { error "gds: cell '$cell' not found in $in" }
    set f [open $out wb]; puts -nonewline $f $result; close $f
}

proc gds::add_cell {in out cell elems} {
    variable rt_units; variable rt_strname; variable rt_endlib; variable rt_bgnstr; variable rt_endstr
    set data [_slurp $in]
    set dbu_um 0; set done 0
    set result ""
    foreach r [_records $data] {
        lassign $r off len type dtype pl
        if {$type == $rt_units} { set dbu_um [expr {[_real8 [string range $pl 8 15]] * 1e6}] }
        if {$type == $rt_strname && [string trimright $pl "\0"] eq $cell} { error "gds: cell '$cell' already in $in" }
        if {$type == $rt_endlib} {
            if {$dbu_um <= 0} { error "gds: no UNITS record in $in" }
            # BGNSTR: creation and modification dates, 12 x int16 (left at zero)
            append result [_rec $rt_bgnstr 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]] \
                [_rec $rt_strname 6 [_str $cell]] [_encode $elems $dbu_um] [_rec $rt_endstr 0 ""]
            set done 1
        }
        append result [string range $data $off [expr {$off+$len-1}]]
    }
    if {!$done} { error "gds: no ENDLIB in $in" }
    set f [open $out wb]; puts -nonewline $f $result; close $f
}
