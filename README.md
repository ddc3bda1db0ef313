# emblin

emblin is a fully differential, current-mode IF amplifier chain for the forward path of a bandpass
delta-sigma converter, on IHP SG13G2 with npn13G2 HBTs. It takes a 1.6 GHz differential signal from a
200 ohm source, amplifies it by about 20 dB under a 3-bit gain code, and drives the quantiser's input pair.
Its headline figure is HD3 at 400 mVpp differential output. The input voltage becomes a current once, in a
degenerated transconductor, two Gilbert gain cells scale that current, and the output loads turn it back
into a voltage.

```
 INP/INN      ef_in        gm            gain_fixed      vga             cascode          ef_out           OUTP/OUTN
 200 ohm ---> follower --> degenerated -> diodes + pair -> diodes + pair -> common base --> R_L            --> quantiser
 (AC coupled) V->V         pair V->I      I->I, N1 = 2    I->I, N2(code)  + bleed, I->I    + follower I->V  hv PMOS pair, 2 x 200 fF
                           \__ core (drawn) ____________/ \__ output_stack (drawn) ________/
                                                                 ^ DAC 8 mA, G2..G0
 IREF 200 uA --> bias --> one 100 uA reference per block, VCM_IN = VCC - 0.1 V
```

Two cells are drawn in Magic and simulated extracted (capacitance only) in every chain testbench: the
core (gm and gain_fixed with their mirrors) and the output stack (the vga with its DAC, and the cascode
with its bleed). bias, ef_in and ef_out are still schematics with estimated wire loads.

emblin has no logic. The gain pins drive the DAC switches through inverters, so the chain has no OpenROAD
flow and no logic fault, and the specification's rows judge it on transistors.

## Results

Every chain testbench simulates both drawn cells extracted (capacitance only) inside the schematic chain.
The chain figures below come from the CI runs of commits 220c264 and d2e2621 (`.ci/run` on a fresh clone, `signoff run
signoff/emblin.toml`, SIGNOFF PASS), whose four locked corners and 20 mismatch seeds at tt are the
specification's. The figures before the output stack was drawn (commit c5e5a2e) are in doc/records.md.
The limits are the specification's.

| figure | tt | worst corner | limit | netlist |
|---|---|---|---|---|
| differential gain at 1.6 GHz, top code | 23.45 dB | 24.25 dB slow, 22.34 dB fast | 20 to 26 dB | both cells extracted |
| gain span over the eight codes | 5.73 dB | 5.34 dB cold_high | at least 3 dB | both cells extracted |
| smallest step between codes | 0.56 dB | 0.51 dB cold_high | at least 0 dB, monotonic | both cells extracted |
| HD3 at 400 mVpp out, top code | -68.9 dBc | -65.4 dBc fast | at most -60 dBc (-70 dBc stretch at tt) | both cells extracted |
| HD2 over 20 mismatch seeds (tt) | -57.7 dBc worst, -62.8 dBc median | | at most -50 dBc | both cells extracted |
| group delay at 1.6 GHz, worst code | 60.8 ps | 68.0 ps slow | at most 120 ps | both cells extracted |
| noise figure, 200 ohm source at 290 K, worst code | 9.42 dB | 9.83 dB fast | at most 12 dB | both cells extracted |
| supply power, top code | 69.0 mW | | at most 90 mW | both cells extracted |
| largest npn13G2 Vce | 1.20 V | 1.26 V slow | at most 1.5 V | both cells extracted |
| DM gain peaking, codes 0 and 7 | 0.14 dB | 0.22 dB slow | at most 1 dB | both cells extracted |
| CM gain, input pins to output pins | -10.5 dB | -10.0 dB fast | at most 1 dB | both cells extracted |
| lowest real part into any block input, the R_L node or back into the output, DM / CM | 4.86 / 1.18 ohm | 4.86 / 1.18 ohm slow | above 0 | both cells extracted, gm to gain_fixed and vga to cascode on schematic copies |
| gain from a supply ramp, transient FFT | 23.43 dB, all 7 settled code steps rise | 22.31 dB fast | 20 to 26 dB, 7 steps | both cells extracted |

