# model/fit.tcl and the model's equations

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fit.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] escal-model-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Legs
set byCode [dict create 0 0.5e-3 1 1.5e-3 2 2.5e-3 4 4.5e-3 8 8.5e-3 16 16.5e-3]

test legs-1 {each single-bit code adds its leg to the half unit} -body {
    set legs [legs_from_codes $byCode]
    list [near [dict get $legs half] 0.5e-3 1e-12] [near [dict get $legs 0] 1e-3 1e-12] [near [dict get $legs 4] 16e-3 1e-12]
} -result {1 1 1}

test legs-2 {code conductance sums the legs it turns on} -body {
    set legs [legs_from_codes $byCode]
    list [near [code_conductance $legs 0] 0.5e-3 1e-12] [near [code_conductance $legs 19] 19.5e-3 1e-12]
} -result {1 1}

test legs-3 {a missing code fails} -body {
    legs_from_codes [dict remove $byCode 8]
} -returnCodes error -result {no conductance at code 8}

test legs-4 {a leg that adds nothing fails} -body {
    legs_from_codes [dict replace $byCode 2 0.5e-3]
} -returnCodes error -result {leg 1 adds no conductance}

test legs-5 {a garbled conductance fails} -body {
    legs_from_codes [dict replace $byCode 4 abc]
} -returnCodes error -match glob -result *

# Crossings on a ramp from 0 V at 1 ns to 1 V at 2 ns, back to 0 V at 3 ns
set times {0 1e-9 2e-9 3e-9}
set ramp {0 0 1 0}

test crossing-1 {rising and falling crossings are interpolated} -body {
    list [near [crossing $times $ramp 0.25 rise 0] 1.25e-9 1e-15] [near [crossing $times $ramp 0.25 fall 0] 2.75e-9 1e-15]
} -result {1 1}

test crossing-2 {a crossing before the start time is skipped} -body {
    crossing $times $ramp 0.5 rise 1.6e-9
} -returnCodes error -result {no rise through 0.5 after 1.6e-9}

test crossing-3 {an unknown direction fails} -body {
    crossing $times $ramp 0.5 up 0
} -returnCodes error -result {direction 'up' is neither rise nor fall}

test sample-1 {sample interpolates and refuses times outside the data} -body {
    list [near [sample $times $ramp 1.5e-9] 0.5 1e-12] [catch {sample $times $ramp 4e-9}]
} -result {1 1}

# Trip point of a reference stepped upward
test trip-1 {the trip lies between the last high and the first low decision} -body {
    trip_point {1e-3 2e-3 3e-3 4e-3} {1 1 0 0}
} -result 0.0025

test trip-2 {decisions in the other order (low first) fail} -body {
    trip_point {1e-3 2e-3 3e-3 4e-3} {0 0 1 1}
} -returnCodes error -result {every decision is low: the trip lies below the steps}

test trip-3 {every decision high fails} -body {
    trip_point {1e-3 2e-3 3e-3} {1 1 1}
} -returnCodes error -result {every decision is high: the trip lies above the steps}

test trip-4 {decisions that flip back fail} -body {
    trip_point {1e-3 2e-3 3e-3 4e-3} {1 0 1 0}
} -returnCodes error -result {decisions are not monotonic}

test trip-5 {a garbled decision fails} -body {
    trip_point {1e-3 2e-3 3e-3} {1 x 0}
} -returnCodes error -result {reference '2e-3' or decision 'x' is garbled}

test trip-6 {references that do not rise fail} -body {
    trip_point {3e-3 2e-3 1e-3} {1 0 0}
} -returnCodes error -result {references do not rise}

