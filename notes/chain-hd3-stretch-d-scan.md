# Chain: the stretch row against a larger D, scanned on the model

## What was scanned

With both cells drawn, the chain's HD3 at tt (-68.9 dBc on transistors) is held by gm's term beside the
vga term, and the output stack's own levers are spent against the Vcb limit. The lever left is the
degeneration voltage D of gm. gm's term falls as D cubed at the same output level, but the gain lost must
come back from the DAC current, and the bleed must grow with it so that the load DC and the cascode
current stay where they are. That raises the vga's current gain N2 (its pair loads the cascode emitter node
about 1 + N2 times) and puts more bleed drain on the node, so the vga term grows.

Each scan point scales gm's degeneration resistor (RDEG) in length, which raises D by the factor k read
from the gain it costs, then solves the DAC current (the DAC reference device narrowed) and the bleed (its
width and source resistor width scaled together) by Newton steps on operating-point and AC runs until the
gain at 1.6 GHz is back at 23.38 dB within 0.01 dB and V(RLOAD) at 1.897 V within 2 mV. The model's stage
fits then come from the model testbench's fit deck on those cells.

## Runs

All on commit 1b93445, with the fit deck (benches/model.sp) and the cells of `signoff sim
signoff/emblin.toml model --corner tt,fast --samples 0` edited in copies (build/runs/dscan, not
committed), fitted and cascaded by benches/model.py's own functions. The model's chain HD3 agreed with the
transistors within 0.09 dB at tt and 0.45 dB at fast on the base run.

| D scale k | RDEG length | DAC current | bleed | supply current, tt |
|---|---|---|---|---|
| 1.0 | 1.40 um | 1 | 1 | 27.7 mA |
| 1.1 | x 1.246 | x 1.122 | x 1.270 | 28.7 mA |
| 1.2 | x 1.491 | x 1.250 | x 1.554 | 29.8 mA |
| 1.3 | x 1.737 | x 1.386 | x 1.855 | 31.0 mA |

Model figures (dBc, dB):

| corner, k | chain HD3 | gm | gain_fixed | vga | ef_out | IM3 | NF | span |
|---|---|---|---|---|---|---|---|---|
| tt, 1.0 | -68.99 | -71.22 | -81.96 | -73.99 | -75.28 | -71.84 | 9.46 | 5.72 |
| tt, 1.1 | -69.31 | -73.58 | -83.72 | -73.41 | -75.52 | -72.23 | 9.78 | 5.62 |
| tt, 1.2 | -69.35 | -75.70 | -85.33 | -73.07 | -75.72 | -72.29 | 10.09 | 5.52 |
| tt, 1.3 | -69.30 | -77.64 | -86.84 | -72.86 | -75.88 | -72.25 | 10.39 | 5.42 |
| fast, 1.0 | -65.85 | -69.08 | -80.82 | -72.59 | -75.30 | -68.69 | 9.86 | 6.00 |
| fast, 1.1 | -66.24 | -71.46 | -82.63 | -71.91 | -75.41 | -69.14 | 10.15 | 5.93 |
| fast, 1.2 | -66.36 | -73.63 | -84.32 | -71.45 | -75.44 | -69.28 | 10.43 | 5.85 |
| fast, 1.3 | -66.33 | -75.62 | -85.92 | -71.09 | -75.40 | -69.26 | 10.70 | 5.78 |

## Finding

gm's term follows the cube law (2.4 dB for k = 1.1 against 2.5 dB), but the chain gains at most 0.36 dB
at tt and 0.51 dB at fast, at k = 1.2, because the vga term rises by 0.9 dB and the ef_out term stays at
-75.7 dBc, and those two now add nearly in phase. The noise figure rises with D squared: 10.43 dB at fast
for k = 1.2, and 10.70 dB for k = 1.3 against the 10.5 dB target. The model's best, -69.35 dBc at tt, is
short of the -70.5 dBc that would justify a transistor attempt, so none was made, and hd3_typ_stretch
stays pending with the transistor figure of -68.9 dBc. fast_low was not scanned. The HD2 spread was not run
again, since no circuit changed.

A side run raised the gain_fixed tail with the DAC (k = 1.2, gain_fixed tail x 1.25) to hold N2, but the
pair's ballast, sized for 6 mA, then takes the modulation down by 1.6 dB, the DAC has to grow by 1.44 and
the supply current reaches 32.9 mA. It was not fitted.

With gm's term out of the way, the stretch row is held by the vga and ef_out terms together. The vga term
is set by the cascode emitter node (notes "output stack layout: wiring capacitance of the cascode emitter
node"), and the ef_out term by the follower and R_L node, so the next lever for the stretch row is a
lower capacitance on that node in the redraw, not D. The sizes of the power-down redraw stay as they are.
