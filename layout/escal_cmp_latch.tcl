# ESCAL comparator latch and clock layout, run by Magic in batch mode (make layout)

source [file join [file dirname [info script]] paint.tcl]
set block escal_cmp_latch

set yN 1.5
set yP 11.6
set vssRail {-2.6 -0.6}
set vddRail [list [expr {$yP + 1.4}] [expr {$yP + 3.4}]]
set center 2.0
set spacing 0.3

# Metal3 tracks over the NMOS row and up to the PMOS row, by their lower
# edges. The left half is the XM side, and the right half is its mirror
# image with the nets of each pair exchanged. TAIL, XP and XM run 0.6 um
# wide at the heights of escal_cmp_pair's right end, so the pair can sit on
# the left; the others are 0.3 um wide to keep the rows close. OUTM and
# OUTP keep 0.5 um apart because they move in opposite directions while the
# latch regenerates.
set tracks {SM 1.65 TAIL 3.0 XP 4.2 XM 5.4 OUTM 6.4 OUTP 7.2 SN 7.9 CKP 10.0
            CKT 1.65 CKB 2.3 CKD 7.9 CLK 8.6}
set mirror {XM XP XP XM OUTM OUTP OUTP OUTM SM SP SP SM SN RN RN SN}
set crossings {XP XM OUTM OUTP}

# The SR latch sits beyond the right half, so that CMP_HI and QB stay short
# instead of crossing the whole cell twice. SN reaches it on the free track
# above, and RN on the one between, each through its PMOS drain's riser.
set beyond {SN 9.3 RN 8.6 CMP_HI 7.2 QB 6.4 NS 2.3 NR 2.3}

# Devices in slices from the centre outwards: row, left and right names,
# finger width, length, fingers, column pitch, column nets from the inner
# side and gate net, in the left half's names
set slices {
    {n M3 M4 2 0.5 4 0.88 {XM OUTM XM OUTM XM} OUTP
     p M7 M8 1 0.3 1 0.68 {OUTM VDD} CKP
     p M5 M6 1 0.4 2 0.78 {VDD OUTM VDD} OUTP
     p M9 M10 1 0.3 1 0.68 {XM VDD} CKP}
    {n M21 M23 3.2 0.13 1 0.51 {SM VSS} OUTM
     p M20 M22 1 0.3 1 0.68 {SM VDD} OUTM}
    {n M25 M27 1.5 0.13 1 0.51 {SN VSS} SM
     p M24 M26 0.5 0.13 1 0.51 {SN VDD} SM}
}

# SR latch, left to right, in its own names
set latchSlices {
    {n M30 - 2 0.13 1 0.51 {CMP_HI NS} SN
     n M31 - 2 0.13 1 0.51 {NS VSS} QB
     p M28 - 1 0.13 2 0.51 {VDD CMP_HI VDD} SN
     p M29 - 1 0.13 1 0.51 {VDD CMP_HI} QB}
    {n M34 - 2 0.13 1 0.51 {QB NR} RN
     n M35 - 2 0.13 1 0.51 {NR VSS} CMP_HI
     p M32 - 1 0.13 2 0.51 {VDD QB VDD} RN
     p M33 - 1 0.13 1 0.51 {VDD QB} CMP_HI}
}

# Clock phases beyond the right half, from the tail device outwards, in their
# own names. M18 is 0.2 um wide, and its contacts sit 1.84 um apart. Every
# 1 fF on CKT delays the decision by about 0.25 ns at tt, so CKT takes the
# lowest track and the gates jog towards the stage before them; no other
# track then passes over the drains on CKT. M11 comes first, so that TAIL
# ends there instead of running over the whole clock chain.
set clockSlices {
    {n M11 - 1.5 0.13 1 0.51 {TAIL VSS} CKT}
    {n M19 - 0.5 0.13 1 0.51 {CKT VSS} CKD
     p M18 - 0.2 1.4 1 1.84 {CKT VDD} CKD}
    {n M17 - 1 0.13 1 0.51 {CKD VSS} CKP
     p M16 - 1 0.13 1 0.51 {CKD VDD} CKP}
    {n M15 - 1 0.13 1 0.51 {CKP VSS} CKB
     p M14 - 1 0.13 4 0.51 {VDD CKP VDD CKP VDD} CKB}
    {n M13 - 1 0.13 1 0.51 {CKB VSS} CLK
     p M12 - 1 0.13 1 0.51 {CKB VDD} CLK}
}

