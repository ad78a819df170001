# tests/test_layout_clkbuf.tcl — the clock buffer rev B's layout (the block in ablo_top), through
# tests/clkbuf_layout_checks.tcl: generate, DRC (KLayout GDS + Magic), LVS (KLayout + Netgen), R/C extraction, pin order
# and placement, and the duty/current/tank-load bench before and after layout at typical (tt 27 C 1.2 V 0.15 V
# 2.4 GHz): the short form of scripts/postlayout_clkbuf.tcl (the README's table has the full post-layout set:
# typical, the two corners that bound duty, 5 MC seeds). The pre-layout figures are plain checks; the post-layout
# figures are a KNOWN-OPEN check (issue 5): on the extracted netlist CLK skips cycles and the tank load exceeds
# 10 fF (blocks/clkbuf/README.md, Layout: the rev-B stages tolerate about 1 fF per node, the layout adds 8-15 fF).
# Run: tclsh tests/run_tests.tcl layout_clkbuf   (output in build/test_layout_clkbuf/)
source [file join $::t::root tests clkbuf_layout_checks.tcl]
clkbuf_layout_checks clkbuf 34 {{corner tt 27 1.2 0.15 2.4e9 0}} 1
