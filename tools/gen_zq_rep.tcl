#!/usr/bin/env tclsh
# Types out circuits/escal_zq_rep.spice: the three replica arrays of escal_zq.
# Usage: tclsh tools/gen_zq_rep.tcl > circuits/escal_zq_rep.spice

proc bits {name} { join [lmap bit {0 1 2 3 4} {string cat $name $bit}] }

puts "* escal_zq_rep: calibration replica arrays, typed out by tools/gen_zq_rep.tcl"
puts ".subckt escal_zq_rep ZQ MID [bits GZQ] [bits GPU] [bits GPD] PUEN VDD VSS"

# One finger a sixth of a driver unit, 2 ** bit fingers a leg, as the driver's legs
foreach {comment prefix gate node cell rail} {
    "PD replica at ZQ" zq GZQ ZQ escal_pd_rep VSS
    "PU replica over MID" pu GPU MID escal_pu_rep VDD
    "PD copy under MID" pd GPD MID escal_pd_rep VSS
} {
    puts "\n* $comment"
    foreach bit {0 1 2 3 4} {
        for {set finger 0} {$finger < 2 ** $bit} {incr finger} {
            puts "x$prefix${bit}_$finger $node $gate$bit $rail $cell"
        }
    }
}
puts "xpdh MID PUEN VSS escal_pd_rep_half"
puts ".ends escal_zq_rep"
