# tools/eye.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] escal-eye-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc run {args} {
    set tool [file join $::root tools eye.tcl]
    if {[catch {exec [info nameofexecutable] $tool {*}$args 2>@1} output options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        return "failed: $output"
    }
    return $output
}

# bit k settles at its level after the delay, with straight edges
proc waveform {levels initial delay edge} {
    set points [list 0.0 $initial]
    set previous $initial
    set index 0
    foreach level $levels {
        set launch [expr {$::start + $index * $::ui + $delay}]
        lappend points $launch $previous [expr {$launch + $edge}] $level
        set previous $level
        incr index
    }
    lappend points [expr {$::start + ($index + 3) * $::ui}] $previous
    return $points
}

proc value_at {points time} {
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

# columns on the union of their breakpoints, in the wrdata layout
proc eye_file {name columns} {
    set times {}
    foreach {column points} $columns {
        foreach {time value} $points {
            lappend times $time
        }
    }
    set lines [list " [join [lmap column [concat time [dict keys $columns]] {format %-16s $column}] {}]"]
    foreach time [lsort -real -unique $times] {
        set row [format {%.8e  } $time]
        foreach {column points} $columns {
            append row [format {%.8e  } [value_at $points $time]]
        }
        lappend lines " $row"
    }
    makeFile [join $lines \n] $name
}

proc levels {bits {changes {}}} {
    set result [lmap bit [split $bits ""] {expr {$bit ? 1.0 : 0.2}}]
    foreach {index level} $changes {
        lset result $index $level
    }
    return $result
}

proc pad_file {name bits {changes {}} {delay 0.3e-9}} {
    eye_file $name [list v(pad) [waveform [levels $bits $changes] 0.2 $delay 0.2e-9]]
}

# longest runs at bits 0-3 and 9-12, single bits at 5, 6, 13 and 14
set bits 1111010110000101
set ui 1e-9
set start 2e-9
set clean [pad_file clean.txt $bits]

test eye-1.1 {clean eye with 0.2 V and 1.0 V levels} -body {
    run $clean -signal v(pad) -bits $bits -ui $ui -t0 $start
} -result {height_pct = 100}

test eye-1.2 {one low 1-bit} -body {
    run [pad_file low.txt $bits {5 0.6}] -signal v(pad) -bits $bits -ui $ui -t0 $start
} -result {height_pct = 50}

test eye-1.3 {one high 0-bit} -body {
    run [pad_file high.txt $bits {6 0.5}] -signal v(pad) -bits $bits -ui $ui -t0 $start
} -result {height_pct = 62.5}

test eye-1.4 {worst 1-bit in both orders} -body {
    list [run [pad_file first.txt $bits {5 0.6 13 0.7}] -signal v(pad) -bits $bits -ui $ui -t0 $start] \
        [run [pad_file second.txt $bits {5 0.7 13 0.6}] -signal v(pad) -bits $bits -ui $ui -t0 $start]
} -result {{height_pct = 50} {height_pct = 50}}

test eye-1.5 {worst 0-bit in both orders} -body {
    list [run [pad_file first.txt $bits {6 0.5 14 0.4}] -signal v(pad) -bits $bits -ui $ui -t0 $start] \
        [run [pad_file second.txt $bits {6 0.4 14 0.5}] -signal v(pad) -bits $bits -ui $ui -t0 $start]
} -result {{height_pct = 62.5} {height_pct = 62.5}}

test eye-1.6 {closed eye is negative} -body {
    run [pad_file closed.txt $bits {5 0.1}] -signal v(pad) -bits $bits -ui $ui -t0 $start
} -result {height_pct = -12.5}

test eye-1.7 {latency of more than one bit} -body {
    run [pad_file late.txt $bits {5 0.6} 1.4e-9] -signal v(pad) -bits $bits -ui $ui -t0 $start
} -result {height_pct = 50}

test eye-1.8 {skipped bits do not count} -body {
    run [pad_file low.txt $bits {5 0.6}] -signal v(pad) -bits $bits -ui $ui -t0 $start -skip 6 -name height_1200_pct
} -result {height_1200_pct = 100}

test eye-1.9 {swing from the last bits of the longest runs} -body {
    run [pad_file runs.txt $bits {3 1.1 12 0.1 5 0.6} 0.05e-9] -signal v(pad) -bits $bits -ui $ui -t0 $start
} -result {height_pct = 40}

# receiver output, 0 V and 1.2 V, later than the pad
proc rx_file {name flipped {delay 0.7e-9}} {
    set receiver [lmap bit [split $::bits ""] {expr {$bit ? 1.2 : 0.0}}]
    foreach index $flipped {
        lset receiver $index [expr {1.2 - [lindex $receiver $index]}]
    }
    eye_file $name [list \
        v(pad) [waveform [levels $::bits] 0.2 0.3e-9 0.2e-9] \
        v(dout) [waveform $receiver 0.0 $delay 0.05e-9]]
}

test eye-2.1 {receiver follows the bits} -body {
    run [rx_file rx.txt {}] -signal v(pad) -bits $bits -ui $ui -t0 $start -rx v(dout)
} -result "height_pct = 100\nrx_errors = 0"

test eye-2.2 {one flipped 1-bit, then a flipped 0-bit as well} -body {
    list [run [rx_file one.txt {5}] -signal v(pad) -bits $bits -ui $ui -t0 $start -rx v(dout) -rxname errors] \
        [run [rx_file two.txt {5 14} 1.6e-9] -signal v(pad) -bits $bits -ui $ui -t0 $start -rx v(dout)]
} -result [list "height_pct = 100\nerrors = 1" "height_pct = 100\nrx_errors = 2"]

# missing and garbled input
test eye-3.1 {missing file} -body {
    run [file join $scratch nothing.txt] -signal v(pad) -bits $bits -ui $ui -t0 $start
} -match glob -result {failed: *no file*}

test eye-3.2 {absent columns} -body {
    list [run $clean -signal v(out) -bits $bits -ui $ui -t0 $start] \
        [run $clean -signal v(pad) -bits $bits -ui $ui -t0 $start -rx v(dout)]
} -match glob -result {{failed: *no column 'v(out)'*} {failed: *no column 'v(dout)'*}}

test eye-3.3 {garbled line} -body {
    set lines [split [viewFile clean.txt] \n]
    set file [makeFile [join [lreplace $lines 5 5 " 4.5e-09  0.2.0"] \n] garbled.txt]
    run $file -signal v(pad) -bits $bits -ui $ui -t0 $start
} -match glob -result {failed: *line 6*not a number*}

test eye-3.4 {bits past the end of the data} -body {
    list [run $clean -signal v(pad) -bits ${bits}10101 -ui $ui -t0 $start] \
        [run $clean -signal v(pad) -bits $bits -ui $ui -t0 -1e-9]
} -match glob -result {{failed: *do not fit*} {failed: *do not fit*}}

test eye-3.5 {fewer than 8 bits} -body {
    list [run $clean -signal v(pad) -bits 1111010 -ui $ui -t0 $start] \
        [run $clean -signal v(pad) -bits $bits -ui $ui -t0 $start -skip 9]
} -match glob -result {{failed: *at least 8*} {failed: *at least 8*}}

test eye-3.6 {inverted and stuck signals} -body {
    set inverted [eye_file inverted.txt [list v(pad) [waveform [lmap level [levels $bits] {expr {1.2 - $level}}] 1.0 0.3e-9 0.2e-9]]]
    set stuck [eye_file stuck.txt [list v(pad) [waveform [lrepeat 16 0.6] 0.6 0.3e-9 0.2e-9]]]
    list [run $inverted -signal v(pad) -bits $bits -ui $ui -t0 $start] \
        [run $stuck -signal v(pad) -bits $bits -ui $ui -t0 $start]
} -match glob -result {{failed: *swing*not positive*} {failed: *swing*not positive*}}

test eye-3.7 {garbled options} -body {
    list [run $clean -signal v(pad) -bits 11110101100001x1 -ui $ui -t0 $start] \
        [run $clean -signal v(pad) -bits $bits -ui 0 -t0 $start] \
        [run $clean -signal v(pad) -bits $bits -ui 1ns -t0 $start] \
        [run $clean -signal v(pad) -bits $bits -ui $ui] \
        [run $clean -signal v(pad) -bits $bits -ui $ui -t0 $start -skip -1] \
        [run $clean -signal v(pad) -bits $bits -ui $ui -t0 $start -eye 1] \
        [run $clean -signal v(pad) -bits $bits -ui $ui -t0] \
        [run $clean -signal v(pad) -bits $bits -ui $ui -t0 $start -rxname errors]
} -match glob -result {{failed: *only 0 and 1*} {failed: *positive*} {failed: *not a number*} {failed: *missing -t0*} {failed: *not a whole number*} {failed: *unknown option*} {failed: *needs a value*} {failed: *-rxname needs -rx*}}

cleanupTests
file delete -force $scratch