The drawn output stack puts 55.8 fF a side of wiring on the cascode emitter node, against the 25 fF that
the schematic estimated, so HD3 lost about 0.5 dB: -69.4 to -68.9 dBc at tt, -66.0 to -65.4 dBc at fast
and -65.2 to -64.7 dBc at fast_low (`signoff sim benches/crossings.toml hd --corner tt,fast,fast_low` on
commit 10a3c40, run build/runs/dumpfix/chain). Two recorded layout attempts on that wiring gained 0.1 dB
and 0.01 dB, and the notes "output stack layout: wiring capacitance of the cascode emitter node" show why
this floorplan has no layout lever left. The stretch target of -70 dBc at tt and the output stack's
-65 dBc target at fast_low stay open in signoff/pending. Over the four crossing corners (`signoff sim
benches/crossings.toml codes` on the same commit) the gain runs from 22.25 dB (fast_low) to 24.33 dB
(slow_high), 1.67 dB from the top limit. The extracted netlists order the npn13G2 instances anew, so the
20 seeds at tt are new draws, and their worst of -57.7 dBc is not a before-and-after comparison. Over 100
seeds at fast (`make hd2-spread` on commit 5dd0f6e) the rms HD2 is -59.81 dBc, the median -62.82 dBc and
the worst -50.10 dBc, against -60.28 dBc rms with the output stack a schematic (other draws), so the
-62 dBc target of our own stays open (doc/records.md).

The core is also judged on its own by signoff/core.toml (SIGNOFF PASS in the CI runs of commits 220c264 and
d2e2621, with the same figures as in that of 7fea99a):
DRC and LVS clean, and four rows from the core testbench, which drives the extracted core through ef_in
from the 200 ohm source and loads it with the schematic vga and the rest of the schematic chain. Its
limits were derived from the chain rows before the core was drawn (doc/core_limits.md).

| core figure, extracted | tt | worst corner | limit |
|---|---|---|---|
| transfer from the source EMF to the core's output current at 1.6 GHz | 32.23 dB re 1 mS | 32.89 cold_high, 32.12 fast | 29.8 to 33.8 dB re 1 mS |
| its -3 dB bandwidth | 10.8 GHz | 10.3 GHz slow | at least 3.7 GHz |
| its group delay at 1.6 GHz | 26.3 ps | 28.1 ps slow | at most 81.5 ps |
| HD3 of the core's output current at the chain's 400 mVpp level | -70.9 dBc | -69.0 dBc fast | at most -65.2 dBc |
| area | 21547 um2 (116.4 x 185.0 um) | | |

The output stack is judged on its own by signoff/output_stack.toml (SIGNOFF PASS in the same CI run): DRC
and LVS clean, its layout fault caught, and six rows from its testbench, which drives the extracted stack
from the schematic ef_in and core and loads it with the schematic ef_out and the quantiser. Its limits
were derived from the chain rows before any extracted figure of the stack existed (doc/output_stack_limits.md).

| output stack figure, extracted | tt | worst corner | limit |
|---|---|---|---|
| current gain from the core's output to the R_L node at 1.6 GHz, top code | 1.63 dB | 1.73 dB slow, 1.46 dB fast | -0.8 to 3.5 dB |
| its -3 dB bandwidth | 16.1 GHz | 14.9 GHz slow | at least 3.1 GHz |
| its group delay at 1.6 GHz, worst code | 14.4 ps | 15.6 ps slow | at most 73.9 ps |
| its span over the eight codes | 5.73 dB | 5.34 dB cold_high | at least 3.01 dB |
| its smallest step between codes | 0.56 dB | 0.51 dB cold_high | at least 0.01 dB |
| HD3 of its output current at the chain's 400 mVpp level | -67.9 dBc | -65.3 dBc fast | at most -63.2 dBc |
| area | 26524 um2 (245.8 x 107.9 um) | | |

