# Core testbench: the save list is lost at reset

## What failed

The first cut of the core testbench gave `save` once, before the AC runs. The AC files held only the
four saved vectors, but the transient after `alterparam` and `reset` wrote all 1794 node voltages and
currents (59 MB a run), because ngspice's `reset` drops the save list along with the circuit.

## Fix

The deck repeats `save` after `reset`. The transient file is now 166 kB, and the figures did not move.