# Edges: DIN crosses VDD/2 at 1 ns, the gate at 1.3 ns, and the pad starts
# at 1.4 ns toward its new level with a 100 ps time constant
proc edge_data {direction} {
    set times {}
    set din {}
    set gate {}
    set pad {}
    for {set step 0} {$step <= 10000} {incr step} {
        set t [expr {$step * 1e-12}]
        lappend times $t
        set up [expr {$t >= 1e-9 ? 1.2 : 0.0}]
        set gateHigh [expr {$t >= 1.3e-9 ? 0.0 : 1.2}]
        set moved [expr {$t <= 1.4e-9 ? 0.0 : 1.0 - exp(-($t - 1.4e-9) / 100e-12)}]
        if {$direction eq "rise"} {
            lappend din $up
            lappend gate $gateHigh
            lappend pad [expr {0.3 + 0.6 * $moved}]
        } else {
            lappend din [expr {1.2 - $up}]
            lappend gate [expr {1.2 - $gateHigh}]
            lappend pad [expr {0.9 - 0.6 * $moved}]
        }
    }
    return [list $times $din $gate $pad]
}

# Knees and driver conductance
test knee-1 {a knee is found again from the current ratio it gives} -body {
    set ratio [expr {tanh(1.2 / 0.9) / tanh(0.6 / 0.9)}]
    near [knee_from_ratio $ratio 0.6] 0.9 1e-9
} -result 1

test knee-2 {a resistor's ratio of 2, or a garbled ratio, fails} -body {
    list [catch {knee_from_ratio 2.0 0.6} message] $message [catch {knee_from_ratio 1.5x 0.6}]
} -result {1 {a full-swing current ratio of 2.0 lies outside 1 to 2} 1}

test driver-1 {a driver has its conductance at half and saturates beyond} -body {
    set driver {0.025 1.2 0.9 0.6}
    list [near [driver_siemens $driver 0.6] 0.025 1e-12] \
        [near [expr {[driver_siemens $driver 1.2] * 1.2 / (0.025 * 0.6)}] [expr {tanh(1.2 / 0.9) / tanh(0.6 / 0.9)}] 1e-9]
} -result {1 1}

# Drivers of 40 ohm, linear or with a 0.9 V knee, and 50 ohm to VDD/2 into 4.5 pF
set pullUp {0.025 1.2 1e6 0.6}
set pullDown {0.025 0.0 1e6 0.6}
set kneeUp {0.025 1.2 0.9 0.6}
set kneeDown {0.025 0.0 0.9 0.6}
set termination {0.02 0.6}

# The model's own edge as a pad: DIN steps at 1 ns, the new driver's gate at
# 1.2 ns and the old one's at 1.25 ns, and the new driver's ramp of 150 ps
# starts at 1.3 ns
proc model_data {direction} {
    global kneeUp kneeDown termination
    if {$direction eq "rise"} {
        lassign [model_wave $kneeDown $kneeUp $termination 4.5e-12 150e-12 50e-12] waveTimes waveValues start
    } else {
        lassign [model_wave $kneeUp $kneeDown $termination 4.5e-12 150e-12 50e-12] waveTimes waveValues start
    }
    set times {}
    set din {}
    set gate {}
    set oldGate {}
    set pad {}
    for {set step 0} {$step <= 4000} {incr step} {
        set t [expr {$step * 1e-12}]
        lappend times $t
        set up [expr {$t >= 1e-9 ? 1.2 : 0.0}]
        set gateMoved [expr {$t >= 1.2e-9 ? 1.2 : 0.0}]
        set oldGateMoved [expr {$t >= 1.25e-9 ? 1.2 : 0.0}]
        lappend din [expr {$direction eq "rise" ? $up : 1.2 - $up}]
        lappend gate [expr {$direction eq "rise" ? 1.2 - $gateMoved : $gateMoved}]
        lappend oldGate [expr {$direction eq "rise" ? 1.2 - $oldGateMoved : $oldGateMoved}]
        set since [expr {min($t - 1.3e-9, [lindex $waveTimes end])}]
        lappend pad [expr {$since <= [lindex $waveTimes 0] ? $start : [sample $waveTimes $waveValues $since]}]
    }
    return [list $times $din $gate $oldGate $pad]
}

