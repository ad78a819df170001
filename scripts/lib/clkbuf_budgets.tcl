# scripts/lib/clkbuf_budgets.tcl — the clock buffers' block budgets (not spec rows), read by
# scripts/run_clkbuf_benches.tcl and tests/clkbuf_checks.tcl. Reasons: blocks/clkbuf/README.md (rev B) and
# blocks/clkbuf_c/README.md, "Budgets" (rev C).
#   i_max_ma        supply current, EN high, every transient case
#   cload_max_ff    tank load per side (fundamental of the source current)
#   rload_min_kohm  parallel loss per side: 2 x 5 kOhm adds 2.2 % to 1/Rp_diff of the worst tank (221 Ohm, hand_analysis §4)
#   ioff_max_na     EN low, ff 27 C 1.32 V
set ::clkbuf_budget [dict create \
    clkbuf   {i_max_ma 0.30 cload_max_ff 10.0 rload_min_kohm 5.0 ioff_max_na 10.0} \
    clkbuf_c {i_max_ma 0.45 cload_max_ff 25.0 rload_min_kohm 5.0 ioff_max_na 30.0}]
