#!/usr/bin/env tclsh
# Types out circuits/escal_zq.spice: the replica gates around escal_zq_rep, the
# comparator input mux and the VREF decoupling.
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
* VREF decoupling: 2 pF takes up kickback within half a cycle
xcref VREF VSS cap_cmim w=36u l=36u

* mux, ZQI or MID onto INP
* At slow the gates pass VDD/2 with only 0.54 V of drive, so they are wide:
* 2.3 kohm into the comparator's 0.9 pF settles within a third of a cycle.
* Every path has the same 500 ohm strip as the ZQ protection, and MID gets
* the 2 pF that ZQ and VREF have, so the input pair's kickback is alike on
* INP and INN and in both searches.
xrmid MID MIDR VSS rppd w=2e-6 l=3.8e-6 b=0
xcmid MID VSS cap_cmim w=36u l=36u
xtzn ZQI SELB INP VSS sg13_lv_nmos w=20u l=0.13u ng=4
xtzp ZQI SEL_PU INP VDD sg13_lv_pmos w=40u l=0.13u ng=8
xtmn MIDR SEL_PU INP VSS sg13_lv_nmos w=20u l=0.13u ng=4
xtmp MIDR SELB INP VDD sg13_lv_pmos w=40u l=0.13u ng=8

* INN, an on gate and an off one like INP
* The on gate takes its gate drive from kit cells as the INP gates do, because
* the input pair's kickback bounces a cell output and that moved the
* threshold by about 1 mV when INN alone had its gates on the rails.
xrref VREF VREFR VSS rppd w=2e-6 l=3.8e-6 b=0
xgrn GRN VSS VDD VSS sg13g2_inv_1
xgrp GRP VDD VDD VSS sg13g2_inv_1
xtrn VREFR GRN INN VSS sg13_lv_nmos w=20u l=0.13u ng=4
xtrp VREFR GRP INN VDD sg13_lv_pmos w=40u l=0.13u ng=8
xtdn VREFR VSS INN VSS sg13_lv_nmos w=20u l=0.13u ng=4
xtdp VREFR VDD INN VDD sg13_lv_pmos w=40u l=0.13u ng=8

* estimated wire loads
xwzq ZQ VSS cparasitic c=100f
xwmid MID VSS cparasitic c=100f
.ends escal_zq}
