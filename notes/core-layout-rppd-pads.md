# core layout: metal on the rppd pads

## What failed

KLayout's deck reported 19 M2.b and 19 M2.e errors (metal2 space 0.21 and 0.24 um) at the stacks
under the resistor pads, and after the first fix 8 V1.a and 488 V1.b errors (via1 size and space).

## Cause

Magic's rppd generator already puts metal2 over each pad, with a row of via1 cuts to the metal1 pad.
Our pad-to-stack pieces started 0.115 um away from that metal2, and our own via1 rows over the pads
fell on a different grid from the cell's cuts, so the two sets overlapped or stood too close.

## Fix

No via1 of our own is drawn on a resistor pad. Our metal2 overlaps the cell's metal2 pad, and the
stacks to metal3 and metal4 start at least 0.3 um beyond the pad. The branches that carry 1.5 to 6 mA
(RTP, RTN, RSP, RSN, RT, RST) leave their pads through metal2 as wide as the resistor.
