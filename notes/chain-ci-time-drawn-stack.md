# Chain: CI time with the drawn output stack

## What failed

With both cells drawn, `.ci/run` on a fresh clone of commit d5855da took 48 min 56 s on 8 cores, against
the 30 minutes we allow. Every row passed. The chain's spec group took 1991 s, against 539 s on commit
6fcf2b7 with the output stack as a schematic, and the faults group 520 s.

| testbench (emblin.toml) | wall time a corner in that run |
|---|---|
| hd, 4 corners and 20 seeds at tt | 17 min for all 24 runs side by side |
| function | about 9 min |
| model | 6 to 9.5 min |
| stability | 3 to 5.5 min |
| vce | about 2 min |

## Cause

Not settled. The extracted output stack brings 276 MOS fingers (each DAC source of 80/2 um is eight
lines of 10 um, each bleed twenty) and 280 wiring capacitors into every chain netlist, where the schematic
had about 60 MOS instances. Merging the parallel fingers back into one instance each (491 to 309 kit
devices in the whole chain) made the hd testbench at tt only 16 % faster: 124 s against 104 s wall time,
from the deck and cells of that CI run, run by hand with ngspice (both runs side by side). So the finger
count is not the whole cause.

## Next steps

Find where the time goes (time step count against the schematic stack, the operating point at each code
in the function testbench) before changing any testbench, and keep every row, seed and corner as it is.
Start the longest testbench (model) first if signoff runs testbenches in the order listed. Until then
the CI time stays an open item in signoff/pending.
