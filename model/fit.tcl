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

# Both edges of a pad waveform in a wrdata file with v(din) and v(pad), in
# seconds: DIN rises at 5 ns and falls at 15 ns, and each edge settles within
# 9.5 ns
proc wave_edges {path vdd} {
    set data [read_wrdata $path {v(din) v(pad)}]
    set times [dict get $data time]
    set figures [dict create]
    foreach {edge start settled} {rise 4.5e-9 14.5e-9 fall 14.5e-9 24.5e-9} {
        set timing [edge_times $times [dict get $data v(din)] [dict get $data v(pad)] $vdd $start $settled $edge]
        foreach quantity {delay transition} {
            dict set figures ${edge}_$quantity [dict get $timing $quantity]
        }
    }
    return $figures
}

# Largest error in percent of the model's delays and transitions, both
# edges, against the transistors'
proc edge_error {transistors model} {
    set errors {}
    foreach edge {rise fall} {
        foreach quantity {delay transition} {
            set key ${edge}_$quantity
            foreach figures [list $transistors $model] side {transistors model} {
                if {[catch {dict exists $figures $key} exists] || !$exists} {
                    error "the $side give no $key"
                }
            }
            if {!([dict get $transistors $key] > 0)} {
                error "the transistors' $key of '[dict get $transistors $key]' is not a positive number"
            }
            lappend errors [percent_error [dict get $model $key] [dict get $transistors $key]]
        }
    }
    return [worst {*}$errors]
}

# Receiver delay, in seconds, from the pad crossing the threshold to DOUT
# crossing half the supply in the same direction, both after time after
proc receiver_delay {times pad dout threshold vdd direction after} {
    if {[llength $pad] != [llength $times] || [llength $dout] != [llength $times]} {
        error "PAD, DOUT and time differ in length"
    }
    foreach value [concat $times $pad $dout [list $threshold $vdd]] {
        if {![is_number $value]} {
            error "'$value' is not a number"
        }
    }
    set padTime [crossing $times $pad $threshold $direction $after]
    set doutTime [crossing $times $dout [expr {$vdd / 2}] $direction $after]
    if {$doutTime < $padTime} {
        error "DOUT switches before the pad crosses the threshold"
    }
    return [expr {$doutTime - $padTime}]
}

# Knee voltage of a driver whose current saturates as tanh(Vds / knee), from
# its current at a drop of 2 * half over its current at a drop of half. The
# ratio is 2 for a resistor and falls toward 1 as the driver saturates.
proc knee_from_ratio {ratio half} {
    if {![is_number $ratio] || !($ratio > 1.0 && $ratio < 2.0)} {
        error "a full-swing current ratio of $ratio lies outside 1 to 2"
    }
    set x [expr {sqrt(2.0 / $ratio - 1.0)}]
    return [expr {$half / (0.5 * log((1.0 + $x) / (1.0 - $x)))}]
}

# Conductance of a driver at a drop of vds. A driver holds its conductance at
# a drop of half, the voltage behind it, its knee and half.
proc driver_siemens {driver vds} {
    lassign $driver siemens volt knee half
    set x [expr {abs($vds) / $knee}]
    set y [expr {$half / $knee}]
    return [expr {$siemens * ($x > 1e-9 ? tanh($x) / $x : 1.0) / (tanh($y) / $y)}]
}

