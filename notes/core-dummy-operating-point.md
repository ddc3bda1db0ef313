# hd testbench: operating point lost in a dummy HBT of the extracted core

## What failed

After the core layout that cut the signal nets' capacitance (commit e1f2e1b), seed 20 of the hd
testbench at tt found no operating point (`signoff sim signoff/emblin.toml hd --corner tt -j 2`, run
build/runs/layout2/hd_tt). Dynamic gmin stepping, true gmin stepping and source stepping all failed,
the transient operating point stopped with "timestep too small", and the hd2_mismatch row was not
measured. The other 19 seeds converged. With the layout before (commit f025c88) all 20 seeds converged
in the same configuration (run build/runs/layout2/before_hd_tt).

## Cause

ngspice reports a singular matrix at the inner emitter and collector nodes of one of the eight shorted
dummy HBTs at the row ends (`q.xdut.xcore.x297`, whose four terminals are all on GND). Seed 2 gives the
same warning on another dummy but still converges. The extracted netlist keeps the dummies, which LVS
drops, and every dummy gets its own mismatch draw. The new layout changed the order of the extracted
devices, so each seed now gives different draws to the core's devices, dummies included.

We ran the operating point of seed 20 by hand from the run's own deck, once as it was and once with the
eight dummy lines taken out of the extracted core. As it was, it failed as in the run. Without the
dummies it converged by dynamic gmin stepping in 1.5 s. The dummies are therefore what stops the
solver. Which property of that draw makes a device with no bias singular is not known.

## Fix

The dummies stay, because the arrays need them for matching. The chain's configuration has since taken
`rshunt=1e8` (10 nA at 1 V from every node to ground) for the hot mismatch seeds, and the same option
now runs in the core's configuration too. It gives the dummies' inner nodes a path to ground, and all
20 seeds at tt converge on this layout (`signoff run signoff/emblin.toml -j 6` on commit e151583, run
build/runs/main/full), with the worst HD2 at -51.5 dBc.
