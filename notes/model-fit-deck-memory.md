# model testbench: memory of the fit deck

## What failed

In a CI run the model's fit deck held one ngspice for more than 10 minutes at 1.8 GB at cold_high, and the
model fault reruns that deck at every corner. The deck kept every node and branch of every analysis,
although the fits read only the twelve port vectors that its `write` lines name.

## Cause

Most of the memory was in the noise plots, not in the transients. With the sweeps and transients saving
only the ports, the testbench still peaked at 1.24 GB at tt (commit afb7b8d, run build/runs/h1/after_tt),
and a copy of the code loop that destroyed each code's plots after writing them stayed at 176 MB, where
the same loop with the sweeps only took 25 MB (runs build/runs/h1/r22_loop_destroy_tt and
r22_loop_ac_tt, sampled every 2 s into their rss.log). Each code's noise plot holds the vectors of about
1000 devices and their generators, and ngspice keeps every plot until it is destroyed. Two properties of
ngspice 45 set how a save list can be used in this deck. A save list leaves `.noise` with no data (notes
"model testbench: three ways a run was lost"), and `reset`, which follows every `alterparam`, drops the
save list. A `save` given once before the transients was lost at their resets, and that run peaked at
1.48 GB (build/runs/h1/save_tt).

## Fix

In each code, the save list is given after the reset, the sweep runs, and `delete all` clears the list
before the noise run, which keeps its per-device vectors. After the noise plot is written, `destroy all`
frees every plot of that code, and the loop counts with `foreach` so that no counter lives in a destroyed
plot. Each transient gives the save list again after its reset. The raw files that the fits read are
bit for bit the same as before at tt and cold_high (build/runs/h1/before_tt against final_tt, and
before_cold_high against final_cold_high), so every figure the testbench prints is unchanged except the
sign check (notes "model: the sign check of ef_out").

The fit deck alone, before and after, was timed side by side under the same load with `/usr/bin/time -v`
(runs build/runs/h1/fit_before_tt, fit_after_tt, fit_before_cold_high and fit_after_cold_high). The
whole testbench was timed the same way around `signoff sim signoff/emblin.toml model` on commits 5b6f863
(before) and df5f588 (after). The machine was shared with other simulations (a load of 8 to 10 on its
8 cores), so the CPU times carry about 10 % of scatter.

| run | corner | CPU time before | after | peak memory before | after |
|---|---|---|---|---|---|
| fit deck | tt | 183 s | 174 s | 1.86 GB | 0.18 GB |
| fit deck | cold_high | 344 s | 347 s | 1.86 GB | 0.18 GB |
| model testbench | tt | 337 s | 294 s | 1.86 GB | 0.39 GB |
| model testbench | cold_high | 534 s | 512 s | 1.86 GB | 0.39 GB |

## What it leaves open

The time of the fit deck is in its two transients, which take 8275 points at the T/512 step at every
corner and each need about 80 s at tt and 160 s at cold_high, where the circuit needs more work a step.
Saving fewer vectors hardly changes that, so the testbench stays near 5 CPU minutes at tt and 8.5 at
cold_high, above the 4 CPU minutes a corner that the CI budget assumes. The peak memory after the change
(0.39 GB) is that of the largest process of the testbench, which is no longer the fit deck.
