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

# Horizontal metal3 buses, listed top down as {net width}, with 0.4 um between them and
# {gap height} for more space. The buses are drawn at the end, each from its first tap to
# its last, so that none is longer than its own stubs need.
# In a channel marked `through` every stub crosses all of the buses. In the others a stub
# stops at its own bus, and the bus order makes the P stubs cross the N bus in one channel
# of each net and the N stubs cross the P bus in another, so both sides keep the same
# wire length and crossings.
proc channel {name top buses {ends stop}} {
    global bus span lanes cross
    set cross($name) [expr {$ends eq "through"}]
    set y $top
    foreach item $buses {
        lassign $item net width
        if {$net eq "gap"} {
            set y [expr {$y - $width}]
            continue
        }
        set bus($name,$net) [list [expr {$y - $width}] $y]
        lappend lanes [list $name $net]
        set y [expr {$y - $width - 0.4}]
    }
    set span($name) [list [expr {$y + 0.4}] $top]
    return [expr {$y + 0.4}]
}

# where a stub, strap or landing reaches a bus
proc reach {name net x1 x2} {
    global extent
    if {[info exists extent($name,$net)]} {
        lassign $extent($name,$net) a b
        set x1 [expr {min($a, $x1)}]
        set x2 [expr {max($b, $x2)}]
    }
    set extent($name,$net) [list $x1 $x2]
}

# far end of a stub or strap entering a channel from y
proc stubend {name net y} {
    global bus span cross
    lassign $span($name) b1 b2
    set above [expr {$y > $b2}]
    if {!$cross($name)} { lassign $bus($name,$net) b1 b2 }
    return [expr {$above ? $b1 : $b2}]
}

# metal2 stub from y into the channel, with a via2 onto its own bus
proc stub {name net x half y} {
    global bus
    rect metal2 [expr {$x - $half}] $y [expr {$x + $half}] [stubend $name $net $y]
    lassign $bus($name,$net) b1 b2
    via 2 [expr {$x - $half}] $b1 [expr {$x + $half}] $b2
    reach $name $net [expr {$x - $half}] [expr {$x + $half}]
}

# all buses, from their first tap to their last
proc buses {} {
    global bus lanes extent
    foreach lane $lanes {
        lassign $lane name net
        if {![info exists extent($name,$net)]} { error "bus $net of channel $name has no tap" }
        lassign $extent($name,$net) x1 x2
        lassign $bus($name,$net) y1 y2
        rect metal3 $x1 $y1 $x2 $y2
    }
}

# HBTs of the kit (dir 1 upright, -1 flipped)

# Dummy HBT: collector, base and emitter on metal1, tied to contacts on its own
# substrate ring, so every terminal is on the substrate (GND).
proc hdummy {x y dir} {
    foreach s {-1 1} {
        rect metal1 [expr {$x + $s * 1.35}] [expr {$y - 1.25 * $dir}] [expr {$x + $s * 1.75}] [expr {$y + 1.26 * $dir}]
        rect metal1 [expr {$x + $s * 0.9}] [expr {$y + 1.02 * $dir}] [expr {$x + $s * 1.75}] [expr {$y + 1.26 * $dir}]
        rect metal1 [expr {$x + $s * 0.9}] [expr {$y - 1.25 * $dir}] [expr {$x + $s * 1.75}] [expr {$y - 1.01 * $dir}]
        rect metal1 [expr {$x + $s * 0.3}] [expr {$y - 0.1}] [expr {$x + $s * 3.0}] [expr {$y + 0.1}]
        rect psd [expr {$x + $s * 2.68}] [expr {$y - 1.3}] [expr {$x + $s * 3.12}] [expr {$y + 1.3}]
        rect psc [expr {$x + $s * 2.82}] [expr {$y - 1.1}] [expr {$x + $s * 2.98}] [expr {$y + 1.1}]
        rect metal1 [expr {$x + $s * 2.77}] [expr {$y - 1.15}] [expr {$x + $s * 3.03}] [expr {$y + 1.15}]
    }
}

# base of a device: metal1 down the outer side of the pad, via1, and a metal2 jog outwards
# so that the base stub, which starts at y - 1.5, runs 1.1 um from the emitter stub
proc base {x y dir s} {
    set x1 [expr {$x + $s * 0.6}]
    set x2 [expr {$x + $s * 1.0}]
    rect metal1 $x1 [expr {$y - 1.01 * $dir}] $x2 [expr {$y - 1.9 * $dir}]
    via 1 $x1 [expr {$y - 1.5 * $dir}] $x2 [expr {$y - 1.9 * $dir}]
    rect metal2 $x1 [expr {$y - 1.5 * $dir}] [expr {$x + $s * 1.8}] [expr {$y - 1.9 * $dir}]
    return [expr {$x + $s * 1.6}]
}
