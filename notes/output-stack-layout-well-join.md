# output stack layout: bleed dummy joined through its n-well

## What failed

`signoff extract signoff/output_stack.toml output_stack` matched, but the lvs check of
`signoff run --only drc,lvs,pex` failed with "the device at (-69.615, 0) reaches the rest of its net
only through the well or substrate", and named a second device on the same net, an MLEG finger.

## Cause

Each bleed unit has an n-tap on both sides of its two fingers, and in the dummy units both taps are
tied on metal1 to the upper gate line, so that all terminals sit on bleed_gate. The gate lines began
0.53 um left of the first unit's centre, so the left tap of the left dummy (1.4 um from the centre)
had no metal to the line. Its finger's source reached bleed_gate only through the n-well and the
other tap. Netgen's match does not look at wells, so the extract run could not see it.

## Fix

The gate lines start 1.6 um left of the first unit, over both of its taps.
