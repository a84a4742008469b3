# ESCAL comparator input mux layout, run by Magic in batch mode (make layout)

source [file join [file dirname [info script]] paint.tcl]
set block escal_zq_mux

set hw 2.5
set pitch 0.51
set ringWidth 0.8
set ringGap 1.0
set railWidth 4.0
set lineWidth 0.6
set xEdge 40.0
set capHalf 18.6

# Lines over the row, from the row outwards: INP, the ZQI path's source,
# the MID path's source; gate lines below the row
set lineB 4.0
set lineZ 5.2
set lineM 6.4
set gateLines {3.6 4.6}
set vssIn 6.0
set vddIn 8.0

# Mirror: s is -1 on the INP half and 1 on the INN half, x counts from the centre
proc mx {x} { return [expr {$::s * $x}] }
proc hrect {layer x0 y0 x1 y1} { rect $layer [mx $x0] $y0 [mx $x1] $y1 }

# Via2 from a strip at x onto the metal3 line whose lower edge is y
proc via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y + 0.15}] [expr {$x + 0.1}] [expr {$y + $::lineWidth - 0.15}]
}

# Pass gate at distance d from the centre, in its own ring. Even columns go
# to the source line at lineA, odd ones to the INP or INN line. The gate
# either drops to gate line gateLine below the row or, with gateLine "tie",
# joins its own ring.
proc gate {type d nf lineA gateLine} {
    global hw pitch ringWidth lineB gateLines vssIn vddIn lineWidth
    set x [mx $d]
    set cell [expr {$type eq "n" ? $::mosN : $::mosP}]
    place $cell $x 0
    set half [expr {$nf / 2.0 * $pitch}]

    # Source and output strips
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {$x - $half + $k * $pitch}]
        set line [expr {$k % 2 == 0 ? $lineA : $lineB}]
        rect metal2 [expr {$cx - 0.1}] 0 [expr {$cx + 0.1}] [expr {$line + $lineWidth}]
        via2 $cx $line
    }

    # Gate bars over both rows of gate contacts, reaching out on the side
    # away from the centre
    set inner [expr {$d - $half + 0.5 * $pitch - 0.215}]
    set outer [expr {$d + $half - 0.5 * $pitch + 0.215}]
    set reach [expr {$d + $half + 0.76}]
    hrect metal1 $inner [expr {-$hw - 0.115}] $reach [expr {-$hw - 0.325}]
    hrect metal1 $inner [expr {$hw + 0.115}] $outer [expr {$hw + 0.325}]

    # Ring
    set ringInner [expr {$half + 1.28}]
    set ringOuter [expr {$ringInner + $ringWidth}]
    if {$type eq "n"} {
        set y0 [expr {-$vssIn - 1.6}]
        set y1 [expr {$hw + 2.0}]
        ring psd psc [expr {$x - $ringOuter}] $y0 [expr {$x + $ringOuter}] $y1
        rect via1 [expr {$x - $ringOuter + 0.1}] [expr {$y0 + 0.2}] [expr {$x + $ringOuter - 0.1}] [expr {$y0 + 0.6}]
    } else {
        set y0 [expr {-$hw - 2.0}]
        set y1 [expr {$vddIn + 1.6}]
        ring nsd nsc [expr {$x - $ringOuter}] $y0 [expr {$x + $ringOuter}] $y1
        rect via1 [expr {$x - $ringOuter + 0.1}] [expr {$y1 - 0.6}] [expr {$x + $ringOuter - 0.1}] [expr {$y1 - 0.2}]
        rect nwell [expr {$x - $ringOuter - 0.5}] [expr {$y0 - 0.5}] [expr {$x + $ringOuter + 0.5}] [expr {$y1 + 0.5}]
    }

    if {$gateLine eq "tie"} {
        hrect metal1 $outer [expr {$hw + 0.115}] [expr {$d + $ringInner + 0.1}] [expr {$hw + 0.325}]
        return
    }

    # Gate jog down to its line
    set jx [expr {$d + $half + 0.56}]
    set line [lindex $gateLines $gateLine]
    hrect metal1 [expr {$jx - 0.2}] [expr {-$hw - 0.02}] [expr {$jx + 0.2}] [expr {-$hw - 0.42}]
    hrect via1 [expr {$jx - 0.15}] [expr {-$hw - 0.07}] [expr {$jx + 0.15}] [expr {-$hw - 0.37}]
    hrect metal2 [expr {$jx - 0.2}] [expr {-$hw - 0.02}] [expr {$jx + 0.2}] [expr {-$line - $lineWidth}]
    hrect via2 [expr {$jx - 0.15}] [expr {-$line - 0.15}] [expr {$jx + 0.15}] [expr {-$line - $lineWidth + 0.15}]
}

load escal_zq_mux
tech unlock *
snap internal
units microns

set options {l 0.13 guard 0 topc 1 botc 1 viagate 0}
set mosN [device sg13_lv_nmos w 5 nf 4 {*}$options]
set mosP [device sg13_lv_pmos w 5 nf 8 {*}$options]
set strip [device rppd w 2 l 3.8 bar 0 guard 0]
set cap [device cap_cmim w 36 l 36]

