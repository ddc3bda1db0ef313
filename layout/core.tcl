# core: gm and gain_fixed with their mirrors and tails, drawn for Magic in batch mode
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl
# writes build/layout/core.gds, which layout/extblock.py then completes.

# Magic's own npn generator draws what the kit's DRC deck refuses, so the kit's cell is used as it is.
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

source layout/draw.tcl

# metal4 strap from y into the channel, with a via3 onto its own bus
proc strap {name net x half y} {
    rect metal4 [expr {$x - $half}] $y [expr {$x + $half}] [stubend $name $net $y]
    land $name $net $x $half
}

# metal4 landing on a bus of a channel, for straps that run past it
proc land {name net x half} {
    global bus
    lassign $bus($name,$net) b1 b2
    via 3 [expr {$x - $half}] $b1 [expr {$x + $half}] $b2
    reach $name $net [expr {$x - $half}] [expr {$x + $half}]
}

# devices

set mos [magic::gencell_makecell sg13g2::sg13_lv_nmos w 8 l 1 nf 2 topc 1 botc 0]
foreach {key w l} {ballast 2 1.85  shunt 2 3.6  rbase 4 1.27  rdeg 10 1.40  rtail 5 1.27 \
                   rsrc 10 1  rtgf 20 1.3  rsgf 40 1.01} {
    set res($key) [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0]
    set resw($key) $w
    set resl($key) $l
}
set cap [magic::gencell_makecell sg13g2::cap_cmim w 36.5 l 36.5]

load core -silent

# rppd terminals, relative to the cell centre: top pad, bottom pad, cell half height
proc rtop {key yc} { global resl; return [expr {$yc + $resl($key) / 2.0 + 0.24}] }
proc rbot {key yc} { global resl; return [expr {$yc - $resl($key) / 2.0 - 0.24}] }
proc rhalf {key} { global resl; return [expr {$resl($key) / 2.0 + 0.61}] }

# resistor placed by its top edge; returns the centre
proc resistor {key name x top} {
    global res
    set yc [expr {$top - [rhalf $key]}]
    place $res($key) $name $x $yc
    return $yc
}

# metal2 onto a resistor pad (y at the pad centre); the rppd cell has its own via1 there
proc padvia {x half y} {
    rect metal2 [expr {$x - $half - 0.1}] [expr {$y - 0.165}] [expr {$x + $half + 0.1}] [expr {$y + 0.165}]
}

# short pad-to-stack piece under a resistor pad: metal1 down from the pad, stack to metal4
proc padstack {x ypad dir} {
    set yc [expr {$ypad + $dir * 0.9}]
    rect metal1 [expr {$x - 0.6}] $ypad [expr {$x + 0.6}] $yc
    rect metal2 [expr {$x - 0.6}] $ypad [expr {$x + 0.6}] $yc
    stack $x $yc 0.6 1 4
    return $yc
}

# Metal2 across the whole width of a resistor pad and 1.7 um beyond it, with via2 and
# via3 over the outer part, so that a branch current leaves the pad without crowding.
# Returns the y of the middle of the via part.
proc padbar {x half ypad dir} {
    rect metal2 [expr {$x - $half}] [expr {$ypad - 0.185 * $dir}] [expr {$x + $half}] [expr {$ypad + 1.7 * $dir}]
    set y1 [expr {$ypad + 0.5 * $dir}]
    set y2 [expr {$ypad + 1.7 * $dir}]
    via 2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    via 3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    return [expr {($y1 + $y2) / 2.0}]
}

# HBT arrays: 16 matched devices and a dummy at each end, on a 6.3 um pitch (the
# substrate rings overlap, which the kit allows). P/N order is common centroid and
# antisymmetric, so the right half mirrors the left with P and N exchanged.
set pitch 6.3
set order {P N N P P N N P N P P N N P P N}
proc hx {i} { global pitch; return [expr {($i - 8.5) * $pitch}] }
proc role {i swap} {
    global order
    if {$i == 0 || $i == 17} { return D }
    set r [lindex $order [expr {$i - 1}]]
    if {$swap} { set r [string map {P N N P} $r] }
    return $r
}
proc side {i} { return [expr {$i <= 8 ? -1 : 1}] }

