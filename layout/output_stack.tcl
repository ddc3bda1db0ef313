# output_stack: the vga with its DAC and the cascode with its bleed, drawn for Magic in batch mode
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/output_stack.tcl
# writes build/layout/output_stack.gds, which layout/extblock.py then completes.

# Magic's own npn generator draws what the kit's DRC deck refuses, so the kit's cell is used as it is.
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

source layout/draw.tcl

# via stack over an area
proc stackbox {x1 y1 x2 y2 from to} {
    for {set n $from} {$n < $to} {incr n} { via $n $x1 $y1 $x2 $y2 }
}

# metal3 bus of a channel carried up to metal5 over an area, for a strap that runs past it
proc land5 {name net x1 x2} {
    global bus
    lassign $bus($name,$net) b1 b2
    via 3 $x1 $b1 $x2 $b2
    via 4 $x1 $b1 $x2 $b2
    reach $name $net $x1 $x2
}

# HBT helpers (dir 1 upright, -1 flipped)

# Collector of a device: metal1 out from the pad, then two via1 cuts and a stub only as wide
# as the cuts. The pad lies 0.25 um from the emitter's metal2, and metal2 across the full pad
# added 0.4 fF per device between collector and emitter.
proc collector {x y dir} {
    rect metal1 [expr {$x - 0.45}] [expr {$y + 1.02 * $dir}] [expr {$x + 0.45}] [expr {$y + 1.8 * $dir}]
    via 1 [expr {$x - 0.45}] [expr {$y + 1.45 * $dir}] [expr {$x + 0.45}] [expr {$y + 1.8 * $dir}]
}

# diode: base and collector joined round both sides of the emitter
proc diode {x y dir} {
    foreach s {-1 1} {
        rect metal1 [expr {$x + $s * 1.35}] [expr {$y - 1.25 * $dir}] [expr {$x + $s * 1.75}] [expr {$y + 1.26 * $dir}]
        rect metal1 [expr {$x + $s * 0.9}] [expr {$y + 1.02 * $dir}] [expr {$x + $s * 1.75}] [expr {$y + 1.26 * $dir}]
        rect metal1 [expr {$x + $s * 0.9}] [expr {$y - 1.25 * $dir}] [expr {$x + $s * 1.75}] [expr {$y - 1.01 * $dir}]
    }
    collector $x $y $dir
}

set bleed [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1.11 l 0.25 nf 2 viagate 0 viasrc 0 viadrn 0]
set bleedref [magic::gencell_makecell sg13g2::sg13_lv_pmos w 1.1 l 0.25 nf 2 viagate 0 viasrc 0 viadrn 0]
foreach {key w l} {source 8 4.401  sourceref 1 5.56  level 1 3.58  cascode 2 5.324} {
    set res($key) [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0]
    set resl($key) $l
}

load output_stack -silent

# vga rows

# Every HBT row sits on the 6.3 um pitch of the core, with the pair rows 30 positions wide
# and the diode rows 26, on the same grid. The pair rows face each other across the cascode
# emitter channel; the diode rows sit outside them, beyond the base and emitter channels.
set pitch 6.3
proc hx {i} { global pitch; return [expr {($i - 14.5) * $pitch}] }
proc side {i} { return [expr {$i <= 14 ? -1 : 1}] }

# pair rows: a P device takes its collector to LOADP and its base from INP, an N device the
# other way round; dump roles name the collector first and the base second
set half {P N N P P N N P P N N P}
set prow1 [concat D $half PP PN NP NN $half D]
set prow2 [concat D $half PN PP NN NP $half D]
set drow [concat D D D $half $half D D D]

set y1 7.0
set y2 -7.0
set yd1 17.5
set yd2 -17.5

# cascode emitter channel: LOADP along the lower edge of the upper pair row, LOADN along the
# upper edge of the lower one, and the bleed row between them
set loadp {4.6 5.6}
set loadn {-5.6 -4.6}

# The LOAD buses keep their outer edge and narrow from the channel side toward the right end,
# where they carry less. Each step is {x where it ends, width}. Up to the last dump collector a
# bus carries up to 2.3 mA over codes and bias spread, then at most 1.35, 1.2 and 0.75 mA, against
# 2 mA per um of metal4.
set taper {{11.0 1.2} {33.0 0.7} {66.0 0.6} {1000.0 0.4}}
proc band {net x} {
    global taper loadp loadn
    foreach step $taper {
        lassign $step xend width
        if {$x < $xend} break
    }
    if {$net eq "P"} {
        return [list [expr {[lindex $loadp 1] - $width}] [lindex $loadp 1]]
    }
    return [list [lindex $loadn 0] [expr {[lindex $loadn 0] + $width}]]
}
set reachp {}
set reachn {}
proc loadtap {net x} {
    global reachp reachn
    if {$net eq "P"} { lappend reachp $x } else { lappend reachn $x }
}

# base and emitter channels, INP outermost
channel c1 16.4 {{INP 1.0} {gap 0.4} {INN 1.0} {gap 0.4} {DUMP 1.2} {gap 0.4} {TAIL 1.5}}
channel c2 -9.3 {{TAIL 1.5} {gap 0.4} {DUMP 1.2} {gap 0.4} {INN 1.0} {gap 0.4} {INP 1.0}}