Unlocked figures of the vce and startup testbenches, at every corner, and the seed sweeps at slow,
cold_high, fast and fast_low are in doc/records.md.

The behavioural model (below) is judged by three rows of the chain's configuration. The figures come from
its testbench in the CI runs of commits 220c264 and d2e2621, and every transistor figure beside them is the chain with
both cells drawn. The model's IM3 rose by 1.3 dB at tt when it gained the in-band cubics (section Behavioural
model); the transistor two-tone run beside it at tt gives -70.45 and -69.81 dBc at 1.5/1.6 and 1.6/1.7 GHz,
so the model is 0.74 dB optimistic at most, inside the 1 dB target of our own.

| model figure | tt | worst corner | limit |
|---|---|---|---|
| the model's HD3 less the transistor chain's, magnitude | 0.09 dB | | at most 3 dB, at tt |
| the model's chain HD3 at 400 mVpp out, top code | -69.0 dBc | -65.8 dBc fast | at most -60 dBc |
| the model's two-tone IM3 across 1.5 to 1.7 GHz, 400 mVpp envelope | -70.5 dBc | -69.1 dBc fast | at most -65 dBc (stretch) |
| the model's IM3 less the transistor chain's, larger of two tone pairs, magnitude (our own) | 0.74 dB | | target 1 dB, at tt |

The datasheet (doc/datasheet.md) gives the gain and noise figure of every code, HD3 against output level,
the group delay, the power and the area at the four corners, each marked model, schematic or extracted.

## Core layout

The core (gm and gain_fixed with their mirrors and tails) is drawn by layout/core.tcl, a Magic script
that places the kit's devices in rows and joins them with straight metal. From the top down it holds
the VCC bus, the 16 gain_fixed diodes, the two rows of the 32 gain_fixed pair devices mirrored about
their shared TAIL bus, the 16 gm pair devices, the gm resistors, the gm mirror, the two rows of the
gain_fixed mirror with its tail resistors, the GND bus and the 2 pF decoupling capacitor with the input
shunts. The npn13G2 cells come from the kit's GDS library, the rppd, cap_cmim and MOS devices from
Magic's generators.

Every HBT row has 16 matched devices in a common-centroid P/N order that the right half mirrors with
P and N exchanged, and a shorted dummy at each end whose terminals are tied to its own substrate ring.
Each gain_fixed device has its ballast directly below (or above) it. The MOS tails and mirrors are rows
of 2 x 8u/1u units with the reference in the middle, the gm tails interleaved, and shorted dummy units
at the ends. LVS drops the shorted dummies.

Each row sends its terminals on metal2 stubs into a channel of horizontal metal3 buses, and each bus
runs only from its first stub to its last. In the MID and OUT channels a stub stops at its own bus. The
bus order is reversed between the two channels of a pair (diodes and gm collectors, the two base
channels, the two collector channels), so the P stubs cross the N bus in one channel and the N stubs
cross the P bus in the other, and both sides of every differential net have the same length and
crossings. In the other channels (gm emitters and bases, the mirrors) every stub crosses the whole
channel. The P and N buses are kept apart by 1.5 to 2.4 um of space and the channels by 1.6 um, with
no grounded lines between them, because a shield line beside a bus added more capacitance than the
coupling it removed. Where two channels meet, OUTN runs beside MIDN and OUTP beside MIDP, the pairs
that move in phase. The bases of the HBT pairs jog outwards so that their stubs run 1.1 um from the
emitter stubs. Vertical joints between channels are metal4 straps, P on the left and N on the right,
1.6 um apart.