test wave-1 {with a linear driver and no ramp the model's edge is an exponential} -body {
    set edge [model_edge $pullDown $pullUp $termination 4.5e-12 1e-15 0.0]
    set tau [expr {4.5e-12 / 0.045}]
    list [dict get $edge direction] [near [dict get $edge delay] [expr {$tau * log(2)}] 0.5e-12] \
        [near [dict get $edge transition] [expr {$tau * log(4)}] 0.5e-12]
} -result {rise 1 1}

# Into an open load the pad follows exp(-g t^2 / (2 C ramp)) during the ramp
test wave-2 {a ramp into an open load has the known 20, 50 and 80 % times} -body {
    set edge [model_edge $pullDown $pullUp {1e-12 0.6} 1e-12 1e-9 0.0]
    set scale [expr {2.0 * 40e-12 * 1e-9}]
    list [near [dict get $edge t20] [expr {sqrt($scale * log(1 / 0.8))}] 0.5e-12] \
        [near [dict get $edge t50] [expr {sqrt($scale * log(2))}] 0.5e-12] \
        [near [dict get $edge t80] [expr {sqrt($scale * log(5))}] 0.5e-12]
} -result {1 1 1}

# With the old driver's ramp on top of the new one's, the drivers' source
# moves linearly, and an open load lags it by one time constant of 40 ps
test wave-3 {equal ramps of both drivers give the known 20, 50 and 80 % times} -body {
    set edge [model_edge $pullDown $pullUp {1e-12 0.6} 1e-12 1e-9 1e-9]
    list [near [dict get $edge t20] 240e-12 0.5e-12] [near [dict get $edge t50] 540e-12 0.5e-12] \
        [near [dict get $edge t80] 840e-12 0.5e-12]
} -result {1 1 1}

# With no ramp into an open load the 20 to 80 % time of a saturating driver
# is C R0 ln(sinh(0.8 V / knee) / sinh(0.2 V / knee)) for a swing V, where R0
# is its resistance at no drop
test wave-4 {a saturating driver's full swing has the known 20 to 80 % time} -body {
    set edge [model_edge $kneeUp $kneeDown {1e-12 0.6} 1e-12 1e-15 0.0]
    set u [expr {0.6 / 0.9}]
    set r0 [expr {40.0 * tanh($u) / $u}]
    list [dict get $edge direction] \
        [near [dict get $edge transition] [expr {1e-12 * $r0 * log(sinh(0.96 / 0.9) / sinh(0.24 / 0.9))}] 0.5e-12]
} -result {fall 1}

test wave-5 {a garbled or missing driver figure fails} -body {
    list [catch {model_edge {0.025 x 1e6 0.6} $pullUp $termination 4.5e-12 1e-15 0.0} message] $message \
        [catch {model_edge {0.025 0.0} $pullUp $termination 4.5e-12 1e-15 0.0} message] $message
} -result {1 {'x' is not a number} 1 {old and new need a conductance, a voltage, a knee and half; load a conductance and a voltage}}

test ramp-1 {the ramp of a model edge is found again from its 20 to 80 % time} -body {
    set transition [dict get [model_edge $kneeDown $kneeUp $termination 4.5e-12 150e-12 50e-12] transition]
    near [ramp_fit $kneeDown $kneeUp $termination 4.5e-12 50e-12 $transition] 150e-12 0.1e-12
} -result 1

test ramp-2 {a ramp shorter than a long lag is not taken} -body {
    set transition [dict get [model_edge $kneeUp $kneeDown $termination 4.5e-12 230e-12 125e-12] transition]
    near [ramp_fit $kneeUp $kneeDown $termination 4.5e-12 125e-12 $transition] 230e-12 0.1e-12
} -result 1

test ramp-3 {an edge faster than the model with no ramp fails} -body {
    ramp_fit $pullDown $pullUp $termination 4.5e-12 0.0 100e-12
} -returnCodes error -match glob -result {a 20 to 80 % time of 100e-12 s is shorter than *}