# Collectors reach their own bus, and a collector on the far bus goes down (or up) past the
# bleed row; at every x one row's collector is near and the other's far, so both land on the
# same via stack. The far collector passes under its own row's bus on metal2 and crosses the
# channel on a 0.2 um metal3 line, to keep its overlap with the other side small.
proc pair {row y dir chan roles} {
    for {set i 0} {$i < 30} {incr i} {
        set x [hx $i]
        set r [lindex $roles $i]
        if {$dir == 1} { place npn13G2 q$row$i $x $y } else { place npn13G2 q$row$i $x $y v }
        if {$r eq "D"} {
            hdummy $x $y $dir
            continue
        }
        set c [string index $r 0]
        set b [string index $r end]
        # A dump collector carries up to 0.6 mA at code 0, so its far crossing gets two via2 cuts
        # and 0.3 um of metal3 (half widths w and t), where 0.4 mA is enough for the others.
        if {[string length $r] == 2} { lassign {DUMP 0.4 0.15} e w t } else { lassign {TAIL 0.2 0.1} e w t }
        collector $x $y $dir
        set near [expr {$dir == -1 ? "P" : "N"}]
        lassign [band $c $x] b1 b2
        if {$c eq $near} {
            rect metal2 [expr {$x - 0.3}] [expr {$y + 1.45 * $dir}] [expr {$x + 0.3}] [expr {$dir == -1 ? $b1 : $b2}]
            via 2 [expr {$x - 0.3}] $b1 [expr {$x + 0.3}] $b2
            via 3 [expr {$x - 0.3}] $b1 [expr {$x + 0.3}] $b2
        } else {
            lassign [band $near $x] o1 o2
            if {$dir == -1} {
                set v1 [expr {$o1 - 0.55}]
                set v2 [expr {$o1 - 0.15}]
            } else {
                set v1 [expr {$o2 + 0.15}]
                set v2 [expr {$o2 + 0.55}]
            }
            rect metal2 [expr {$x - 0.2}] [expr {$y + 1.45 * $dir}] [expr {$x + 0.2}] [expr {$dir == -1 ? $v1 : $v2}]
            via 2 [expr {$x - $w}] $v1 [expr {$x + $w}] $v2
            rect metal3 [expr {$x - $t}] [expr {$dir == -1 ? $v2 : $v1}] [expr {$x + $t}] [expr {$dir == -1 ? $b1 : $b2}]
            via 3 [expr {$x - 0.2}] $b1 [expr {$x + 0.2}] $b2
        }
        loadtap $c $x
        stub $chan $e $x 0.3 [expr {$y - 0.77 * $dir}]
        set xb [base $x $y $dir [side $i]]
        stub $chan IN$b $xb 0.2 [expr {$y - 1.5 * $dir}]
    }
}

pair a $y1 -1 c1 $prow1
pair b $y2 1 c2 $prow2

# diode rows: collectors up (or down) to the VCC rails, emitters into the base channels
set rail1 {19.6 23.6}
set rail2 {-23.6 -19.6}
foreach {row y dir chan rail} [list a $yd1 1 c1 $rail1 b $yd2 -1 c2 $rail2] {
    lassign $rail r1 r2
    for {set i 2} {$i < 28} {incr i} {
        set x [hx $i]
        set r [lindex $drow $i]
        if {$dir == 1} { place npn13G2 qd$row$i $x $y } else { place npn13G2 qd$row$i $x $y v }
        if {$r eq "D"} {
            hdummy $x $y $dir
            continue
        }
        diode $x $y $dir
        rect metal2 [expr {$x - 0.3}] [expr {$y + 1.5 * $dir}] [expr {$x + 0.3}] [expr {$dir == 1 ? $r2 : $r1}]
        via 2 [expr {$x - 0.3}] $r1 [expr {$x + 0.3}] $r2
        stub $chan IN$r $x 0.3 [expr {$y - 0.77 * $dir}]
    }
}

# Centre straps on metal5 from the upper base channel down to the DAC: INP, TAIL, DUMP, TAIL,
# INN. They cross both cascode emitter buses alike.
set strap(INP) {-9.2 -7.2}
set strap(TAILL) {-5.6 -3.4}
set strap(DUMP) {-1.2 1.2}
set strap(TAILR) {3.4 5.6}
set strap(INN) {7.2 9.2}

foreach c {c1 c2} {
    foreach {key net} {INP INP TAILL TAIL DUMP DUMP TAILR TAIL INN INN} {
        lassign $strap($key) x1 x2
        land5 $c $net $x1 $x2
    }
}

# bleed row

# PMOS units of two 1.11/0.25 um fingers, each in its own n-well tied to its
# source: 10 units per side in ABBA order, the reference in the middle and a dummy at each
# end, all on the pitch of the HBTs but half a pitch over, clear of the metal3 collectors.
set bhalf {P N N P P N N P P N}
set brow [concat D $bhalf R [lreverse $bhalf] D]
proc bx {k} { global pitch; return [expr {($k - 11) * $pitch}] }

# gate lines above and below the units, the reference's source and drain on metal1 tracks
# beyond them, and the two source lines on metal2 outside those
set gate_a {0.67 1.0}
set gate_b {-1.0 -0.67}
set track_ref {1.3 1.9}
set track_drain {-1.9 -1.3}
set source_p {2.2 3.4}
set source_n {-3.4 -2.2}

