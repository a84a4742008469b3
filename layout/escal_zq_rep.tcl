# ESCAL calibration replica arrays, run by Magic in batch mode (make layout)

source [file join [file dirname [info script]] paint.tcl]
set block escal_zq_rep

set pitch 3.4
set fingerPitch 0.68
set stripPitch 0.98
set lineWidth 0.4
set linePitch 0.8
set railWidth 4.0
set ringWidth 0.8

# Fingers of each two-finger device, left to right: the driver's legs in
# mirror pairs about the centre, leg 0 and the half finger (leg 5) either
# side of it, and a dummy finger (d) at each end and beside both
set pairLegs {4 3 4 2 4 3 4 1 4 3 4 2 4 3 4}
set left [list d {*}[lreverse $pairLegs]]
set right [list {*}$pairLegs d]
set pairs {}
foreach {a b} $left { lappend pairs [list $a $b] }
lappend pairs {d 0} {5 d}
foreach {a b} $right { lappend pairs [list $a $b] }

# Side geometry: u runs from the device centre towards the side's bus
proc side {name} {
    global side
    array set side [dict get $::sides $name]
}
proc y {u} { return [expr {$::side(y0) + $::side(dir) * $u}] }
proc band {layer x0 x1 u0 u1} { rect $layer $x0 [y $u0] $x1 [y $u1] }

# One finger of a two-finger device: k is -1 for the left finger, 1 for the
# right one. Drain on the outer column, source shared in the middle.
proc finger {x k leg hwDevice {withStrip 1}} {
    global side fingerPitch stripPitch linePitch
    set hw $side(hw)
    set gx [expr {$x + $k * $fingerPitch / 2}]
    set dx [expr {$x + $k * $fingerPitch}]
    set sx [expr {$x + $k * $stripPitch / 2}]

    # Gate pads over both gate contacts
    band metal1 [expr {$gx - 0.23}] [expr {$gx + 0.23}] [expr {$hwDevice + 0.14}] [expr {$hwDevice + 0.36}]
    band metal1 [expr {$gx - 0.13}] [expr {$gx + 0.13}] [expr {-$hwDevice - 0.14}] [expr {-$hwDevice - 0.36}]

    if {$leg eq "d"} {
        # Dummy: gate and drain to the rail, its strip shorted by metal1
        band metal1 $gx [expr {$dx + $k * 0.08}] [expr {-$hwDevice - 0.14}] [expr {-$hwDevice - 0.36}]
        band metal1 [expr {$dx - 0.08}] [expr {$dx + 0.08}] [expr {-$hwDevice + 0.07}] [expr {-$hwDevice - 0.2}]
        band metal2 [expr {$dx - 0.1}] [expr {$dx + 0.1}] 0 [expr {-$side(railIn) - 0.5}]
        if {$withStrip} {
            band metal1 [expr {$sx - 0.23}] [expr {$sx + 0.23}] [expr {$hw + 1.0}] [expr {$hw + 6.25}]
            band metal2 [expr {$sx - 0.2}] [expr {$sx + 0.2}] [expr {$hw + 5.88}] [expr {$hw + 6.3}]
            strap $dx $sx
        }
        return
    }

    # Gate jog to its line
    set jx [expr {$x + $k * 1.24}]
    band metal1 $gx $jx [expr {-$hwDevice - 0.14}] [expr {-$hwDevice - 0.36}]
    band metal1 [expr {$jx - 0.2}] [expr {$jx + 0.2}] [expr {-$hwDevice - 0.02}] [expr {-$hwDevice - 0.42}]
    band via1 [expr {$jx - 0.15}] [expr {$jx + 0.15}] [expr {-$hwDevice - 0.07}] [expr {-$hwDevice - 0.37}]
    set lineIn [expr {$hw + 0.975 + $leg * $linePitch}]
    band metal2 [expr {$jx - 0.2}] [expr {$jx + 0.2}] [expr {-$hwDevice - 0.02}] [expr {-$lineIn - 0.4}]
    band via1 [expr {$jx - 0.15}] [expr {$jx + 0.15}] [expr {-$lineIn - 0.05}] [expr {-$lineIn - 0.35}]

    # Drain to the near end of its own strip, the far end to the bus
    strap $dx $sx
    if {$leg != 5} {
        band metal2 [expr {$sx - 0.18}] [expr {$sx + 0.18}] [expr {$hw + 5.93}] [expr {$hw + 6.6}]
    }
}

