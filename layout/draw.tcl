# Drawing primitives that both layout scripts source: boxes on the 5 nm grid, lines, via stacks and
# port labels. Each script still places and wires its own block.

proc grid {v} { return [expr {round($v * 200) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc dot {layer x y h} { rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
proc hline {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vline {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

# vias from one layer up to another at x y, with a square pad on every layer
set layers {li m1 m2 m3 m4}
set cuts {mcon via1 via2 via3}
array set pad {li 0.17 m1 0.19 m2 0.2 m3 0.25 m4 0.25}
array set cut {mcon 0.085 via1 0.13 via2 0.14 via3 0.16}
proc stack {x y from to} {
    global layers cuts pad cut
    set i [lsearch $layers $from]
    set j [lsearch $layers $to]
    for {set k $i} {$k <= $j} {incr k} { dot [lindex $layers $k] $x $y $pad([lindex $layers $k]) }
    for {set k $i} {$k < $j} {incr k} { dot [lindex $cuts $k] $x $y $cut([lindex $cuts $k]) }
}

proc pin {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}