# The reference's fingers are 1.1 um against the bleed's 1.11 um, for the schematic's ratio of 10.1.
proc island {name x kind} {
    global bleed bleedref loadp loadn
    place [expr {$kind eq "R" ? $bleedref : $bleed}] $name $x 0
    rect nwell [expr {$x - 1.85}] -0.865 [expr {$x + 1.85}] 0.865
    foreach s {-1 1} {
        set xt [expr {$x + $s * 1.4}]
        rect nsd [expr {$xt - 0.2}] -0.45 [expr {$xt + 0.2}] 0.45
        rect nsc [expr {$xt - 0.08}] -0.33 [expr {$xt + 0.08}] 0.33
        rect metal1 [expr {$xt - 0.13}] -0.4 [expr {$xt + 0.13}] 0.4
        rect metal1 [expr {$x + $s * 0.5}] -0.3 $xt 0.3
    }
    switch $kind {
        D {
            foreach s {-1 1} {
                set xt [expr {$x + $s * 1.4}]
                rect metal1 [expr {$xt - 0.13}] 0.3 [expr {$xt + 0.13}] 0.8
            }
            rect metal1 [expr {$x - 0.13}] 0.4 [expr {$x + 0.13}] 0.8
        }
        R {
            foreach s {-1 1} {
                set xt [expr {$x + $s * 1.4}]
                via 1 [expr {$xt - 0.13}] -0.3 [expr {$xt + 0.13}] 0.3
                rect metal2 [expr {$xt - 0.13}] -0.3 [expr {$xt + 0.13}] 1.9
                via 1 [expr {$xt - 0.13}] 1.3 [expr {$xt + 0.13}] 1.9
            }
            via 1 [expr {$x - 0.15}] -0.35 [expr {$x + 0.15}] 0.35
            via 2 [expr {$x - 0.2}] -0.35 [expr {$x + 0.2}] 0.35
            rect metal3 [expr {$x - 0.2}] -1.9 [expr {$x + 0.2}] 0.35
            via 2 [expr {$x - 0.2}] -1.9 [expr {$x + 0.2}] -1.3
            via 1 [expr {$x - 0.2}] -1.9 [expr {$x + 0.2}] -1.3
        }
        default {
            # source taps to their own source line, drain up (P) or down (N) to its bus
            global source_p source_n
            if {$kind eq "P"} {
                set end [lindex $source_p 1]
                set bus [lindex $loadp 1]
            } else {
                set end [lindex $source_n 0]
                set bus [lindex $loadn 0]
            }
            foreach s {-1 1} {
                set xt [expr {$x + $s * 1.4}]
                via 1 [expr {$xt - 0.13}] -0.3 [expr {$xt + 0.13}] 0.3
                rect metal2 [expr {$xt - 0.13}] -0.3 [expr {$xt + 0.13}] $end
            }
            via 1 [expr {$x - 0.15}] -0.35 [expr {$x + 0.15}] 0.35
            via 2 [expr {$x - 0.2}] -0.35 [expr {$x + 0.2}] 0.35
            via 3 [expr {$x - 0.2}] -0.35 [expr {$x + 0.2}] 0.35
            rect metal4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $bus
            loadtap $kind $x
        }
    }
}

for {set k 0} {$k < 23} {incr k} {
    island mb$k [bx $k] [lindex $brow $k]
}

# bleed resistors and the reference's resistors beyond the right end of the pair rows
set xrs 100.0
place $res(source) rsp $xrs $y1
place $res(source) rsn $xrs $y2
set pad [expr {$resl(source) / 2.0 + 0.24}]
foreach {y line rail} [list $y1 $source_p $rail1 $y2 $source_n $rail2] {
    set dir [expr {$y > 0 ? 1 : -1}]
    set inner [expr {$y - ($pad + 0.185) * $dir}]
    set outer [expr {$y + ($pad - 0.185) * $dir}]
    set edge [expr {$dir > 0 ? [lindex $line 1] : [lindex $line 0]}]
    rect metal2 [expr {$xrs - 3.93}] $edge [expr {$xrs + 3.93}] $inner
    set far [expr {$dir > 0 ? [lindex $rail 0] : [lindex $rail 1]}]
    rect metal2 [expr {$xrs - 3.93}] $outer [expr {$xrs + 3.93}] $far
    via 2 [expr {$xrs - 3.93}] [lindex $rail 0] [expr {$xrs + 3.93}] [lindex $rail 1]
}
foreach line [list $source_p $source_n] {
    rect metal2 [expr {[bx 1] - 1.53}] [lindex $line 0] [expr {$xrs + 3.93}] [lindex $line 1]
}

place $res(sourceref) rsref 110.0 1.6 90
place $res(level) rlevel 109.0 -1.6 90
set xref [expr {110.0 + $resl(sourceref) / 2.0 + 0.24}]
set xlev [expr {109.0 + $resl(level) / 2.0 + 0.24}]
rect metal1 [expr {[bx 11] - 1.53}] [lindex $track_ref 0] 107.0 [lindex $track_ref 1]
rect metal1 [expr {[bx 11] - 0.2}] [lindex $track_drain 0] 107.0 [lindex $track_drain 1]
via 2 [expr {$xref - 0.15}] 1.2 [expr {$xref + 0.15}] 2.0
rect metal3 [expr {$xref - 0.3}] 1.2 [expr {$xref + 0.3}] [lindex $rail1 0]

