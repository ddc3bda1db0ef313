# Records outside CI

These runs are too long for CI or cover corners that the locked rows do not name. The first section is on
the chain as it stands, with the core and the output stack drawn and extracted (capacitance only) inside
the schematic chain. The later sections are earlier runs, kept because the design review and the notes refer
to them, and each names its commit. Failures are listed here too.

## Cheaper testbench decks, settled code steps and the model's two-tone IM3

The chain is as in the next section. The hd, function and model decks were made cheaper, each against its
own before and after on the same extracted netlists, and the function testbench now reads each code once it
has settled. The runs are in the notes named below, and every figure is from the chain with both cells
extracted.

hd testbench (notes "hd testbench: cost of the deck"): 5 cycles of settling and a 4-cycle window at
128 points a cycle in place of 10 ns and 16 cycles at 256. `signoff sim` on commit 4bbb75f against cd882bf:

| run | HD3 before | HD3 | HD2 before | HD2 |
|---|---|---|---|---|
| tt | -68.904 dBc | -68.892 dBc | -93.385 dBc | -93.426 dBc |
| fast | -65.397 dBc | -65.377 dBc | -91.883 dBc | -91.908 dBc |
| slow | -71.239 dBc | -71.241 dBc | -94.650 dBc | -94.698 dBc |
| cold_high | -68.915 dBc | -68.901 dBc | -93.960 dBc | -94.023 dBc |
| fast_low | -64.658 dBc | -64.638 dBc | -91.350 dBc | -91.382 dBc |
| slow_high | -72.610 dBc | -72.612 dBc | -95.404 dBc | -95.440 dBc |

Over the 20 seeds at tt HD3 moved by at most 0.016 dB and HD2 by at most 0.019 dB; the worst seed is still
seed 15 at -57.67 dBc.

Function testbench (notes "Chain function testbench: codes read before they settle"): settled gains of
`signoff sim signoff/emblin.toml function --corner tt,slow,fast,cold_high` on commit 1d3e612.

| corner | code 0 | code 3 | code 4 | code 7 | steps up | worst settling to 0.1 dB | deepest dip |
|---|---|---|---|---|---|---|---|
| tt | 17.65 dB | 20.76 dB | 21.60 dB | 23.43 dB | 7 | 2.81 ns | 5.68 dB |
| slow | 18.78 dB | 21.75 dB | 22.55 dB | 24.23 dB | 7 | 3.28 ns | 5.53 dB |
| fast | 16.26 dB | 19.49 dB | 20.36 dB | 22.31 dB | 7 | 2.66 ns | 5.38 dB |
| cold_high | 17.73 dB | 20.67 dB | 21.45 dB | 23.12 dB | 7 | 2.50 ns | 5.45 dB |

The worst step is code 3 to 4 at every corner. The old deck read code 4 0.49 dB (cold_high) to 1.12 dB
(slow) below its settled gain and counted 6 steps up at slow.

Model two-tone IM3 (notes "model: two-tone IM3 against the transistor chain"), commit 3ce047e, the model
before and after the in-band cubics against the transistor two-tone run:

| corner | pair | transistors | model before | model now |
|---|---|---|---|---|
| tt | 1.5 / 1.6 GHz | -70.45 dBc | -71.84 dBc | -70.53 dBc |
| tt | 1.6 / 1.7 GHz | -69.81 dBc | -71.86 dBc | -70.55 dBc |
| fast | 1.5 / 1.6 GHz | -68.69 dBc | -68.69 dBc | -69.06 dBc |
| fast | 1.6 / 1.7 GHz | -68.18 dBc | -68.70 dBc | -69.07 dBc |

The fast transistor run was made by hand; CI runs the two-tone deck at tt only.

The stretch row against a larger D of gm, on the model's stage fits at tt and fast (notes "Chain: the
stretch row against a larger D, scanned on the model", commit 1b93445): the best point, D x 1.2 with the
DAC x 1.25 and the bleed x 1.55, gives -69.35 dBc at tt and -66.36 dBc at fast on the model, against -68.99
and -65.85 dBc before, so no transistor attempt was made.

