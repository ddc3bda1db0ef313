# ef_out: mismatch offset turned into HD2 at the cascode

## What failed

With the first ef_out cascode (R_L = 390 ohm, 1.3 mA per cascode side) the hd testbench gave HD2 from -71.5 to -48.5 dBc over the 20 mismatch seeds at tt. Seeds 10 and 17 came out at -48.5 and -49.1 dBc, against the -50 dBc limit.

## Cause

We took the npn13G2 areas of each of the two seeds from an operating point (`show ... : area`), and reran the hd deck with those areas on one block at a time (a copy of the kit subcircuit that takes the area as a parameter, with MOS, resistors and capacitors at their typical values). Note that `mm_ok=0` is no help for this, since an instance switched off draws no number and every later instance then gets another area.

| areas of | HD2 seed 10 | HD2 seed 17 |
|---|---|---|
| all blocks | -49.7 dBc | -47.8 dBc |
| ef_in | -80.2 dBc | -62.4 dBc |
| gm | -52.3 dBc | -63.4 dBc |
| gain_fixed | -61.3 dBc | -65.8 dBc |
| vga | -55.0 dBc | -55.1 dBc |
| ef_out | -90.7 dBc | -82.7 dBc |

The vga term follows the eps x / 2 estimate of the emblin architecture (Matching and HD2). The gm and ef_in terms do not, because a split-tail pair and a follower make no HD2 from an area error at low frequency. Here the error is a DC offset. Seed 10 draws gm areas with a mean of 1.10 on one side and 0.80 on the other, so the gm output current is offset by 7 % and the load DC by plus and minus 0.1 V. The offset divides the cascode current unequally between the sides. Each cascode emitter moves by the log of its own current, and that voltage drives the vga collectors and the bleed on that node (about 215 fF by estimate), so its second harmonic no longer cancels between the sides. A nominal chain with an ideal 0.26 mA DC current between the cascode emitters gave -53.0 dBc. The same current between the load nodes, which leaves the cascode currents equal, gave -70.1 dBc, and 50 fF more on the cascode emitters moved seed 10's gm term from -52.3 to -50.8 dBc.

## Fix

The HD2 from a given offset falls with the square of the cascode current, so R_L is now 300 ohm with V_DC kept at 0.5 V, which puts 1.67 mA in each cascode. The bleed drops to 2.33 mA and gm gets a lower D (66 mV, RDEG 43 ohm) to keep the gain. At the same injected offset HD2 went from -53.0 to -57.7 dBc. The gm pair and the ef_in followers now have 8 instances per side instead of 4, which should cut their offset by about 3 dB (not checked on its own). After the change the 20 seeds give -78.5 to -57.2 dBc at tt (median -64.0 dBc).
