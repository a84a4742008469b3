#!/usr/bin/env tclsh
# Types out circuits/escal_zq.spice: the replica gates around escal_zq_rep and the
# comparator input mux around escal_zq_mux.
# Usage: tclsh tools/gen_zq.tcl > circuits/escal_zq.spice

proc bits {name} { join [lmap bit {0 1 2 3 4} {string cat $name $bit}] }

puts "* escal_zq: calibration replicas and comparator inputs, typed out by tools/gen_zq.tcl"
puts ".subckt escal_zq ZQ ZQI VREF [bits PDT] [bits PUT]"
puts "+ [bits PD] CAL_EN SEL_PU INP INN VDD VSS"

puts "\n* select decode"
puts "xselb SELB SEL_PU VDD VSS sg13g2_inv_1"
puts "xpuen PUEN CAL_EN SEL_PU VDD VSS sg13g2_and2_1"

# Replica gates come from kit cells on VDD, so a replica finger sees the
# same gate drive as a driver finger behind the pre-driver
puts "\n* replica gates: PD at ZQ on the trial code, PU over MID on the trial code,"
puts "* PD copy under MID on the calibrated code"
foreach bit {0 1 2 3 4} {
    puts "xgzq$bit GZQ$bit PDT$bit CAL_EN VDD VSS sg13g2_and2_1"
}
foreach bit {0 1 2 3 4} {
    puts "xgpu$bit GPU$bit PUT$bit PUEN VDD VSS sg13g2_nand2_1"
}
foreach bit {0 1 2 3 4} {
    puts "xgpd$bit GPD$bit PD$bit PUEN VDD VSS sg13g2_and2_1"
}

puts "\n* replica arrays, drawn (the half finger is on PUEN)"
puts "xrep ZQ MID [bits GZQ] [bits GPU] [bits GPD] PUEN VDD VSS escal_zq_rep"

puts {
* comparator inputs: mux, INN gates, strips and 2 pF caps (escal_zq_mux)
* The INN on gate takes its drive from kit cells as the INP gates do, because
* the input pair's kickback bounces a cell output and that moved the
* threshold by about 1 mV when INN alone had its gates on the rails.
xgrn GRN VSS VDD VSS sg13g2_inv_1
xgrp GRP VDD VDD VSS sg13g2_inv_1
xmux ZQI MID VREF SEL_PU SELB GRN GRP INP INN VDD VSS escal_zq_mux

* estimated wiring between the blocks
xwzq ZQ VSS cparasitic c=100f
xwmid MID VSS cparasitic c=100f
.ends escal_zq}