## The output stack drawn

The vga with its DAC and the cascode with its bleed are one drawn cell, output_stack (README section
"Output stack layout"). Its wiring puts 55.8 / 55.5 fF on the cascode emitter nodes, against the 25 fF a
side that the schematic estimated, and 100 fF on each input, 182 fF on TAIL and 105 fF on DUMP. The columns
before come from the section below (commit c5e5a2e, the output stack a schematic).

| corner | gain before | gain | HD3 before | HD3 |
|---|---|---|---|---|
| tt | 23.50 dB | 23.45 dB | -69.4 dBc | -68.9 dBc |
| slow | 24.30 dB | 24.25 dB | -71.8 dBc | -71.2 dBc |
| fast | 22.38 dB | 22.34 dB | -66.0 dBc | -65.4 dBc |
| cold_high | 23.20 dB | 23.16 dB | -69.5 dBc | -68.9 dBc |
| fast_low | 22.29 dB | 22.25 dB | -65.2 dBc | -64.7 dBc |
| slow_high | 24.37 dB | 24.33 dB | | |
| slow_passives_fast | 23.09 dB | 23.05 dB | | |
| fast_passives_slow | 23.64 dB | 23.60 dB | | |

The figures with both cells drawn come from commit 10a3c40: the locked corners from the hd and codes runs
inside the model testbench of `make datasheet` (build/signoff/datasheet), the other four from
`signoff sim benches/crossings.toml hd --corner tt,fast,fast_low --samples 0 -j 3` (run
build/runs/dumpfix/chain, -64.66 dBc at fast_low) and `signoff sim benches/crossings.toml codes --corner
fast_low,slow_high,slow_passives_fast,fast_passives_slow --samples 0 -j 3` (run build/runs/dumpfix/codes).
They equal those of the CI run of d5855da and of the crossing runs on 5ddb98f within 0.01 dB, because
10a3c40 changed only the far crossings of the dump collectors (0.3 fF a side, notes "output stack layout:
current in the dump collectors' crossings"). The gain keeps 1.67 dB to the top limit (slow_high)
and 2.25 dB to the bottom one (fast_low).

HD3 lost 0.5 to 0.6 dB at every corner, the cost of the extra wiring on the cascode emitter node. A first
draft of the layout carried 58.7 / 58.4 fF there and gave -68.8 dBc at tt, -65.3 at fast and -64.5 at
fast_low (`signoff sim signoff/emblin.toml hd codes --corner tt` and `signoff sim benches/crossings.toml hd
--corner fast,fast_low` on commit a62f6dd). Two recorded layout attempts followed. The first, on the LOAD
buses, took off 3.2 fF a side and 0.1 dB. The second moved the bleed row out of the channel between the
pair rows (commit 971d790, not kept): the plain wiring fell by 5.8 fF a side, but the mutual capacitance
of the two buses doubled, and HD3 moved by 0.01 dB at most at tt, fast and fast_low. The note gives both
attempts and why the floorplan leaves no third. The stretch target at tt misses by 1.1 dB and the
-65 dBc target at fast_low by 0.34 dB, and both stay open. The model puts the vga term at -74.0 dBc at
tt (make datasheet on 10a3c40), against -75.7 dBc with the schematic stack, and agrees with the
transistor chain within 0.09 dB there.

### HD2 under mismatch with both cells drawn

`make hd2-spread JOBS=5` on commit 5dd0f6e (run build/signoff/hd2-spread, 51 minutes, 251 CPU minutes)
ran the hd testbench with 100 mismatch seeds at fast, and `python -m measure.spread` read it. Every seed
converged. The extracted netlists order the npn13G2 instances anew, so these are new draws and not the
draws of the column before (commit c5e5a2e, the output stack a schematic). 10a3c40 adds no instance, so
its seeds draw the same areas.

| sweep | HD2 rms | HD2 worst (seed), median | three worst seeds | largest Vce | smallest Vcb | smallest bleed Vsd | HD3 range |
|---|---|---|---|---|---|---|---|
| 100 seeds at fast, output stack a schematic | -60.28 dBc | -50.90 (15), -63.25 dBc | | | | | |
| 100 seeds at fast, both cells drawn | -59.81 dBc | -50.10 (80), -62.82 dBc | 80, 33 (-52.16), 24 (-52.83) | 1.215 V | -0.468 V | 0.783 V | -66.3 to -65.1 dBc |

The rms misses the -62 dBc target by 2.2 dB, and the worst seed keeps 0.1 dB to the -50 dBc of the
locked row, which is judged at tt (-57.7 dBc worst of 20 in the CI run of d5855da). The 20 seeds at tt
in that run give -62.8 dBc median. The same 100 seeds were run again with the cheaper hd deck (`make hd2-spread JOBS=7` on commit 5270128, run
build/signoff/hd2-spread, 7.7 minutes, 52 CPU minutes): rms -59.80 dBc, median -62.82 dBc, worst -50.09 dBc
(seed 80), then 33 (-52.15) and 24 (-52.83), every seed within 0.01 dB of the run of 5dd0f6e, since no npn
instance changed. `make area-replay RUN=build/signoff/hd2-spread JOBS=3` on the same commit (run
build/area-replay, 14 CPU minutes) replayed each of the three worst seeds' npn areas one block at a time on
the nominal chain, HD2 in dBc at fast:

| areas of | seed 80 | seed 33 | seed 24 |
|---|---|---|---|
| ef_in | -58.4 | -76.5 | -82.7 |
| gm | -66.4 | -58.7 | -78.0 |
| gain_fixed | -75.3 | -70.2 | -71.8 |
| vga | -57.3 | -60.9 | -53.3 |
| cascode, ef_out | -88.3, -85.3 | -86.5, -86.9 | -86.5, -89.7 |
| every npn | -50.0 | -52.3 | -52.8 |
| the seed's own run | -50.1 | -52.1 | -52.8 |

The vga's areas set seed 24 alone (its pair-to-diode area ratio off by 5.4 %), but seed 80 needs the
ef_in's and the vga's together, and seed 33 gm's and the vga's, so an offset ahead of the vga counts as
much as the vga's own ratio in two of the three worst seeds.

## The redesigned output stack

The output stack now leaves 1.98 mA of the vga's 4 mA a side in the cascode (1.67 mA before), with a bleed
of 2.02 mA at half the channel length and the cascode base 25 mV higher (notes "Output stack, attempt 3").
Every run in this section is on the circuits of commit c5e5a2e, with the drawn core extracted, and the
columns before come from the section below (commit e151583, whose circuits are those of 5b6f863) unless
marked.

### Eight corners

The locked corners come from `signoff sim signoff/emblin.toml ac codes hd noise power vce stability function
startup --corner tt,slow,fast,cold_high --samples 0 -j 2` (run build/runs/locked), the other four from
`make crossings JOBS=2` (build/crossings.log). Both ran in a work tree of commit c5e5a2e.

| corner | gain, top code | span | HD3 before | HD3 | NF, worst code | group delay | largest Vce | smallest Vcb before | smallest Vcb | lv MOS abs(Vds), abs(Vgs) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 23.50 dB | 5.72 dB | -67.0 dBc | -69.4 dBc | 9.41 dB | 58.2 ps | 1.203 V | -0.405 V | -0.389 V | 0.956, 1.158 V |
| slow | 24.30 dB | 5.38 dB | -69.0 dBc | -71.8 dBc | 9.13 dB | 65.4 ps | 1.261 V | -0.429 V | -0.412 V | 0.962, 1.177 V |
| fast | 22.38 dB | 6.00 dB | -63.9 dBc | -66.0 dBc | 9.82 dB | 52.8 ps | 1.122 V | -0.382 V | -0.373 V | 1.039, 1.117 V |
| cold_high | 23.20 dB | 5.34 dB | -66.5 dBc | -69.5 dBc | 8.81 dB | 57.0 ps | 1.241 V | -0.376 V | -0.371 V | 0.950, 1.135 V |
| fast_low | 22.29 dB | 6.01 dB | -63.0 dBc | -65.2 dBc | 9.82 dB | 53.7 ps | 1.104 V | | -0.364 V | 0.925, 1.109 V |
| slow_high | 24.37 dB | 5.35 dB | -70.9 dBc | -73.1 dBc | 9.16 dB | 64.3 ps | 1.296 V | -0.436 V (a) | -0.426 V | 0.965, 1.185 V |
| slow_passives_fast | 23.09 dB | 5.38 dB | -64.2 dBc | -67.4 dBc | 8.79 dB | 57.1 ps | 1.209 V | | -0.355 V | 0.998, 1.177 V |
| fast_passives_slow | 23.64 dB | 6.00 dB | -68.0 dBc | -71.3 dBc | 10.16 dB | 60.5 ps | 1.176 V | -0.445 V (a) | -0.428 V | 1.039, 1.117 V |

(a) From the hd testbench's transient on commit 5b6f863 (a copy of its deck, build/explore/runs/base), which
is the smallest Vcb of the vce testbench at the other corners within 1 mV. So the old circuit was already
below -0.43 V at slow_high and fast_passives_slow, where V_DC is highest.

The gain spreads from 22.29 dB (fast_low) to 24.37 dB (slow_high), 1.63 dB from the 26 dB limit and 2.29 dB
from the 20 dB limit, against the 1.5 dB that the output stack must keep. The smallest Vcb is the cascode at
the trough of the swing at fast, cold_high, slow_high and fast_passives_slow, and the vga pair at DC at the
other four. The largest Vce
is ef_out's follower, whose Vce rose with V_DC by about 0.1 V. The largest lv MOS Vgs is the bleeds' at
slow_high, and the largest Vds the DAC units' hot. Power at tt is 69.1 mW (63.4, 74.7 and 73.4 mW at slow,
fast and cold_high). The stability rows are met at all eight corners (DM peaking 0.37 dB at most, CM gain
-11.0 dB at most, real parts of at least 4.42 ohm DM and 1.07 ohm CM), the function testbench counts 7 rising
code steps at all four locked corners (22.31 to 24.26 dB), and the start-up testbench's largest Vce after
90 % of VCC is 1.193 V (slow_high).

