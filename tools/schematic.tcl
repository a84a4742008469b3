# Small writer for xschem leaf schematics: devices are placed on a grid and
# every pin gets a net label, so the drawing needs no wires.

namespace eval sch {
    variable text ""
    variable label 0
    variable port 0
}

proc sch::begin {} {
    variable text "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    variable label 0
    variable port 0
}

proc sch::note {x y words} {
    variable text
    append text "T {$words} $x $y 0 0 0.2 0.2 {}\n"
}

proc sch::pin {net x y {flip 0}} {
    variable text
    variable label
    incr label
    append text "C {lab_pin.sym} $x $y 0 $flip {name=l$label lab=$net}\n"
}

# Ports in .subckt order; direction is in, out or inout
proc sch::ports {args} {
    variable text
    variable port
    set y -600
    foreach {net direction} $args {
        incr port
        set symbol [dict get {in ipin.sym out opin.sym inout iopin.sym} $direction]
        append text "C {$symbol} -200 $y 0 [expr {$direction ne "in"}] {name=p$port lab=$net}\n"
        incr y 30
    }
}

# MOS at (x, y): gate on the left, drain above (NMOS) or below (PMOS)
proc sch::mos {type name x y drain gate source bulk w l {ng 1} {reason ""}} {
    variable text
    set model sg13_lv_[expr {$type eq "n" ? "nmos" : "pmos"}]
    append text "C {sg13g2_pr/$model.sym} $x $y 0 0 {name=$name l=$l w=$w ng=$ng m=1 model=$model spiceprefix=X}\n"
    set top [expr {$type eq "n" ? $drain : $source}]
    set bottom [expr {$type eq "n" ? $source : $drain}]
    pin $top [expr {$x + 20}] [expr {$y - 30}] 1
    pin $gate [expr {$x - 20}] $y
    pin $bottom [expr {$x + 20}] [expr {$y + 30}] 1
    pin $bulk [expr {$x + 20}] $y 1
    if {$reason ne ""} { note [expr {$x + 40}] [expr {$y + 10}] $reason }
}

# rppd strip at (x, y), P above and M below
proc sch::rppd {name x y plus minus body w l {reason ""}} {
    variable text
    append text "C {sg13g2_pr/rppd.sym} $x $y 0 0 {name=$name w=$w l=$l model=rppd body=$body spiceprefix=X b=0 m=1}\n"
    pin $plus $x [expr {$y - 30}] 1
    pin $minus $x [expr {$y + 30}] 1
    if {$reason ne ""} { note [expr {$x + 20}] [expr {$y + 40}] $reason }
}

# cap_cmim at (x, y), top plate above
proc sch::cmim {name x y plus minus w l {reason ""}} {
    variable text
    append text "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name w=$w l=$l model=cap_cmim spiceprefix=X m=1}\n"
    pin $plus $x [expr {$y - 30}] 1
    pin $minus $x [expr {$y + 30}] 1
    if {$reason ne ""} { note [expr {$x + 20}] [expr {$y + 40}] $reason }
}

proc sch::write {path} {
    variable text
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
