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

Two things add up. Every chain deck left ngspice at its default of two threads a run, so eight runs side by
side asked for sixteen threads on eight cores. The hd deck of that CI run at tt, run by hand, took 180 s of
wall time and 349 s of CPU time with two threads, and 227 s of both with `set num_threads=1`: one thread
saves about a third of the CPU time, which is what CI runs short of. Only the output stack's own deck set
one thread before.

The extracted output stack also makes each run slower. It brings 276 MOS fingers (each DAC source of
80/2 um is eight lines of 10 um, each bleed twenty) and 280 wiring capacitors into every chain netlist. The
same hd deck took 154 s with the extracted stack, 154 s with its wiring capacitors removed and 118 s with
the schematic stack (three runs side by side), and merging the parallel fingers back into one instance
each made it 16 % faster (124 s against 104 s, two runs side by side). So the fingers cost some time and the
capacitors none.

## Fix

Every testbench deck now sets `num_threads=1` in its control block, which the project's rules for ngspice
ask for anyway. The figures do not move (the codes testbench at tt gave the CI run's span, smallest step
and group delay to the last printed digit). The clean-clone run of commit 1efd29f then took 46 min 33 s (spec group 1793 s), only 5 % less, so
the cause is still open and merging the fingers is the next step.

## Timed on an idle machine

Both runs above shared the machine with other simulations (an area replay during the first), which
signoff's pool of one worker a core cannot see. A fresh clone of commit 7fea99a, with an empty HOME and
nothing else running, took 25 min 39 s and 145 CPU minutes for the whole `.ci/run` (the emblin spec group
930 s, its faults 373 s), so CI is inside its 30 minutes on 8 cores. The fingers were not merged.

## Within the CPU budget

The budget is now counted in CPU minutes, since a CI machine may have two cores: 120 for CI's simulations
now, 180 once the power-down testbenches and three more drawn blocks are added. The hd testbench (24 runs),
the function testbench and the model testbench's fit deck took most of it, and each was made cheaper
against its own figures (notes "hd testbench: cost of the deck", "Chain function testbench: codes read
before they settle" and "model: two-tone IM3 against the transistor chain"). A fresh clone of commit
220c264, with an empty HOME and nothing else running, then took 14 min 23 s and 61 CPU minutes for the
whole `.ci/run`, 60.3 of them in the three sign-off runs (emblin spec group 407 s, faults 233 s). A fresh
clone of commit d2e2621, which changed only the text of the bench source, took 16 min 56 s and 71.9 CPU
minutes of sign-off runs with the same figures, so an idle run's CPU time scatters by about 20 %. The
fingers of the extracted output stack are still not merged.