# collector of a device (dir 1 upright, -1 flipped): via1 row on the pad, metal2 above it
proc collector {x y dir} {
    via 1 [expr {$x - 0.81}] [expr {$y + 1.04 * $dir}] [expr {$x + 0.81}] [expr {$y + 1.24 * $dir}]
    rect metal2 [expr {$x - 0.9}] [expr {$y + 1.02 * $dir}] [expr {$x + 0.9}] [expr {$y + 1.5 * $dir}]
}

# ballast `drop` below (dir 1) or above (dir -1) an emitter, emitter stub on metal2 to its pad
proc ballast {name x y dir drop} {
    global res
    set yr [expr {$y - $drop * $dir}]
    place $res(ballast) $name $x $yr
    set near [expr {$yr + 1.165 * $dir}]
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.77 * $dir}] [expr {$x + 0.3}] $near
    padvia $x 0.45 $near
    return $yr
}

proc ballast_short {x yr} {
    rect metal1 [expr {$x + 0.9}] [expr {$yr - 1.31}] [expr {$x + 1.5}] [expr {$yr - 1.02}]
    rect metal1 [expr {$x + 0.9}] [expr {$yr + 1.02}] [expr {$x + 1.5}] [expr {$yr + 1.31}]
    rect metal1 [expr {$x + 1.2}] [expr {$yr - 1.31}] [expr {$x + 1.5}] [expr {$yr + 1.31}]
}

set xl -58.2
set xr 58.2

# strap columns (metal4), |x|
set col(mid) 57.0
set col(out) 54.0
set col(tail) 50.6
set col(gnd) 57.2

# space between the channels of different nets
set apart 1.6

# supply and the gain_fixed diodes (QDP, QDN)

tag VCC metal3 -56.2 -2.0 56.2 0
set yd -7.0
set yrd [expr {$yd - 5.4}]
set chan_d_top [expr {$yrd - 1.9}]
channel d $chan_d_top {{MIDP 0.8} {gap 2.0} {MIDN 0.8}}
for {set i 0} {$i < 18} {incr i} {
    set x [hx $i]
    set r [role $i 0]
    place npn13G2 qd$i $x $yd
    set yr [ballast rd$i $x $yd 1 5.4]
    if {$r eq "D"} {
        hdummy $x $yd 1
        ballast_short $x $yr
        continue
    }
    # diode: base and collector joined round both sides of the emitter
    foreach s {-1 1} {
        rect metal1 [expr {$x + $s * 1.35}] [expr {$yd - 1.25}] [expr {$x + $s * 1.75}] [expr {$yd + 1.26}]
        rect metal1 [expr {$x + $s * 0.9}] [expr {$yd + 1.02}] [expr {$x + $s * 1.75}] [expr {$yd + 1.26}]
        rect metal1 [expr {$x + $s * 0.9}] [expr {$yd - 1.25}] [expr {$x + $s * 1.75}] [expr {$yd - 1.01}]
    }
    collector $x $yd 1
    rect metal2 [expr {$x - 0.3}] [expr {$yd + 1.5}] [expr {$x + 0.3}] -0.2
    via 2 [expr {$x - 0.3}] -1.94 [expr {$x + 0.3}] -0.2
    padvia $x 0.45 [expr {$yr - 1.165}]
    stub d MID$r $x 0.3 [expr {$yr - 1.165}]
}

# gain_fixed pair, two rows mirrored about the shared TAIL bus (QPP, QPN)

# OUTN runs beside MIDN here and OUTP beside MIDP under row b, so each output couples to
# the MID net that moves in phase with it, and both sides by the same amount
channel oa [expr {[lindex $span(d) 0] - $apart}] {{OUTN 0.8} {gap 2.0} {OUTP 0.8}}
set ya [expr {[lindex $span(oa) 0] - 4.0}]
channel ba [expr {$ya - 2.3}] {{MIDN 0.4} {gap 1.1} {MIDP 0.4}}
set ytail [expr {$ya - 6.3 - 3.2}]
set yb [expr {2 * $ytail - $ya}]
channel bb [expr {$yb + 4.6}] {{MIDN 0.4} {gap 1.1} {MIDP 0.4}}
set chan_ob_top [expr {$yb - 4.0}]
channel ob $chan_ob_top {{OUTN 0.8} {gap 2.0} {OUTP 0.8}}