test edge-1 {a rising edge gives its ramp, lag, gate delay and pre-driver delay} -body {
    lassign [model_data rise] times din gate oldGate pad
    set fit [edge_fit $times $din $gate $oldGate $pad 1.2 0.5e-9 3.9e-9 rise $kneeDown $kneeUp $termination 4.5e-12]
    list [near [dict get $fit ramp] 150e-12 2e-12] [near [dict get $fit lag] 50e-12 2e-12] \
        [near [dict get $fit gate] 0.2e-9 2e-12] [near [dict get $fit pre] 0.3e-9 2e-12]
} -result {1 1 1 1}

test edge-2 {a falling edge gives the same figures} -body {
    lassign [model_data fall] times din gate oldGate pad
    set fit [edge_fit $times $din $gate $oldGate $pad 1.2 0.5e-9 3.9e-9 fall $kneeUp $kneeDown $termination 4.5e-12]
    list [near [dict get $fit ramp] 150e-12 2e-12] [near [dict get $fit lag] 50e-12 2e-12] \
        [near [dict get $fit pre] 0.3e-9 2e-12]
} -result {1 1 1}

test edge-3 {a falling edge read as a rising one fails} -body {
    lassign [model_data fall] times din gate oldGate pad
    edge_fit $times $din $gate $oldGate $pad 1.2 0.5e-9 3.9e-9 rise $kneeDown $kneeUp $termination 4.5e-12
} -returnCodes error -result {pad does not rise between 0.5e-9 and 3.9e-9}

test edge-4 {drivers given the wrong way round fail} -body {
    lassign [model_data rise] times din gate oldGate pad
    edge_fit $times $din $gate $oldGate $pad 1.2 0.5e-9 3.9e-9 rise $kneeUp $kneeDown $termination 4.5e-12
} -returnCodes error -result {the drivers give the other edge where the pad must rise}

test times-1 {a rising edge gives its delay from DIN and its 20 to 80 % time} -body {
    lassign [edge_data rise] times din gate pad
    set edge [edge_times $times $din $pad 1.2 0.5e-9 9e-9 rise]
    list [near [dict get $edge delay] [expr {0.4e-9 + 100e-12 * log(2)}] 2e-12] \
        [near [dict get $edge transition] [expr {100e-12 * log(4)}] 2e-12]
} -result {1 1}

test times-2 {a falling edge gives the same figures} -body {
    lassign [edge_data fall] times din gate pad
    set edge [edge_times $times $din $pad 1.2 0.5e-9 9e-9 fall]
    list [near [dict get $edge delay] [expr {0.4e-9 + 100e-12 * log(2)}] 2e-12] \
        [near [dict get $edge transition] [expr {100e-12 * log(4)}] 2e-12]
} -result {1 1}

test times-3 {a rising edge read as a falling one fails} -body {
    lassign [edge_data rise] times din gate pad
    edge_times $times $din $pad 1.2 0.5e-9 9e-9 fall
} -returnCodes error -result {pad does not fall between 0.5e-9 and 9e-9}

test times-4 {a pad column cut short fails} -body {
    lassign [edge_data rise] times din gate pad
    edge_times $times $din [lrange $pad 0 end-1] 1.2 0.5e-9 9e-9 rise
} -returnCodes error -result {DIN, pad and time differ in length}

test times-5 {a garbled pad value fails} -body {
    lassign [edge_data rise] times din gate pad
    edge_times $times $din [lreplace $pad 1300 1300 0.7x] 1.2 0.5e-9 9e-9 rise
} -returnCodes error -result {'0.7x' is not a number}

test times-6 {DIN that never reaches half the given supply fails} -body {
    lassign [edge_data rise] times din gate pad
    edge_times $times $din $pad 3.3 0.5e-9 9e-9 rise
} -returnCodes error -result {no rise through 1.65 after 0.5e-9}

# Errors and worst cases
test error-1 {percent error against the reference, either sign} -body {
    list [percent_error 41.0 40.0] [percent_error 39.0 40.0]
} -result {2.5 2.5}

