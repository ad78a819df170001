# blocks/spiral/layout/spiral_magic.tcl — Magic side of the spiral generator: paints the shapes that
# spiral_gen.tcl computed and writes the GDS. Not run by hand; spiral_gen.tcl runs, from a scratch dir:
#   SPIRAL_SHAPES=shapes.tcl SPIRAL_GDS=out.gds SPIRAL_CELL=spiral_ct magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc spiral_magic.tcl
# shapes.tcl sets `rects` {{layer x0 y0 x1 y1} ...} and `labels` {{NAME layer x0 y0 x1 y1} ...} in um.
# Prints "SPIRAL_MAGIC_OK" at the end; any Magic error leaves that line out (spiral_gen.tcl then fails).
if {[catch {
    source $::env(SPIRAL_SHAPES)
    load $::env(SPIRAL_CELL)
    snap internal
    foreach r $rects {
        lassign $r layer x0 y0 x1 y1
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        paint $layer
    }
    set idx 0
    foreach l $labels {
        lassign $l name layer x0 y0 x1 y1
        box values ${x0}um ${y0}um ${x1}um ${y1}um
        label $name c $layer
        select area label
        port make [incr idx]
        select clear
    }
    select top cell
    gds write $::env(SPIRAL_GDS)
} msg]} {
    puts "SPIRAL_MAGIC_ERROR: $msg"
    quit -noprompt
}
puts "SPIRAL_MAGIC_OK"
quit -noprompt
