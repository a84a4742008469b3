# model/record_loads.tcl: the table of model edges against transistor edges

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] escal-loads-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# One corner's log: every transistor figure 200 ps and every model figure
# 210 ps, less the replacements given as name and value
proc write_log {runs corner {replacements {}}} {
    set lines [list "pu_code = 19" "pd_code = 19"]
    foreach load {c1p_r50 c3p_r50 c6p_r50 c1p_open c3p_open} {
        foreach edge {rise fall} {
            foreach quantity {delay transition} {
                lappend lines "${load}_${edge}_${quantity}_ps = 200" "${load}_${edge}_${quantity}_model_ps = 210"
            }
        }
    }
    foreach {name value} $replacements {
        set index [lsearch -glob $lines "$name = *"]
        set lines [lreplace $lines $index $index "$name = $value"]
    }
    file mkdir [file join $runs $corner]
    set channel [open [file join $runs $corner command.log] w]
    puts $channel [join $lines \n]
    close $channel
}

proc record {runs} {
    global root
    set table [file join $runs loads.txt]
    set status [catch {exec tclsh [file join $root model record_loads.tcl] $runs $table "make model-loads" 2>@1}]
    set channel [open $table r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    return [list $status $lines]
}

test record-1 {every figure measured: exit 0 and one row for each corner, load, edge and quantity} -body {
    set runs [file join $scratch complete]
    foreach corner {tt slow fast} {
        write_log $runs $corner
    }
    lassign [record $runs] status lines
    set rows [lsearch -all -inline -regexp $lines {^(tt|slow|fast) }]
    list $status [llength $rows] [lindex $rows 0]
} -result {0 60 {tt      19  19    1 50ohm  rise  delay             200.0     210.0      +5.0     yes}}

test record-2 {a model 25 % slow is not within} -body {
    set runs [file join $scratch slow]
    foreach corner {tt slow fast} {
        write_log $runs $corner {c3p_open_fall_transition_model_ps 250}
    }
    lassign [record $runs] status lines
    list $status [lrange [lsearch -inline -regexp $lines {^fast .* 3 open +fall +transition}] end-1 end]
} -result {0 {+25.0 no}}

test record-3 {a garbled figure and a missing corner fail after the table is written} -body {
    set runs [file join $scratch broken]
    write_log $runs tt {c1p_r50_rise_delay_ps 4.9e-1x}
    write_log $runs slow
    lassign [record $runs] status lines
    list $status [lrange [lsearch -inline -regexp $lines {^tt .* 1 50ohm +rise +delay}] end-3 end] \
        [llength [lsearch -all -regexp $lines {^fast .* failed$}]]
} -result {1 {failed 210.0 - failed} 20}

test record-4 {a wrong number of arguments fails} -body {
    exec tclsh [file join $root model record_loads.tcl] only-one
} -returnCodes error -match glob -result {usage: *}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
