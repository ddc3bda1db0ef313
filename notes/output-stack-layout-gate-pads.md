# output stack layout: metal2 pads on the bleed gates

## What failed

The first DRC of the output stack reported 92 M2.d errors (metal2 area under 0.144 um2), all on the
bleed row.

## Cause

Magic's MOS generator puts a via1 and a metal2 pad on every gate contact unless told otherwise. On
the 1.11/0.25 um PMOS fingers of the bleed units the pad is 0.2 x 0.29 um, 0.058 um2. The wider
devices of the core have pads large enough, so the trap did not show there.

## Fix

The bleed units, the DAC's switches, sources and reference, the steering inverters and the cascode
bias mirror are generated with `viagate 0`. Their gates are joined on metal1 (gate lines and bars),
which needs no pad on metal2.
