#!/usr/bin/env tclsh
# Driver impedance from an ngspice wrdata file

set usage "usage: tclsh tools/impedance.tcl FILE -pu T1 T2 -pd T3 T4 \[-pad v(pad)\] \[-vdd v(vdd)\] \[-vss v(vss)\] \[-current i(vpad)\] \[-window LOW HIGH -cycles DONE MAX\] \[-suffix TEXT\]"

source [file join [file dirname [info script]] wrdata.tcl]

proc fail {message} {
    puts stderr "impedance.tcl: $message"
    exit 1
}

proc impedance {data pad vdd vss current start stop pulldown} {
    set leg [expr {$pulldown ? "pull-down" : "pull-up"}]
    set times [dict get $data time]
    foreach name [list pad vdd vss current] {
        if {[catch {window_mean $times [dict get $data [string tolower [set $name]]] $start $stop} mean($name)]} {
            error "$leg $mean($name)"
        }
    }
    if {$pulldown} {
        set drop [expr {$mean(pad) - $mean(vss)}]
        set flow [expr {-$mean(current)}]
    } else {
        set drop [expr {$mean(vdd) - $mean(pad)}]
        set flow $mean(current)
    }

    # zero or reversed current means the wrong leg or a dead driver
    if {!($flow > 0)} {
        error "$leg current [format %.6g $mean(current)] A has the wrong sign or is zero in window $start to $stop"
    }
    if {!($drop > 0)} {
        error "$leg voltage drop [format %.6g $drop] V is not positive in window $start to $stop"
    }
    set result [expr {$drop / $flow}]
    if {$result == Inf} {
        error "$leg impedance is not finite in window $start to $stop"
    }
    return $result
}

# options
if {[llength $argv] == 0 || [string match -* [lindex $argv 0]]} {
    fail "missing FILE\n$usage"
}
set arguments [lassign $argv path]
array set option {-pad v(pad) -vdd v(vdd) -vss v(vss) -current i(vpad) -suffix ""}
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments key]
    switch -- $key {
        -pu - -pd {
            if {[llength $arguments] < 2} {
                fail "$key needs two times\n$usage"
            }
            set arguments [lassign $arguments start stop]
            foreach value [list $start $stop] {
                if {![is_number $value]} {
                    fail "$key time '$value' is not a number"
                }
            }
            set option($key) [list $start $stop]
        }
        -window - -cycles {
            if {[llength $arguments] < 2} {
                fail "$key needs two numbers\n$usage"
            }
            set arguments [lassign $arguments first second]
            foreach value [list $first $second] {
                if {![is_number $value]} {
                    fail "$key value '$value' is not a number"
                }
            }
            set option($key) [list $first $second]
        }
        -pad - -vdd - -vss - -current {
            if {[llength $arguments] == 0} {
                fail "$key needs a column name\n$usage"
            }
            set arguments [lassign $arguments option($key)]
        }
        -suffix {
            if {[llength $arguments] == 0 || ![regexp {^\w+$} [lindex $arguments 0]]} {
                fail "-suffix needs a word of letters, digits and underscores\n$usage"
            }
            set arguments [lassign $arguments option($key)]
        }
        default {
            fail "unknown option '$key'\n$usage"
        }
    }
}
foreach key {-pu -pd} {
    if {![info exists option($key)]} {
        fail "missing $key\n$usage"
    }
}
if {[info exists option(-window)] != [info exists option(-cycles)]} {
    fail "-window and -cycles go together\n$usage"
}

if {[catch {
    set data [read_wrdata $path [list $option(-pad) $option(-vdd) $option(-vss) $option(-current)]]
    set columns [list $option(-pad) $option(-vdd) $option(-vss) $option(-current)]
    set pullup [impedance $data {*}$columns {*}$option(-pu) 0]
    set pulldown [impedance $data {*}$columns {*}$option(-pd) 1]
} message]} {
    fail $message
}
puts [format "zpu%s_ohm = %.6g" $option(-suffix) $pullup]
puts [format "zpd%s_ohm = %.6g" $option(-suffix) $pulldown]

# both impedances in the window and done in time
if {[info exists option(-window)]} {
    lassign $option(-window) low high
    lassign $option(-cycles) done most
    set inside [expr {$low <= $pullup && $pullup <= $high && $low <= $pulldown && $pulldown <= $high && $done <= $most}]
    puts "in_window$option(-suffix) = $inside"
}