rect metal1 -51.6 [expr {$ytail - 1.6}] 51.6 [expr {$ytail + 1.6}]
foreach s {-1 1} {
    set x [expr {$s * $col(tail)}]
    stack $x $ytail 1.0 1 4
    rect metal4 [expr {$x - 1.0}] [expr {$ytail - 1.0}] [expr {$x + 1.0}] [expr {$ytail + 1.0}]
    via 1 [expr {$x - 1.0}] [expr {$ytail - 1.6}] [expr {$x + 1.0}] [expr {$ytail + 1.6}]
    via 2 [expr {$x - 1.0}] [expr {$ytail - 1.6}] [expr {$x + 1.0}] [expr {$ytail + 1.6}]
    via 3 [expr {$x - 1.0}] [expr {$ytail - 1.6}] [expr {$x + 1.0}] [expr {$ytail + 1.6}]
}

foreach {row y dir swap cchan bchan} [list a $ya 1 0 oa ba b $yb -1 1 ob bb] {
    for {set i 0} {$i < 18} {incr i} {
        set x [hx $i]
        set r [role $i $swap]
        if {$dir == 1} { place npn13G2 qp$row$i $x $y } else { place npn13G2 qp$row$i $x $y v }
        set yr [ballast rp$row$i $x $y $dir 6.3]
        if {$r eq "D"} {
            hdummy $x $y $dir
            ballast_short $x $yr
            continue
        }
        # QPP (P) takes OUTP and its base from MIDN; QPN the other way round
        set other [string map {P N N P} $r]
        collector $x $y $dir
        stub $cchan OUT$r $x 0.3 [expr {$y + 1.5 * $dir}]
        set xb [base $x $y $dir [side $i]]
        stub $bchan MID$other $xb 0.2 [expr {$y - 1.5 * $dir}]
        # ballast to the TAIL bus
        rect metal1 [expr {$x - 0.98}] [expr {$yr - 1.31 * $dir}] [expr {$x + 0.98}] [expr {$ytail + 1.0 * $dir}]
    }
}

# gm pair (QP, QN) with its collectors on MIDP/MIDN

set chan_gc_top [expr {[lindex $span(ob) 0] - $apart}]
channel gc $chan_gc_top {{MIDP 0.8} {gap 2.0} {MIDN 0.8}}
set yg [expr {[lindex $span(gc) 0] - 4.0}]
channel ge [expr {$yg - 2.3}] {{BP 0.5} {gap 0.8} {EP 0.8} {gap 0.8} {GND 1.0} {gap 0.8} {EN 0.8} {gap 0.8} {BN 0.5}} through
for {set i 0} {$i < 18} {incr i} {
    set x [hx $i]
    set r [role $i 0]
    place npn13G2 qg$i $x $yg
    if {$r eq "D"} {
        hdummy $x $yg 1
        continue
    }
    collector $x $yg 1
    stub gc MID$r $x 0.3 [expr {$yg + 1.5}]
    stub ge E$r $x 0.3 [expr {$yg - 0.77}]
    set xb [base $x $yg 1 [side $i]]
    stub ge B$r $xb 0.2 [expr {$yg - 1.5}]
}

# MID, OUT and TAIL straps at the array ends, P on the left and N on the right
foreach {s p} {-1 P 1 N} {
    set x [expr {$s * $col(mid)}]
    rect metal4 [expr {$x - 0.6}] [lindex $span(gc) 0] [expr {$x + 0.6}] [lindex $span(d) 1]
    foreach c {d ba bb gc} { land $c MID$p $x 0.6 }
    set x [expr {$s * $col(out)}]
    rect metal4 [expr {$x - 0.8}] [lindex $span(ob) 0] [expr {$x + 0.8}] [lindex $span(oa) 1]
    foreach c {oa ob} { land $c OUT$p $x 0.8 }
    tag OUT$p metal4 [expr {$x - 0.8}] [lindex $span(ob) 0] [expr {$x + 0.8}] [expr {[lindex $span(ob) 0] + 1.0}]
}

# gm resistors: base (RBP, RBN), degeneration (RDEG), tail (RTP, RTN), mirror sources (RSP, RSN, RSB)
set rtop [expr {[lindex $span(ge) 0] - 0.5}]

set yc [expr {$rtop - 5.2}]
place $res(rdeg) rdeg 0 $yc 90
foreach {s net} {-1 EP 1 EN} {
    set x [expr {$s * 0.94}]
    rect metal2 [expr {$x - 0.2}] [expr {$yc + 3.44}] [expr {$x + 0.2}] [expr {$yc + 4.96}]
    stub ge $net $x 0.2 [expr {$yc + 3.44}]
}
set rlow [expr {$yc - 5.2}]