# Drain column up to the near end of the strip above it
proc strap {dx sx} {
    global side
    set hw $side(hw)
    band metal2 [expr {$dx - 0.1}] [expr {$dx + 0.1}] 0 [expr {$hw + 1.1}]
    band metal2 [expr {min($dx - 0.1, $sx - 0.18)}] [expr {max($dx + 0.1, $sx + 0.18)}] \
        [expr {$hw + 0.875}] [expr {$hw + 1.375}]
}

# Half finger: both strips of its device in series, the far ends joined and
# the near end of the right strip brought up to the bus beside it
proc half {x} {
    global side stripPitch
    set hw $side(hw)
    set s0 [expr {$x - $stripPitch / 2}]
    set s1 [expr {$x + $stripPitch / 2}]
    band metal2 [expr {$s0 - 0.18}] [expr {$s1 + 0.18}] [expr {$hw + 5.93}] [expr {$hw + 6.3}]
    band metal2 [expr {$s1 - 0.18}] [expr {$x + 1.35}] [expr {$hw + 0.95}] [expr {$hw + 1.32}]
    band metal2 [expr {$x + 1.15}] [expr {$x + 1.35}] [expr {$hw + 0.95}] [expr {$hw + 6.6}]
}

# One two-finger device with its two strips
proc pair {x legs} {
    global side fingerPitch
    set hw $side(hw)
    set halfHere [expr {[lindex $legs 0] eq "5"}]
    if {$halfHere} {
        # the narrow device's columns are short, so their metal1 is widened to area
        place $side(mosHalf) $x $side(y0)
        set hwDevice $side(hwHalf)
        band metal1 [expr {$x - $fingerPitch - 0.16}] [expr {$x - $fingerPitch + 0.26}] -0.11 0.11
        band metal1 [expr {$x - 0.21}] [expr {$x + 0.21}] -0.11 0.11
        band metal1 [expr {$x + $fingerPitch - 0.26}] [expr {$x + $fingerPitch + 0.16}] -0.11 0.11
    } else {
        place $side(mos) $x $side(y0)
        set hwDevice $side(hwDevice)
    }
    place $side(strips) $x [y [expr {$hw + 3.625}]]

    # Sources to the rail
    band metal2 [expr {$x - 0.1}] [expr {$x + 0.1}] 0 [expr {-$side(railIn) - 0.5}]

    finger $x -1 [lindex $legs 0] $hwDevice
    finger $x 1 [lindex $legs 1] $hwDevice [expr {!$halfHere}]
    if {$halfHere} { half $x }
}

# Metal stack of a bus, vias everywhere
proc bus {x0 y0 x1 y1} {
    stack $x0 $y0 $x1 $y1 {metal2 metal3 metal4 metal5 metal6} {via2 0.1 via3 0.1 via4 0.1 via5 0.45}
}

load escal_zq_rep
tech unlock *
snap internal
units microns

# Sides: the PD copy below MID, the PU replica above it and mirrored, and
# the ZQ replica below the PD copy, mirrored about their shared VSS rail
set hwPD 0.325
set hwPU 1.2
set yPU 19.225
set railPD [expr {$hwPD + 0.975 + 5 * $linePitch + $lineWidth + 0.6}]
set yZQ [expr {-2 * $railPD - $railWidth}]
set sides [dict create \
    zq [dict create y0 $yZQ dir -1 hw $hwPD tap psd contact psc rail VSS gates GZQ legs 5 bus ZQ] \
    pd [dict create y0 0.0 dir 1 hw $hwPD tap psd contact psc rail VSS gates GPD legs 6 bus MID] \
    pu [dict create y0 $yPU dir -1 hw $hwPU tap nsd contact nsc rail VDD gates GPU legs 5 bus MID]]
foreach name {zq pd pu} {
    set hw [dict get $sides $name hw]
    dict set sides $name railIn [expr {$hw + 0.975 + 5 * $linePitch + $lineWidth + 0.6}]
}
set gateOptions {l 0.3 guard 0 topc 1 botc 1 viagate 0}
set stripOptions {w 0.5 l 4.5 bar 0 guard 0}
set pdWidth 0.65
set puWidth 2.4
set halfWidth 0.33
foreach name {zq pd} {
    dict set sides $name mos [device sg13_lv_nmos w $pdWidth nf 2 {*}$gateOptions]
    dict set sides $name hwDevice [expr {$pdWidth / 2}]
}
dict set sides pu mos [device sg13_lv_pmos w $puWidth nf 2 {*}$gateOptions]
dict set sides pu hwDevice [expr {$puWidth / 2}]
dict set sides pd mosHalf [device sg13_lv_nmos w $halfWidth nf 2 {*}$gateOptions]
dict set sides pd hwHalf [expr {$halfWidth / 2}]
set strips [device rppd nx 2 {*}$stripOptions]
foreach name {zq pd pu} {
    dict set sides $name strips $strips
}

