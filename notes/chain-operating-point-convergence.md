# Chain operating point under mismatch

## What failed

In the first 20-seed mismatch run of the hd testbench at tt (first-cut chain, before the ef_out cascode), the
operating point of seed 19 did not converge. Dynamic gmin stepping, true gmin stepping and source stepping all
failed, ngspice fell back to a transient operating point and stopped with "timestep too small", so the seed gave
no HD2 and the hd2_mismatch row could not be judged. Every other seed also needed gmin stepping.

## Cause

Not pinned down. The same deck with `reltol=1e-4`, or with more gmin and source steps, still failed, so it is
not the tight reltol of the hd testbench alone.

## Fix

`rshunt=1e12` in the sign-off configuration's spice options, which places 1e12 ohm from every node to ground
(1 pA at 1 V, far below any bias current in the chain). With it, the same seed converged by dynamic gmin
stepping alone. It applies to every testbench.

## At fast

The first 20-seed runs of the hd testbench at fast and fast_low (85 C) failed their operating point on 19
seeds of 20 in each corner with `rshunt=1e12`, on the chain both before and after the cascode cell was split
out. ngspice reported a NaN in the self-heating temperature limit of the npn13G2 model, then dynamic gmin,
true gmin and source stepping all failed. `itl1=1000` with 50 gmin and source steps, `gmin=1e-10`,
`reltol=1e-4` and a 200 kohm keep-alive on the vga's dump node (which floats at code 7) did not help. With
`rshunt=1e9` 5 of 20 seeds still failed at fast and 1 at fast_low. With `rshunt=1e8` (10 nA at 1 V) true
gmin stepping finished on all six of those, so the sign-off configuration now uses it. Comparing operating
points at 1e8 and 1e7, the only node that moves by more than 50 mV is the dump node at code 7 (70 mV), which
carries no current there. The smallest bias current in the chain is a base current of a few microamps.
