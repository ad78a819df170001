# tests/test_clkbuf.tcl — clock buffer rev B (the block in ablo_top): short-form benches against the spec and the
# block budgets, through tests/clkbuf_checks.tcl (what is run and checked is listed there).
# KNOWN OPEN (issue 4): with the spec's stated conditions (band of use, 2.25-2.60 GHz) rev B meets 47..53 % in 224
# of 225 full-form corner cases and over 30 MC seeds; ff -40 C 1.08 V 0.6 V 2.6 GHz reads 44.85 % (also 45.95 % at
# 2.55 GHz, blocks/clkbuf/README.md). The short form includes that case: clkbuf_duty_meets_spec is check_open.
# Sourced by tests/run_tests.tcl (uses tests/lib.tcl).
source [file join $::t::root tests clkbuf_checks.tcl]
clkbuf_checks clkbuf 1
