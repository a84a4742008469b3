#!/usr/bin/env tclsh
# Types out the driver, replica and pre-driver leaf schematics in circuits/.
# Usage: tclsh tools/gen_leaf.tcl [folder]

source [file join [file dirname [info script]] schematic.tcl]
set folder [expr {$argc > 0 ? [lindex $argv 0] : "circuits"}]

# Finger of the output stage
set pd_width 0.65
set pu_width 2.4
set length 0.3u
set strip_w 0.5e-6
set strip_l 4.5e-6

# Driver leg of some fingers, each finger with its own strip
proc leg {cell type fingers reasons} {
    global pd_width pu_width length strip_w strip_l folder
    lassign [expr {$type eq "n" ? {VSS n} : {VDD p}}] rail kind
    set width [expr {$type eq "n" ? $pd_width : $pu_width}]
    set pad [expr {[string match *rep* $cell] ? "N" : "PAD"}]
    sch::begin
    sch::ports $pad inout G in $rail inout
    sch::mos $type M1 0 0 MID G $rail $rail [format %gu [expr {$width * $fingers}]] $length $fingers [lindex $reasons 0]
    for {set i 1} {$i <= $fingers} {incr i} {
        sch::rppd R$i [expr {200 + 100 * $i}] 0 $pad MID $rail $strip_w $strip_l [expr {$i == 1 ? [lindex $reasons 1] : ""}]
    }
    sch::write [file join $folder $cell.sch]
}

leg escal_pd_unit n 6 {"six 0.65u fingers: 20 units make 40 ohm at tt" "2.4k a finger, about half the impedance"}
leg escal_pu_unit p 6 {"2.4u fingers match the PD unit at VDD/2" "same strip as PD"}
leg escal_pd_half n 3 {"three unit fingers" "one strip a finger"}
leg escal_pu_half p 3 {"three unit fingers" "one strip a finger"}
leg escal_pd_rep n 1 {"one unit finger" "the finger's own strip"}
leg escal_pu_rep p 1 {"one unit finger" "the finger's own strip"}

# Replica of the fixed half unit: half the MOS width and twice the strip,
# so the finger keeps the unit's drop split between MOS and ballast. The
# width is rounded up to 10 nm, because the kit's generator draws a finger
# centred on a 5 nm grid and makes 0.325 um into 0.33 um.
sch::begin
sch::ports N inout G in VSS inout
sch::mos n M1 0 0 MID G VSS VSS [format %gu [expr {ceil($pd_width / 2 * 100 - 1e-9) / 100}]] $length 1 "half-width unit finger"
sch::rppd R1 300 -60 N HALF VSS $strip_w $strip_l "two strips in series"
sch::rppd R2 300 60 HALF MID VSS $strip_w $strip_l
sch::write [file join $folder escal_pd_rep_half.sch]

# Pre-driver
proc width {value minimum} {
    format %gu [expr {max($value, $minimum)}]
}

proc fingers {value} {
    expr {max(1, int(ceil($value / 4.0 - 1e-9)))}
}

proc inverter {name x y in out {wn 0.15} {wp 0.3} {reason ""}} {
    set wn [expr {max($wn, 0.15)}]
    set wp [expr {max($wp, 0.3)}]
    sch::mos p ${name}P $x $y $out $in VDD VDD [format %gu $wp] 0.13u [fingers $wp] $reason
    sch::mos n ${name}N $x [expr {$y + 100}] $out $in VSS VSS [format %gu $wn] 0.13u [fingers $wn]
}

# Series stack from top to bottom between the two rails of the given type
proc stack {type name x y top bottom inputs w} {
    set nodes [list $top]
    for {set i 1} {$i < [llength $inputs]} {incr i} { lappend nodes ${name}_$i }
    lappend nodes $bottom
    set bulk [expr {$type eq "n" ? "VSS" : "VDD"}]
    foreach input $inputs index [lsearch -all $inputs *] {
        set upper [lindex $nodes $index]
        set lower [lindex $nodes [expr {$index + 1}]]
        if {$type eq "n"} {
            sch::mos n $name$index $x [expr {$y + 70 * $index}] $upper $input $lower $bulk ${w}u 0.13u
        } else {
            sch::mos p $name$index $x [expr {$y + 70 * $index}] $lower $input $upper $bulk ${w}u 0.13u
        }
    }
}

proc parallel {type name x y out rail inputs w} {
    foreach input $inputs index [lsearch -all $inputs *] {
        sch::mos $type $name$index [expr {$x + 120 * $index}] $y $out $input $rail $rail ${w}u 0.13u
    }
}

sch::begin
set ports {DIN in OE in}
foreach bit {0 1 2 3 4} { lappend ports PU$bit in }
foreach bit {0 1 2 3 4} { lappend ports PD$bit in }
foreach bit {0 1 2 3 4 5} { lappend ports PUG$bit out }
foreach bit {0 1 2 3 4 5} { lappend ports PDG$bit out }
sch::ports {*}$ports VDD inout VSS inout

sch::note 0 -900 "DIN is buffered once, then fans out to twelve gates"
inverter DIN1 0 -800 DIN DINB 0.6 1.2 "input buffer"
inverter DIN2 200 -800 DINB DATA 2.4 4.8 "drives twelve gate inputs"
inverter OE 400 -800 OE OEB 0.3 0.6

# One leg a column: gating gate, then two inverters sized to the leg's gate load
set column 0
foreach bit {0 1 2 3 4 5} {
    set scale [expr {$bit == 5 ? 0.5 : 2 ** $bit}]
    set x [expr {700 * $column}]
    incr column

    # pull-up: PUG low when DATA, OE and PU are high
    set inputs [expr {$bit == 5 ? {DATA OE} : [list DATA OE PU$bit]}]
    stack n UN$bit $x 0 UG$bit VSS $inputs 0.9
    parallel p UP$bit [expr {$x + 200}] 0 UG$bit VDD $inputs 0.6
    sch::note $x -60 "NAND gate of PU leg $bit"
    inverter UA$bit $x 300 UG$bit UM$bit [expr {0.3 * $scale}] [expr {0.6 * $scale}] "a quarter of the last stage"
    inverter UB$bit [expr {$x + 200}] 300 UM$bit PUG$bit [expr {1.0 * $scale}] [expr {2.0 * $scale}] "1u NMOS for each 80 fF unit gate"

    # pull-down: PDG high when DATA is low and OE and PD are high
    if {$bit == 5} {
        set inputs {DATA OEB}
    } else {
        inverter DB$bit [expr {$x + 400}] 500 PD$bit PDB$bit
        set inputs [list DATA OEB PDB$bit]
    }
    stack p DP$bit $x 700 DG$bit VDD $inputs 1.8
    parallel n DN$bit [expr {$x + 200}] 700 DG$bit VSS $inputs 0.3
    sch::note $x 640 "NOR gate of PD leg $bit"
    inverter DA$bit $x 1000 DG$bit DM$bit [expr {0.15 * $scale}] [expr {0.3 * $scale}] "a quarter of the last stage"
    inverter DC$bit [expr {$x + 200}] 1000 DM$bit PDG$bit [expr {0.3 * $scale}] [expr {0.6 * $scale}] "0.6u PMOS for each 25 fF unit gate"
}
sch::write [file join $folder escal_predrv.sch]