foreach line [list $gate_a $gate_b] {
    rect metal1 [expr {[bx 0] - 1.6}] [lindex $line 0] 95.0 [lindex $line 1]
}
rect metal1 94.6 [lindex $gate_b 0] 95.0 [lindex $gate_a 1]
rect metal1 94.6 -0.2 116.0 0.2
rect metal1 [expr {$xlev - 0.13}] -1.12 [expr {$xlev + 0.13}] 0.2
stack 115.5 0 0.3 1 4

# cascodes beyond the left end, their emitters on the LOAD buses, bases on one metal3 line
# between the buses, collectors on the output lines
set xcas {-99.15 -105.45 -111.75}
foreach {p y dir} [list P $y1 1 N $y2 -1] {
    foreach x $xcas n {0 1 2} {
        set name qc[string tolower $p]$n
        if {$dir == 1} { place npn13G2 $name $x $y } else { place npn13G2 $name $x $y v }
        collector $x $y $dir
        set yout [expr {$y + 2.3 * $dir}]
        rect metal2 [expr {$x - 0.3}] [expr {$y + 1.45 * $dir}] [expr {$x + 0.3}] [expr {$y + 3.3 * $dir}]
        via 2 [expr {$x - 0.3}] $yout [expr {$x + 0.3}] [expr {$y + 3.3 * $dir}]
        if {$p eq "P"} { lassign $loadp b1 b2 } else { lassign $loadn b1 b2 }
        rect metal2 [expr {$x - 0.3}] [expr {$y - 0.77 * $dir}] [expr {$x + 0.3}] [expr {$dir == 1 ? $b1 : $b2}]
        via 2 [expr {$x - 0.3}] $b1 [expr {$x + 0.3}] $b2
        via 3 [expr {$x - 0.3}] $b1 [expr {$x + 0.3}] $b2
        loadtap $p $x
        base $x $y $dir 1
        via 2 [expr {$x + 1.4}] [expr {$y - 1.5 * $dir}] [expr {$x + 1.8}] [expr {$y - 1.9 * $dir}]
        rect metal3 [expr {$x + 1.4}] [expr {$y - 1.9 * $dir}] [expr {$x + 1.8}] [expr {-0.3 * $dir}]
    }
    set x1 [expr {[lindex $xcas end] - 0.3}]
    set x2 [expr {[lindex $xcas 0] + 0.3}]
    tag OUT$p metal3 $x1 [expr {$y + 2.3 * $dir}] $x2 [expr {$y + 3.5 * $dir}]
}
set xbase -117.0
rect metal3 [expr {$xbase - 1.0}] -0.3 [expr {[lindex $xcas 0] + 1.8}] 0.3

# LOAD buses from their first tap to their last, step by step
proc loadbus {net taps} {
    global taper
    set lo [expr {[tcl::mathfunc::min {*}$taps] - 0.3}]
    set hi [expr {[tcl::mathfunc::max {*}$taps] + 0.3}]
    foreach step $taper {
        set xend [expr {min([lindex $step 0], $hi)}]
        if {$xend > $lo} {
            lassign [band $net $lo] y1 y2
            rect metal4 $lo $y1 $xend $y2
        }
        set lo [expr {max($lo, $xend)}]
    }
}
loadbus P $reachp
loadbus N $reachn

# The cascodes' 2 mA enter at the left end and leave along the pair rows, so the buses are
# wider up to the first pair collector.
set xwide [expr {[hx 1] + 0.3}]
rect metal4 [expr {[lindex $xcas end] - 0.3}] [expr {[lindex $loadp 0] - 0.4}] $xwide [lindex $loadp 1]
rect metal4 [expr {[lindex $xcas end] - 0.3}] [lindex $loadn 0] $xwide [expr {[lindex $loadn 1] + 0.4}]

# VCC rails, joined at both ends
set xvcc {-121.5 -119.5 118.0 120.0}
tag VCC metal3 -121.5 [lindex $rail1 0] 120.0 [lindex $rail1 1]
rect metal3 -121.5 [lindex $rail2 0] 120.0 [lindex $rail2 1]
foreach {x1 x2} $xvcc {
    rect metal4 $x1 [lindex $rail2 0] $x2 [lindex $rail1 1]
    foreach rail [list $rail1 $rail2] { via 3 $x1 [lindex $rail 0] $x2 [lindex $rail 1] }
}

foreach key {INP INN} {
    lassign $strap($key) x1 x2
    tag $key metal5 $x1 [lindex [set bus(c2,$key)] 0] $x2 [lindex [set bus(c1,$key)] 1]
}

# DAC

# 13 units and a dummy at each end in one row of columns: per column the TAIL and DUMP
# switches on top, the 80/2 source below them in two halves of four fingers, gates of the
# halves facing each other on the IB line. Bits 0, 1 and 2 and the fixed units are placed
# symmetrically about the middle column, which holds bit 0.
set unitpitch 10.6
proc ux {u} { global unitpitch; return [expr {($u - 7) * $unitpitch}] }
set units [list D F B2 B1 F B2 F B0 F B2 F B1 B2 F D]

set tailbus {-27.0 -24.6}
set dumpbus {-30.2 -29.0}
set ys -40.0
set ya -53.0
set yb -63.75
set cbar_c {-46.2 -45.6}
set gnd_c {-48.6 -46.6}
set tap_c {-47.5 -47.1}
set gnd_e {-71.0 -69.0}
set cbar_e {-72.0 -71.4}
set tap_e {-72.85 -72.45}
set ibline {-58.73 -58.02}

