# drawing helpers shared by the layout scripts, sourced from the project's root

proc q {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [q [expr {min($x1, $x2)}]] [q [expr {min($y1, $y2)}]] \
        [q [expr {max($x1, $x2)}]] [q [expr {max($y1, $y2)}]]
    paint $layer
}

# via between metal n and n+1 over an area; the cuts sit 0.06 inside both metals where
# there is room, and fill a narrow area (a 0.2 um one holds exactly one cut) where not
proc inset {a b} {
    set lo [expr {min($a, $b) + 0.06}]
    set hi [expr {max($a, $b) - 0.06}]
    if {$hi - $lo < 0.2} {
        set mid [expr {($a + $b) / 2.0}]
        return [list [expr {$mid - 0.1}] [expr {$mid + 0.1}]]
    }
    return [list $lo $hi]
}

proc via {n x1 y1 x2 y2} {
    set next [expr {$n + 1}]
    rect metal$n $x1 $y1 $x2 $y2
    rect metal$next $x1 $y1 $x2 $y2
    lassign [inset $x1 $x2] xa xb
    lassign [inset $y1 $y2] ya yb
    rect via$n $xa $ya $xb $yb
}

# square via stack from metal `from` up to metal `to`
proc stack {x y half from to} {
    for {set n $from} {$n < $to} {incr n} {
        via $n [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc place {cell name x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [q $x] [q $y]
    identify $name
}

proc tag {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [q $x1] [q $y1] [q $x2] [q $y2]
    label $net FreeSans 0.5 0 0 0 c $layer
    port make
}
