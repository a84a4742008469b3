# tools/live_changes.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] escal-live-changes-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc run {args} {
    set tool [file join $::root tools live_changes.tcl]
    if {[catch {exec [info nameofexecutable] $tool {*}$args 2>@1} output options]} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        return "failed: $output"
    }
    return $output
}

proc result {changes enabled} {
    return "live_changes = $changes\nlive_changes_oe_high = $enabled"
}

# Steps: a two-bit load at 10 ns with 50 ps skew and OE low, one at 30 ns
# with OE high, and at 50 ns a bit at 0.63 V that is low against 1.32 V/2
set steps [file join $cases live_changes_steps.txt]
set codes {v(pu0) v(pd0)}

test live_changes-1.1 {known changes after -from} -body {
    run $steps -from 2e-9 -codes $codes
} -result [result 3 1]

test live_changes-1.2 {-from moves the start} -body {
    list [run $steps -from 0 -codes $codes] [run $steps -from 20e-9 -codes $codes] [run $steps -from 40e-9 -codes $codes]
} -result [list [result 4 1] [result 2 1] [result 1 0]]

test live_changes-1.3 {skewed bits of one load merge, and split without merging} -body {
    list [run $steps -from 2e-9 -codes $codes -merge 0] [run $steps -from 2e-9 -codes $codes -merge 30e-9]
} -result [list [result 4 1] [result 1 1]]

test live_changes-1.4 {an enable that is always high counts every change} -body {
    run $steps -from 2e-9 -codes $codes -oe v(vdd)
} -result [result 3 3]

test live_changes-1.5 {changes on the rows where OE rises and where it falls} -body {
    run [file join $cases live_changes_oe_edges.txt] -from 0 -codes $codes
} -result [result 2 2]

test live_changes-1.6 {the bench's own column names by default} -body {
    run [file join $cases live_changes_bench.txt] -from 0
} -result [result 1 1]

# missing and garbled input
test live_changes-2.1 {missing file and missing column} -body {
    list [run [file join $scratch nothing.txt] -from 0] [run $steps -from 0]
} -match glob -result {{failed: *no file*} {failed: *no column 'v(xdut.p*}}

test live_changes-2.2 {garbled number} -body {
    set file [makeFile [string map {6.30000000e-01 6.3e-01x} [viewFile $steps]] garbled.txt]
    run $file -from 0 -codes $codes
} -match glob -result {failed: *line 10*not a number*}

test live_changes-2.3 {start past the data} -body {
    list [run $steps -from 50e-9 -codes $codes] [run $steps -from 1 -codes $codes]
} -match glob -result {{failed: *fewer than two rows*} {failed: *fewer than two rows*}}

test live_changes-2.4 {supply at zero} -body {
    set file [makeFile [string map {1.32000000e+00 0.00000000e+00} [viewFile $steps]] dead.txt]
    run $file -from 0 -codes $codes
} -match glob -result {failed: *supply 0 V*not positive*}

test live_changes-2.5 {garbled options} -body {
    list [run $steps -codes $codes] \
        [run $steps -from 2n -codes $codes] \
        [run $steps -from 0 -codes {}] \
        [run $steps -from 0 -codes $codes -merge -1e-9] \
        [run $steps -from 0 -codes $codes -load 50] \
        [run -from 0]
} -match glob -result {{failed: *missing -from*} {failed: *-from needs a time*} {failed: *-codes needs*} {failed: *negative*} {failed: *unknown option*} {failed: *missing FILE*}}

cleanupTests
file delete -force $scratch
