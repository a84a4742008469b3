# Parameter fit of the pad model from block simulations

source [file join [file dirname [file dirname [file normalize [info script]]]] tools wrdata.tcl]

# Legs from the pad's conductance at codes 0, 1, 2, 4, 8 and 16: code 0 leaves
# the half unit alone, and each single-bit code adds one leg to it.
proc legs_from_codes {conductance} {
    foreach code {0 1 2 4 8 16} {
        if {![dict exists $conductance $code]} {
            error "no conductance at code $code"
        }
        if {!([dict get $conductance $code] > 0)} {
            error "conductance at code $code is not positive"
        }
    }
    set half [dict get $conductance 0]
    set legs [dict create half $half]
    foreach bit {0 1 2 3 4} {
        set leg [expr {[dict get $conductance [expr {1 << $bit}]] - $half}]
        if {!($leg > 0)} {
            error "leg $bit adds no conductance"
        }
        dict set legs $bit $leg
    }
    return $legs
}

# Conductance of a code from its legs
proc code_conductance {legs code} {
    set total [dict get $legs half]
    foreach bit {0 1 2 3 4} {
        if {($code >> $bit) & 1} {
            set total [expr {$total + [dict get $legs $bit]}]
        }
    }
    return $total
}

# Value at time t, linearly interpolated
proc sample {times values t} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the data"
    }
    set index [lsearch -sorted -real -bisect $times $t]
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set left [lindex $times $index]
    set right [lindex $times [expr {$index + 1}]]
    set leftValue [lindex $values $index]
    set rightValue [lindex $values [expr {$index + 1}]]
    if {$right == $left} {
        return $rightValue
    }
    return [expr {$leftValue + ($rightValue - $leftValue) * ($t - $left) / ($right - $left)}]
}

# First crossing of level in direction rise or fall after time after
proc crossing {times values level direction after} {
    if {$direction ni {rise fall}} {
        error "direction '$direction' is neither rise nor fall"
    }
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set right [lindex $times $index]
        if {$right <= $after} {
            continue
        }
        set left [lindex $times [expr {$index - 1}]]
        set leftValue [lindex $values [expr {$index - 1}]]
        set rightValue [lindex $values $index]
        if {$direction eq "rise"} {
            set crossed [expr {$leftValue < $level && $rightValue >= $level}]
        } else {
            set crossed [expr {$leftValue > $level && $rightValue <= $level}]
        }
        if {$crossed} {
            set t [expr {$left + ($right - $left) * ($level - $leftValue) / ($rightValue - $leftValue)}]
            if {$t > $after} {
                return $t
            }
        }
    }
    error "no $direction through $level after $after"
}

# Trip point of a comparator whose reference was stepped upward: the
# decisions must run 1 ... 1 0 ... 0, and the trip lies halfway between
# the last reference decided high and the first decided low.
proc trip_point {references decisions} {
    if {[llength $references] != [llength $decisions] || [llength $references] < 2} {
        error "references and decisions differ in length or hold fewer than two"
    }
    set previousReference -Inf
    foreach reference $references decision $decisions {
        if {![is_number $reference] || $decision ni {0 1}} {
            error "reference '$reference' or decision '$decision' is garbled"
        }
        if {$reference <= $previousReference} {
            error "references do not rise"
        }
        set previousReference $reference
    }
    set first [lsearch -exact $decisions 0]
    if {$first <= 0} {
        error [expr {$first < 0 ? "every decision is high: the trip lies above the steps" \
                                 : "every decision is low: the trip lies below the steps"}]
    }
    if {[lsearch -exact [lrange $decisions $first end] 1] >= 0} {
        error "decisions are not monotonic"
    }
    return [expr {0.5 * ([lindex $references [expr {$first - 1}]] + [lindex $references $first])}]
}

# Timing of one pad edge, in seconds: DIN at VDD/2 and the pad at 20, 50 and
# 80 % of its way from its level at start to its level at settled
proc edge_times {times din pad vdd start settled direction} {
    if {$direction ni {rise fall}} {
        error "direction '$direction' is neither rise nor fall"
    }
    if {[llength $din] != [llength $times] || [llength $pad] != [llength $times]} {
        error "DIN, pad and time differ in length"
    }
    foreach value [concat $times $din $pad] {
        if {![is_number $value]} {
            error "'$value' is not a number"
        }
    }
    set low [sample $times $pad $start]
    set high [sample $times $pad $settled]
    if {$direction eq "rise" ? !($high > $low) : !($high < $low)} {
        error "pad does not $direction between $start and $settled"
    }
    set edge [dict create din [crossing $times $din [expr {$vdd / 2}] $direction $start]]
    foreach percent {20 50 80} {
        dict set edge t$percent [crossing $times $pad [expr {$low + $percent / 100.0 * ($high - $low)}] $direction $start]
    }
    dict set edge delay [expr {[dict get $edge t50] - [dict get $edge din]}]
    dict set edge transition [expr {[dict get $edge t80] - [dict get $edge t20]}]
    return $edge
}

# One edge, in seconds: the pad's time constant from its 20 % to 80 % time,
# and the pre-driver delay that puts the model's 50 % point on the pad's.
# That delay is longer than DIN to the leg's gate, because the driver turns
# on along the gate's own slope.
proc edge_fit {times din gate pad vdd start settled direction} {
    set edge [edge_times $times $din $pad $vdd $start $settled $direction]
    set gateDirection [expr {$direction eq "rise" ? "fall" : "rise"}]
    set tDin [dict get $edge din]
    set tGate [crossing $times $gate [expr {$vdd / 2}] $gateDirection $start]
    if {!($tGate > $tDin)} {
        error "gate switches before DIN"
    }
    set tau [expr {[dict get $edge transition] / log(4)}]
    return [dict create pre [expr {[dict get $edge delay] - $tau * log(2)}] gate [expr {$tGate - $tDin}] tau $tau \
        delay [dict get $edge delay]]
}

# Relative error in percent against the reference b
proc percent_error {a b} {
    if {![is_number $a] || ![is_number $b] || $b == 0} {
        error "cannot compare '$a' with '$b'"
    }
    return [expr {100.0 * abs($a - $b) / abs($b)}]
}

proc worst {args} {
    if {[llength $args] == 0} {
        error "nothing to compare"
    }
    foreach value $args {
        if {![is_number $value]} {
            error "'$value' is not a number"
        }
    }
    return [tcl::mathfunc::max {*}$args]
}

# Parameter file of the model: one name and value a line
proc write_params {path header parameters} {
    set names {vdd rzq pu_leg0_s pu_leg1_s pu_leg2_s pu_leg3_s pu_leg4_s pd_leg0_s pd_leg1_s pd_leg2_s
               pd_leg3_s pd_leg4_s pu_half_s pd_half_s pu_rail_ohm pd_rail_ohm pu_finger_s pd_finger_s
               pd_half_finger_s vos_pd_v vos_pu_v pre_rise_ns pre_fall_ns pad_f}
    set lines [list "# $header"]
    foreach name $names {
        if {![dict exists $parameters $name] || ![is_number [dict get $parameters $name]]} {
            error "parameter $name is missing or not a number"
        }
        lappend lines [format "%-17s %.9g" $name [dict get $parameters $name]]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}
