# core layout: wiring capacitance of the signal nets

## What failed

The first drawn core carried 130 fF on each MID net and 88 fF on each output, against the 15 and 20 fF
that the schematic had estimated. In the chain at tt this cost 9 ps of group delay and 2 dB of HD3.

## Cause

Most of it went to GND, largely to the GND lines that we had added for symmetry. Every MID and OUT bus ran the full
113 um width 0.4 um from a grounded line (at 0.4 um, Magic gives about 0.1 fF/um of sidewall coupling on
metal3), and OUT sat between two of them in both of its channels. Every stub also crossed the whole
channel, and each bus ran the full width even where it had no stub.

## Fix

The GND lines went out of the MID and OUT channels and space came in: 2.4 um between P and N in the
diode, gm collector and pair collector channels, 1.5 um in the base channels (the ballasts leave no
more), and 1.6 um between channels. A stub now stops at its own bus, and a bus runs only from its first
tap to its last. To keep both sides equal, the bus order is reversed between the two channels of each
pair, so the P stubs cross the N bus in one and the N stubs cross the P bus in the other. Where two
channels meet, OUTN lies next to MIDN and OUTP next to MIDP, which move in phase. MID and OUT buses
are 0.8 um wide for their 1.5 mA. The HBT bases jog out to 1.1 um from the emitter stubs, which took
the gm base-emitter coupling from 23 to 10 fF. The straps are spaced 1.6 um apart, and the GND strap
now stops at the gm emitter channel instead of running beside the MID strap.

We weighed moving the buses to metal4. Most of a bus's capacitance to substrate is fringe, which Magic
gives as 31 aF/um per edge on metal3 and 29 on metal4, so the estimate was about 4 fF on each MID net,
too little for via stacks at every stub and the TAIL straps moved to metal5. A floorplan with the MID
rows side by side does not fit the pair rows, whose base channel must lie between device and ballast.

Wiring capacitance from `signoff extract signoff/core.toml core`, before at commit f025c88 and after
at commit e1f2e1b (extracted layout):

| net | before (fF) | after (fF) |
|---|---|---|
| MIDP / MIDN total | 130.9 / 130.2 | 63.2 / 62.6 |
| MIDP / MIDN to GND | 93.7 / 92.6 | 30.5 / 29.5 |
| MIDP to MIDN | 8.2 | 11.2 |
| OUTP / OUTN total | 87.7 / 87.7 | 35.9 / 35.9 |
| OUTP / OUTN to GND | 66.3 / 66.2 | 16.9 / 16.9 |
| OUTP to OUTN | 5.9 | 5.5 |
| EP / EN (gm emitters) | 55.6 / 55.7 | 35.0 / 35.0 |
| BP / BN (gm bases) | 36.4 / 37.4 | 26.4 / 27.1 |
| all nets | 1544 | 1253 |

The size grew from 116.4 x 180.6 um (21035 um2) to 116.4 x 185.0 um (21547 um2). DRC and LVS stay
clean (`signoff run signoff/core.toml --only drc,lvs,pex -j 2 --out build/runs/layout2/check`).

The core testbench on the extracted core (`signoff sim signoff/core.toml core --corner CORNER -j 2`, runs
build/runs/layout2/before_core_CORNER and build/runs/layout2/core_CORNER):

| corner | figure | schematic | before | after |
|---|---|---|---|---|
| tt | bandwidth (GHz) | 13.91 | 9.19 | 10.83 |
| tt | delay (ps) | 21.28 | 30.47 | 26.33 |
| tt | core HD3 (dBc) | -71.43 | -70.24 | -70.98 |
| tt | chain HD3 (dBc) | -68.36 | -66.35 | -67.15 |
| fast | bandwidth (GHz) | 14.70 | 9.41 | 11.21 |
| fast | delay (ps) | 19.88 | 29.19 | 25.00 |
| fast | core HD3 (dBc) | -69.38 | -68.27 | -69.03 |
| fast | chain HD3 (dBc) | -65.45 | -63.43 | -64.19 |

The gain stays at 32.2 dB re 1 mS (tt) and 32.1 (fast). In the chain at tt (`signoff sim
signoff/emblin.toml ac codes --corner tt -j 2 --samples 0`, run build/runs/layout2/ac_tt) the worst
group delay went from 63.3 ps (the extracted core in the record of the chain at tt) to 59.1 ps, with the
gain at 23.51 dB, the span at 5.72 dB and the smallest step at 0.56 dB. The hd testbench with its 20
seeds at tt (`signoff sim signoff/emblin.toml hd --corner tt -j 2`, runs build/runs/layout2/before_hd_tt
and build/runs/layout2/hd_tt):

| figure at tt | before | after |
|---|---|---|
| HD3, nominal | -66.35 dBc | -67.15 dBc |
| HD3 over the seeds | -67.43 to -64.50 dBc | -68.46 to -65.96 dBc |
| HD2 over the seeds, worst | -50.45 dBc (seed 20) | -50.55 dBc (seed 14), seed 20 gave no value |

Seed 20 did not reach an operating point with the new layout (note "hd testbench: operating point lost
in a dummy HBT of the extracted core"), so the hd2_mismatch row is not measured. The extracted devices come in another order, so the
core's devices draw differently for the same seed and the two columns are not the same sample.
About 5 ps of the core's delay at tt is still above the schematic's. The MID nets carry 63 fF where the
schematic estimated 15, and the gm tail nodes (TP, TN, 137 fF each, 65 fF of it between them) were not
touched.
