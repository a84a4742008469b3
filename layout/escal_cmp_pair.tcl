# ESCAL comparator input pair layout, run by Magic in batch mode (make layout)

source [file join [file dirname [info script]] paint.tcl]
set block escal_cmp_pair

set hw 1.5
set length 1.0
set pitch 1.38
set nf 4
set slot 7.6
set lineWidth 0.6
set ringWidth 0.8
set railIn 5.5
set railWidth 3.0

# Units of four fingers in one row: A for M1, B for M2, D for a dummy.
# A and B share their centroid, and the dummies end the row. The right half
# is the left one with A and B exchanged.
set units {D A B B A B A A B D}
set middle [expr {([llength $units] - 1) * $slot / 2}]

# Lines over the row for sources and drains, below it for the gates. The
# drain and gate lines of A and B change places at the middle, so that each
# side has the same neighbours over the whole row.
set lineTail 3.0
set drainLines {4.2 5.4}
set gateLines {2.7 3.9}
proc place_of {kind x} {
    set index [expr {$kind eq "A" ? 0 : 1}]
    if {$x > $::middle} { set index [expr {1 - $index}] }
    return $index
}

# Via2 from a strip at x onto the metal3 line whose lower edge is y
proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y + 0.15}] [expr {$x + 0.1}] [expr {$y + $::lineWidth - 0.15}]
}

# One unit. Every drain strip runs up over both drain lines and every gate
# jog down over both gate lines, whichever line it lands on, so that M1 and
# M2 see the same wiring.
proc unit {x kind} {
    global hw length pitch nf lineTail lineWidth drainLines gateLines railIn mos
    place $mos $x 0
    set first [expr {$x - $nf / 2.0 * $pitch}]
    set last [expr {$x + $nf / 2.0 * $pitch}]
    set top [expr {[lindex $drainLines 1] + $lineWidth}]
    set bottom [expr {-[lindex $gateLines 1] - $lineWidth}]

    # Gate bars over both rows of gate contacts
    set inner [expr {$first + 0.5 * $pitch - $length / 2 - 0.02}]
    set outer [expr {$last - 0.5 * $pitch + $length / 2 + 0.02}]
    rect metal1 $inner [expr {$hw + 0.115}] $outer [expr {$hw + 0.325}]
    if {$kind eq "D"} {
        # Dummy: gate on its first column, every column down to the rail
        rect metal1 [expr {$first - 0.15}] [expr {-$hw - 0.115}] $outer [expr {-$hw - 0.325}]
        rect metal1 [expr {$first - 0.08}] [expr {-$hw + 0.07}] [expr {$first + 0.08}] [expr {-$hw - 0.2}]
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [expr {$first + $k * $pitch}]
            rect metal2 [expr {$cx - 0.1}] 0 [expr {$cx + 0.1}] [expr {-$railIn - 0.5}]
        }
        return
    }
    rect metal1 [expr {$first - 0.76}] [expr {-$hw - 0.115}] $outer [expr {-$hw - 0.325}]

    # Sources to TAIL, drains to their own line
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$first + $k * $pitch}]
        if {$k % 2 == 0} {
            rect metal2 [expr {$cx - 0.1}] 0 [expr {$cx + 0.1}] [expr {$lineTail + $lineWidth}]
            via2 $cx $lineTail
        } else {
            rect metal2 [expr {$cx - 0.1}] 0 [expr {$cx + 0.1}] $top
            via2 $cx [lindex $drainLines [place_of $kind $x]]
        }
    }

    # Gate jog down to its line
    set jx [expr {$first - 0.56}]
    set line [lindex $gateLines [place_of $kind $x]]
    rect metal1 [expr {$jx - 0.2}] [expr {-$hw - 0.02}] [expr {$jx + 0.2}] [expr {-$hw - 0.42}]
    rect via1 [expr {$jx - 0.15}] [expr {-$hw - 0.07}] [expr {$jx + 0.15}] [expr {-$hw - 0.37}]
    rect metal2 [expr {$jx - 0.2}] [expr {-$hw - 0.02}] [expr {$jx + 0.2}] $bottom
    rect via2 [expr {$jx - 0.15}] [expr {-$line - 0.15}] [expr {$jx + 0.15}] [expr {-$line - $lineWidth + 0.15}]
}