# resistor with its top pad stubbed into channel ge; returns the bottom pad centre
proc gmres {key name x xstub net} {
    global rtop resw
    set yc [resistor $key $name $x $rtop]
    set yt [rtop $key $yc]
    set half [expr {$resw($key) / 2.0 - 0.07}]
    rect metal2 [expr {$x - $half}] [expr {$yt - 0.185}] [expr {$x + $half}] [expr {$yt + 0.6}]
    stub ge $net $xstub 0.7 $yt
    return [rbot $key $yc]
}

set ybot(RSB) [gmres shunt rsb -6.3 -6.3 GND]
foreach {s p} {-1 P 1 N} {
    set ybot(RS$p) [gmres rsrc rs[string tolower $p] [expr {$s * 14.0}] [expr {$s * 12.6}] GND]
    set ybot(RT$p) [gmres rtail rt[string tolower $p] [expr {$s * 25.2}] [expr {$s * 25.2}] E$p]
    set ybot(RB$p) [gmres rbase rb[string tolower $p] [expr {$s * 37.8}] [expr {$s * 37.8}] B$p]
}

# gm mirror (MTP, MTN, MB): a row of 2 x 8u/1u units on a 3.45 um pitch, drawn upside
# down so that its drains and sources rise into the channel above it
set mpitch 3.45
proc ux {j} { global mpitch; return [expr {($j - 16) * $mpitch}] }

set chan_gm_top [expr {$rlow - 0.5}]
channel gm $chan_gm_top {{TP 1.0} {SP 1.0} {SB 0.5} {SN 1.0} {TN 1.0}} through
foreach {s p} {-1 P 1 N} {
    foreach {key net x half} [list RT T$p 25.2 2.43 RS S$p 14.0 4.93] {
        set x [expr {$s * $x}]
        set ys [padbar $x $half $ybot($key$p) -1]
        strap gm $net $x 0.6 $ys
    }
}
set ys [padbar -6.3 0.93 $ybot(RSB) -1]
strap gm SB -6.3 0.6 $ys

# unit: j = 0 and 32 are dummies, 16 is the reference; left half alternates P and N,
# right half mirrors it with P and N exchanged
proc gmunit {j} {
    if {$j == 0 || $j == 32} { return D }
    if {$j == 16} { return B }
    if {$j < 16} { return [expr {$j % 2 ? "P" : "N"}] }
    return [string map {P N N P} [gmunit [expr {32 - $j}]]]
}

# dummy MOS unit: drains, sources and gates joined on metal1 to the tap beyond the gates
proc mdummy {x y dir} {
    rect metal1 [expr {$x - 1.53}] [expr {$y + 3.6 * $dir}] [expr {$x + 1.53}] [expr {$y + 5.3 * $dir}]
}

# substrate tap strip with metal1 over it, to GND straps at both ends
proc tap {y1 y2} {
    global xl xr col
    rect psd $xl $y1 $xr $y2
    rect psc [expr {$xl + 0.3}] [expr {$y1 + 0.13}] [expr {$xr - 0.3}] [expr {$y2 - 0.13}]
    rect metal1 $xl $y1 $xr $y2
    foreach s {-1 1} { stack [expr {$s * $col(gnd)}] [expr {($y1 + $y2) / 2.0}] 0.3 1 4 }
}

set ym [expr {[lindex $span(gm) 0] - 4.4}]
for {set j 0} {$j <= 32} {incr j} {
    set x [ux $j]
    set u [gmunit $j]
    place $mos mg$j $x $ym v
    switch $u {
        D { mdummy $x $ym -1 }
        B {
            stub gm SB $x 0.16 [expr {$ym + 3.9}]
            foreach s {-1 1} {
                rect metal1 [expr {$x + $s * 1.23}] [expr {$ym - 3.8}] [expr {$x + $s * 1.53}] [expr {$ym - 4.1}]
            }
        }
        default {
            stub gm T$u [expr {$x - 1.38}] 0.16 [expr {$ym + 3.9}]
            stub gm T$u [expr {$x + 1.38}] 0.16 [expr {$ym + 3.9}]
            stub gm S$u $x 0.16 [expr {$ym + 3.9}]
        }
    }
}
tag IB_GM metal1 [expr {[ux 1] - 1.13}] [expr {$ym - 4.43}] [expr {[ux 31] + 1.13}] [expr {$ym - 4.02}]
tap [expr {$ym - 5.6}] [expr {$ym - 5.0}]

