# blocks/ablo_top/xschem/xschemrc — project xschemrc of the top level: the kit's rc plus the block folders,
# so that ablo_top.sch finds seq/bias/core/bank/clkbuf/spiral_ct symbols. xschem reads it when started in this
# folder (CACE netlists the DUT here); scripts/run_top_benches.tcl passes it with --rcfile.
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
set ablo_blocks [file normalize [file join [file dirname [info script]] .. ..]]
foreach b {seq bias core bank clkbuf spiral ablo_top} { append XSCHEM_LIBRARY_PATH :$ablo_blocks/$b/xschem }