test error-2 {a zero or garbled reference fails} -body {
    list [catch {percent_error 1 0}] [catch {percent_error 1 abc}]
} -result {1 1}

test worst-1 {the worst is picked in either order} -body {
    list [worst 0.5 2.0] [worst 2.0 0.5]
} -result {2.0 2.0}

test worst-2 {nothing or a garbled value fails} -body {
    list [catch {worst}] [catch {worst 1.0 nan}]
} -result {1 1}

# Pad waveforms in wrdata form: DIN steps up at 5 ns and down at 15 ns. The
# pad rises from 0.1 V to 1.1 V 400 ps after DIN with a time constant of
# 100 ps, and falls back 300 ps after DIN with one of 150 ps.
proc write_wave {path} {
    set lines [list "time v(din) v(pad)"]
    for {set step 0} {$step <= 12500} {incr step} {
        set t [expr {$step * 2e-12}]
        set din [expr {$t >= 5e-9 && $t < 15e-9 ? 1.2 : 0.0}]
        if {$t < 15e-9} {
            set moved [expr {$t <= 5.4e-9 ? 0.0 : 1.0 - exp(-($t - 5.4e-9) / 100e-12)}]
            set pad [expr {0.1 + 1.0 * $moved}]
        } else {
            set moved [expr {$t <= 15.3e-9 ? 0.0 : 1.0 - exp(-($t - 15.3e-9) / 150e-12)}]
            set pad [expr {1.1 - 1.0 * $moved}]
        }
        lappend lines [format "%.6e %.6e %.6e" $t $din $pad]
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

test wave-edges-1 {both edges of a waveform file give their own delays and transitions} -body {
    set path [file join $scratch wave.dat]
    write_wave $path
    set edges [wave_edges $path 1.2]
    file delete $path
    list [near [dict get $edges rise_delay] [expr {0.4e-9 + 100e-12 * log(2)}] 2e-12] \
        [near [dict get $edges rise_transition] [expr {100e-12 * log(4)}] 2e-12] \
        [near [dict get $edges fall_delay] [expr {0.3e-9 + 150e-12 * log(2)}] 2e-12] \
        [near [dict get $edges fall_transition] [expr {150e-12 * log(4)}] 2e-12]
} -result {1 1 1 1}

test wave-edges-2 {a garbled value or a missing pad column fails} -body {
    list [catch {wave_edges [file join $root tests cases model_edges_garbled.dat] 1.2} message] \
        [string match {*'0.0x' is not a number*} $message] \
        [catch {wave_edges [file join $root tests cases model_edges_no_pad.dat] 1.2} message] \
        [string match {*no column 'v(pad)'*} $message] \
        [catch {wave_edges [file join $scratch nothing.dat] 1.2}]
} -result {1 1 1 1 1}

# Edge error of the model against the transistors
set reference {rise_delay 500e-12 rise_transition 100e-12 fall_delay 400e-12 fall_transition 200e-12}

test edge-error-1 {the largest of the four errors, above or below the reference} -body {
    list [near [edge_error $reference {rise_delay 510e-12 rise_transition 100e-12 fall_delay 400e-12 \
                                       fall_transition 170e-12}] 15.0 1e-9] \
        [near [edge_error $reference {rise_delay 500e-12 rise_transition 92e-12 fall_delay 404e-12 \
                                       fall_transition 200e-12}] 8.0 1e-9]
} -result {1 1}

test edge-error-2 {the worst is found whichever edge holds it} -body {
    list [near [edge_error $reference {rise_delay 550e-12 rise_transition 100e-12 fall_delay 400e-12 \
                                       fall_transition 202e-12}] 10.0 1e-9] \
        [near [edge_error $reference {rise_delay 505e-12 rise_transition 100e-12 fall_delay 400e-12 \
                                       fall_transition 220e-12}] 10.0 1e-9]
} -result {1 1}

test edge-error-3 {a missing, garbled or zero figure fails} -body {
    list [catch {edge_error $reference [dict remove $reference fall_transition]} message] $message \
        [catch {edge_error $reference [dict replace $reference rise_delay 5x]} message] $message \
        [catch {edge_error [dict replace $reference fall_delay 0] $reference} message] $message \
        [catch {edge_error {rise_delay} $reference} message] $message
} -result {1 {the model give no fall_transition} 1 {cannot compare '5x' with '500e-12'}\
 1 {the transistors' fall_delay of '0' is not a positive number} 1 {the transistors give no rise_delay}}

# Receiver delay: the pad ramps from 0 V at 1 ns to 1.2 V at 1.2 ns and back
# from 3 ns to 3.2 ns, DOUT steps up at 1.15 ns and down at 3.2 ns
set rxTimes {}
set rxPad {}
set rxDout {}
for {set step 0} {$step <= 4000} {incr step} {
    set t [expr {$step * 1e-12}]
    lappend rxTimes $t
    lappend rxPad [expr {max(0.0, min(1.2, 6e9 * ($t - 1e-9), 1.2 - 6e9 * ($t - 3e-9)))}]
    lappend rxDout [expr {$t >= 1.15e-9 && $t < 3.2e-9 ? 1.2 : 0.0}]
}

test rx-1 {rising and falling delays run from the threshold crossing to DOUT at half the supply} -body {
    list [near [receiver_delay $rxTimes $rxPad $rxDout 0.5 1.2 rise 0.5e-9] [expr {1.15e-9 - 1.0e-9 - 0.5 / 6e9}] 1e-12] \
        [near [receiver_delay $rxTimes $rxPad $rxDout 0.5 1.2 fall 2.5e-9] [expr {3.2e-9 - 3.0e-9 - 0.7 / 6e9}] 1e-12]
} -result {1 1}

test rx-2 {DOUT ahead of the pad fails} -body {
    receiver_delay $rxTimes $rxPad $rxDout 1.1 1.2 rise 0.5e-9
} -returnCodes error -result {DOUT switches before the pad crosses the threshold}

test rx-3 {a garbled value, a column cut short or no crossing fails} -body {
    list [catch {receiver_delay $rxTimes [lreplace $rxPad 10 10 0.1x] $rxDout 0.5 1.2 rise 0.5e-9} message] $message \
        [catch {receiver_delay $rxTimes $rxPad [lrange $rxDout 1 end] 0.5 1.2 rise 0.5e-9} message] $message \
        [catch {receiver_delay $rxTimes $rxPad $rxDout 1.3 1.2 rise 0.5e-9} message] $message
} -result {1 {'0.1x' is not a number} 1 {PAD, DOUT and time differ in length} 1 {no rise through 1.3 after 0.5e-9}}

# Parameter file
test params-1 {a missing parameter is refused} -body {
    write_params [file join $scratch p.txt] test [dict create vdd 1.2]
} -returnCodes error -result {parameter rzq is missing or not a number}

# The model's equations and calibration in Icarus, on hand-written parameters:
# 800 ohm units, fingers of a sixth of a unit, rails of 0.25 and 0.2 ohm, 1 mV trip
set caseParams [file join $root tests cases escal_model_params.txt]

proc model_run {params} {
    set vvp [file join $::scratch model.vvp]
    exec iverilog -g2012 -o $vvp [file join $::root benches model_cal.sv] [file join $::root model escal_model.sv] \
        [file join $::root model escal_pad_model.sv] [file join $::root rtl escal_ctrl.sv]
    set status [catch {exec vvp -n $vvp +escal_params=$params +edge_pu=19 +edge_pd=19} log]
    file delete $vvp
    if {$status} {
        error $log
    }
    return $log
}

test model-1 {calibration lands on code 19 at both sides with the impedances of the equations} -body {
    set log [model_run $caseParams]
    regexp {model_pd_code = (\d+)} $log -> pd
    regexp {model_pu_code = (\d+)} $log -> pu
    regexp {model_zpu_ohm = (\S+)} $log -> zpu
    regexp {model_zpd_ohm = (\S+)} $log -> zpd
    regexp {model_done_cycles = (\d+)} $log -> cycles
    list $pd $pu [near $zpu [expr {0.25 + 1 / 24.375e-3}] 1e-3] [near $zpd [expr {0.2 + 1 / 24.375e-3}] 1e-3] $cycles
} -result {19 19 1 1 30}

test model-4 {a recalibration with OE low loads the power-up codes again} -body {
    set log [model_run $caseParams]
    regexp {model_recal_pd_code = (\d+)} $log -> pd
    regexp {model_recal_pu_code = (\d+)} $log -> pu
    list $pd $pu
} -result {19 19}

test model-3 {the model's edges into 3 pF and 50 ohm follow the fit's stepping of them} -body {
    set log [model_run $caseParams]
    regexp {model_rise_ps = (\S+)} $log -> rise
    regexp {model_fall_ps = (\S+)} $log -> fall
    set up [list [expr {1 / (0.25 + 1 / 24.375e-3)}] 1.2 0.9 0.6]
    set down [list [expr {1 / (0.2 + 1 / 24.375e-3)}] 0.0 0.8 0.6]
    set expectRise [expr {200 + 1e12 * [dict get [model_edge $down $up {0.02 0.6} 4.5e-12 100e-12 0.0] delay]}]
    set expectFall [expr {200 + 1e12 * [dict get [model_edge $up $down {0.02 0.6} 4.5e-12 100e-12 100e-12] delay]}]
    list [near $rise $expectRise 2] [near $fall $expectFall 2]
} -result {1 1}

test model-2 {a parameter file without one value stops the model} -body {
    set channel [open $caseParams r]
    set text [read $channel]
    close $channel
    set broken [makeFile [regsub -line {^vos_pu_v.*$} $text {}] broken.txt]
    set noReceiver [makeFile [regsub -line {^rx_threshold_v.*$} $text {}] no_receiver.txt]
    list [catch {model_run $broken} message] [string match *vos_pu_v* $message] \
        [catch {model_run $noReceiver} message] [string match *rx_threshold_v* $message]
} -result {1 1 1 1}

# Receiver and load inputs with the drivers off: 50 ohm and 2 pF in all give
# the pad a time constant of 100 ps toward the load's voltage
proc receiver_run {} {
    set vvp [file join $::scratch receiver.vvp]
    exec iverilog -g2012 -o $vvp [file join $::root tests cases model_receiver.sv] \
        [file join $::root model escal_pad_model.sv]
    set status [catch {exec vvp -n $vvp +escal_params=$::caseParams} log]
    file delete $vvp
    if {$status} {
        error $log
    }
    return $log
}

test model-5 {DOUT follows the pad through the threshold one receiver delay later, and IE} -body {
    set changes [regexp -all -inline {dout ([01]) at (\S+)} [receiver_run]]
    set expected [list 1 [expr {10.0 + 0.1 * log(2.5) + 0.05}] 0 [expr {20.0 + 0.1 * log(1 / 0.6) + 0.08}] \
        1 [expr {30.0 + 0.1 * log(2.5) + 0.05}] 0 40.08 1 45.05 0 [expr {60.0 + 0.05 * log(0.7 / 0.3) + 0.08}]]
    set result [list [llength $changes]]
    foreach {-> level time} $changes {expectLevel expectTime} $expected {
        lappend result [expr {$level == $expectLevel && [near $time $expectTime 0.002]}]
    }
    set result
} -result {18 1 1 1 1 1 1}

test model-6 {with no load conductance the pad keeps its level, and it follows a load that changes} -body {
    set log [receiver_run]
    regexp {floating_v = (\S+)} $log -> floating
    regexp {settled_v = (\S+)} $log -> settled
    list [near $floating 1.0 1e-3] [near $settled 0.3 1e-3]
} -result {1 1}

cleanupTests
file delete -force $scratch
