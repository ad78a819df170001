# tests/test_clkbuf_c.tcl — clock buffer rev C (blocks/clkbuf_c, not yet in ablo_top): short-form benches against the
# spec's duty rows and its block budgets, through tests/clkbuf_checks.tcl (what is run and checked is listed there).
# Sourced by tests/run_tests.tcl (uses tests/lib.tcl).
source [file join $::t::root tests clkbuf_checks.tcl]
clkbuf_checks clkbuf_c 0
