#!/usr/bin/env tclsh
# Live-code changes, and those among them while OE is high, from an ngspice wrdata file

set codeColumns {v(xdut.pu0) v(xdut.pu1) v(xdut.pu2) v(xdut.pu3) v(xdut.pu4)
                 v(xdut.pd0) v(xdut.pd1) v(xdut.pd2) v(xdut.pd3) v(xdut.pd4)}
set usage "usage: tclsh tools/live_changes.tcl FILE -from T \[-oe v(oe)\] \[-vdd v(vdd)\] \[-codes {COLUMN ...}\] \[-merge 1e-9\]"

source [file join [file dirname [info script]] wrdata.tcl]

proc fail {message} {
    puts stderr "live_changes.tcl: $message"
    exit 1
}

# Every logic level is taken against half the supply of its own row, because
# the supply moves during the run.
proc levels {data row columns supply} {
    set half [expr {[lindex [dict get $data $supply] $row] / 2.0}]
    if {!($half > 0)} {
        error "supply [format %.6g [expr {2 * $half}]] V at time [lindex [dict get $data time] $row] is not positive"
    }
    set word {}
    foreach column $columns {
        lappend word [expr {[lindex [dict get $data $column] $row] > $half}]
    }
    return $word
}

# Bit changes closer together than the merge time are one change of the
# code, because the bits of one load leave their buffers a few ps apart. A
# change counts against OE when OE is high on either side of any of its steps.
proc count_changes {data oe supply codes from merge} {
    set times [dict get $data time]
    set first [lsearch -sorted -real -bisect $times $from]
    if {$first < 0 || [lindex $times $first] < $from} {
        incr first
    }
    if {$first >= [llength $times] - 1} {
        error "-from $from leaves fewer than two rows of the data ([lindex $times 0] to [lindex $times end])"
    }

    set changes 0
    set enabled 0
    set last -Inf
    set counted 0
    set previousWord [levels $data $first $codes $supply]
    set previousOe [levels $data $first [list $oe] $supply]
    for {set row [expr {$first + 1}]} {$row < [llength $times]} {incr row} {
        set time [lindex $times $row]
        set word [levels $data $row $codes $supply]
        set enable [levels $data $row [list $oe] $supply]
        if {$word ne $previousWord} {
            if {$time - $last > $merge} {
                incr changes
                set counted 0
            }
            if {($enable || $previousOe) && !$counted} {
                incr enabled
                set counted 1
            }
            set last $time
        }
        set previousWord $word
        set previousOe $enable
    }
    return [list $changes $enabled]
}

# options
if {[llength $argv] == 0 || [string match -* [lindex $argv 0]]} {
    fail "missing FILE\n$usage"
}
set arguments [lassign $argv path]
array set option [list -oe v(oe) -vdd v(vdd) -codes $codeColumns -merge 1e-9]
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments key]
    switch -- $key {
        -from - -merge {
            if {[llength $arguments] == 0 || ![is_number [lindex $arguments 0]]} {
                fail "$key needs a time in seconds\n$usage"
            }
            set arguments [lassign $arguments option($key)]
        }
        -oe - -vdd {
            if {[llength $arguments] == 0} {
                fail "$key needs a column name\n$usage"
            }
            set arguments [lassign $arguments option($key)]
        }
        -codes {
            if {[llength $arguments] == 0 || [llength [lindex $arguments 0]] == 0} {
                fail "-codes needs a list of columns\n$usage"
            }
            set arguments [lassign $arguments option($key)]
        }
        default {
            fail "unknown option '$key'\n$usage"
        }
    }
}
if {![info exists option(-from)]} {
    fail "missing -from\n$usage"
}
if {$option(-merge) < 0} {
    fail "-merge $option(-merge) is negative"
}

set oe [string tolower $option(-oe)]
set supply [string tolower $option(-vdd)]
set codes [string tolower $option(-codes)]
if {[catch {
    set data [read_wrdata $path [concat $oe $supply $codes]]
    lassign [count_changes $data $oe $supply $codes $option(-from) $option(-merge)] changes enabled
} message]} {
    fail $message
}
puts "live_changes = $changes"
puts "live_changes_oe_high = $enabled"