load escal_cmp_pair
tech unlock *
snap internal
units microns

set mos [magic::gencell_makecell sg13g2::sg13_lv_nmos w 3 l $length nf $nf guard 0 topc 1 botc 1 viagate 0]
load escal_cmp_pair

# Row of units in its substrate ring, the ring on the VSS rail below
set count [llength $units]
set ringLeft [expr {-$slot / 2 - 1.3 - $ringWidth}]
set ringRight [expr {($count - 1) * $slot + $slot / 2 + 1.3 + $ringWidth}]
set xLeft [expr {$ringLeft - 1.0}]
set xRight [expr {$ringRight + 1.0}]
set ringLow [expr {-$railIn - 1.6}]
set ringHigh [expr {$hw + 1.6}]
ring psd psc $ringLeft $ringLow $ringRight $ringHigh
rect via1 [expr {$ringLeft + 0.1}] [expr {$ringLow + 0.2}] [expr {$ringRight - 0.1}] [expr {$ringLow + 0.6}]
foreach layer {metal2 metal3} { rect $layer $xLeft [expr {-$railIn - $railWidth}] $xRight -$railIn }
rect via2 [expr {$xLeft + 0.1}] [expr {-$railIn - $railWidth + 0.1}] [expr {$xRight - 0.1}] [expr {-$railIn - 0.1}]
box values $xLeft [expr {-$railIn - $railWidth}] [expr {$xLeft + 1.0}] -$railIn
label VSS c metal3

for {set index 0} {$index < $count} {incr index} {
    unit [expr {$index * $slot}] [lindex $units $index]
}

# Lines with their labels at the left end
set lineEnd $xRight
rect metal3 $xLeft $lineTail $lineEnd [expr {$lineTail + $lineWidth}]
box values $xLeft $lineTail [expr {$xLeft + 1.0}] [expr {$lineTail + $lineWidth}]
label TAIL c metal3
foreach {first second sign} [list XM XP 1 INP INN -1] {
    set lines [expr {$sign > 0 ? $drainLines : $gateLines}]
    set low [expr {$sign * [lindex $lines 0]}]
    set high [expr {$sign * [lindex $lines 1]}]
    set lowEdge [expr {$low + $sign * $lineWidth}]
    set highEdge [expr {$high + $sign * $lineWidth}]

    # Left half
    rect metal3 $xLeft $low [expr {$middle - 0.7}] $lowEdge
    rect metal3 $xLeft $high [expr {$middle - 0.4}] $highEdge
    box values $xLeft [expr {min($low, $lowEdge)}] [expr {$xLeft + 1.0}] [expr {max($low, $lowEdge)}]
    label $first c metal3
    box values $xLeft [expr {min($high, $highEdge)}] [expr {$xLeft + 1.0}] [expr {max($high, $highEdge)}]
    label $second c metal3

    # Crossing: the first net over on metal4, the second under on metal3
    rect metal4 [expr {$middle - 1.3}] $low [expr {$middle - 0.7}] $highEdge
    rect metal4 [expr {$middle - 1.3}] $high [expr {$middle + 1.3}] $highEdge
    foreach x [list [expr {$middle - 1.0}] [expr {$middle + 1.0}]] y [list $low $high] {
        set y1 [expr {$y + $sign * $lineWidth}]
        rect via3 [expr {$x - 0.2}] [expr {min($y, $y1) + 0.1}] [expr {$x + 0.2}] [expr {max($y, $y1) - 0.1}]
    }
    rect metal3 [expr {$middle - 0.4}] $low [expr {$middle + 0.2}] $highEdge
    rect metal3 [expr {$middle - 0.4}] $low $lineEnd $lowEdge

    # Right half
    rect metal3 [expr {$middle + 0.7}] $high $lineEnd $highEdge
}

select top cell
drc catchup
puts "magic_drc_count = [drc list count total]"
file mkdir build/gds
gds write build/gds/escal_cmp_pair.gds
quit -noprompt
