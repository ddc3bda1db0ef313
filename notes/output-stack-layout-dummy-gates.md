# output stack layout: DAC dummy gates left open

## What failed

LVS found two lv NMOS classes more in the layout than in the schematic, each with its source and
drain on GND and its gate on a net of its own, at the two dummy columns of the DAC.

## Cause

The gates of a dummy column's two source halves share a metal1 bar, which is tied to the outer
source strip by a short metal1 piece. The bar was drawn from 4.6 um left of the column centre and
the tie ended at 4.61 um, so the two shapes were 10 nm apart. The gates floated, and a dummy with
an open gate is no shorted dummy, so the match kept it.

## Fix

The dummy's bar starts at the outer edge of the strip (4.91 um), so it overlaps the tie. All four
terminals of every dummy unit are now on GND and LVS drops them.