### HD2 under mismatch

The redesign added and removed no npn13G2 instance, so each seed draws the same npn areas before and after
(the area replay reads the same vga pair-to-diode error, -4.67 %, for seed 15 in both sweeps), and the
columns compare the same draws. The 100 seeds at fast come from `signoff sim signoff/emblin.toml hd --corner
fast --samples 100 -j 3` on commits 5b6f863 (run build/runs/spread_before) and c5e5a2e (run
build/runs/spread_after), read by `python -m measure.spread RUN --corner fast`. The 20 seeds at tt come from
`signoff sim signoff/emblin.toml hd --corner tt --samples 20 -j 2` (run build/runs/tt20), those at slow,
cold_high and fast_low from `make vce-seeds SEED_CORNERS=slow,cold_high,fast_low JOBS=3`, and the fast
column of 20 seeds is seeds 1 to 20 of the 100-seed sweep, which are the draws of `make vce-seeds`. Every
seed converged.

| sweep | HD2 rms | HD2 worst (seed), median | largest Vce | smallest Vcb | smallest bleed Vsd | HD3 range |
|---|---|---|---|---|---|---|
| 100 seeds at fast, before | -59.08 dBc | -49.50 (15), -61.32 dBc | | | | |
| 100 seeds at fast, after | -60.28 dBc | -50.90 (15), -63.25 dBc | | | | |
| 20 seeds at tt | | -52.60 (15), -62.61 dBc | 1.315 V | -0.488 V | 0.849 V | -69.8 to -69.0 dBc |
| 20 seeds at slow | | -53.85 (15), -64.12 dBc | 1.378 V | -0.492 V | 0.899 V | -72.2 to -70.8 dBc |
| 20 seeds at cold_high | | -53.56 (15), -63.82 dBc | 1.345 V | -0.464 V | 0.897 V | -70.0 to -69.1 dBc |
| 20 seeds at fast | | -50.90 (15), -60.75 dBc | 1.229 V | -0.471 V | 0.787 V | -66.9 to -66.0 dBc |
| 20 seeds at fast_low | | -50.42 (15), -60.34 dBc | 1.210 V | -0.449 V | 0.785 V | -66.1 to -65.2 dBc |