# Plan in x
set count [llength $pairs]
set xLast [expr {($count - 1) * $pitch}]
set ringLeft -3.3
set ringRight [expr {$xLast + 3.3}]
set xLeft [expr {$ringLeft - 1.5}]
set xRight [expr {$ringRight + 1.5}]

foreach name {zq pd pu} {
    side $name
    set hw $side(hw)
    if {$name ne "pd"} {
        # only the PD copy has the half finger; the others keep a dummy there
        set side(mosHalf) $side(mos)
        set side(hwHalf) $side(hwDevice)
    }

    # Device row
    for {set index 0} {$index < $count} {incr index} {
        set legs [lindex $pairs $index]
        if {$name ne "pd" && [lindex $legs 0] eq "5"} {
            set legs {d d}
        }
        pair [expr {$index * $pitch}] $legs
    }

    # Gate lines, brought out over the ring on metal2
    for {set leg 0} {$leg < $side(legs)} {incr leg} {
        set u0 [expr {$hw + 0.975 + $leg * $linePitch}]
        set u1 [expr {$u0 + $lineWidth}]
        band metal1 -2.2 [expr {$xLast - 1.0}] [expr {-$u0}] [expr {-$u1}]
        band metal2 $xLeft -1.8 [expr {-$u0}] [expr {-$u1}]
        band via1 -2.15 -1.85 [expr {-$u0 - 0.05}] [expr {-$u1 + 0.05}]
        box values $xLeft [expr {min([y -$u0], [y -$u1])}] [expr {$xLeft + 0.5}] [expr {max([y -$u0], [y -$u1])}]
        label [expr {$leg == 5 ? "PUEN" : "$side(gates)$leg"}] c metal2
    }

    # Rail and ring; the PD copy and the ZQ replica share the VSS rail
    set railIn $side(railIn)
    set railOut [expr {$railIn + $railWidth}]
    if {$name ne "zq"} {
        band metal2 $xLeft $xRight [expr {-$railIn}] [expr {-$railOut}]
        box values $xLeft [expr {min([y -$railIn], [y -$railOut])}] $xRight [expr {max([y -$railIn], [y -$railOut])}]
        bus {*}[box values]
        box values [expr {$xRight - 1.0}] [expr {min([y -$railIn], [y -$railOut])}] $xRight \
            [expr {max([y -$railIn], [y -$railOut])}]
        label $side(rail) c metal6
    }
    set ringNear [expr {$hw + 8.1}]
    set ringFar [expr {$railIn + 1.6}]
    ring $side(tap) $side(contact) $ringLeft [expr {min([y $ringNear], [y -$ringFar])}] \
        $ringRight [expr {max([y $ringNear], [y -$ringFar])}]
    band via1 [expr {$ringLeft + 0.1}] [expr {$ringRight - 0.1}] [expr {-$ringFar + 0.2}] [expr {-$ringFar + 0.6}]
}

# N-well of the PU replica
set wellLow [expr {$yPU - $hwPU - 8.1 - 0.5}]
set wellHigh [expr {$yPU + [dict get $sides pu railIn] + 1.6 + 0.5}]
rect nwell [expr {$ringLeft - 0.5}] $wellLow [expr {$ringRight + 0.5}] $wellHigh

# MID bus between the PD copy and the PU replica, ZQ bus below the ZQ replica
set midLow [expr {$hwPD + 6.6 - 0.05}]
set midHigh [expr {$yPU - $hwPU - 6.6 + 0.05}]
bus $ringLeft $midLow $xRight $midHigh
box values [expr {$xRight - 1.0}] $midLow $xRight $midHigh
label MID c metal6
set zqHigh [expr {$yZQ - $hwPD - 6.6 + 0.05}]
set zqLow [expr {$zqHigh - 2.5}]
bus $ringLeft $zqLow $xRight $zqHigh
box values [expr {$xRight - 1.0}] $zqLow $xRight $zqHigh
label ZQ c metal6

select top cell
puts [format "rep_width_um = %.2f" [expr {[lindex [box values] 2] - [lindex [box values] 0]}]]
drc catchup
puts "magic_drc_count = [drc list count total]"
file mkdir build/gds
gds write build/gds/escal_zq_rep.gds
quit -noprompt
