# output stack layout: TopVia1 areas with no cut

## What failed

The first LVS of the whole cell found the top plate of CBLEED off VCC, and cascode_base in three
pieces: the cascode bases, the top plate of CCASCODE, and RCASCODE with MCASCODE.

## Cause

Each capacitor's top plate was reached through a TopVia1 drawn as a 0.42 um square, the size of one
cut. Magic's output rule for TopVia1 places 0.42 um cuts 0.1 um inside the drawn area, so the area
must be at least 0.62 um across. The smaller area wrote no cut at all, and no DRC rule reports a
TopMetal1 pad lying on Metal5 without a via, the same trap as the core's collector vias.

## Fix

The TopVia1 areas are 0.7 um squares inside 3 um Metal5 and 3.6 um TopMetal1 pads, which gives one
cut each.
