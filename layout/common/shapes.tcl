proc rect {layer x1 y1 x2 y2} {
    set xs [lsort -real [list $x1 $x2]]
    set ys [lsort -real [list $y1 $y2]]
    box {*}[lmap v [list [lindex $xs 0] [lindex $ys 0] [lindex $xs 1] [lindex $ys 1]] {format %.3fum $v}]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square metal2 $x $y 0.22
    square metal3 $x $y 0.22
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square metal3 $x $y 0.3
    square metal4 $x $y 0.3
    square via3 $x $y 0.16
}

proc stack {x y} {
    square metal1 $x $y 0.22
    via1 $x $y
    via2 $x $y
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Turn the selected cell's instance, then centre its extent on (x, y).
proc centre {name x y {turn ""}} {
    select cell $name
    switch $turn {
        rotate { clockwise 90 }
        flip { sideways }
        upside { upsidedown }
    }
    lassign [box values] x1 y1 x2 y2
    set left [expr {$x - ($x2 - $x1) / 400.0}]
    set bottom [expr {$y - ($y2 - $y1) / 400.0}]
    move to [format %.3fum $left] [format %.3fum $bottom]
    select clear
}
