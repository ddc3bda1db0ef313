# core layout: unequal coupling of the P and N buses

## What failed

The first extraction of the core gave OUTP 74 fF and OUTN 62 fF of wiring capacitance, and 55 fF
from MIDP to MIDN, although every stub and strap of the two sides has the same length and crossings.

## Cause

Each channel held its P and N buses 0.4 um apart, and channels stood 0.4 um apart too. The bus at the
edge of a channel then coupled to the bus of the next channel, and which side that was depended on the
order of the buses: OUTP lay next to MIDP under the lower gain_fixed row and next to MIDN under the
diode row, while OUTN had no such neighbour. Between P and N of one channel the 113 um parallel run
gave most of the 55 fF.

## Fix

A 0.5 um GND line now separates the P and N buses in every gain_fixed and gm channel, and each OUT
and MID bus has the same count of GND neighbours on both sides, counted over all of its channels. In
the gm emitter and base channel the order is BP, EP, GND, EN, BN. The extraction now gives 87.7 fF on
both OUTP and OUTN and 130.9 / 130.2 fF on MIDP / MIDN, with 5.9 and 8.2 fF between P and N. The
total per side grew, because most of it is now to GND. The load that the differential signal sees (the
part to GND plus twice the P to N part) went from 136 to 110 fF on MIDP and from 72 to 78 fF on OUTP,
and the two sides are now equal within 1 %. The cost is 8.6 um of height.
