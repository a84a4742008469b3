#!/usr/bin/env tclsh
# Run every tests/*.test in its own tclsh

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    incr failed
}

foreach path $files {
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output

    # a file that stops before its summary, or skips a test, counts as failed
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed [expr {$skip + $fail}]
        if {$status && $skip + $fail == 0} {
            incr failed
        }
    } else {
        puts "[file tail $path] did not finish"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
