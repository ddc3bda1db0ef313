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