# The generator's gate contacts on a 0.2 um wide device come within 0.16 um
# of its drain and source metal (M1.b), so such a device is drawn without
# them and gets its own contact 0.2 um further out (see mos)
proc generated {type w l nf} {
    global cells
    set key "$type $w $l $nf"
    if {![dict exists $cells $key]} {
        set upper [expr {$type eq "n"}]
        set lower [expr {1 - $upper}]
        if {$w < 0.4} { lassign {0 0} upper lower }
        dict set cells $key [device sg13_lv_${type}mos w $w l $l nf $nf guard 0 topc $upper botc $lower viagate 0]
    }
    return [dict get $cells $key]
}

# Track height of a net at x: right of the centre a net takes the track of
# its partner on the left
proc track {net x} {
    global tracks mirror beyond edge
    if {[info exists edge] && $x > $edge && [dict exists $beyond $net]} { return [dict get $beyond $net] }
    if {$x > 0 && [dict exists $mirror $net]} { set net [dict get $mirror $net] }
    return [dict get $tracks $net]
}

proc width {y} { return [expr {$y in {3.0 4.2 5.4} ? 0.6 : 0.3}] }
proc middle {y} { return [expr {$y + [width $y] / 2}] }

# Metal from y0 to y1 over x plus or minus h, past both ends by 0.2 um
proc riser {layer x h y0 y1} {
    rect $layer [expr {$x - $h}] [expr {min($y0, $y1) - 0.2}] [expr {$x + $h}] [expr {max($y0, $y1) + 0.2}]
}

proc tap {net x} {
    set y [track $net $x]
    dict lappend ::taps "$net $y" $x
    return $y
}

# Source or drain column at x of a device centred at y. NMOS columns rise
# on metal2 to their track, PMOS columns drop on metal4, so that the two
# rows never meet in the channel.
proc column {row x y hw net} {
    global vssRail vddRail
    if {$hw < 0.2} {
        rect metal1 [expr {$x - 0.15}] [expr {$y - $hw - 0.005}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    }
    if {$net eq "VSS"} {
        rect metal2 [expr {$x - 0.1}] [lindex $vssRail 1] [expr {$x + 0.1}] $y
        return
    }
    if {$net eq "VDD"} {
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [lindex $vddRail 0]
        return
    }
    set t [middle [tap $net $x]]
    if {$row eq "n"} {
        riser metal2 $x 0.1 $y $t
        rect via2 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}]
    } else {
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        foreach layer {metal2 metal3} {
            rect $layer [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
        }
        rect via3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
        riser metal4 $x 0.1 $y $t
        rect via3 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}]
    }
}

# Gate bar over the contacts on the channel side, from the inner gate out
# to a jog at jx, where the gate leaves for its track
proc gate {row inner jx y hw net} {
    set side [expr {$row eq "n" ? 1 : -1}]
    lassign [expr {$hw < 0.2 ? {0.325 0.535} : {0.115 0.325}}] near far
    set outer [expr {$jx + ($jx > $inner ? 0.2 : -0.2)}]
    rect metal1 $inner [expr {$y + $side * ($hw + $near)}] $outer [expr {$y + $side * ($hw + $far)}]
    set yj [expr {$y + $side * ($hw + ($near + $far) / 2)}]
    set t [middle [tap $net $jx]]
    rect metal1 [expr {$jx - 0.2}] [expr {$yj - 0.2}] [expr {$jx + 0.2}] [expr {$yj + 0.2}]
    rect via1 [expr {$jx - 0.15}] [expr {$yj - 0.15}] [expr {$jx + 0.15}] [expr {$yj + 0.15}]
    if {$row eq "n"} {
        riser metal2 $jx 0.2 $yj $t
        rect via2 [expr {$jx - 0.15}] [expr {$t - 0.1}] [expr {$jx + 0.15}] [expr {$t + 0.1}]
    } else {
        foreach layer {metal2 metal3} {
            rect $layer [expr {$jx - 0.2}] [expr {$yj - 0.2}] [expr {$jx + 0.2}] [expr {$yj + 0.2}]
        }
        foreach via {via2 via3} {
            rect $via [expr {$jx - 0.15}] [expr {$yj - 0.15}] [expr {$jx + 0.15}] [expr {$yj + 0.15}]
        }
        riser metal4 $jx 0.2 $yj $t
        rect via3 [expr {$jx - 0.15}] [expr {$t - 0.1}] [expr {$jx + 0.15}] [expr {$t + 0.1}]
    }
}

