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

## Attempt on the LOAD buses

With the whole stack drawn, LOADP and LOADN carried 58.7 / 58.4 fF of wiring and the stack's own
testbench gave -65.17 dBc HD3 at fast. We took the LOAD wiring down once more without touching the
floorplan. Three changes were kept:

- Each LOAD bus keeps its outer edge along its pair row and narrows from the channel side toward the
  right end, where it carries less (steps below). Narrowing from the channel side also shortens every
  crossing of the other side under it.
- A far collector now passes under its own row's bus on 0.4 um metal2 and crosses the channel on a
  0.2 um metal3 line, with 0.4 um pads only at the via2 and via3. Before, the 0.4 um metal3 ran under
  the other side's metal4 for the full bus width, which gave most of the coupling between LOADP and
  LOADN.
- The bleed drain straps are 0.2 um of metal4 instead of 0.4 um, for the 0.2 mA of a unit.

| bus segment (x, um) | width (um) | highest current (mA) |
|---|---|---|
| cascodes to the first pair collector (-112 to -84.8) | 1.4 | 2.0 (2.2) |
| to 11, past the last dump collector | 1.0 | 2.1 (2.3) |
| 11 to 33 | 0.7 | 1.2 (1.35) |
| 33 to 66 | 0.6 | 1.1 (1.2) |
| 66 to the last tap | 0.4 | 0.7 (0.75) |

The currents are the largest flow along each segment over codes 0, 3 and 7, taking the emitter
current of the pair devices (TAIL) and of the dump devices shared equally within each set. The first
figure is for 4 mA a side with 2 mA from the cascode, the one in parentheses the largest over 3.6 to
4.5 mA a side with 1.6 to 2.2 mA from the cascode. The 1 um segment at 2.1 mA is as it was before.
Note that the dump quad pulls up to 0.5 mA per collector at code 0, so the bus cannot narrow before
it.

Every draft was built with `make layout`, extracted with
`signoff extract signoff/output_stack.toml output_stack`, and summed over the Cw elements on loadp and
loadn of build/extracted/output_stack.spice. The figures are in fF, LOADP / LOADN.

| draft | total | to GND | to own bleed source | to TAIL | LOADP to LOADN | to bleed_gate | to other bleed source | to DUMP | kept |
|---|---|---|---|---|---|---|---|---|---|
| before, commit a62f6dd | 58.7 / 58.4 | 23.8 / 23.1 | 8.6 / 8.5 | 7.7 / 7.9 | 6.0 | 3.1 / 3.0 | 2.9 / 2.8 | 1.5 / 1.5 | |
| crossings on 0.2 um metal3 | 57.6 / 57.3 | 23.9 / 23.2 | 8.3 / 8.2 | 7.7 / 7.9 | 5.6 | 3.0 / 2.9 | 2.6 / 2.5 | 1.5 / 1.5 | yes |
| and both buses 0.5 um all along (too narrow for 2 mA, for scale only) | 53.3 / 53.2 | 22.9 / 22.3 | 7.6 / 7.6 | 7.3 / 7.6 | 4.0 | 3.0 / 2.8 | 2.5 / 2.4 | 1.4 / 1.4 | no |
| tapered buses, far collectors under their own row's bus on metal2, commit d6d1ea8 | 54.7 / 54.5 | 23.7 / 23.1 | 8.0 / 7.9 | 7.5 / 7.7 | 3.3 | 3.0 / 2.9 | 2.6 / 2.6 | 1.5 / 1.5 | yes |
| and the buses 0.2 um nearer the channel | 54.8 / 54.6 | 23.7 / 23.1 | 8.2 / 8.1 | 7.3 / 7.6 | 3.3 | 3.0 / 2.9 | 2.7 / 2.7 | 1.5 / 1.5 | no |
| and the channel crossings on metal5 | 55.3 / 54.7 | 24.1 / 23.4 | 7.2 / 7.1 | 7.6 / 7.9 | 5.0 | 2.8 / 2.7 | 2.0 / 1.9 | 1.5 / 1.5 | no |
| bleed drain straps 0.2 um, commit 7225417 | 54.5 / 54.3 | 23.7 / 23.1 | 7.9 / 7.8 | 7.5 / 7.7 | 3.3 | 3.0 / 2.9 | 2.6 / 2.6 | 1.5 / 1.5 | yes |
| last steps 0.6 and 0.4 um for the current, commit c564a90 | 54.6 / 54.3 | 23.8 / 23.2 | 7.9 / 7.8 | 7.5 / 7.7 | 3.3 | 3.0 / 2.9 | 2.6 / 2.6 | 1.5 / 1.5 | yes |
| first step 1.2 um, for up to 2.3 mA up to the dump quad, commit 5ddb98f | 55.5 / 55.2 | 24.0 / 23.4 | 8.1 / 8.0 | 7.6 / 7.8 | 3.5 | 3.0 / 2.9 | 2.7 / 2.7 | 1.6 / 1.6 | yes |

