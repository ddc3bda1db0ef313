# Records outside CI

These runs are too long for CI or cover corners that the locked rows do not name. They were made on the
schematics of commit 00397ac. Failures would be listed here too; none of these runs missed a limit.

## Crossings of the specification's ranges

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

## Chain at tt with the extracted core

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