# Rails over the whole width. VSS stops at metal5, so that the cap
# connections cross it on TopMetal1, and its lower edge is the caps' bottom
# plate, where via4 is not allowed (MIM.i).
stack -$xEdge [expr {-$vssIn - $railWidth}] $xEdge -$vssIn {metal2 metal3 metal4 metal5} {via2 0.1 via3 0.1}
rect via4 [expr {-$xEdge + 0.1}] [expr {-$vssIn - $railWidth + 1.2}] [expr {$xEdge - 0.1}] [expr {-$vssIn - 0.1}]
box values [expr {$xEdge - 1.0}] [expr {-$vssIn - $railWidth}] $xEdge -$vssIn
label VSS c metal5
stack -$xEdge $vddIn $xEdge [expr {$vddIn + $railWidth}] {metal2 metal3 metal4 metal5 metal6} \
    {via2 0.1 via3 0.1 via4 0.1 via5 0.45}
box values [expr {$xEdge - 1.0}] $vddIn $xEdge [expr {$vddIn + $railWidth}]
label VDD c metal6

# Both halves alike, mirrored about the centre: the INP half on the left
# (ZQI and MID paths), the INN half on the right (its off and on gates)
set stripY 4.7
set stripEnd 2.14
set stripD 37.0
foreach {s out path sourceZ sourceM gate1 gate2 pin cappin} {
    -1 INP MID ZQI MIDR SELB SEL_PU ZQI MID
    1 INN VREF VREFR VREFR GRP GRN {} VREF
} {
    # Gates from the centre out: PMOS and NMOS of the MID path or INN's on
    # gate, then those of the ZQI path or INN's off gate
    gate p 5.6 8 $lineM 0
    gate n 14.0 4 $lineM 1
    gate p 22.4 8 $lineZ [expr {$s < 0 ? 1 : "tie"}]
    gate n 30.8 4 $lineZ [expr {$s < 0 ? 0 : "tie"}]

    # Output, source and gate lines
    hrect metal3 1.0 $lineB 33.0 [expr {$lineB + $lineWidth}]
    hrect metal3 1.0 $lineZ $xEdge [expr {$lineZ + $lineWidth}]
    hrect metal3 1.0 $lineM [expr {$stripD + 0.9}] [expr {$lineM + $lineWidth}]
    foreach line $gateLines {
        hrect metal3 1.0 -$line $xEdge [expr {-$line - $lineWidth}]
    }
    box values [expr {min([mx 1.0], [mx 2.0])}] $lineB [expr {max([mx 1.0], [mx 2.0])}] [expr {$lineB + $lineWidth}]
    label $out c metal3
    foreach name [list $gate1 $gate2] line $gateLines {
        box values [expr {min([mx $xEdge], [mx [expr {$xEdge - 1.0}]])}] [expr {-$line - $lineWidth}] \
            [expr {max([mx $xEdge], [mx [expr {$xEdge - 1.0}]])}] -$line
        label $name c metal3
    }
    if {$pin ne ""} {
        box values [expr {min([mx $xEdge], [mx [expr {$xEdge - 1.0}]])}] $lineZ \
            [expr {max([mx $xEdge], [mx [expr {$xEdge - 1.0}]])}] [expr {$lineZ + $lineWidth}]
        label $pin c metal3
    } else {
        # INN's two source lines meet over its strip
        hrect metal4 [expr {$stripD - 0.3}] $lineZ [expr {$stripD + 0.3}] [expr {$lineM + $lineWidth}]
        hrect via3 [expr {$stripD - 0.2}] [expr {$lineZ + 0.1}] [expr {$stripD + 0.2}] [expr {$lineZ + $lineWidth - 0.1}]
        hrect via3 [expr {$stripD - 0.2}] [expr {$lineM + 0.1}] [expr {$stripD + 0.2}] [expr {$lineM + $lineWidth - 0.1}]
    }

    # 500 ohm strip: the far end onto the source line, the near end down to
    # the cap's top plate on TopMetal1
    set xs [mx $stripD]
    place $strip $xs $stripY
    rect via2 [expr {$xs - 0.8}] [expr {$stripY + $stripEnd - 0.14}] [expr {$xs + 0.8}] [expr {$stripY + $stripEnd + 0.14}]
    rect metal2 [expr {$xs - 0.9}] 0 [expr {$xs + 0.9}] [expr {$stripY - $stripEnd + 0.185}]
    stack [expr {$xs - 0.9}] 0 [expr {$xs + 0.9}] 1.8 {metal3 metal4 metal5 metal6} {via2 0.1 via3 0.1 via4 0.1 via5 0.45}
    set xc [mx [expr {$capHalf + 1.5}]]
    set yc [expr {-$vssIn - $railWidth - $capHalf + 0.6}]
    place $cap $xc $yc
    rect metal6 [expr {$xs - 0.9}] 0 [expr {$xs + 0.9}] [expr {$yc + $capHalf - 2.0}]
    box values [expr {$xc - 1.0}] [expr {$yc - 1.0}] [expr {$xc + 1.0}] [expr {$yc + 1.0}]
    label $cappin c metal6
}

select top cell
drc catchup
puts "magic_drc_count = [drc list count total]"
file mkdir build/gds
gds write build/gds/escal_zq_mux.gds
quit -noprompt
