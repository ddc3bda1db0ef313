# output stack layout: bleed mirror ratio inside the LVS tolerance

## What failed

LVS matched, but the extracted bleed reference was 2.22 um wide against the schematic's 2.2 um, so
the mirror ratio came out at 10.0 instead of 10.1.

## Cause

Every unit of the bleed row, the reference included, was drawn from one generated cell of two
1.11 um fingers, so that the reference matches its neighbours. LVS compares sizes within 1 %, and the
0.9 % of extra width passed. The simulations take the extracted netlist, so the bleed would have run
about 1 % below its 2.02 mA, and the load DC is the difference of the DAC and bleed currents.

## Fix

The reference is its own generated cell with two 1.1 um fingers, otherwise the same as the bleed
units. The extracted reference is now 2.2 um wide.
