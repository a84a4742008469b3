#!/usr/bin/env tclsh
# Eye height and receiver errors from an ngspice wrdata file

set usage "usage: tclsh tools/eye.tcl FILE -signal v(pad) -bits BITSTRING -ui SECONDS -t0 SECONDS \[-skip N\] \[-name height_pct\] \[-rx v(dout) -rxname rx_errors\]"

source [file join [file dirname [info script]] wrdata.tcl]

proc fail {message} {
    puts stderr "eye.tcl: $message"
    exit 1
}

proc sample {times values time} {
    set index [lsearch -sorted -real -bisect $times $time]
    set last [expr {[llength $times] - 1}]
    if {$index < 0 || ($index == $last && $time > [lindex $times end])} {
        error "time $time lies outside the data"
    }
    if {$index == $last} {
        return [lindex $values end]
    }
    set left [lindex $times $index]
    set right [lindex $times $index+1]
    set leftValue [lindex $values $index]
    if {$right == $left} {
        return $leftValue
    }
    set rightValue [lindex $values $index+1]
    expr {$leftValue + ($rightValue - $leftValue) * ($time - $left) / ($right - $left)}
}

# last bit of the first longest run of one value
proc run_end {bits skip value} {
    set bestLength 0
    set bestEnd -1
    set length 0
    for {set index $skip} {$index < [string length $bits]} {incr index} {
        if {[string index $bits $index] == $value} {
            incr length
            if {$length > $bestLength} {
                set bestLength $length
                set bestEnd $index
            }
        } else {
            set length 0
        }
    }
    return $bestEnd
}

proc eye_height {times values bits ui start skip} {
    set steps 200
    set heights {}
    for {set step 0} {$step < $steps} {incr step} {
        set offset [expr {$step * $ui / 100.0}]
        set lowestOne Inf
        set highestZero -Inf
        for {set index $skip} {$index < [string length $bits]} {incr index} {
            set value [sample $times $values [expr {$start + $index * $ui + $offset}]]
            if {[string index $bits $index]} {
                set lowestOne [expr {min($lowestOne, $value)}]
            } else {
                set highestZero [expr {max($highestZero, $value)}]
            }
        }
        lappend heights [expr {$lowestOne - $highestZero}]
    }

    set best [tcl::mathfunc::max {*}$heights]

    # settled levels from the middle half of the last bit of each longest run
    set levels {}
    foreach value {1 0} {
        set middle [expr {$start + ([run_end $bits $skip $value] + 0.5) * $ui}]
        lappend levels [window_mean $times $values [expr {$middle - $ui / 4.0}] [expr {$middle + $ui / 4.0}]]
    }
    set swing [expr {[lindex $levels 0] - [lindex $levels 1]}]
    if {!($swing > 0)} {
        error "swing [format %.6g $swing] V is not positive (signal stuck or inverted)"
    }
    expr {100.0 * $best / $swing}
}

proc receiver_errors {times values bits ui start skip} {
    set steps 200
    set samples {}
    for {set step 0} {$step < $steps} {incr step} {
        set offset [expr {$step * $ui / 100.0}]
        set row {}
        for {set index $skip} {$index < [string length $bits]} {incr index} {
            lappend row [sample $times $values [expr {$start + $index * $ui + $offset}]]
        }
        lappend samples $row
    }
    set all [concat {*}$samples]
    set middle [expr {([tcl::mathfunc::max {*}$all] + [tcl::mathfunc::min {*}$all]) / 2.0}]

    set fewest Inf
    foreach row $samples {
        set errors 0
        foreach value $row bit [split [string range $bits $skip end] ""] {
            if {($value > $middle) != $bit} {
                incr errors
            }
        }
        set fewest [expr {min($fewest, $errors)}]
    }
    return $fewest
}

# options
if {[llength $argv] == 0 || [string match -* [lindex $argv 0]]} {
    fail "missing FILE\n$usage"
}
set arguments [lassign $argv path]
array set option {-skip 0 -name height_pct}
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments key]
    switch -- $key {
        -signal - -bits - -ui - -t0 - -skip - -name - -rx - -rxname {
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
foreach key {-signal -bits -ui -t0} {
    if {![info exists option($key)]} {
        fail "missing $key\n$usage"
    }
}
foreach key {-ui -t0} {
    if {![is_number $option($key)]} {
        fail "$key '$option($key)' is not a number"
    }
}
if {$option(-ui) <= 0} {
    fail "-ui must be positive"
}
if {![regexp {^[0-9]+$} $option(-skip)]} {
    fail "-skip '$option(-skip)' is not a whole number"
}
if {![regexp {^[01]+$} $option(-bits)]} {
    fail "-bits must hold only 0 and 1"
}
if {[info exists option(-rxname)] && ![info exists option(-rx)]} {
    fail "-rxname needs -rx"
}
if {![info exists option(-rxname)]} {
    set option(-rxname) rx_errors
}
foreach key {-name -rxname} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $option($key)]} {
        fail "$key '$option($key)' is not a figure name"
    }
}

set bits $option(-bits)
set ui [expr {double($option(-ui))}]
set start [expr {double($option(-t0))}]
set skip [scan $option(-skip) %d]
set counted [expr {[string length $bits] - $skip}]
if {$counted < 8} {
    fail "$counted bits counted after -skip $skip, at least 8 are needed"
}
if {[string first 1 $bits $skip] < 0 || [string first 0 $bits $skip] < 0} {
    fail "the counted bits need both ones and zeros"
}

set columns [list $option(-signal)]
if {[info exists option(-rx)]} {
    lappend columns $option(-rx)
}
if {[catch {
    set data [read_wrdata $path $columns]
    set times [dict get $data time]

    # sampling runs up to two bits past the last launch
    set earliest [expr {$start + $skip * $ui}]
    set latest [expr {$start + ([string length $bits] + 0.99) * $ui}]
    if {$earliest < [lindex $times 0] || $latest > [lindex $times end]} {
        error "bits from [format %.6g $earliest] s to [format %.6g $latest] s do not fit in the data ([lindex $times 0] to [lindex $times end] s)"
    }

    set height [eye_height $times [dict get $data [string tolower $option(-signal)]] $bits $ui $start $skip]
    if {[info exists option(-rx)]} {
        set errors [receiver_errors $times [dict get $data [string tolower $option(-rx)]] $bits $ui $start $skip]
    }
} message]} {
    fail $message
}
puts [format "%s = %.6g" $option(-name) $height]
if {[info exists option(-rx)]} {
    puts "$option(-rxname) = $errors"
}