# gate lines on metal2, top down
set gatelines {VCC ON0 ON1 ON2 OFF2 OFF1 OFF0 GND}
set k 0
foreach net $gatelines {
    set top [expr {-29.0 - 0.7 * $k}]
    set gline($net) [list [expr {$top - 0.3}] $top]
    incr k
}
proc gatetap2 {net x} {
    global gline gspan
    lassign $gline($net) y1 y2
    via 2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    lappend gspan($net) [expr {$x - 0.15}] [expr {$x + 0.15}]
}

proc gatetap {net x} {
    global gline gspan
    lassign $gline($net) y1 y2
    via 1 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    lappend gspan($net) [expr {$x - 0.2}] [expr {$x + 0.2}]
}

set sw [magic::gencell_makecell sg13g2::sg13_hv_nmos w 10 l 0.45 nf 2 topc 1 botc 0 viagate 0]
set src [magic::gencell_makecell sg13g2::sg13_lv_nmos w 10 l 2 nf 4 topc 1 botc 0 viagate 0]
set ref [magic::gencell_makecell sg13g2::sg13_lv_nmos w 7.25 l 2 nf 2 topc 1 botc 0 viagate 0]

# via over a column of width 2 half across a span {y1 y2}
proc vcol {n x half span} {
    lassign $span y1 y2
    via $n [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# metal2 stub and a via2 onto a metal3 bus
proc metal2via {x half y1 y2 bus} {
    rect metal2 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    vcol 2 $x $half $bus
}

# rectangle across x1..x2 over a span {y1 y2}
proc hbar {layer x1 x2 span} {
    lassign $span y1 y2
    rect $layer $x1 $y1 $x2 $y2
}

for {set u 0} {$u < 15} {incr u} {
    set x [ux $u]
    set kind [lindex $units $u]
    place $src msa$u $x $ya v
    place $src msb$u $x $yb
    foreach {s role} {-1 T 1 D} {
        set xs [expr {$x + $s * 1.8}]
        place $sw m[string tolower $role]$u $xs $ys
        rect metal1 [expr {$xs - 0.62}] [expr {$ys + 5.02}] [expr {$xs + 0.62}] [expr {$ys + 5.23}]
        switch -glob $kind {
            D  { set gate GND }
            F  { set gate [expr {$role eq "T" ? "VCC" : "GND"}] }
            B? { set gate [expr {$role eq "T" ? "ON" : "OFF"}][string index $kind 1] }
        }
        lassign $gline($gate) g1 g2
        rect metal1 [expr {$xs - 0.2}] [expr {$ys + 5.02}] [expr {$xs + 0.2}] $g2
        gatetap $gate $xs
        if {$kind eq "D"} {
            foreach dx {-0.83 0 0.83} {
                rect metal2 [expr {$xs + $dx - 0.1}] [lindex $cbar_c 0] [expr {$xs + $dx + 0.1}] [expr {$ys - 5.0}]
            }
            continue
        }
        # drain strap on metal3 up to TAIL or DUMP, sources down to the unit's own bar
        via 2 [expr {$xs - 0.1}] [expr {$ys - 4.5}] [expr {$xs + 0.1}] [expr {$ys + 4.5}]
        if {$role eq "T"} { set swbus $tailbus } else { set swbus $dumpbus }
        rect metal3 [expr {$xs - 0.3}] [expr {$ys - 4.5}] [expr {$xs + 0.3}] [lindex $swbus 1]
        vcol 3 $xs 0.3 $swbus
        lappend busspan($role) [expr {$xs - 0.3}] [expr {$xs + 0.3}]
        foreach dx {-0.83 0.83} {
            rect metal2 [expr {$xs + $dx - 0.1}] [lindex $cbar_c 0] [expr {$xs + $dx + 0.1}] [expr {$ys - 5.0}]
        }
    }
    if {$kind eq "D"} {
        foreach dx {-4.76 -2.38 0 2.38 4.76} {
            metal2via [expr {$x + $dx}] 0.16 [expr {$ya + 4.9}] [lindex $gnd_c 1] $gnd_c
            metal2via [expr {$x + $dx}] 0.16 [lindex $gnd_e 0] [expr {$yb - 4.9}] $gnd_e
        }
        hbar metal1 [expr {$x - 4.91}] [expr {$x + 4.6}] $ibline
        rect metal1 [expr {$x - 4.91}] [lindex $ibline 1] [expr {$x - 4.61}] [expr {$ya - 4.8}]
        hbar metal2 [expr {$x - 2.8}] [expr {$x + 2.8}] $cbar_c
        rect metal2 [expr {$x - 0.16}] [lindex $gnd_c 1] [expr {$x + 0.16}] [lindex $cbar_c 0]
        continue
    }
    # halves: sources to the GND buses, drains to the unit's bars, bars joined on metal4
    foreach dx {-4.76 0 4.76} {
        metal2via [expr {$x + $dx}] 0.16 [expr {$ya + 4.9}] [lindex $gnd_c 1] $gnd_c
        metal2via [expr {$x + $dx}] 0.16 [lindex $gnd_e 0] [expr {$yb - 4.9}] $gnd_e
    }
    foreach dx {-2.38 2.38} {
        rect metal2 [expr {$x + $dx - 0.16}] [expr {$ya + 4.9}] [expr {$x + $dx + 0.16}] [lindex $cbar_c 1]
        rect metal2 [expr {$x + $dx - 0.16}] [lindex $cbar_e 0] [expr {$x + $dx + 0.16}] [expr {$yb - 4.9}]
    }
    foreach bar [list $cbar_c $cbar_e] {
        hbar metal2 [expr {$x - 2.8}] [expr {$x + 2.8}] $bar
        vcol 2 $x 0.3 $bar
        vcol 3 $x 0.3 $bar
    }
    rect metal4 [expr {$x - 0.3}] [lindex $cbar_e 0] [expr {$x + 0.3}] [lindex $cbar_c 1]
}

# TAIL and DUMP buses, with the centre straps landed on them
set x1 [tcl::mathfunc::min {*}$busspan(T)]
set x2 [tcl::mathfunc::max {*}$busspan(T)]
hbar metal4 $x1 $x2 $tailbus
set x1 [tcl::mathfunc::min {*}$busspan(D)]
set x2 [tcl::mathfunc::max {*}$busspan(D)]
hbar metal4 $x1 $x2 $dumpbus
foreach {key landing} [list TAILL $tailbus TAILR $tailbus DUMP $dumpbus] {
    lassign $strap($key) x1 x2
    lassign $landing b1 b2
    rect metal5 $x1 $b1 $x2 [lindex $bus(c1,[string range $key 0 3]) 1]
    via 4 $x1 $b1 $x2 $b2
}

# IB line over the 13 units, carried on metal3 over the dummy to the reference
set xib [expr {[ux 0] + 5.3}]
hbar metal1 [expr {$xib - 0.2}] [expr {[ux 13] + 4.6}] $ibline
set ibbridge {-58.7 -58.1}
vcol 1 $xib 0.2 $ibbridge
vcol 2 $xib 0.2 $ibbridge

set xm [expr {[ux 0] - $unitpitch}]
set ym -54.65
place $ref mref $xm $ym v
foreach dx {-2.38 2.38} {
    metal2via [expr {$xm + $dx}] 0.16 [expr {$ym + 3.6}] [lindex $gnd_c 1] $gnd_c
}
via 2 [expr {$xm - 0.1}] -57.5 [expr {$xm + 0.1}] -51.5
rect metal3 [expr {$xm - 0.3}] [lindex $ibbridge 0] [expr {$xm + 0.3}] -51.5
rect metal1 [expr {$xm - 2.2}] -58.8 [expr {$xm + 2.2}] -58.3
via 1 [expr {$xm - 1.4}] -58.8 [expr {$xm - 1.0}] -58.4
via 2 [expr {$xm - 1.4}] -58.8 [expr {$xm - 1.0}] -58.4
tag IB_VGA metal3 [expr {$xm - 1.4}] [lindex $ibbridge 0] [expr {$xib + 0.2}] [lindex $ibbridge 1]

# steering inverters: for each bit, G to OFF and OFF to ON, PMOS over NMOS with their gates
# joined between the rows
set invp [magic::gencell_makecell sg13g2::sg13_hv_pmos w 2 l 0.45 nf 1 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0]
set invn [magic::gencell_makecell sg13g2::sg13_hv_nmos w 1 l 0.45 nf 1 topc 1 botc 0 viagate 0 viasrc 0 viadrn 0]
set yp -38.0
set yn -40.8
set invvcc {-36.2 -35.6}
set invgnd {-42.6 -42.0}
set xinv 86.0
set xright 108.0
set xgnd {110.0 111.5}
for {set b 0} {$b < 3} {incr b} {
    foreach {stage in out} [list 0 G$b OFF$b 1 OFF$b ON$b] {
        set x [expr {$xinv + 3.2 * (2 * $b + $stage)}]
        place $invp mpinv$b$stage $x $yp v
        place $invn mninv$b$stage $x $yn
        rect metal1 [expr {$x - 0.3}] -40.28 [expr {$x + 0.3}] -39.02
        rect metal1 [expr {$x - 0.545}] -36.98 [expr {$x - 0.285}] [lindex $invvcc 0]
        rect metal1 [expr {$x - 0.545}] [lindex $invgnd 1] [expr {$x - 0.285}] -41.12
        set xd [expr {$x + 0.415}]
        via 1 [expr {$xd - 0.13}] -38.6 [expr {$xd + 0.13}] -37.2
        via 1 [expr {$xd - 0.13}] -41.1 [expr {$xd + 0.13}] -40.55
        rect metal2 [expr {$xd - 0.13}] -41.1 [expr {$xd + 0.13}] -34.7
        via 2 [expr {$xd - 0.15}] -35.2 [expr {$xd + 0.15}] -34.7
        lassign $gline($out) g1 g2
        rect metal3 [expr {$xd - 0.15}] -35.2 [expr {$xd + 0.15}] $g2
        gatetap2 $out $xd
        if {$stage == 0} {
            tag $in metal1 [expr {$x - 0.3}] -40.28 [expr {$x + 0.3}] -39.02
            set xoff $xd
        } else {
            rect metal2 [expr {$xoff - 0.13}] -39.8 [expr {$x + 0.02}] -39.5
            via 1 [expr {$x - 0.28}] -39.8 [expr {$x + 0.02}] -39.5
        }
    }
}
set xlast [expr {$xinv + 3.2 * 5}]
rect nwell [expr {$xinv - 1.5}] -39.525 [expr {$xlast + 1.5}] -35.3
rect nsd [expr {$xinv - 1.1}] -36.1 [expr {$xlast + 1.1}] -35.7
rect nsc [expr {$xinv - 0.8}] -35.98 [expr {$xlast + 0.8}] -35.82
hbar metal1 [expr {$xinv - 1.5}] [expr {$xright + 0.3}] $invvcc
rect psd [expr {$xinv - 1.1}] -42.55 [expr {$xlast + 1.1}] -42.05
rect psc [expr {$xinv - 0.8}] -42.38 [expr {$xlast + 0.8}] -42.22
hbar metal1 [expr {$xinv - 1.5}] [lindex $xgnd 1] $invgnd

# gate lines from their first tap to their last
foreach net $gatelines {
    set x1 [tcl::mathfunc::min {*}$gspan($net)]
    set x2 [tcl::mathfunc::max {*}$gspan($net)]
    if {$net eq "VCC"} { set x2 [expr {$xright + 0.3}] }
    if {$net eq "GND"} { set x2 [lindex $xgnd 1] }
    hbar metal2 $x1 $x2 $gline($net)
}

# VCC: gate line and inverter rail up to the lower VCC rail
vcol 2 $xright 0.3 $gline(VCC)
stack $xright [expr {[lindex $invvcc 0] + 0.3}] 0.3 1 3
rect metal3 [expr {$xright - 0.3}] [lindex $invvcc 0] [expr {$xright + 0.3}] [lindex $rail2 1]

# substrate taps under the GND buses and the GND network
set xl -125.0
lassign $xgnd xg1 xg2
foreach {tap gbus} [list $tap_c $gnd_c $tap_e $gnd_e] {
    lassign $tap t1 t2
    rect psd [expr {$xm - 4.0}] $t1 $xg2 $t2
    rect psc [expr {$xm - 3.7}] [expr {$t1 + 0.13}] [expr {$xg2 - 0.3}] [expr {$t2 - 0.13}]
    rect metal1 [expr {$xm - 4.0}] [expr {$t1 + 0.05}] $xg2 [expr {$t2 - 0.05}]
    hbar metal3 $xl $xg2 $gbus
    foreach x [list [expr {$xm - 3.6}] [expr {($xg1 + $xg2) / 2.0}]] {
        set y [expr {($t1 + $t2) / 2.0}]
        stack $x $y 0.2 1 3
        rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [lindex $gbus 0]
    }
}
rect metal4 $xg1 [lindex $gnd_e 0] $xg2 [lindex $gline(GND) 1]
foreach gbus [list $gnd_c $gnd_e] { via 3 $xg1 [lindex $gbus 0] $xg2 [lindex $gbus 1] }
vcol 2 [expr {($xg1 + $xg2) / 2.0}] 0.6 $gline(GND)
vcol 3 [expr {($xg1 + $xg2) / 2.0}] 0.6 $gline(GND)
stack [expr {($xg1 + $xg2) / 2.0}] [expr {[lindex $invgnd 0] + 0.3}] 0.3 1 4
tag GND metal3 $xl [lindex $gnd_c 0] [expr {$xl + 2.0}] [lindex $gnd_c 1]

# cascode bias above the upper VCC rail: the mirror of MDIODE, MLEG and MCASCODE as one row of
# 20/1 units in the order D C L C M C L C D, their drains on metal3 buses below

set mirror [magic::gencell_makecell sg13g2::sg13_hv_nmos w 5 l 1 nf 4 topc 1 botc 0 viagate 0]
set cap(cascode) [magic::gencell_makecell sg13g2::cap_cmim w 70 l 35]
set cap(bleed) [magic::gencell_makecell sg13g2::cap_cmim w 25 l 25]

set ym 31.0
set mpitch 7.3
set mroles {D C L C M C L C D}
proc mx {v} { global mpitch; return [expr {25.0 + ($v - 4) * $mpitch}] }
channel m 27.9 {{GND 0.6} {CBASE 0.5} {BGATE 0.5}}
set gatebar [list [expr {$ym + 2.52}] [expr {$ym + 2.9}]]
for {set v 0} {$v < 9} {incr v} {
    set x [mx $v]
    set r [lindex $mroles $v]
    place $mirror mm$v $x $ym
    set ybot [expr {$ym - 2.5}]
    foreach dx {-2.76 0 2.76} { stub m GND [expr {$x + $dx}] 0.16 $ybot }
    switch $r {
        D {
            foreach dx {-1.38 1.38} { stub m GND [expr {$x + $dx}] 0.16 $ybot }
            hbar metal1 [expr {$x - 2.91}] [expr {$x + 2.55}] $gatebar
            rect metal1 [expr {$x - 2.91}] [expr {$ym + 2.3}] [expr {$x - 2.61}] [lindex $gatebar 0]
        }
        M {
            foreach dx {-1.38 1.38} {
                rect metal1 [expr {$x + $dx - 0.15}] [expr {$ym + 2.3}] [expr {$x + $dx + 0.15}] [lindex $gatebar 0]
            }
        }
        C { foreach dx {-1.38 1.38} { stub m CBASE [expr {$x + $dx}] 0.16 $ybot } }
        L { foreach dx {-1.38 1.38} { stub m BGATE [expr {$x + $dx}] 0.16 $ybot } }
    }
}
tag IB_CASCODE metal1 [expr {[mx 1] - 2.55}] [lindex $gatebar 0] [expr {[mx 7] + 2.55}] [lindex $gatebar 1]

# substrate tap over the row, to the GND bus at the left end
set xtap [expr {[mx 0] - 3.6}]
rect psd [expr {$xtap - 0.3}] 34.6 [expr {[mx 8] + 3.3}] 35.0
rect psc $xtap 34.73 [expr {[mx 8] + 3.0}] 34.87
rect metal1 [expr {$xtap - 0.3}] 34.65 [expr {[mx 8] + 3.3}] 34.95
via 1 [expr {$xtap - 0.2}] 34.6 [expr {$xtap + 0.2}] 35.0
stub m GND $xtap 0.2 34.6

# RCASCODE from the VCC rail to the cascode base
set xrc -37.8
set yrc 27.9
place $res(cascode) rcascode $xrc $yrc
set rpad [expr {$resl(cascode) / 2.0 + 0.24}]
rect metal2 [expr {$xrc - 0.93}] 21.0 [expr {$xrc + 0.93}] [expr {$yrc - $rpad + 0.185}]
via 2 [expr {$xrc - 0.93}] 21.0 [expr {$xrc + 0.93}] [lindex $rail1 1]
set ytop [expr {$yrc + $rpad}]
via 2 [expr {$xrc - 0.9}] [expr {$ytop - 0.185}] [expr {$xrc + 0.9}] [expr {$ytop + 0.185}]
via 3 [expr {$xrc - 0.9}] [expr {$ytop - 0.185}] [expr {$xrc + 0.9}] [expr {$ytop + 0.185}]
rect metal4 [expr {$xrc - 0.3}] [lindex $bus(m,CBASE) 0] [expr {$xrc + 0.3}] $ytop
vcol 3 $xrc 0.3 $bus(m,CBASE)
reach m CBASE [expr {$xrc - 0.3}] [expr {$xrc + 0.3}]

# GND of the mirror row to the far left strap, which joins the DAC's GND buses
reach m GND $xl [expr {$xl + 2.0}]
rect metal4 $xl [lindex $gnd_e 0] [expr {$xl + 2.0}] [lindex $bus(m,GND) 1]
foreach gbus [list $gnd_c $gnd_e $bus(m,GND)] { vcol 3 [expr {$xl + 1.0}] 1.0 $gbus }

# Both capacitors lie over the DAC, below its TAIL and DUMP buses. CCASCODE is drawn as two
# 70 x 35 halves side by side, bottom plates joined between them and landed on the DAC's GND
# buses, top plates joined on TopMetal1 and reached from the cascode base strap on the left.
# CBLEED sits over the right end.

proc topvia {x y} {
    rect metal5 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
    rect via5 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect metal6 [expr {$x - 1.8}] [expr {$y - 1.8}] [expr {$x + 1.8}] [expr {$y + 1.8}]
}

set ycap -54.4
set xcc {-52.0 20.0}
foreach x $xcc half {a b} { place $cap(cascode) ccascode$half $x $ycap }
set xgap [expr {([lindex $xcc 0] + [lindex $xcc 1]) / 2.0}]
rect metal5 [expr {$xgap - 0.4}] [expr {$ycap - 18.1}] [expr {$xgap + 0.4}] [expr {$ycap + 18.1}]
foreach gbus [list $gnd_c $gnd_e] {
    vcol 3 $xgap 0.4 $gbus
    vcol 4 $xgap 0.4 $gbus
}
rect metal6 [expr {[lindex $xcc 0] + 30.0}] [expr {$ycap - 2.0}] [expr {[lindex $xcc 1] - 30.0}] [expr {$ycap + 2.0}]

set xbase2 [expr {$xbase - 1.0}]
reach m CBASE $xbase2 [expr {$xbase + 1.0}]
foreach landing [list {-0.3 0.3} $bus(m,CBASE)] {
    lassign $landing b1 b2
    stackbox $xbase2 $b1 [expr {$xbase + 1.0}] $b2 3 5
}
rect metal5 $xbase2 [expr {$ycap - 1.5}] [expr {$xbase + 1.0}] [lindex $bus(m,CBASE) 1]
topvia $xbase $ycap
rect metal6 $xbase [expr {$ycap - 1.8}] [expr {[lindex $xcc 0] - 30.0}] [expr {$ycap + 1.8}]

set xcb 85.0
set ycb -54.0
place $cap(bleed) cbleed $xcb $ycb
set xbg 115.5
set ybg -44.5
reach m BGATE [expr {$xbg - 0.3}] [expr {$xbg + 0.3}]
vcol 3 $xbg 0.3 $bus(m,BGATE)
rect metal4 [expr {$xbg - 0.3}] [expr {$ybg - 0.5}] [expr {$xbg + 0.3}] [lindex $bus(m,BGATE) 1]
via 4 [expr {$xbg - 0.3}] [expr {$ybg - 0.5}] [expr {$xbg + 0.3}] [expr {$ybg + 0.5}]
rect metal5 [expr {$xcb + 12.5}] [expr {$ybg - 0.5}] [expr {$xbg + 0.3}] [expr {$ybg + 0.5}]

lassign [lrange $xvcc 2 3] xv1 xv2
set xv [expr {($xv1 + $xv2) / 2.0}]
set yv [expr {$ycb + 4.0}]
rect metal4 $xv1 $yv $xv2 [lindex $rail2 0]
stack $xv $yv 1.0 4 5
topvia $xv $yv
rect metal6 [expr {$xcb + 11.0}] [expr {$yv - 1.8}] $xv [expr {$yv + 1.8}]

buses

select top cell
puts "output_stack bbox: [box values]"
gds write build/layout/output_stack.gds
quit -noprompt
