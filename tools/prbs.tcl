#!/usr/bin/env tclsh
# PRBS7 stimulus for ngspice decks

set usage "usage: tclsh tools/prbs.tcl -name NAME -ui SECONDS -edge SECONDS -start SECONDS -periods N \[-bits\]"

proc fail {message} {
    puts stderr "prbs.tcl: $message"
    exit 1
}

proc is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# x^7 + x^6 + 1, register loaded with ones and shifted out first
proc prbs7 {count} {
    set history {1 1 1 1 1 1 1}
    set bits ""
    for {set index 0} {$index < $count} {incr index} {
        set bit [lindex $history end-6]
        append bits $bit
        lappend history [expr {[lindex $history end-6] ^ [lindex $history end-5]}]
        set history [lrange $history end-6 end]
    }
    return $bits
}

proc level_text {bit} {
    expr {$bit ? "{vdd}" : "0"}
}

proc pwl_points {bits ui edge start} {
    set points {}
    if {$start > 0} {
        lappend points 0 0
    }
    set level 0
    for {set index 0} {$index < [string length $bits]} {incr index} {
        set bit [string index $bits $index]
        if {$bit == $level} {
            continue
        }
        set launch [expr {$start + $index * $ui}]
        lappend points [format %.12g $launch] [level_text $level]
        lappend points [format %.12g [expr {$launch + $edge}]] [level_text $bit]
        set level $bit
    }
    set finish [expr {$start + [string length $bits] * $ui}]
    lappend points [format %.12g $finish] [level_text $level]
    return $points
}

proc subckt_text {name bits ui edge start} {
    set lines [list "* PRBS7 bits $bits" ".subckt $name out"]
    set pairs {}
    foreach {time value} [pwl_points $bits $ui $edge $start] {
        lappend pairs "$time $value"
    }

    # six points a line
    set row "V1 out 0 PWL("
    set count 0
    foreach pair $pairs {
        if {$count > 0 && $count % 6 == 0} {
            lappend lines $row
            set row "+"
        }
        append row " " $pair
        incr count
    }
    lappend lines "$row )" ".ends $name"
    return [join $lines \n]
}

# options
array set option {}
set bits_only 0
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments key]
    switch -- $key {
        -bits {
            set bits_only 1
        }
        -name - -ui - -edge - -start - -periods {
            if {[llength $arguments] == 0} {
                fail "$key needs a value\n$usage"
            }
            set arguments [lassign $arguments option($key)]
        }
        default {
            fail "unknown option '$key'\n$usage"
        }
    }
}

set required {-periods}
if {!$bits_only} {
    lappend required -name -ui -edge -start
}
foreach key $required {
    if {![info exists option($key)]} {
        fail "missing $key\n$usage"
    }
}

foreach key {-ui -edge -start} {
    if {[info exists option($key)] && ![is_number $option($key)]} {
        fail "$key '$option($key)' is not a number"
    }
}
foreach key {-ui -edge} {
    if {[info exists option($key)] && $option($key) <= 0} {
        fail "$key must be positive"
    }
}
if {[info exists option(-start)] && $option(-start) < 0} {
    fail "-start must not be negative"
}
if {![regexp {^[0-9]+$} $option(-periods)] || $option(-periods) == 0} {
    fail "-periods '$option(-periods)' is not a positive integer"
}
if {[info exists option(-name)] && ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $option(-name)]} {
    fail "-name '$option(-name)' is not a SPICE name"
}

set bits [prbs7 [expr {127 * $option(-periods)}]]
if {$bits_only} {
    puts $bits
    exit 0
}

# an edge as long as the bit leaves no flat top and collides with the next edge
if {$option(-edge) >= $option(-ui)} {
    fail "-edge must be shorter than -ui"
}
puts [subckt_text $option(-name) $bits $option(-ui) $option(-edge) $option(-start)]