Both sides stay equal within 0.6 %. The cascode base (1.5 fF a side) did not move. The other nets
stayed where they were: INP and INN 100.2 / 99.7 fF (100.3 / 99.8 before), TAIL 182.3 fF (182.6),
DUMP 104.6 fF (104.6), and all wiring 1601.5 fF (1606.9).

The metal5 crossings lowered the couplings to the bleed nets by 1.5 fF, but their via pads sit 0.3 um
from the other side's bus and added 1.7 fF between LOADP and LOADN, and their fringe to the substrate
is no smaller than that of 0.2 um metal3. The two crossings a side at the dump quad stay on metal3 in
every draft, because the centre straps leave no room for metal5 there. Moving the bleed source lines
nearer the bleed row is not possible, because they would run over the reference unit's metal2.

The stack's own testbench, run on the extracted cell, gave:

| corner | stack HD3 before (a62f6dd) | stack HD3 after (c564a90) |
|---|---|---|
| fast | -65.17 dBc | -65.29 dBc |
| tt | -67.80 dBc | -67.92 dBc |

The "before" figures come from `signoff sim signoff/output_stack.toml output_stack --corner fast,tt`
on the GDS of commit a62f6dd, the "after" ones from
`signoff sim signoff/output_stack.toml output_stack --corner fast` and `--corner tt` on commit
c564a90. With about 200 fF of devices a side, 4.1 fF less wiring is 1.6 % off the node and should be
worth about 0.14 dB. The runs show 0.12 dB at both corners. The chain testbenches were not run on
that layout. The first step of the taper then went back from 1.0 to 1.2 um, because up to the dump
quad a bus carries up to 2.3 mA over the codes and the bias spread, which cost 0.9 fF a side.

## Why the rest stays

The part to GND (23.8 fF a side) is fringe and follows the length of the wiring, not its width or
metal. With Magic's coefficients for this kit a 100 um line over bare substrate is 6.8 fF on 1 um of
metal4, 6.3 fF on 0.5 um of metal4 or on 1 um of metal5, 6.5 fF on 0.2 um of metal3, and 11.8 fF as
0.5 um of metal4 and metal5 stacked. So the 200 um bus gives about 13 fF and the 14 crossings of 10 um
about 9 fF, whatever they are drawn in. A bus on metal5 would also have to drop to metal4 under the
centre straps and would save at most 1 fF a side, and TopMetal1 has more fringe than metal4, so
neither was drawn. A grounded shield only moves fringe to GND. The part to TAIL, about 0.3 fF per
pair device, comes mostly from inside the kit cell, where the collector pin lies 0.24 um from the
emitter's metal.

Going much further needs a new floorplan. The crossings are set by the 11 um between the two pair
rows' collectors, that is by the bleed row in the channel. Joining two neighbouring far collectors
before they cross would save one crossing for 6.3 um of jog beside the other side's bus. That was not
tried, because the far positions do not pair up alike on the two sides (the N side has seven pairs,
the P side four pairs, a run of three at the dump quad and three singles), so P and N would no
longer be equal.

## Attempt 2: the bleed row out of the channel

The second attempt changed the floorplan. The bleed row, with its 20 units, the reference, the
dummies, the gate lines and the source lines, left the channel between the two pair rows, so that
the pair rows could come closer and the channel held only the two LOAD buses. The layout is commit
971d790 and it was not kept (below).

### What was drawn

The pair rows stand 8.6 um apart instead of 14 um, and the LOAD buses keep their outer edges
1.4 um inside the rows' centres. The bleed sits in two rows that carry the pair rows on past
their right end, each unit directly under a LOAD bus. Each row holds five units of each side
between two dummies (upper row P N N P P N N P P N, lower row the same reversed), so both sides
share one centroid, and the reference sits on that centroid in the channel. The two rows stand
a quarter pitch either way of the slot centres, which keeps the crossings of one column apart,
and the two halves of the rows stand 3.9 um further apart to clear the reference's well. A unit
under its own side's bus takes its drain straight up through a via stack. A unit under the other
side's bus crosses the channel like a far collector. The gate lines (metal1) and the source
lines (metal3) run on the outer side of each row, the source lines of the two rows are joined on
metal4 beyond the right end, and RSOURCEP and RSOURCEN sit there between the lines and the VCC
rails. The reference's source, drain and gate leave on metal2 through the gap in the rows, to
RSOURCEREF above and RLEVEL below, so each bus is crossed by two of its lines. The units have gate
contacts on the outer side only (`topc 1 botc 0`), because the bare contacts under the bus failed
the metal1 area rule and a bar over them added 0.9 fF to bleed_gate. A first draft had the bleed
units beside the buses, in line with the pair rows, each drain dropped onto its bus on metal2.

