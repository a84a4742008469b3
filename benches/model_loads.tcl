#!/usr/bin/env tclsh
# Model loads bench: pad edges of the transistors and of the model into each load at the corner's calibrated codes

set root [pwd]
source [file join $root model fit.tcl]
source [file join $root benches decks.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)

# Codes and parameters of this corner, from make model-codes
set codesPath [file join $root model codes.txt]
set paramsPath [file join $root model params $corner.txt]
foreach path [list $codesPath $paramsPath] {
    if {![file isfile $path]} {
        fail "no $path"
    }
}
set channel [open $codesPath r]
set rows [split [read $channel] \n]
close $channel
set row [lsearch -inline -regexp $rows "^$corner\\s"]
if {[llength $row] != 8 || ![string is integer -strict [lindex $row 1]] || ![string is integer -strict [lindex $row 2]]
        || ![string is integer -strict [lindex $row 3]] || ![string is integer -strict [lindex $row 4]]} {
    fail "$codesPath has no row for corner $corner"
}
lassign $row -> modelPu modelPd pu pd
if {$modelPu != $pu || $modelPd != $pd} {
    fail "model codes $modelPu/$modelPd differ from transistor codes $pu/$pd at $corner: run make model-codes"
}
set channel [open $paramsPath r]
set text [read $channel]
close $channel
if {![regexp -line {^vdd\s+(\S+)$} $text -> paramsVdd] || ![is_number $paramsVdd] || abs($paramsVdd - $vdd) > 1e-9} {
    fail "$paramsPath is not fitted at VDD = $vdd"
}
say pu_code $pu %d
say pd_code $pd %d

# Loads: name, ohm and farad, with the termination at VDD/2. An open load is
# 1 Tohm on both sides.
set fraction 0.5
set loads {
    c1p_r50  50   1e-12
    c3p_r50  50   3e-12
    c6p_r50  50   6e-12
    c1p_open 1e12 1e-12
    c3p_open 1e12 3e-12
}

# Both edges of one waveform, figures in picoseconds
proc report {load suffix path} {
    global vdd
    dict for {name value} [wave_edges $path $vdd] {
        say ${load}_${name}$suffix [expr {1e12 * $value}]
    }
}

set failures {}
set vvp [file join $dir model_loads.vvp]
file delete -force $vvp
if {[catch {exec iverilog -g2012 -o $vvp [file join $root benches model_loads.sv] \
        [file join $root model escal_pad_model.sv]} message]} {
    lappend failures "model: $message"
}
foreach {load ohm farad} $loads {

    # transistors
    set wave [file join $dir $load.dat]
    file delete -force [file join $dir edges.dat] $wave
    if {[catch {
        deck_figures model_edges.sp $load [dict create pu_code $pu pd_code $pd load_ohm $ohm load_f $farad \
            term_fraction $fraction]
        file rename [file join $dir edges.dat] $wave
        report $load _ps $wave
    } message]} {
        lappend failures "$load, transistors: $message"
    }

    # model
    set wave [file join $dir ${load}_model.dat]
    file delete -force $wave
    if {[catch {
        exec vvp -n $vvp +escal_params=$paramsPath +pu_code=$pu +pd_code=$pd +load_ohm=$ohm +load_f=$farad \
            +term_fraction=$fraction +out=$wave
        report $load _model_ps $wave
    } message]} {
        lappend failures "$load, model: $message"
    }
}

foreach failure $failures {
    puts stderr "model_loads.tcl: $failure"
}
exit [expr {[llength $failures] > 0}]
