# output stack layout: wiring capacitance of the cascode emitter node

## What failed

The first draft of the output stack (pair and diode rows, bleed row and cascodes, before the DAC was
drawn) carried 68.9 fF of wiring on LOADP and 68.5 fF on LOADN, against the 25 fF a side that the
schematics estimate (10 fF in the vga and 15 fF between the blocks). The node's capacitance sets the
vga's HD3 term, so every femtofarad counts.

## Cause

13.4 fF of it went to TAIL. The collector connection copied from the core put metal2 across the
whole 1.85 um collector pad of every pair device, 0.25 um from the emitter's own metal2, so each of
the 28 devices on a side added about 0.4 fF between collector and emitter. Another 11.4 fF went to
the bleed source line on the same side, which ran 0.5 um beside the LOAD bus, and the generator's
metal2 on the bleed units' source and drain strips added to that.

## Fix

The collector pad is carried out on metal1 by 0.8 um and meets metal2 through two via1 cuts, with
metal2 only 0.9 um wide, so the metal2 of collector and emitter are 0.68 um apart. The LOAD buses
moved 0.9 um further from the bleed row, the metal3 stubs that cross the row became 0.4 um wide,
and the bleed units are generated without metal2 on their strips (the drain gets one via1 of its
own, the sources go sideways on metal1 to their taps).

| draft | LOADP / LOADN (fF) | to GND | to TAIL | to own bleed source | LOADP to LOADN |
|---|---|---|---|---|---|
| first | 68.9 / 68.5 | 21.9 | 13.4 | 11.4 | 7.5 |
| narrow collector metal2, buses moved | 62.4 / 62.1 | 23.4 | 10.0 | 10.0 | 6.0 |
| collector on metal1, bleed strips without metal2 | 57.7 / 57.5 | 24.1 | 7.7 | 7.9 | 5.9 |
| whole cell, commit dfa6655 | 58.7 / 58.4 | 23.8 | 7.7 | 8.6 | 6.0 |

The drafts were extracted with `signoff extract` against a schematic of the same devices; the last row
is `signoff run signoff/output_stack.toml --only drc,lvs,pex`.

## What is left

Most of the rest follows from the floorplan. Each LOAD bus is 1 um of metal4 over about 200 um (the
28 positions of a pair row and the cascodes beyond it), about 13 fF by Magic's area and fringe
coefficients. Half of each side's 28 collectors sit in the far row and cross the bleed row on 11 um
of metal3, about 0.75 fF each, 10.5 fF a side. Both sides stay equal within 0.5 %. With the
architecture's expression, where the vga term grows in proportion to the node's capacitance, the
extra 34 fF a side over the estimate on about 200 fF would cost about 1.4 dB on that term; the
chain testbenches on the extracted cell will give the real figure.