# Level where drivers fully on and the load balance, by bisection
proc settled_level {drivers load} {
    lassign $load loadSiemens loadVolt
    set low $loadVolt
    set high $loadVolt
    foreach driver $drivers {
        set low [expr {min($low, [lindex $driver 1])}]
        set high [expr {max($high, [lindex $driver 1])}]
    }
    for {set k 0} {$k < 60} {incr k} {
        set v [expr {0.5 * ($low + $high)}]
        set current [expr {$loadSiemens * ($loadVolt - $v)}]
        foreach driver $drivers {
            set drop [expr {[lindex $driver 1] - $v}]
            set current [expr {$current + [driver_siemens $driver $drop] * $drop}]
        }
        if {$current > 0} {
            set low $v
        } else {
            set high $v
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Model edge, stepped as the model's pad node steps it. From t = 0 the new
# driver turns on along a linear ramp of its conductance, and the old one
# turns off along a ramp of the same length that ends at t = lag. Old and new
# are drivers as for driver_siemens, load holds a conductance and the voltage
# behind it, and farad holds pad and load. Returns times and values in
# seconds and volts, and the levels before and after the edge.
proc model_wave {old new load farad ramp lag {step 0.2e-12}} {
    if {[llength $old] != 4 || [llength $new] != 4 || [llength $load] != 2} {
        error "old and new need a conductance, a voltage, a knee and half; load a conductance and a voltage"
    }
    foreach value [concat $old $new $load [list $farad $ramp $lag $step]] {
        if {![is_number $value]} {
            error "'$value' is not a number"
        }
    }
    foreach driver [list $old $new] {
        lassign $driver siemens volt knee half
        if {!($siemens > 0) || !($knee > 0) || !($half > 0)} {
            error "a driver's conductance, knee and half must be positive"
        }
    }
    lassign $load loadSiemens loadVolt
    if {!($loadSiemens > 0) || !($farad > 0) || !($ramp > 0) || !($step > 0)} {
        error "load conductance, capacitance, ramp and step must be positive"
    }
    set start [settled_level [list $old] $load]
    set end [settled_level [list $new] $load]
    set oldVolt [lindex $old 1]
    set newVolt [lindex $new 1]

    # 80 % comes well before ten time constants past both ramps
    set first [expr {min(0.0, $lag - $ramp)}]
    set stop [expr {max($ramp, $lag) + 10.0 * $farad / ([driver_siemens $new [expr {$newVolt - $end}]] + $loadSiemens)}]
    set times [list $first]
    set values [list $start]
    set v $start
    for {set k 1} {$first + $k * $step <= $stop} {incr k} {
        set t [expr {$first + $k * $step}]
        set middle [expr {$t - 0.5 * $step}]
        set newShare [expr {max(0.0, min(1.0, $middle / $ramp))}]
        set oldShare [expr {max(0.0, min(1.0, ($lag - $middle) / $ramp))}]
        set newSiemens [expr {$newShare * [driver_siemens $new [expr {$newVolt - $v}]]}]
        set oldSiemens [expr {$oldShare * [driver_siemens $old [expr {$oldVolt - $v}]]}]
        set siemens [expr {$newSiemens + $oldSiemens + $loadSiemens}]
        set source [expr {($newSiemens * $newVolt + $oldSiemens * $oldVolt + $loadSiemens * $loadVolt) / $siemens}]
        set v [expr {$source + ($v - $source) * exp(-$step * $siemens / $farad)}]
        lappend times $t
        lappend values $v
    }
    return [list $times $values $start $end]
}

# Delay from the new driver's ramp start to 50 %, and 20 % to 80 % time, of
# the model's edge, in seconds
proc model_edge {old new load farad ramp lag} {
    lassign [model_wave $old $new $load $farad $ramp $lag] times values start end
    if {$start == $end} {
        error "the edge has no swing"
    }
    set direction [expr {$end > $start ? "rise" : "fall"}]
    set edge [dict create direction $direction]
    foreach percent {20 50 80} {
        dict set edge t$percent [crossing $times $values [expr {$start + $percent / 100.0 * ($end - $start)}] \
            $direction [lindex $times 0]]
    }
    dict set edge delay [dict get $edge t50]
    dict set edge transition [expr {[dict get $edge t80] - [dict get $edge t20]}]
    return $edge
}

# Ramp that gives the model's edge a 20 % to 80 % time of transition, found
# by bisection. The search starts at a ramp as long as the lag, because a
# shorter one leaves both drivers fully on for a while, and there the time
# does not grow with the ramp.
proc ramp_fit {old new load farad lag transition} {
    if {![is_number $transition] || ![is_number $lag]} {
        error "'$transition' or '$lag' is not a number"
    }
    set low [expr {max($lag, 1e-15)}]
    set shortest [dict get [model_edge $old $new $load $farad $low $lag] transition]
    if {$transition < $shortest} {
        error "a 20 to 80 % time of $transition s is shorter than the model's [format %.4g $shortest] s\
            with the shortest ramp"
    }
    set high [expr {max($transition, 2.0 * $low)}]
    for {set doubling 0} {[dict get [model_edge $old $new $load $farad $high $lag] transition] < $transition} {incr doubling} {
        if {$doubling == 10} {
            error "no ramp up to $high s gives a 20 to 80 % time of $transition s"
        }
        set high [expr {2.0 * $high}]
    }
    for {set k 0} {$k < 30} {incr k} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[dict get [model_edge $old $new $load $farad $middle $lag] transition] < $transition} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# One edge, in seconds. The lag runs from the new driver's gate crossing
# VDD/2 to the old driver's, each the gate of its largest leg. The ramp gives
# the model the pad's 20 % to 80 % time, and the pre-driver delay puts the
# model's 50 % point on the pad's. The ramp stands for the legs' gates, which
# turn the drivers on and off along their own slope.
proc edge_fit {times din gate oldGate pad vdd start settled direction old new load farad} {
    set edge [edge_times $times $din $pad $vdd $start $settled $direction]
    set gateDirection [expr {$direction eq "rise" ? "fall" : "rise"}]
    set tGate [crossing $times $gate [expr {$vdd / 2}] $gateDirection $start]
    set tOldGate [crossing $times $oldGate [expr {$vdd / 2}] $gateDirection $start]
    if {!($tGate > [dict get $edge din]) || !($tOldGate > [dict get $edge din])} {
        error "gate switches before DIN"
    }
    set lag [expr {$tOldGate - $tGate}]
    if {[settled_level [list $new] $load] > [settled_level [list $old] $load] ? $direction ne "rise" : $direction ne "fall"} {
        error "the drivers give the other edge where the pad must $direction"
    }
    set ramp [ramp_fit $old $new $load $farad $lag [dict get $edge transition]]
    set pre [expr {[dict get $edge delay] - [dict get [model_edge $old $new $load $farad $ramp $lag] delay]}]
    if {!($pre + min(0.0, $lag - $ramp) > 0)} {
        error "the drivers would move [format %.4g [expr {-$pre - min(0.0, $lag - $ramp)}]] s before DIN"
    }
    return [dict create pre $pre ramp $ramp lag $lag gate [expr {$tGate - [dict get $edge din]}] \
        delay [dict get $edge delay] transition [dict get $edge transition]]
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
               pd_half_finger_s vos_pd_v vos_pu_v pu_knee_v pd_knee_v pre_rise_ns pre_fall_ns ramp_rise_ns ramp_fall_ns lag_rise_ns
               lag_fall_ns pad_f rx_threshold_v rx_rise_ns rx_fall_ns}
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
