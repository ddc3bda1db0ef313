# core layout: gm collectors open on one side

## What failed

LVS reported one layout net holding a single npn13G2 collector and another holding 16 bases and 8
rppd ends, where the schematic has MIDP and MIDN, each with 16 bases, one (parallel) gm collector and 8
diode ballasts.

## Cause

The metal4 straps that join the MID buses of the four channels were drawn from the MIDP bus of the gm
collector channel to the MIDP bus of the diode channel, on both sides. The MIDN strap therefore
stopped 0.4 um above the MIDN bus under the gm collectors, and the via3 drawn on that bus landed on a
metal4 piece of its own.

## Fix

Every strap now runs over the whole height of the channels that it joins, taken from the channel
extents rather than from one bus, so both straps have the same length and cross the same buses.