Every seed now meets -50 dBc at every corner run (seed 15 missed it by 0.5 and 1.1 dB at fast and fast_low
before). The rms at fast misses the -62 dBc target by 1.7 dB, and the 20 seeds at tt keep 2.6 dB to the
limit against the 3 dB asked for, so both stay open in signoff/pending. The per-block replay (notes "Chain:
HD2 spread under mismatch, set by the vga's pair-to-diode areas") puts the worst seeds on the vga's static
pair-to-diode term, which the cascode current does not touch. Under mismatch the smallest Vcb is deeper
than before (-0.492 V at slow against -0.447 V), because the offset now lands on a cascode trough that the
redesign took to -0.43 V at the nominal corners. No target covers Vcb under mismatch, and it is recorded
here for the drawn output stack.

## The chain with the extracted core, before the output stack was redesigned

Every run in this section is on the circuits of commit e151583, whose chain configuration simulates the
extracted core in every testbench. The stability testbench keeps the gm to gain_fixed probe on the schematic
cells (with the extracted capacitance of the nets between them), and sees the extracted core at every other
interface.

### Locked corners

`signoff run signoff/emblin.toml -j 6` (run build/runs/main/full) met every binding row at every corner
and left only model_hd3 and hd3_model open, both in signoff/pending. Its vce testbench prints the unlocked
figures below. The start-up testbench has no row, so `signoff run` leaves it out, and its column comes from
`signoff sim signoff/emblin.toml startup --corner tt,slow,fast,cold_high` (run build/runs/main/startup).

| corner | gain, top code | largest Vce | smallest npn Vcb | largest lv MOS abs(Vds) | largest lv MOS abs(Vgs) | largest Vce after VCC passes 90 % |
|---|---|---|---|---|---|---|
| tt | 23.51 dB | 1.098 V | -0.405 V | 0.916 V | 1.118 V | 1.101 V |
| slow | 24.32 dB | 1.148 V | -0.429 V | 0.945 V | 1.124 V | 1.169 V |
| fast | 22.39 dB | 1.026 V | -0.382 V | 1.039 V | 1.096 V | 1.017 V |
| cold_high | 23.22 dB | 1.147 V | -0.376 V | 0.942 V | 1.087 V | 1.133 V |

The gain keeps 1.68 dB to the 26 dB limit at slow and 2.39 dB to the 20 dB limit at fast. The extracted
core added 0.1 dB at slow against the schematic core, so the slow margin stays under the plan's 2 dB.

### Model and datasheet

`make datasheet` (runs D1 and D2 of doc/datasheet.md, on commit 32895d5, whose circuits are those of
e151583) ran the model, codes, noise and power testbenches at the four locked corners and HD3 at five output
levels at tt. Its figures are in the datasheet. One attempt at the HD3 stretch target at tt, a bleed of half
the drain capacitance, gave -67.75 dBc on the transistor chain and was not taken (notes "HD3 stretch at tt:
a narrower bleed"). The search for the model's planted fault is in the README, under Planted faults.

### Crossings of the specification's ranges

`make crossings JOBS=6` runs the ac, codes, hd (nominal only), noise, vce, stability and startup testbenches
at the four corners of benches/crossings.toml. Every binding row was met at all four. The log also reports
the HD3 stretch row as missed there, which is stated at typical only.

| corner | process | res, cap | VCC | temp | gain | span | HD3 | NF | group delay | Vce max | DM peaking, CM gain | rin DM / CM | start-up Vce |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast_low | ff, hbt bcs | bcs | 2.375 V | 85 C | 22.30 dB | 6.01 dB | -63.0 dBc | 9.83 dB | 55.0 ps | 1.01 V | 0 dB, -10.6 dB | 4.86 / 1.18 ohm | 1.00 V |
| slow_high | ss, hbt wcs | wcs | 2.625 V | -20 C | 24.39 dB | 5.35 dB | -70.9 dBc | 9.16 dB | 65.2 ps | 1.18 V | 0.33 dB, -13.5 dB | 4.93 / 1.20 ohm | 1.19 V |
| slow_passives_fast | ss, hbt wcs | bcs | 2.375 V | -20 C | 23.11 dB | 5.38 dB | -64.2 dBc | 8.79 dB | 58.1 ps | 1.12 V | 0.02 dB, -11.7 dB | 5.36 / 1.30 ohm | 1.11 V |
| fast_passives_slow | ff, hbt bcs | wcs | 2.625 V | 85 C | 23.65 dB | 6.00 dB | -68.0 dBc | 10.17 dB | 61.7 ps | 1.06 V | 0.35 dB, -12.0 dB | 4.46 / 1.08 ohm | 1.08 V |

The lowest HD3 margin is at fast_low (3.0 dB), where the vga pair and the cascode share the least Vce.

### Vce, Vcb and HD2 over 20 seeds

`make vce-seeds JOBS=6` runs the hd testbench with the 20 fixed mismatch seeds at slow, cold_high, fast and
fast_low. Every seed converged. The target exits with an error because two seeds miss -50 dBc of HD2.

| corner | largest Vce | smallest Vcb | smallest bleed Vsd | HD2 worst, median | seeds over -50 dBc | HD3 range |
|---|---|---|---|---|---|---|
| slow | 1.262 V | -0.447 V | 0.914 V | -53.0, -62.9 dBc | 0 | -69.8 to -68.2 dBc |
| cold_high | 1.249 V | -0.393 V | 0.908 V | -52.4, -62.3 dBc | 0 | -67.4 to -65.8 dBc |
| fast | 1.132 V | -0.399 V | 0.797 V | -49.5, -59.6 dBc | 1 (seed 15) | -64.4 to -62.9 dBc |
| fast_low | 1.114 V | -0.394 V | 0.794 V | -48.9, -58.9 dBc | 1 (seed 15) | -63.6 to -61.9 dBc |

The hd2_mismatch row is judged at tt, where the same seeds give -51.5 dBc worst (seed 15) and -61.5 dBc
median, so the row is met. Hot, seed 15 misses the specification's -50 dBc by 0.5 dB at fast and 1.1 dB at
fast_low. On the schematic core the same sweep gave -52.0 and -51.3 dBc worst and -62.0 and -61.0 dBc
median (commit 9eea13f, below). The extracted netlist orders its devices differently, so each seed is a new
sample and only the medians compare: they are 2.1 to 2.5 dB worse with the extracted core, and 3.2 dB worse
at tt. notes/chain-hd2-mismatch-hot.md has what is known of the cause. The miss stays open in
signoff/pending as a figure of the project's own, since the locked row is judged at tt.

## Crossings of the specification's ranges, schematics of commit 00397ac

`make crossings` runs the ac, codes, hd (nominal only), noise, vce and stability testbenches at four corners
that the supply, temperature and process ranges allow beyond the locked four (benches/crossings.toml). The
figures below came from that target before hd was added to it, plus one `signoff sim` of hd at the same four
corners.

| corner | process | res, cap | VCC | temp | gain | span | HD3 | NF | Vce max | DM peaking | rin DM / CM |
|---|---|---|---|---|---|---|---|---|---|---|---|
| fast_low | ff, hbt bcs | bcs | 2.375 V | 85 C | 22.28 dB | 6.01 dB | -64.4 dBc | 9.89 dB | 1.01 V | 0.05 dB | 4.86 / 1.19 ohm |
| slow_high | ss, hbt wcs | wcs | 2.625 V | -20 C | 24.30 dB | 5.35 dB | -72.0 dBc | 9.25 dB | 1.18 V | 0.25 dB | 4.93 / 1.21 ohm |
| slow_passives_fast | ss, hbt wcs | bcs | 2.375 V | -20 C | 23.05 dB | 5.38 dB | -65.3 dBc | 8.85 dB | 1.12 V | 0 dB | 5.36 / 1.32 ohm |
| fast_passives_slow | ff, hbt bcs | wcs | 2.625 V | 85 C | 23.60 dB | 6.00 dB | -69.4 dBc | 10.25 dB | 1.06 V | 0.37 dB | 4.46 / 1.09 ohm |

The stability figures of this table predate the core's own wire loads in the stability testbench
(15 fF between gm and gain_fixed, 20 fF on the core outputs), which moved the peaking figures by 0.2 dB or less and
0.01 ohm at the locked corners. The common-mode gain stayed at -18.1 dB or below, the smallest code step at 0.51 dB or above and the group
delay at 60.2 ps or below. The lowest HD3 margin is at fast_low (fast, hot and low supply), where the vga pair
and the ef_out cascode share the least Vce.

## Vce and HD2 over 20 seeds at slow and cold_high

`make vce-seeds` runs the hd testbench with the 20 fixed mismatch seeds at slow and cold_high, where the
largest Vce is expected.

| corner | largest Vce (transient, 400 mVpp out) | smallest bleed Vsd | HD2 worst | HD3 range |
|---|---|---|---|---|
| slow | 1.208 V | 1.247 V | -58.5 dBc | -70.7 to -68.9 dBc |
| cold_high | 1.198 V | 1.193 V | -58.0 dBc | -68.4 to -66.6 dBc |

The same sweep on commit d507541, after the repairs (`signoff sim benches/crossings.toml hd --corner
slow,cold_high -j 3`), gave the figures below. The bleed Vsd is now taken from the bleed's own source, under
its 130 ohm source resistor, where before it was taken from VCC.

| corner | largest Vce | smallest Vcb | smallest bleed Vsd | HD2 worst, median | HD3 range |
|---|---|---|---|---|---|
| slow | 1.238 V | -0.448 V | 0.913 V | -55.3, -65.7 dBc | -70.8 to -68.5 dBc |
| cold_high | 1.226 V | -0.395 V | 0.908 V | -54.7, -65.2 dBc | -68.3 to -66.3 dBc |

## The repaired chain at the locked corners

`signoff run signoff/emblin.toml -j 3` on commit 9eea13f ended SIGNOFF OPEN with only model_hd3 and hd3_model
open, both in signoff/pending. Its vce testbench also prints the figures below, which no row judges. The
start-up testbench has no row either, so `signoff run` leaves it out; its column comes from
`signoff sim benches/crossings.toml startup` on commit d507541 at the eight corners of that file.

| corner | smallest npn Vcb | largest lv MOS abs(Vds) | largest lv MOS abs(Vgs) | largest npn Vce after VCC passes 90 % |
|---|---|---|---|---|
| tt | -0.405 V | 0.916 V | 1.118 V | 1.101 V |
| slow | -0.428 V | 0.945 V | 1.124 V | 1.169 V |
| fast | -0.382 V | 1.039 V | 1.096 V | 1.017 V |
| cold_high | -0.376 V | 0.942 V | 1.087 V | 1.133 V |
| fast_low | | | | 0.998 V |
| slow_high | | | | 1.193 V |
| slow_passives_fast | | | | 1.112 V |
| fast_passives_slow | | | | 1.079 V |

The smallest Vcb is the vga pair's at DC (the forward bias that notes/cascode-forward-bias.md explains), the
largest Vds is the bleed reference's except at fast, where the DAC units take 1.04 V, and the largest Vgs is
the bleeds'. The start-up peak falls at the end of the 1 us ramp in every corner, while VCM_IN still lags the
supply, and the chain has settled to its operating point by 1.5 us.

Against commit dea826f (ac and hd testbenches rerun there with `signoff sim`) the top-code gain moved by
-0.02 dB at tt, -0.01 dB at slow and cold_high and -0.03 dB at fast (23.44, 24.22, 22.34 and 23.15 dB), and
HD3 rose by 0.3 dB at fast and 0.15 dB or less elsewhere (-68.2, -69.9, -65.1 and -67.7 dBc).

## Vce, Vcb and HD2 over 20 seeds at fast and fast_low

`signoff sim benches/crossings.toml hd --corner fast,fast_low -j 3` on commit 9eea13f, which is what
`make vce-seeds SEED_CORNERS=fast,fast_low JOBS=3` runs. Every seed converged (see
notes/chain-operating-point-convergence.md for the first attempt, where most did not).

| corner | largest Vce | smallest Vcb | smallest bleed Vsd | HD2 worst, median | HD3 range |
|---|---|---|---|---|---|
| fast | 1.109 V | -0.401 V | 0.797 V | -52.0, -62.0 dBc | -65.6 to -63.8 dBc |
| fast_low | 1.092 V | -0.396 V | 0.794 V | -51.3, -61.0 dBc | -64.6 to -62.7 dBc |

HD2 is worse hot than at tt, where the same run of `signoff run` gave -53.9 dBc worst and -64.7 dBc median,
so the worst seed at fast_low is 1.3 dB inside the specification's -50 dBc (the row itself is judged at tt).
The tt seeds draw differently than on commit 00397ac (-57.2 dBc worst, -64.0 dBc median), because the split
added devices ahead of most of the chain in the netlist and each instance takes the next draw.

The same 20 seeds at fast with an ideal 0.35 V level shift in the cascode collectors and the cascode base
0.2 V higher, which puts every npn13G2 at -0.21 V of Vcb or above, gave 0.53 to 0.85 dB less HD3 and
between 0.47 dB less and 0.40 dB more HD2 per seed (notes/cascode-forward-bias.md).

## The first core layout in the chain at tt

Before the chain configuration takes the core's layout, we simulated the chain once with it, in a copy
of the project at commit 6991717 whose signoff/emblin.toml gained a `[[cell]]` entry for core with
`layout = "build/layout/core.gds"` and `parasitics = "c"`. In that copy `signoff sim signoff/emblin.toml
ac codes hd stability --corner tt -j 2` ran on the extracted core, and the same command (without stability)
ran on the schematic core with its former estimated wire loads (15 fF on MIDP and MIDN, 20 fF on OUTP and
OUTN) for comparison.

| figure at tt | schematic core | extracted core |
|---|---|---|
| gain at 1.6 GHz, top code | 23.46 dB | 23.47 dB |
| gain span | 5.72 dB | 5.72 dB |
| smallest code step | 0.56 dB | 0.56 dB |
| group delay, worst code | 54.1 ps | 63.3 ps |
| HD3, nominal | -68.4 dBc | -66.4 dBc |
| HD2, nominal | -131.9 dBc | -97.7 dBc |
| HD2 over 20 seeds, worst | -57.2 dBc | -50.5 dBc |
| HD3 over 20 seeds | -69.0 to -67.2 dBc | -67.4 to -64.5 dBc |
| DM peaking, CM gain | | 0.16 dB, -19.9 dB |
| lowest input resistance, DM / CM | | 4.9 / 1.2 ohm |

The extracted core carries about 130 fF on each MID net and 88 fF on each output, far more than the
estimates, which shows as 9 ps of group delay and 2 dB of HD3. The worst HD2 over the seeds sits 0.5 dB
inside the specification's -50 dBc. The extracted netlist names and orders its devices differently
from the schematic, and we have not checked whether a seed gives a device the same mismatch in both,
so the HD2 change is not yet separated from a change of sample.
