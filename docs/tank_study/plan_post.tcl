# plan_post.tcl — the extracted ablo_top (scripts/signoff_top.tcl -steps blocks,gen,pex in this worktree, the
# design as committed) on the static bench: band_hi/band_step corner all codes, band_lo corner, swing corner.
v post_swing_c15 {ss wcs wcs 1.08 85 0.95 15} {}
v post_lo_c15 {ff bcs bcs 1.32 -40 0.95 15} {}
foreach c {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} { v post_hi_c$c [list ss wcs wcs 1.08 85 1.05 $c] {} }
v post_lo_c14 {ff bcs bcs 1.32 -40 0.95 14} {}