# One device at distance d from the centre on side s (-1 left, 1 right),
# its columns counted from the inner side and its gate jog on the outer
# side, or on the inner one with jog -1
proc mos {row d s w l nf pitch nets gateNet jog} {
    global yN yP
    set y [expr {$row eq "n" ? $yN : $yP}]
    set hw [expr {$w / 2.0}]
    set reach [expr {$nf / 2.0 * $pitch}]
    place [generated $row $w $l $nf] [expr {$s * $d}] $y
    for {set k 0} {$k <= $nf} {incr k} {
        column $row [expr {$s * ($d - $reach + $k * $pitch)}] $y $hw [lindex $nets $k]
    }
    if {$hw < 0.2} {
        set side [expr {$row eq "n" ? 1 : -1}]
        set x0 [expr {$s * $d - $l / 2}]
        set x1 [expr {$s * $d + $l / 2}]
        rect poly $x0 [expr {$y + $side * ($hw + 0.06)}] $x1 [expr {$y + $side * ($hw + 0.57)}]
        rect pc [expr {$x0 + 0.07}] [expr {$y + $side * ($hw + 0.34)}] [expr {$x1 - 0.07}] [expr {$y + $side * ($hw + 0.5)}]
    }
    set far [expr {$reach - 0.5 * $pitch + max($l / 2, 0.15) + 0.02}]
    gate $row [expr {$s * ($d - $jog * $far)}] [expr {$s * ($d + $jog * ($reach + 0.56))}] $y $hw $gateNet
}

# Slices from distance start outwards; returns where the last one ends
proc slices {list start sides jog} {
    global mirror spacing
    foreach slice $list {
        set end $start
        foreach row {n p} {
            set d $start
            foreach {r left right w l nf pitch nets gateNet} $slice {
                if {$r ne $row} continue
                set reach [expr {$nf / 2.0 * $pitch}]
                set d [expr {$d + $reach + ($jog > 0 ? 0.15 : 0.76)}]
                foreach s $sides {
                    if {$s > 0 && $right ne "-"} {
                        set nets [string map $mirror $nets]
                        set gateNet [string map $mirror $gateNet]
                    }
                    mos $row $d $s $w $l $nf $pitch $nets $gateNet $jog
                }
                set d [expr {$d + $reach + ($jog > 0 ? 0.76 : 0.15) + $spacing}]
            }
            set end [expr {max($end, $d)}]
        }
        set start $end
    }
    return $start
}

load escal_cmp_latch
tech unlock *
snap internal
units microns

set cells [dict create]
set taps [dict create]
set edge [expr {[slices $slices $center {-1 1} 1] + 0.7}]
set xLeft -$edge
set latchEnd [slices $latchSlices [expr {$edge + 0.5}] 1 1]
set xRight [expr {[slices $clockSlices $latchEnd 1 1] + 0.7}]

# Rails with the substrate tie under VSS and the well tie under VDD
foreach rail [list $vssRail $vddRail] {
    lassign $rail low high
    foreach layer {metal2 metal3} { rect $layer $xLeft $low $xRight $high }
    rect via2 [expr {$xLeft + 0.1}] [expr {$low + 0.1}] [expr {$xRight - 0.1}] [expr {$high - 0.1}]
}
foreach {rail tap contact} [list $vssRail psd psc $vddRail nsd nsc] {
    set middle [expr {([lindex $rail 0] + [lindex $rail 1]) / 2}]
    set x0 [expr {$xLeft + 0.3}]
    set x1 [expr {$xRight - 0.3}]
    rect $tap $x0 [expr {$middle - 0.4}] $x1 [expr {$middle + 0.4}]
    rect metal1 $x0 [expr {$middle - 0.4}] $x1 [expr {$middle + 0.4}]
    rect $contact [expr {$x0 + 0.2}] [expr {$middle - 0.2}] [expr {$x1 - 0.2}] [expr {$middle + 0.2}]
    rect via1 [expr {$x0 + 0.1}] [expr {$middle - 0.2}] [expr {$x1 - 0.1}] [expr {$middle + 0.2}]
}
rect nwell $xLeft [expr {$yP - 1.3}] $xRight [expr {[lindex $vddRail 0] + 2.4}]

