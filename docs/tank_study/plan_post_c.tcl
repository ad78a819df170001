# plan_post_c.tcl — extracted ablo_top (design as committed): bank switches doubled in place (every extracted switch
# unit given m=2: W, junctions and overlaps x2; the wiring of a wider layout is NOT included, so optimistic), at the
# swing corner (code 15) and at the band_hi corner (code 0, the range cost).
set m {{^(X\d+ \S+ BAND\[\d\]\S* \S+ VSS sg13_lv_nmos .* w=(51.6|25.8)u.*)$} {\1 m=2}}
v post_swx2_c15 {ss wcs wcs 1.08 85 0.95 15} $m
v post_swx2_hi_c0 {ss wcs wcs 1.08 85 1.05 0} $m