# gain_fixed mirror (MT, MB): two rows of the same unit, the reference in the middle of
# the first row and a dummy in the middle of the second

proc gfrow {name y units chan} {
    global mos
    for {set j 0} {$j <= 32} {incr j} {
        set x [ux $j]
        set u [lindex $units $j]
        place $mos $name$j $x $y
        switch $u {
            D { mdummy $x $y 1 }
            B {
                stub $chan SB2 $x 0.16 [expr {$y - 3.9}]
                foreach s {-1 1} {
                    rect metal1 [expr {$x + $s * 1.23}] [expr {$y + 3.8}] [expr {$x + $s * 1.53}] [expr {$y + 4.1}]
                }
            }
            default {
                stub $chan TD [expr {$x - 1.38}] 0.16 [expr {$y - 3.9}]
                stub $chan TD [expr {$x + 1.38}] 0.16 [expr {$y - 3.9}]
                stub $chan ST $x 0.16 [expr {$y - 3.9}]
            }
        }
    }
    # gate bar, and a tab up to metal4 over units 8 and 24
    set xa [ux 1]; set xb [ux 31]
    foreach j {8 24} {
        set x [ux $j]
        rect metal1 [expr {$x - 0.5}] [expr {$y + 4.02}] [expr {$x + 0.5}] [expr {$y + 5.1}]
        stack $x [expr {$y + 4.8}] 0.3 1 4
    }
}

set g1units [list D]
for {set j 1} {$j < 16} {incr j} { lappend g1units T }
lappend g1units B
for {set j 17} {$j < 32} {incr j} { lappend g1units T }
lappend g1units D
set g2units [lreplace $g1units 16 16 D]

set yg1 [expr {$ym - 10.9}]
channel g1 [expr {$yg1 - 4.4}] {{TD 1.6} {ST 1.6} {SB2 0.5}} through
gfrow mf $yg1 $g1units g1
tag IB_GF metal1 [expr {[ux 1] - 1.13}] [expr {$yg1 + 4.02}] [expr {[ux 31] + 1.13}] [expr {$yg1 + 4.43}]

set tap2 [expr {[lindex $span(g1) 0] - 0.3}]
tap [expr {$tap2 - 0.6}] $tap2
set yg2 [expr {$tap2 - 0.6 - 0.2 - 5.1}]
channel g2 [expr {$yg2 - 4.4}] {{TD 1.6} {ST 1.6}} through
gfrow ms $yg2 $g2units g2
rect metal1 [expr {[ux 1] - 1.13}] [expr {$yg2 + 4.02}] [expr {[ux 15] + 1.13}] [expr {$yg2 + 4.43}]
rect metal1 [expr {[ux 17] - 1.13}] [expr {$yg2 + 4.02}] [expr {[ux 31] + 1.13}] [expr {$yg2 + 4.43}]

# gate bars joined over units 8 and 24; drains and sources of the two rows joined at the ends
foreach j {8 24} {
    set x [ux $j]
    rect metal4 [expr {$x - 0.3}] [expr {$yg2 + 4.5}] [expr {$x + 0.3}] [expr {$yg1 + 5.1}]
}
foreach s {-1 1} {
    foreach {net x} {TD 43.0 ST 46.0} {
        set x [expr {$s * $x}]
        rect metal4 [expr {$x - 0.8}] [lindex $bus(g2,$net) 0] [expr {$x + 0.8}] [lindex $bus(g1,$net) 1]
        land g1 $net $x 0.8
        land g2 $net $x 0.8
    }
}

# gain_fixed tail resistors: RT (TAIL to TD), RST (ST to GND), RSB (SB to GND)
set ftop [expr {[lindex $span(g2) 0] - 1.8}]
set yc [resistor rtgf rt -26.0 $ftop]
set ys [padbar -26.0 9.93 [rtop rtgf $yc] 1]
foreach x {-33.0 -28.0 -23.0 -18.0} {
    strap g2 TD $x 0.7 $ys
}
set rt_bottom [rbot rtgf $yc]
set yc [resistor rsgf rst 17.0 $ftop]
set ys [padbar 17.0 19.93 [rtop rsgf $yc] 1]
foreach x {2.0 11.0 20.0 29.0} {
    strap g2 ST $x 0.7 $ys
}
set rst_bottom [rbot rsgf $yc]
set yc [resistor shunt rsb2 -8.0 $ftop]
set ys [padstack -8.0 [rtop shunt $yc] 1]
strap g1 SB2 -8.0 0.6 $ys
set rsb2_bottom [rbot shunt $yc]

