# Reading ngspice wrdata files and averaging their columns

proc is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# wrdata with wr_singlescale and wr_vecnames: one header line of names, then rows
proc read_wrdata {path wanted} {
    if {![file isfile $path]} {
        error "no file '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split $text \n]
    set lineNumber 0
    set names {}
    foreach line $lines {
        incr lineNumber
        if {[string trim $line] ne ""} {
            set names [string tolower [regexp -all -inline {\S+} $line]]
            break
        }
    }
    if {[llength $names] == 0} {
        error "'$path' is empty"
    }
    if {[lindex $names 0] ne "time"} {
        error "'$path' does not start with a time column"
    }

    set wanted [lsort -unique [string tolower [concat time $wanted]]]
    set columns {}
    foreach name $wanted {
        set found [lsearch -all -exact $names $name]
        if {[llength $found] != 1} {
            error "'$path' has [expr {[llength $found] ? {more than one} : {no}}] column '$name'"
        }
        lappend columns [lindex $found 0]
    }

    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set rowPattern "^\\s*${number}(?:\\s+${number})*\\s*\$"
    set data [dict create]
    set previous -Inf
    foreach line [lrange $lines $lineNumber end] {
        incr lineNumber
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp $rowPattern $line]} {
            foreach field [regexp -all -inline {\S+} $line] {
                if {![is_number $field]} {
                    error "'$path' line $lineNumber: '$field' is not a number"
                }
            }
        }
        if {[llength $line] != [llength $names]} {
            error "'$path' line $lineNumber has [llength $line] fields, not [llength $names]"
        }
        set time [lindex $line 0]
        if {$time < $previous} {
            error "'$path' line $lineNumber: time runs backwards"
        }
        set previous $time
        foreach name $wanted column $columns {
            dict lappend data $name [scan [lindex $line $column] %g]
        }
    }
    if {![dict exists $data time] || [llength [dict get $data time]] < 2} {
        error "'$path' holds fewer than two rows"
    }
    return $data
}

# Figures that ngspice's print and the benches' own scripts write as
# 'name = number' lines, as a dict; a later line overrides an earlier one
proc printed_figures {text} {
    set figures [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)\s*$} $text] {
        dict set figures $name $value
    }
    return $figures
}

# trapezoid average with the window ends interpolated
proc window_mean {times values start stop} {
    set first [lindex $times 0]
    set last [lindex $times end]
    if {!($start < $stop)} {
        error "window $start to $stop is empty"
    }
    if {$start < $first || $stop > $last} {
        error "window $start to $stop lies outside the data ($first to $last)"
    }
    set area 0.0
    set count [llength $times]
    set begin [expr {max(1, [lsearch -sorted -real -bisect $times $start])}]
    for {set index $begin} {$index < $count} {incr index} {
        set left [lindex $times [expr {$index - 1}]]
        set right [lindex $times $index]
        if {$left >= $stop} {
            break
        }
        if {$right <= $start || $right == $left} {
            continue
        }
        set leftValue [lindex $values [expr {$index - 1}]]
        set rightValue [lindex $values $index]
        set slope [expr {($rightValue - $leftValue) / ($right - $left)}]
        set from [expr {max($left, $start)}]
        set to [expr {min($right, $stop)}]
        set fromValue [expr {$leftValue + $slope * ($from - $left)}]
        set toValue [expr {$leftValue + $slope * ($to - $left)}]
        set area [expr {$area + 0.5 * ($fromValue + $toValue) * ($to - $from)}]
    }
    return [expr {$area / ($stop - $start)}]
}