Wires carry their branch currents within the kit's limits for 105 C (SG13G2 Process Specification Rev. 1.2,
section Maximum Current Densities): 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 0.4 mA per via and
1.2 mA/um of rppd width. The widest branches are the gain_fixed tail (6 mA, through 3.2 um of Metal1 and
2 um of Metal4 per side, and metal2 as wide as RT and RST), the GND bus (4 um of Metal3) and the gm tails
(1.5 mA on 1 um buses). The MID and OUT buses carry at most 1.5 mA, at the strap end, on 0.8 um.

The figures below come from the extracted layout of commit e1f2e1b, by
`signoff run signoff/core.toml --only drc,lvs,pex -j 2 --out build/runs/layout2/check` (area, wiring) and
`signoff extract signoff/core.toml core` (capacitance per net, summed from build/extracted/core.spice).
A net's capacitance is Magic's wiring capacitance, to GND and to every other net. The devices' own
capacitance is in their models.

| figure | value |
|---|---|
| DRC (KLayout, the kit's deck) | no errors |
| LVS (Magic and netgen) | match |
| size | 116.4 x 185.0 um, 21547 um2 |
| wiring capacitance, all nets | 1253 fF |
| OUTP, OUTN | 35.9 fF each, of which 16.9 fF to GND and 5.5 fF between them |
| MIDP, MIDN (gm to gain_fixed) | 63.2 / 62.6 fF, of which 30.5 / 29.5 fF to GND and 11.2 fF between them |
| EP, EN (gm emitters) | 35.0 fF each, of which 10.1 fF to their own base |
| BP, BN (gm bases) | 26.4 / 27.1 fF |

Against the schematic core, the extracted capacitance costs the chain 5 ps of group delay and 1.2 dB of
HD3 at tt (59.3 ps and -67.0 dBc in run build/runs/main/full, against 54 ps and -68.2 dBc on the schematic
core of commit 9eea13f). The notes "core layout: wiring capacitance of the signal nets" give the layout's
figures before and after the signal buses were thinned out.

![core layout](doc/core_layout.png)

## Output stack layout

The output stack (the vga with its DAC and the cascode with its bleed) is the second drawn cell,
layout/output_stack.tcl, in the manner of the core. The two vga pair rows face each other across the
cascode emitter channel, each with 24 pair devices, half of the dump quad and a dummy at each end. The
diode rows (24 devices and a dummy at each end) sit outside them, beyond the base and emitter channels
that carry INP, INN, DUMP and TAIL. The VCC rails close the vga above and below. The DAC lies under the
lower rail as one row of 15 columns, each unit column holding its TAIL and DUMP switches over its 80/2
source in two halves of four fingers. The cascode bias mirror sits over the upper rail, and both
capacitors lie over the DAC, CCASCODE as two 70 x 35 um halves.

Matching follows the same rules as the core. The pair and diode rows are ABBA orders that mirror about
the centre, the same in both rows of a kind. The dump quad takes the middle four positions of both pair
rows, with the INP and INN devices of each output sharing one centroid, and is symmetric about the
centre line with P and N exchanged. The DAC units are placed symmetrically about the middle column,
which holds bit 0, so the 1, 2 and 4 units of the bits and the six fixed units share one centroid. The
bleed row between the LOAD buses interleaves 10 units of each side (two 1.11/0.25 um fingers, each unit
in its own n-well tied to its source) in ABBA order with the reference in the middle and a dummy at each
end. The cascodes sit at the left end beside the pair rows, P above and N below. Every dummy has all its
terminals on one net (GND for the HBTs and the NMOS, bleed_gate for the bleed dummies), so LVS drops it.

LOADP runs on metal4 along the lower edge of the upper pair row and LOADN along the upper edge of the
lower one. A collector in the near row drops straight onto its bus. One in the far row passes under its
own row's bus on metal2 and crosses the bleed row on a 0.2 um metal3 line. At every position one row is
near and the other far, so both sides have the same 14 short and 14 long connections. INP, INN, TAIL and
DUMP leave the base channels on metal5 straps at the centre, which cross both LOAD buses alike.

Branch currents stay within the densities of the SG13G2 Process Specification (section Maximum Current
Densities): the DAC's TAIL bus is 2.4 um of metal4 for at most 4.3 mA on each side of its straps, the
TAIL straps 2.2 um of metal5 for 4 mA each, the DUMP strap 2.4 um for 4.3 mA, the DAC's GND buses 2 um
of metal3 for 4 mA each, and the bleed source lines 1.2 um of metal2 for 2.02 mA. The LOAD buses are
1.4 um of metal4 where the cascodes' 2 mA enter and 1.2 um up to the dump quad (2.3 mA at most over the
codes and the bias spread), and then narrow in steps of 0.7, 0.6 and 0.4 um toward the right end, where
they carry at most 1.35, 1.2 and 0.75 mA. A dump collector carries up to 0.6 mA at code 0, so its
crossing to the far bus has two via2 cuts and 0.3 um of metal3, where a pair collector (0.17 mA) has one
cut and 0.2 um.

