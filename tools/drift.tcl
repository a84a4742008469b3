#!/usr/bin/env tclsh
# Impedance drift per degree and the interval between recalibration requests, from zdrift run logs

set usage "usage: tclsh tools/drift.tcl -window LOW HIGH -slope C_PER_S \[-command TEXT\] CORNER LOG ?CORNER LOG ...?"

source [file join [file dirname [info script]] wrdata.tcl]

proc fail {message} {
    puts stderr "drift.tcl: $message"
    exit 1
}

set temperatures {0 27 50 100}

# The figures that the zdrift deck prints as name = number
proc read_figures {path} {
    global temperatures
    if {![file isfile $path]} {
        error "no file '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set figures [printed_figures $text]
    set names {calibration_temp_c pu_code pd_code}
    foreach leg {pu pd} {
        foreach temperature $temperatures {
            lappend names z${leg}_${temperature}c_ohm
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "'$path' has no $name"
        }
        if {![is_number [dict get $figures $name]]} {
            error "'$path': $name '[dict get $figures $name]' is not a number"
        }
    }
    return $figures
}

# Mean drift over 0 to 100 C, and the degrees from the calibration
# temperature to the nearer window edge in each direction the temperature can
# still move within 0 to 100 C. The impedance bends upward with temperature,
# so the degrees use the steepest drift between printed points rather than
# the mean, which would promise a hot corner too long an interval.
proc leg_drift {figures leg low high} {
    global temperatures
    set calibration [expr {round([dict get $figures calibration_temp_c])}]
    if {$calibration ni $temperatures} {
        error "calibration temperature $calibration C is not one of $temperatures"
    }
    set values [lmap temperature $temperatures {dict get $figures z${leg}_${temperature}c_ohm}]
    foreach value $values {
        if {!($value > 0)} {
            error "$leg impedance $value ohm is not positive"
        }
    }
    set calibrated [dict get $figures z${leg}_${calibration}c_ohm]
    if {!($low < $calibrated && $calibrated < $high)} {
        error "$leg impedance [format %.4g $calibrated] ohm at $calibration C lies outside $low to $high ohm"
    }
    set slope [expr {([lindex $values end] - [lindex $values 0]) / double([lindex $temperatures end] - [lindex $temperatures 0])}]
    if {$slope == 0} {
        error "$leg impedance does not move with temperature"
    }
    set steepest 0.0
    foreach colder [lrange $temperatures 0 end-1] warmer [lrange $temperatures 1 end] \
            coldValue [lrange $values 0 end-1] warmValue [lrange $values 1 end] {
        set steepest [expr {max($steepest, abs(($warmValue - $coldValue) / double($warmer - $colder)))}]
    }

    # warming moves the impedance the way of the mean slope, cooling the other way
    set margin Inf
    if {$calibration < 100} {
        set margin [expr {min($margin, $slope > 0 ? $high - $calibrated : $calibrated - $low)}]
    }
    if {$calibration > 0} {
        set margin [expr {min($margin, $slope > 0 ? $calibrated - $low : $high - $calibrated)}]
    }
    return [dict create calibration $calibration calibrated $calibrated slope $slope \
        percent [expr {100.0 * $slope / $calibrated}] steepest $steepest \
        margin $margin headroom [expr {$margin / $steepest}]]
}

# options
set arguments $argv
set command ""
set runs {}
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments key]
    switch -glob -- $key {
        -window {
            if {[llength $arguments] < 2} {
                fail "-window needs two numbers\n$usage"
            }
            set arguments [lassign $arguments low high]
            if {![is_number $low] || ![is_number $high] || !($low < $high)} {
                fail "-window needs two rising numbers, not '$low $high'"
            }
        }
        -slope {
            if {[llength $arguments] == 0 || ![is_number [lindex $arguments 0]] || !([lindex $arguments 0] > 0)} {
                fail "-slope needs a positive number of degrees per second\n$usage"
            }
            set arguments [lassign $arguments slope]
        }
        -command {
            if {[llength $arguments] == 0} {
                fail "-command needs the text of the run\n$usage"
            }
            set arguments [lassign $arguments command]
        }
        -* {
            fail "unknown option '$key'\n$usage"
        }
        default {
            if {[llength $arguments] == 0} {
                fail "corner '$key' has no log\n$usage"
            }
            set arguments [lassign $arguments path]
            lappend runs $key $path
        }
    }
}
if {![info exists low] || ![info exists slope]} {
    fail "missing -window or -slope\n$usage"
}
if {[llength $runs] == 0} {
    fail "no corner given\n$usage"
}

# table
set rows {}
set worst {}
if {[catch {
    foreach {corner path} $runs {
        set figures [read_figures $path]
        set limit {}
        foreach leg {pu pd} {
            set drift [leg_drift $figures $leg $low $high]
            set values [lmap temperature $temperatures {dict get $figures z${leg}_${temperature}c_ohm}]
            lappend rows [format "%-10s %6d %4d %4d  %-4s %7.2f %7.2f %7.2f %7.2f %9.4f %9.3f %9.4f %8.2f %10.1f %10.1f" \
                $corner [dict get $drift calibration] [expr {round([dict get $figures pu_code])}] \
                [expr {round([dict get $figures pd_code])}] $leg {*}$values [dict get $drift slope] \
                [dict get $drift percent] [dict get $drift steepest] [dict get $drift margin] [dict get $drift headroom] \
                [expr {[dict get $drift headroom] / $slope}]]
            if {$limit eq "" || [dict get $drift headroom] < [lindex $limit 1]} {
                set limit [list $leg [dict get $drift headroom]]
            }
        }
        lappend worst $corner {*}$limit
    }
} message]} {
    fail $message
}

if {$command ne ""} {
    puts "# Generated by tools/drift.tcl from $command; do not edit"
}
puts "# Impedance at fixed codes with PAD at VDD/2, window $low to $high ohm, intervals at $slope C/s"
puts [format "%-10s %6s %4s %4s  %-4s %7s %7s %7s %7s %9s %9s %9s %8s %10s %10s" corner cal_c pu pd leg \
    z_0c z_27c z_50c z_100c ohm_per_c pct_per_c steepest margin headroom_c interval_s]
puts [join $rows \n]
puts ""
puts [format "%-10s %-4s %10s %10s" corner leg headroom_c interval_s]
foreach {corner leg headroom} $worst {
    puts [format "%-10s %-4s %10.1f %10.1f" $corner $leg $headroom [expr {$headroom / $slope}]]
}
