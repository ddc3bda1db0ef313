# core layout: collector vias with no cuts

## What failed

The first GDS of the core passed DRC, but LVS found every collector of the gain_fixed pair and
diodes open: OUTP and OUTN each lacked 16 npn13G2 collectors and VCC lacked the 16 diode collectors.

## Cause

The via helper in layout/core.tcl painted both metals over the given area and the via type 0.06 um
inside it, so that the cuts are enclosed on every side. The collector pad of the kit's npn13G2 is only
0.24 um high, so the via area on it was 0.2 um high and the inset left 0.08 um, where Magic places no
cut. The metal2 strap lay over the pad with nothing joining them, which no DRC rule reports.

## Fix

The helper keeps the inset where there is room and otherwise centres a 0.2 um via area, which holds
exactly one 0.19 um cut. The collector pads now carry a row of three via1 cuts each, and LVS matches.