The figures come from commit 10a3c40, by `signoff run signoff/output_stack.toml --only drc,lvs,pex -j 1`
(run build/runs/dumpfix/check, area) and its extracted netlist (capacitance per net, to GND and to every
other net).

| figure | value |
|---|---|
| DRC (KLayout, the kit's deck) | no errors |
| LVS (Magic and netgen) | match |
| size | 245.8 x 107.9 um, 26524 um2 |
| wiring capacitance, all nets | 1603 fF |
| LOADP, LOADN | 55.8 / 55.5 fF, of which 24.0 / 23.4 fF to GND and 3.6 fF between them (schematic estimate 25 fF a side) |
| INP, INN | 100.3 / 99.8 fF, of which 28.0 fF between them |
| OUTP, OUTN | 2.8 fF each |
| TAIL | 182.5 fF, of which 16.4 fF to DUMP |
| DUMP | 104.7 fF |
| stack HD3, extracted, fast / tt | -65.27 / -67.89 dBc (-65.17 / -67.80 dBc on commit a62f6dd) |

The stack HD3 comes from `signoff sim signoff/output_stack.toml output_stack --corner tt,fast` on the
extracted cell (run build/runs/dumpfix/stack). The notes "output stack layout: wiring capacitance of the
cascode emitter node" give every draft of the LOAD wiring, from the first at 68.9 fF a side to this one,
the second attempt with the bleed row out of the channel (not kept, because the mutual capacitance of the
two buses took back what the shorter crossings saved), and why the rest stays with this floorplan.

![output stack layout](doc/output_stack_layout.png)

## Behavioural model

The model in model/ describes each of the five stages (ef_in, gm, gain_fixed, vga, and the cascode with
ef_out and its loads) as y = H(f) applied to x + c3 x^3. H is tabulated from AC on a 10 MHz grid from
10 MHz to 6 GHz, past three times the band, and c3 is complex and referred to the stage's input. The
stage also carries its own noise referred to its input. The cascade (model/cascade.py) gives the chain's
HD3 at any output level, two-tone IM3 at 2 f1 - f2 and 2 f2 - f1 for every pair of tones on a 20 MHz grid
across the band, the noise figure by Friis's sum against 200 ohm at 290 K, and the group delay and its
ripple. The formulas stand beside the code.

The fits come from one deck, benches/model.sp, which is the chain with a 0 V probe at every current port,
so each stage is driven by the block before it and loaded by the block after it. Because the drawn core
has no break between gm and gain_fixed, the deck has their schematic cells with the extracted capacitance
of the drawn core's nets between them and of its outputs. Each code gets an AC sweep and a `.noise` run
whose per-device noise is summed by block (measure/noise.py). The top code then gets a transient at
400 mVpp out (4 cycles after 10 ns, the step held to T/256 and reltol at 1e-5), and each stage's cubic comes
from the complex third harmonics of its input and output after its own H(3f) is divided out:
c3 = 4 (Y3 / H(3f) - X3) / X1^3. A second transient at twice the amplitude fits each cubic again from its
third harmonic and checks that it keeps the phase of the first (notes "model: the sign check of ef_out" says
why the compression of the fundamental cannot serve as that check). The same two runs give each stage a
second, in-band cubic from the compression of its fundamental between them, which the two-tone IM3 uses.
It differs from the third-harmonic one where a stage has memory ahead of its nonlinearity: in ef_out by
about 100 degrees, which made the model's IM3 up to 2 dB optimistic at tt (notes "model: two-tone IM3
against the transistor chain"). When the second run's output is not
twice the first within 2 % (a chain that compresses, as under the model fault), the check is left out and
printed as 0 of 0 with the level ratio, and the model's figures still stand. The noise split takes a device's noise
only under its whole name, from the deck's own listing of its devices. The testbench (benches/model.py) then runs the hd, codes and noise decks
on the chain with both drawn cells, and prints the model's figures beside the transistors'. At tt it also
runs a transistor two-tone deck (benches/twotone.sp) at the tone pairs 1.5/1.6 and 1.6/1.7 GHz, 100 mV peak
each at the output, and prints the model's IM3 less the chain's at each pair and the larger magnitude as
im3_error_db, a figure of our own with a target of 1 dB.

The model sets the chain's HD3 on the vga, whose nearly imaginary cubic comes from the capacitance of its
collector node under the log swing of the cascode emitters (notes "model: the cascade against the
transistor chain"). A narrower bleed, tried for the -70 dBc stretch target, gained 0.6 to 0.8 dB and was
not taken (notes "HD3 stretch at tt: a narrower bleed").

## Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, rebuilds and runs
against the row that must catch it. Each patch begins by saying that it is a deliberate test bug.

| fault | configuration | slip | caught by |
|---|---|---|---|
| dac_weights_swapped | signoff/emblin.toml | the gain pins G1 and G2 exchanged at the inputs of the DAC bit inverters, so bit 1 steers four units and bit 2 two | gain_monotonic |
| gain_fixed_ballast_length | signoff/emblin.toml | the gain_fixed pair's ballast drawn at 18.5 um instead of 1.85 um, so the diodes no longer cancel the pair's exponential | hd3_model, the model's HD3 |
| pair_collector_swapped | signoff/core.toml | one gain_fixed pair collector strapped to the other output in the layout | lvs |
| dac_unit_unstrapped | signoff/output_stack.toml | the lower source half of one bit-2 DAC unit left off the unit's node in the layout | lvs |

The ballast slip is in a cell that the chain testbenches simulate only as the drawn core, so the model's
fit deck, which has the schematic gain_fixed, is what sees it. The model testbench on patched copies of
commit 6bf95ed gave -47.9, -50.9, -46.7 and -47.3 dBc at tt, slow, fast and cold_high with this slip. Of the
other slips tried, a pair ballast at four times its length reached -59.7 dBc at tt and -61.1 dBc at slow,
and the diodes' ballast at a tenth -61.7 dBc at tt, both too close to the limit to be relied on.

## Commands

| command | what it does |
|---|---|
| `make` | sets up the Python environment (build/venv), netlists the schematics into build/xschem and characterises the chain at typical with `signoff sim`, printing every figure of every testbench |
| `make test` | runs the measurement code's pytest cases, then `signoff run` on every configuration in signoff/, and prints signoff/pending |
| `make layout` | draws the core and the output stack with Magic (layout/core.tcl, layout/output_stack.tcl) into build/layout/core.gds and build/layout/output_stack.gds and adds the EXTBlock layer over their rppd resistors (layout/extblock.py) |
| `make layout-png` | renders doc/core_layout.png and doc/output_stack_layout.png from those files with KLayout (layout/layout_png.py) |
| `make crossings` | runs the shortest testbenches at the corners that the specification's ranges allow beyond the locked four (benches/crossings.toml) |
| `make vce-seeds` | runs the hd testbench with the 20 mismatch seeds at slow, cold_high, fast and fast_low (`SEED_CORNERS` picks fewer, `JOBS` limits the cores) |
| `make hd2-spread` | runs the hd testbench with 100 mismatch seeds at fast and prints the rms, median and worst of their HD2 (measure/spread.py) |
| `make area-replay` | replays the npn13G2 areas of chosen seeds of such a run on one block at a time (measure/replay.py), with `RUN`, `CORNER` and `SEEDS` |
| `make datasheet` | runs the model, codes, noise and power testbenches at the four locked corners and HD3 at five output levels at tt (benches/datasheet.toml), then generates the datasheet's PNGs in doc/ with doc/plots.py |

Each testbench has a CPU budget a corner (one thread, this machine), so that CI's simulations stay well
inside 120 CPU minutes now and 180 once the power-down testbenches and three more drawn blocks are added.
The measured column is one `signoff sim signoff/emblin.toml BENCH -j 1` (or `-j 3`) over the corners and
seeds that CI runs, timed with /usr/bin/time on an otherwise idle machine: ac to startup on commit fce9637,
hd, function and model on commit 1817750 (build/runs/cpu).

| testbench | runs in CI | measured, all runs | budget |
|---|---|---|---|
| ac | 4 corners | 0.25 CPU min | 0.2 min a corner |
| codes | 4 corners, 4 more under the DAC fault | 1.5 CPU min | 0.5 min a corner |
| noise | 4 corners | 1.5 CPU min | 0.5 min a corner |
| power | tt | 0.16 CPU min | 0.2 min |
| vce | 4 corners | 3.5 CPU min | 1.2 min a corner |
| stability | 4 corners | 6.1 CPU min | 2 min a corner |
| startup | none (no row uses it) | 0.6 CPU min | 0.3 min a corner |
| hd | 4 corners and 20 seeds at tt | 9.5 CPU min | 0.5 min a run |
| function | 4 corners | 1.8 CPU min | 0.6 min a corner |
| model | 4 corners, 4 more under the model fault | 9.8 CPU min | 3.5 min at tt, 3 min at the others |

The budgets add up to about 60 CPU minutes for signoff/emblin.toml with its two faults. `make signoff`
prints the CPU time of each configuration's run and their sum, which includes the extractions, DRC, LVS
and fault builds.

CI (`.ci/run`) installs what the build needs and runs `make test`. On a fresh clone of commit d2e2621 beside
the project's shared folder, with an empty HOME and nothing else running on this machine's 8 cores, it
took 16 min 56 s and 72 CPU minutes (user and system time of the whole run, builds and pytest included),
of which the three sign-off runs took 71.9 (core 5.2, emblin 59.0, output stack 7.7), as `make signoff`
printed. pytest passed its 239 cases, then `signoff run` gave SIGNOFF PASS on signoff/core.toml (the
layout fault caught), on signoff/emblin.toml (all 17 rows met at every corner, the DAC and the model
faults caught; the spec group took 459 s and the faults 295 s) and on signoff/output_stack.toml (DRC and
LVS clean, its six rows met, its layout fault caught), then the open items were printed. A clean-clone
run of commit 220c264 the hour before, whose testbenches differ only in the text of the bench source,
gave the same figures in 14 min 23 s and 60.3 CPU minutes of sign-off runs, so the CPU time scatters by
about 20 % from one idle run to the next (the hd deck at tt took 19.7 and 21.7 CPU seconds on the two
texts run side by side). The clean-clone run of commit 7fea99a, before the hd, function and model decks
were made cheaper, took 25 min 39 s and 145 CPU minutes (notes "hd testbench: cost of the deck", "Chain
function testbench: codes read before they settle" and "model: two-tone IM3 against the transistor
chain").

## Tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off command, installed on the machine. It runs every testbench at every corner and under mismatch and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. |
| ngspice 45 | every simulation, with the kit's OSDI models |
| xschem | the leaf cells' schematics, netlisted with the kit's rc file through `xschemrc` |
| IHP SG13G2 kit | under `$PDK_ROOT/ihp-sg13g2` |
| Python 3 with numpy, scipy, pytest and matplotlib | the measurement code in measure/ and the model in model/, installed from PyPI into build/venv |
| make, patch, rsync | the build, and signoff's planted faults |
| Magic | the core layout, in batch mode with the kit's magicrc |
| KLayout's Python module (`$PYTHON_EXE`) | the EXTBlock fix-up of the core GDS and its picture |

## Design conventions

- Every npn13G2 that must match is a separate instance (xschem vector instances), because copies made
  with `m` share one mismatch draw. No subcircuit of our own carries `m=`.
- MOS junction areas and perimeters are left at zero in the schematics, so the kit's model wrapper
  computes them from w and ng as a pre-layout estimate.
- Nets between blocks and long nets inside blocks that are not drawn carry estimated wire capacitance
  (the kit's `cparasitic`, 10 to 20 fF). The core has none, because its extraction gives them.
- Each block receives one 100 uA reference from the bias block and mirrors it to its own tails. The DAC
  and the bleed references share one PMOS mirror family.
- Testbenches drive the chain from an ideal differential sine behind 2 x 100 ohm and 2 x 2 nF, load it
  with the quantiser model (an sg13_hv_pmos pair with a 200 uA mirror tail, 2 kohm drains and 200 fF of
  cap_cmim on each gate), sink 200 uA from IREF with 1 Mohm in parallel, and drive the gain pins through
  1 kohm.
- The testbenches that start from a supply ramp couple the source through less, because the input pins
  self-bias through about 3 kohm and 2 nF would take some 30 us to charge: 2 pF in the function testbench
  and 20 pF in the start-up testbench. The chain's start-up keeps its npn13G2 devices within 1.5 V of Vce
  with a 1 us supply ramp and at most 20 pF of input coupling, the case that the start-up testbench runs;
  the datasheet's operating conditions (row "input coupling at power-up") say why a coupling that only
  charges within the ramp is not enough.
- Every simulation has `rshunt=1e8` (10 nA at 1 V from every node to ground), which the mismatch seeds at
  fast need for their operating point.
- Gain is taken from the source EMF to OUTP - OUTN. The noise figure is taken against the source's
  200 ohm at 290 K whatever the corner temperature; the source resistors are noiseless in `.noise` and
  their noise is added back in the post step.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one xschem schematic and symbol per block: bias, ef_in, gm, gain_fixed, core (gm and gain_fixed), vga, dac, cascode, ef_out |
| top/emblin.spice | the top subcircuit `emblin INP INN OUTP OUTN G2 G1 G0 IREF VCC GND` |
| benches/ | plain ngspice testbenches and their shared includes (source, quantiser load, reference, gain pins), and the model testbench (model.py with its deck model.sp) |
| measure/ | the raw-file reader, the harmonic extractor, the picks, the per-device noise split and the post steps of the testbenches |
| model/ | the behavioural model: a stage (stage.py), its fits (fit.py) and the cascade (cascade.py) |
| tests/ | pytest cases, self-made inputs in tests/cases/, planted faults in tests/faults/ |
| layout/ | the Magic script of the core, the EXTBlock fix-up and the script that draws its picture |
| signoff/ | the sign-off configurations (emblin.toml for the chain, core.toml for the drawn core), the copy of the locked rows and the list of open items |
| doc/ | the datasheet with its plots and their generator (plots.py), the design review of the architecture, and the records of runs made outside CI |
| notes/ | one short note per design failure met, with its cause and fix |
