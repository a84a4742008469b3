# tools/prbs.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc run {args} {
    set tool [file join $::root tools prbs.tcl]
    if {[catch {exec [info nameofexecutable] $tool {*}$args 2>@1} output options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        return "failed: $output"
    }
    return $output
}

# PWL points of the V1 line and its continuations, {vdd} read as 1
proc pwl_points {text} {
    set source ""
    foreach line [split $text \n] {
        if {[string match "V1 out 0 PWL(*" $line] || ($source ne "" && [string match "+*" $line])} {
            append source " " [string trimleft $line +]
        }
    }
    regexp {PWL\((.*)\)} $source -> inside
    string map {{{vdd}} 1} $inside
}

proc value_at {points time} {
    if {$time < [lindex $points 0]} {
        return [lindex $points 1]
    }
    for {set index 2} {$index < [llength $points]} {incr index 2} {
        set left [lindex $points $index-2]
        set right [lindex $points $index]
        if {$time <= $right} {
            set leftValue [lindex $points $index-1]
            set rightValue [lindex $points $index+1]
            return [expr {$leftValue + ($rightValue - $leftValue) * ($time - $left) / ($right - $left)}]
        }
    }
    return [lindex $points end]
}

test prbs-1.1 {first 16 bits} -body {
    string range [run -periods 1 -bits] 0 15
} -result 1111111000000100

test prbs-1.2 {one period is 127 bits with 64 ones and repeats exactly} -body {
    set bits [run -periods 2 -bits]
    set period [string range $bits 0 126]
    list [string length $bits] [regexp -all 1 $period] [string equal $period [string range $bits 127 end]]
} -result {254 64 1}

test prbs-1.3 {every nonzero 7-bit word once per period} -body {
    set period [run -periods 1 -bits]
    set cyclic $period[string range $period 0 5]
    set words {}
    for {set index 0} {$index < 127} {incr index} {
        lappend words [string range $cyclic $index $index+6]
    }
    list [llength [lsort -unique $words]] [lsearch $words 0000000]
} -result {127 -1}

set deck [run -name prbs_800 -ui 1e-9 -edge 1e-10 -start 2e-9 -periods 1]

test prbs-2.1 {subcircuit frame and bit comment} -body {
    set lines [split $deck \n]
    list [lindex $lines 1] [lindex $lines end] \
        [string match "* *[run -periods 1 -bits]" [lindex $lines 0]] \
        [string match "V1 out 0 PWL(*" [lindex $lines 2]]
} -result {{.subckt prbs_800 out} {.ends prbs_800} 1 1}

test prbs-2.2 {levels written as 0 and {vdd} only} -body {
    set raw [string map {{{vdd}} vdd} [regexp -inline {PWL\(.*\)} [join [split $deck \n+] " "]]]
    lsort -unique [lmap {time value} [string range [lindex $raw 0] 4 end-1] {set value}]
} -result {0 vdd}

test prbs-2.3 {held low until the start, rising and falling ramps of exactly one edge} -body {
    set points [pwl_points $deck]
    lmap time {0 1.99e-9 2.0e-9 2.05e-9 2.1e-9 8.99e-9 9.05e-9 9.1e-9 15.05e-9 15.5e-9 130e-9} {
        format %.3f [value_at $points $time]
    }
} -result {0.000 0.000 0.000 0.500 1.000 1.000 0.500 0.000 0.500 1.000 0.000}

test prbs-2.4 {every bit settled at its level before the next boundary} -body {
    set points [pwl_points $deck]
    set bits [run -periods 1 -bits]
    set wrong {}
    for {set index 0} {$index < 127} {incr index} {
        foreach fraction {0.1 0.5 0.99} {
            set value [value_at $points [expr {2e-9 + ($index + $fraction) * 1e-9}]]
            if {abs($value - [string index $bits $index]) > 1e-9} {
                lappend wrong $index
            }
        }
    }
    lsort -unique $wrong
} -result {}

test prbs-2.5 {times strictly increasing, also from a start at zero} -body {
    lmap text [list $deck [run -name prbs -ui 1e-9 -edge 1e-10 -start 0 -periods 2]] {
        set times [lmap {time value} [pwl_points $text] {set time}]
        set rising 1
        foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
            if {!($later > $earlier)} {
                set rising 0
            }
        }
        set rising
    }
} -result {1 1}

# missing and garbled options
test prbs-3.1 {missing and unknown options} -body {
    list [run -ui 1e-9 -edge 1e-10 -start 2e-9 -periods 1] \
        [run -name prbs -ui 1e-9 -edge 1e-10 -start 2e-9] \
        [run -bits] \
        [run -name prbs -ui 1e-9 -edge 1e-10 -start 2e-9 -periods 1 -seed 5] \
        [run -name prbs -ui 1e-9 -edge 1e-10 -start 2e-9 -periods]
} -match glob -result {{failed: *missing -name*} {failed: *missing -periods*} {failed: *missing -periods*} {failed: *unknown option*} {failed: *needs a value*}}

test prbs-3.2 {garbled and non-positive numbers} -body {
    list [run -name prbs -ui 1e-9x -edge 1e-10 -start 2e-9 -periods 1] \
        [run -name prbs -ui 0 -edge 1e-10 -start 2e-9 -periods 1] \
        [run -name prbs -ui 1e-9 -edge -1e-10 -start 2e-9 -periods 1] \
        [run -name prbs -ui 1e-9 -edge 1e-10 -start -2e-9 -periods 1] \
        [run -name prbs -ui 1e-9 -edge 1e-10 -start 2e-9 -periods 0] \
        [run -name prbs -ui 1e-9 -edge 1e-10 -start 2e-9 -periods 1.5] \
        [run -name prbs -ui 1e-9 -edge 1e-9 -start 2e-9 -periods 1] \
        [run -name 8prbs -ui 1e-9 -edge 1e-10 -start 2e-9 -periods 1]
} -match glob -result {{failed: *not a number*} {failed: *-ui must be positive*} {failed: *-edge must be positive*} {failed: *-start must not be negative*} {failed: *not a positive integer*} {failed: *not a positive integer*} {failed: *shorter than -ui*} {failed: *not a SPICE name*}}

cleanupTests
