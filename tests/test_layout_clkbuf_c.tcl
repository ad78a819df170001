# tests/test_layout_clkbuf_c.tcl — the clock buffer rev C's layout (blocks/clkbuf_c, not yet in ablo_top), through
# tests/clkbuf_layout_checks.tcl: generate, DRC (KLayout GDS + Magic), LVS (KLayout + Netgen), R/C extraction, pin
# order and placement, and the duty/current/tank-load bench before and after layout at typical, at the two slow
# corners with the least node-capacitance margin in the rev C study (ss -40 C and sf 85 C, 1.08 V 0.15 V 2.6 GHz)
# and at the current corner (ff 85 C 1.32 V 0.6 V 3.1 GHz). Pre-layout figures are plain checks. The post-layout
# figures are one KNOWN-OPEN check (issue 5): duty, tank load and the slow corners pass after layout, but the
# current corner draws 0.475 mA against the 0.45 mA budget (blocks/clkbuf_c/README.md, Layout).
# Run: tclsh tests/run_tests.tcl layout_clkbuf_c   (output in build/test_layout_clkbuf_c/)
source [file join $::t::root tests clkbuf_layout_checks.tcl]
clkbuf_layout_checks clkbuf_c 32 {{corner tt 27 1.2 0.15 2.4e9 0} {corner ss -40 1.08 0.15 2.6e9 0}
    {corner sf 85 1.08 0.15 2.6e9 0} {corner ff 85 1.32 0.6 3.1e9 0}} 1
