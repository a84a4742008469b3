# Painting primitives that every block script in layout/ sources. Each
# script sets block to its own cell before it draws.

# Box on one layer, corners in any order
proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
    paint $layer
}

# Instance of a cell with its origin at x y
proc place {cell x y} {
    box values $x $y $x $y
    getcell $cell child 0 0
}

# Kit device from the sg13g2 generators; the generator leaves its own cell
# loaded, so the block's cell is loaded again
proc device {name args} {
    set cell [magic::gencell_makecell sg13g2::$name {*}$args]
    load $::block
    return $cell
}

# Tap ring of width ringWidth with a contact strip along its middle
proc ring {tap contact x0 y0 x1 y1} {
    global ringWidth
    set w $ringWidth
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + $w}]  $x0 [expr {$y1 - $w}] $x1 $y1 \
                            $x0 $y0 [expr {$x0 + $w}] $y1  [expr {$x1 - $w}] $y0 $x1 $y1] {
        rect $tap $a $b $c $d
        rect metal1 $a $b $c $d
        rect $contact [expr {$a + 0.2}] [expr {$b + 0.2}] [expr {$c - 0.2}] [expr {$d - 0.2}]
    }
}

# Metal stack over one box: every layer, and each via inset by its margin
proc stack {x0 y0 x1 y1 layers vias} {
    foreach layer $layers { rect $layer $x0 $y0 $x1 $y1 }
    foreach {via inset} $vias {
        rect $via [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}