# Tracks over their taps. XP, XM and TAIL reach the left edge, and XP and
# XM the mirror point on the right, so that both see the same length and
# neighbours. CKP reaches the left edge too, because a CKP stopping at the
# centre coupled 0.46 fF into OUTM against 0.54 fF into OUTP, and that slowed
# one decision of the delay bench by 0.14 ns at ss 100 C.
proc span {net y} {
    set xs [dict get $::taps "$net $y"]
    return [list [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]]
}
proc line {x0 y x1} { rect metal3 $x0 $y $x1 [expr {$y + [width $y]}] }

foreach {net side} {SN -1 RN 1} {
    set xs [dict get $taps "$net [track $net $side]"]
    set x [expr {$side < 0 ? [tcl::mathfunc::max {*}$xs] : [tcl::mathfunc::min {*}$xs]}]
    set y [dict get $beyond $net]
    dict lappend taps "$net $y" $x
    rect via3 [expr {$x - 0.1}] [expr {[middle $y] - 0.1}] [expr {$x + 0.1}] [expr {[middle $y] + 0.1}]
}

dict for {key xs} $taps {
    lassign $key net y
    if {$net in $crossings} continue
    lassign [span $net $y] x0 x1
    if {$net in {TAIL CKP}} { set x0 $xLeft }
    line $x0 $y $x1
}

# Crossings at the centre: the first net of a pair climbs on metal4 to the
# upper track, the second drops on metal3 to the lower one
foreach {first second} $crossings {
    set low [track $first -1]
    set high [track $second -1]
    set top [expr {$high + [width $high]}]
    if {$first eq "XP"} {
        set firstLeft $xLeft
        set secondLeft $xLeft
        set firstRight $edge
        set secondRight $edge
    } else {
        set firstLeft [lindex [span $first $low] 0]
        set secondLeft [lindex [span $second $high] 0]
        set firstRight [lindex [span $first $high] 1]
        set secondRight [lindex [span $second $low] 1]
    }
    line $firstLeft $low -0.7
    line $secondLeft $high -0.4
    rect metal4 -1.3 $low -0.7 $top
    rect metal4 -1.3 $high 1.3 $top
    foreach x {-1.0 1.0} y [list [middle $low] [middle $high]] {
        rect via3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    }
    rect metal3 -0.4 $low 0.2 $top
    line -0.4 $low $secondRight
    line 0.7 $high $firstRight
}

# Ports
proc pin {name layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
}
foreach net {TAIL XP XM} {
    set y [track $net -1]
    pin $net metal3 $xLeft $y [expr {$xLeft + 1.0}] [expr {$y + [width $y]}]
}
set y [track CMP_HI $xRight]
set x0 [lindex [span CMP_HI $y] 0]
pin CMP_HI metal3 $x0 $y [expr {$x0 + 0.6}] [expr {$y + [width $y]}]
set y [track CLK 1]
set x1 [lindex [span CLK $y] 1]
pin CLK metal3 [expr {$x1 - 0.6}] $y $x1 [expr {$y + [width $y]}]
pin VSS metal3 $xLeft [lindex $vssRail 0] [expr {$xLeft + 1.0}] [lindex $vssRail 1]
pin VDD metal3 $xLeft [lindex $vddRail 0] [expr {$xLeft + 1.0}] [lindex $vddRail 1]

select top cell
drc catchup
puts "magic_drc_count = [drc list count total]"
file mkdir build/gds
gds write build/gds/escal_cmp_latch.gds
quit -noprompt
