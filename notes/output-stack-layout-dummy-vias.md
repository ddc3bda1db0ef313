# output stack layout: via2 cuts crowded at the DAC dummy columns

## What failed

DRC reported 8 V2.b errors (via2 space under 0.22 um) on the GND bus under the two dummy columns of
the DAC.

## Cause

In a dummy column every strip goes to GND. The switches' outer strips came down to the GND bus with
their own via2 at 2.63 um from the column centre, next to the upper source half's drain strips at
2.38 um, which land on the same bus. Their cuts stood 0.25 um apart, less than a cut width plus the
spacing. In the other columns the switch strips end on the unit's own metal2 bar and never meet the
GND bus.

## Fix

The dummy switches end on a metal2 bar like the real units, and that bar joins the half's middle
GND stub, so only the source half's stubs land on the bus.