set ftail [expr {$ftop - 2 * [rhalf shunt] - 1.0}]
rect metal3 -51.6 [expr {$ftail - 2.0}] 51.6 $ftail
set fgnd [expr {$ftail - 2.6}]
tag GND metal3 $xl [expr {$fgnd - 4.0}] $xr $fgnd

foreach s {-1 1} {
    set x [expr {$s * $col(tail)}]
    rect metal4 [expr {$x - 1.0}] [expr {$ftail - 2.0}] [expr {$x + 1.0}] [expr {$ytail}]
    via 3 [expr {$x - 1.0}] [expr {$ftail - 2.0}] [expr {$x + 1.0}] $ftail
    set x [expr {$s * $col(gnd)}]
    rect metal4 [expr {$x - 1.0}] [expr {$fgnd - 4.0}] [expr {$x + 1.0}] [lindex $bus(ge,GND) 1]
    land ge GND $x 1.0
    via 3 [expr {$x - 1.0}] [expr {$fgnd - 4.0}] [expr {$x + 1.0}] $fgnd
}

# RT to the TAIL bus, RST and RSB to GND, on metal2 plates
rect metal2 -36.0 [expr {$rt_bottom + 0.18}] -16.0 [expr {$ftail - 2.0}]
via 2 -36.0 [expr {$ftail - 2.0}] -16.0 $ftail
rect metal2 -3.0 [expr {$rst_bottom + 0.18}] 37.0 [expr {$fgnd - 4.0}]
via 2 -3.0 [expr {$fgnd - 4.0}] 37.0 $fgnd
rect metal2 -8.6 [expr {$rsb2_bottom + 0.18}] -7.4 [expr {$fgnd - 4.0}]
via 2 -8.6 [expr {$fgnd - 4.0}] -7.4 $fgnd

# input shunts (RHP, RHN) to the 2 pF decoupling capacitor (CMID)
set ctop [expr {$fgnd - 4.0 - 2.0}]
set yc [expr {$ctop - 18.85}]
place $cap cmid 0 $yc
rect metal5 -3.0 [expr {$ctop - 1.0}] 3.0 [expr {$fgnd - 0.5}]
stack 0 [expr {$fgnd - 2.0}] 1.5 3 5

foreach {s p} {-1 P 1 N} {
    set x [expr {$s * 25.0}]
    set xin [expr {$s * 37.8}]
    set yr [resistor shunt rh[string tolower $p] $x $ctop]
    set yt [padstack $x [rtop shunt $yr] 1]
    rect metal4 [expr {$xin - 0.6}] [expr {$yt - 0.6}] [expr {$xin + 0.6}] $ybot(RB$p)
    padstack $xin $ybot(RB$p) -1
    rect metal3 [expr {$xin - 0.6}] [expr {$yt - 0.6}] [expr {$x + 0.6}] [expr {$yt + 0.6}]
    via 3 [expr {$xin - 0.6}] [expr {$yt - 0.6}] [expr {$xin + 0.6}] [expr {$yt + 0.6}]
    tag IN$p metal4 [expr {$xin - 0.6}] [expr {$yt - 0.6}] [expr {$xin + 0.6}] [expr {$yt + 0.4}]
    set yb [padstack $x [rbot shunt $yr] -1]
    stack $x $yb 0.6 4 5
    rect metal5 [expr {$x - 1.0}] [expr {$yb - 1.0}] [expr {$x + 1.0}] [expr {$yb + 1.0}]
    rect via5 [expr {$x - 0.31}] [expr {$yb - 0.31}] [expr {$x + 0.31}] [expr {$yb + 0.31}]
    rect metal6 [expr {$x - 1.0}] [expr {$yb - 1.0}] [expr {$x + 1.0}] [expr {$yb + 1.0}]
    rect metal6 0 [expr {$yb - 1.0}] $x [expr {$yb + 1.0}]
}

buses

select top cell
puts "core bbox: [box values]"
gds write build/layout/core.gds
quit -noprompt