With the cascodes feeding the buses from the left and the bleed from the right, a bus carries most
near its ends. The table gives the steps of the taper with the largest flow along each, over codes
0 to 7, 3.6 to 4.5 mA a side, 1.6 to 2.2 mA from the cascodes and 1.8 to 2.3 mA from the bleed.
An operating point of the extracted stack testbench at codes 0, 3 and 7 and the eight corners of
the specification and of benches/crossings.toml gave 1.90 to 2.05 mA from the cascodes and 1.99 to
2.05 mA from the bleed a side, within that range.

| bus segment (x, um) | width (um) | highest current (mA) |
|---|---|---|
| cascodes to -59 | 1.1 | 2.20 |
| -59 to -34 | 0.95 | 1.89 |
| -34 to 15, over the dump quad | 0.8 | 1.58 |
| 15 to 40 | 0.85 | 1.70 |
| 40 to 66 | 1.0 | 2.00 |
| 66 to 107.4, past the first bleed column | 1.15 | 2.30 |
| 107.4 to 123.9 | 1.05 | 2.07 |
| 123.9 to 148.2 | 0.7 | 1.38 |
| 148.2 to the last bleed tap (163.5) | 0.4 | 0.69 |

The far crossings of the dump collectors carry up to 0.6 mA at code 0 (0.54 mA nominal), so in
attempt 2 they have two via2 cuts and a 0.3 um metal3 line. The landed layout had one cut and
0.2 um, which allow 0.4 mA, and takes the same crossing since (notes "output stack layout: current
in the dump collectors' crossings").

### Capacitance

Every draft was built with `make layout`, extracted with
`signoff extract signoff/output_stack.toml output_stack`, and summed over the Cw elements on loadp
and loadn of build/extracted/output_stack.spice, LOADP / LOADN in fF. The last column adds the
mutual capacitance a second time, because the differential signal sees it twice.

| draft | total | to GND | to own bleed source | to TAIL | LOADP to LOADN | to bleed_gate | to other bleed source | to DUMP | total and LOADP to LOADN again |
|---|---|---|---|---|---|---|---|---|---|
| before, commit 5dd0f6e | 55.5 / 55.2 | 24.0 / 23.4 | 8.1 / 8.0 | 7.6 / 7.8 | 3.5 | 3.0 / 2.9 | 2.7 / 2.7 | 1.6 / 1.6 | 59.0 / 58.7 |
| bleed rows beside the buses, drains dropped onto them, pair rows 9.6 um apart | 51.8 / 51.7 | 26.4 / 26.1 | 3.8 / 3.8 | 7.4 / 7.4 | 7.3 | 1.4 / 1.5 | 0.4 / 0.4 | 1.4 / 1.4 | 59.1 / 59.0 |
| and the pair rows 8.6 um apart, far straps 0.2 um | 50.8 / 50.7 | 24.9 / 24.6 | 3.8 / 3.8 | 7.4 / 7.4 | 7.7 | 1.4 / 1.5 | 0.4 / 0.4 | 1.4 / 1.4 | 58.5 / 58.4 |
| bleed units under the buses, commit 971d790 | 49.7 / 49.4 | 23.9 / 23.7 | 3.4 / 3.4 | 7.4 / 7.4 | 7.2 | 1.5 / 1.5 | 1.1 / 1.0 | 1.4 / 1.4 | 56.9 / 56.7 |

The other nets of attempt 2: cascode base 1.6 fF a side, INP and INN 1.4 fF a side, OUTP and OUTN
0.7 fF, the reference's nets 0.1 fF. INP and INN carry 99.4 / 98.9 fF in all, TAIL 180.5 fF,
DUMP 103.7 fF and all wiring 1555.4 fF.

The spacing of the pair rows was swept on the first draft (0.4 um far straps). The mutual
capacitance grows as the buses come closer and the crossings shrink, and the sum is flat between
8 and 8.6 um (LOADP, fF):

| pair rows apart (um) | total | LOADP to LOADN | total and LOADP to LOADN again |
|---|---|---|---|
| 7.6 | 50.4 | 8.8 | 59.1 |
| 8.0 | 50.5 | 8.3 | 58.8 |
| 8.6 | 50.9 | 7.8 | 58.7 |
| 9.6 | 51.8 | 7.3 | 59.1 |
| 11.0 | 53.5 | 7.0 | 60.5 |
| 12.5 | 56.0 | 6.3 | 62.3 |

The same sweep on attempt 2, with the labelled extraction below and before the gate contacts
moved to the outer side, gave 56.8, 56.6 and 56.7 fF at 8.0, 8.6 and 9.2 um.

### Results

DRC (KLayout, the kit's deck) found no errors and LVS matched on commit 971d790
(`signoff run signoff/output_stack.toml --only drc,lvs,pex -j 1 --out build/runs/a2/check`). The
cell grew from 26524 um2 to 30976 um2 (302.2 x 102.5 um). The dac_unit_unstrapped fault, with its
hunk moved to the new line numbers, was still caught
(`signoff run signoff/output_stack.toml --only faults -j 1 --out build/runs/a2/faults`).

The stack's own testbench on the extracted cell,
`signoff sim signoff/output_stack.toml output_stack --corner fast` and `--corner tt`, each in a copy
of the worktree at the draft named (runs build/runs/a2/base_stack_*, v1_stack_* and v2_stack_*):

| corner | before, commit 5dd0f6e | pair rows 8.6 um apart, bleed rows beside the buses (not committed) | commit 971d790 |
|---|---|---|---|
| fast | -65.27 dBc | -65.26 dBc | -65.28 dBc |
| tt | -67.90 dBc | -67.89 dBc | -67.91 dBc |

The chain with both cells extracted,
`signoff sim benches/crossings.toml hd --corner tt,fast,fast_low --samples 0`, in the same copies
(runs build/runs/a2/base_chain and v2_chain):

| corner | before, commit 5dd0f6e | commit 971d790 |
|---|---|---|
| tt | -68.91 dBc | -68.92 dBc |
| fast | -65.41 dBc | -65.41 dBc |
| fast_low | -64.67 dBc | -64.67 dBc |

The attempt does not pay. The plain sum fell by 5.8 fF a side, but the mutual capacitance doubled,
so the load that the differential signal sees fell by only 2.0 fF a side, and HD3 did not move by
more than 0.01 dB at any corner, for a cell 17 % larger. The script went back to the floorplan of
5dd0f6e in commit a17ebef.

### Why it does not pay

We split the wiring by part on copies of the script with labels on the two buses, extracted by
Magic with the settings of `signoff extract` but without the match (LOADP, total and the mutual
capacitance again). The attempt 2 rows are the draft before the gate contacts moved to the outer
side, which ended 0.4 fF higher:

| part | fF |
|---|---|
| pair rows and cascodes with the 11 um channel, bleed row left out | 46.4 |
| the same with the bleed row, as landed | 59.0 |
| pair rows and cascodes 8.6 um apart, no bleed | 42.8 |
| and the buses carried over the bleed units, drains open | 47.3 |
| and the five drains under their own bus joined | 51.3 |
| and the five that cross the channel | 56.6 |

So the narrow channel saves 3.6 fF a side, and the bleed array costs 13.8 fF against 12.6 fF for
the row in the channel. Most of what the old row put on the bleed nets was the inner fringe of the
buses, which goes to the substrate or to the other bus once the bleed lines are gone. A bleed
unit's own drain strip carries 0.28 fF before any wiring (0.18 fF to its source and 0.08 fF to
its gate, from a unit extracted alone), so the 20 units cost about 2.8 fF a side wherever they
stand, and the bus has to reach them. In the narrow channel two 100 um buses of 1 um metal4 4 um
apart have 1.24 fF between them and 5.0 fF each to ground, against 6.8 fF for a bus alone, so
the mutual capacitance, counted twice, eats what the shorter crossings save. To save 5 fF a side,
the bleed array would have to cost under 11 fF with the narrow channel, of which its drain strips
alone take 2.8 fF and the bus that reaches them about 4.5 fF.

## Why there is no third attempt

What HD3 sees is the differential load, the total plus the mutual capacitance again. Attempt 1 took
it from 64.7 to 59.0 fF a side and gained 0.1 dB at tt and fast and 0.2 dB at fast_low in the
chain. Attempt 2 took off 2 fF more and gained nothing that the runs resolve. At fast_low the chain
misses the -65 dBc target by 0.34 dB, which at attempt 1's rate would need 10 to 20 fF off the
59 fF. What is left cannot give that much. The 24 fF to GND is fringe set by the length of the
buses, the 7.6 fF to TAIL lies inside the kit's npn13G2 cell, and attempt 2 showed that the bleed
drains cost as much wherever they stand. So the layout of this floorplan has no lever left, and
the next one is the circuit, the degeneration D raised with the gain taken back from the DAC
current, which the model scans before the cells are drawn again. The fast_low target and the
stretch row stay open with their best figures.
