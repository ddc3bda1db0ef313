# hd testbench: cost of the deck

The hd testbench sets the source level from a one-point AC run, starts the tone from the operating point,
lets the chain settle and then saves a window of whole cycles, from which the post step takes HD3, HD2 and
the output level by a coherent FFT, and the largest Vce, the smallest Vcb and the bleed's smallest Vsd over
everything saved. CI runs it 24 times (tt, slow, fast, cold_high and 20 mismatch seeds at tt), the model
testbench runs it once a corner, and the crossing corners run it by hand. It was the largest single cost
of CI, so we looked at what each of its settings buys.

| setting | before (commit cd882bf) | now |
|---|---|---|
| settling before the window | 10 ns (16 cycles) | 3.125 ns (5 cycles) |
| window | 16 cycles | 4 cycles |
| step (fixed, as tmax) | T/256 = 2.44 ps | T/128 = 4.88 ps |
| reltol, method | 1e-5, gear | 1e-5, gear |
| ngspice CPU time a run, tt / fast | 85 s / 93 s | 17.5 s / 20.1 s |

The deck states its window once (`let cycles = 4`) and computes its stop and save times from it. The post
step reads that line back and fails when it is missing, garbled or given twice, or when the run holds fewer
than that many cycles or a whole cycle more. The area replay (measure/replay.py) reads it with the same function.

## What the settling waits for

We ran the deck at tt and at slow from the operating point to 30 ns (128 points a cycle), saving from 0,
and took the cycle average of every node. The inputs do not move (under 1 uV), because the tone starts at zero phase and the input followers
draw almost no rectified current, so the 2 nF coupling with its microsecond time constant is never
disturbed. The largest step is in the output follower (ef_out), whose collector node jumps by about 10 mV in
the first cycle as the followers rectify the swing. It is within 0.3 mV after two cycles and within
0.05 mV after four, at tt and at slow alike. The follower tail gates move by 20 uV only.

What is left is self-heating. With the tone on, the ef_out devices cool by 72 mK (85 mK at slow) and the
output stack's by 55 mK, with a time constant of about 10 ns. After the first four cycles this leaves the
output nodes' averages 30 to 40 uV from their final values. Between windows ending at 10 ns and at 30 ns
the output level moves by 4 uV and HD3 by 0.002 dB. Windows of 8 cycles from those long runs (256 points a
cycle) show the same:

| window starts at | HD3 tt (dBc) | HD2 tt (dBc) | HD3 fast (dBc) | HD2 fast (dBc) | HD2 seed 15 (dBc) |
|---|---|---|---|---|---|
| 1 ns | -68.935 | -91.99 | -65.412 | -90.88 | -57.666 |
| 2 ns | -68.906 | -93.30 | -65.397 | -91.84 | -57.680 |
| 3 ns | -68.902 | -93.40 | -65.396 | -91.89 | -57.682 |
| 5 ns | -68.905 | -93.41 | -65.398 | -91.91 | -57.682 |
| 10 ns | -68.904 | -93.39 | -65.397 | -91.89 | -57.682 |
| 20 ns | -68.903 | -93.37 | -65.396 | -91.87 | -57.683 |

The slow corner settles last. With 3 cycles of settling and a 4-cycle window its HD2 came out 0.3 dB off,
with 4 cycles 0.12 dB and with 5 cycles 0.05 dB, so we settle for 5 cycles.

## What the step must be

The step is set by tmax, and at 256 and 128 points a cycle every step is that fixed one (in the chosen
deck, all but the one that ends at the save time). At 64 points the error control already shortens a few
steps near each peak of the waveform at the fast corner (9 rejected steps in 20 ns). At 48 points it sets
the steps everywhere, and HD3 at fast comes out 4.3 dB high. At 32 points HD3 is 7 dB off at tt too. The
error does not grow smoothly with the step, so the deck must stay well clear of that edge. This is why we
took 128 points rather than 64, although the figures at 64 were still within 0.1 dB.

## The measurement's own accuracy

The deck before did not pin HD2 at the nominal corners closer than about 0.1 dB. There it is -92 to -95 dBc, a
few microvolts. Two 8-cycle windows half a cycle apart differ by 0.09 dB in HD2 (0.004 dB in HD3), the slow
thermal tail moves HD2 by 0.05 dB between windows ending at 10 ns and at 30 ns, and reltol 1e-4 in place of
1e-5 moves HD3 at tt by 0.075 dB. HD2 under mismatch (-57 to -82 dBc) and HD3 move far less with any of these.

## Variants

One change at a time from the deck before, then combinations. CPU time is the ngspice run alone (user time,
one thread), on a machine shared with other simulations, so it is good to about 10 %. Rows marked * saved
from 0 instead of from 9.9 ns, which gives the same waveform. The seed column is the largest difference from
the deck before, in HD3 and HD2, over the 20 seeds at tt.

| settle (ns) | cycles | points a cycle | reltol | method | CPU tt / fast (s) | HD3 tt | HD2 tt | HD3 fast | HD2 fast | 20 seeds, HD3 / HD2 (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| 10 | 16 | 256 | 1e-5 | gear | 85 / 93 | -68.904 | -93.385 | -65.397 | -91.883 | reference |
| 5 | 16 | 256 | 1e-5 | gear | 65 / 76 | -68.904 | -93.402 | -65.397 | -91.899 | |
| 3.125 | 16 | 256 | 1e-5 | gear | 61 / 67 | -68.904 | -93.414 | -65.397 | -91.908 | |
| 10 | 8 | 256 | 1e-5 | gear | 67 / 75 | -68.904 | -93.392 | -65.397 | -91.890 | |
| 10 | 16 | 128 | 1e-5 | gear | 46 / 52 * | -68.893 | -93.366 | -65.377 | -91.861 | |
| 10 | 16 | 64 | 1e-5 | gear | 25 / 32 * | -68.889 | -93.301 | -65.321 | -91.778 | |
| 10 | 16 | 48 | 1e-5 | gear | 20 / 34 * | -68.915 | -93.267 | -61.086 | -91.327 | |
| 10 | 16 | 32 | 1e-5 | gear | 20 / 32 * | -61.512 | -91.628 | -56.986 | -94.682 | |
| 10 | 16 | 256 | 1e-4 | gear | 66 / 86 * | -68.979 | -93.397 | -65.393 | -91.883 | |
| 10 | 16 | 256 | 1e-5 | trap | 93 / 101 * | -68.908 | -93.390 | -65.403 | -91.889 | |
| 2.5 | 8 | 64 | 1e-5 | gear | 12.4 / 17.9 | -68.887 | -93.368 | -65.321 | -91.833 | 0.030 / 0.071 |
| 2.5 | 4 | 64 | 1e-5 | gear | 9.7 / 12.6 | -68.885 | -93.405 | -65.320 | -91.854 | 0.032 / 0.070 |
| 2.5 | 8 | 64 | 1e-4 | gear | 10.3 / 14.7 | -68.885 | -93.372 | -65.319 | -91.853 | 0.028 / 0.072 |
| 3.125 | 8 | 64 | 1e-5 | gear | 11.9 / 16.3 | -68.889 | -93.348 | -65.322 | -91.826 | 0.028 / 0.071 |
| 3.125 | 8 | 128 | 1e-5 | gear | 20.1 / 24.2 | -68.893 | -93.411 | -65.378 | -91.898 | 0.015 / 0.018 |
| **3.125** | **4** | **128** | **1e-5** | **gear** | **17.5 / 20.1** | **-68.892** | **-93.426** | **-65.377** | **-91.908** | **0.016 / 0.019** |

Trapezoidal integration costs more, and reltol 1e-4 saves 7 to 22 % but moves HD3 at tt by 0.075 dB, as
much as 64 points a cycle do at fast, so we kept 1e-5 and with it the step as the one source of error. Vce, Vcb and the
bleed's Vsd stayed within 0.2 mV and the output level within 0.05 mV in every row above 48 points. The single
changes were not run on the seeds. The seed figures of the combined rows come from windows of 10 ns runs of
each seed at that step and reltol, and those of the chosen deck from its own signoff run.

## The chosen deck at every corner

`signoff sim` with the chosen deck (commit 4bbb75f) against the deck before (commit cd882bf), on the chain
with the drawn core and output stack extracted (capacitance only) and the other blocks as schematics:

| run | HD3 before (dBc) | HD3 now (dBc) | HD2 before (dBc) | HD2 now (dBc) | output level change (mV) | Vce, Vcb, Vsd change (mV) |
|---|---|---|---|---|---|---|
| tt | -68.904 | -68.892 | -93.385 | -93.426 | -0.007 | within 0.02 |
| fast | -65.397 | -65.377 | -91.883 | -91.908 | -0.010 | within 0.02 |
| slow | -71.239 | -71.241 | -94.650 | -94.698 | -0.005 | within 0.03 |
| cold_high | -68.915 | -68.901 | -93.960 | -94.023 | -0.010 | within 0.03 |
| fast_low (crossing corner) | -64.658 | -64.638 | -91.350 | -91.382 | -0.011 | within 0.03 |
| slow_high (crossing corner) | -72.610 | -72.612 | -95.404 | -95.440 | -0.004 | within 0.02 |

Over the 20 seeds at tt, HD3 moved by at most 0.016 dB (seed 16) and HD2 by at most 0.019 dB (seed 20), the
output level by at most 0.009 mV, and Vce, Vcb and Vsd by at most 0.03 mV. The hd2_mismatch row still reads
-57.67 dBc at seed 15 (-57.68 dBc before). A whole `signoff sim` of the hd testbench at tt with its 20 seeds
took 496 CPU seconds against 2459 before, and one corner alone 21 to 24 CPU seconds against 112 to 125.
The model testbench at tt (`signoff sim signoff/emblin.toml model --corner tt --samples 0`, commit 4bbb75f)
ran the chosen deck inside it and read a chain HD3 of -68.892 dBc, 0.099 dB from the model's cascade.

## Runs

- Before, on commit cd882bf: `signoff sim signoff/emblin.toml hd --corner tt -j 3 --out build/signoff/hd-base`,
  the same with `--corner fast --samples 0` (and slow, cold_high), and `signoff sim benches/crossings.toml hd
  --corner fast_low,slow_high --samples 0 -j 2`. The crossing runs' post step was read with the post step of
  cd882bf, since the working copy's had already changed.
- Variants: copies of those run folders' run.sp with the tran line and options edited, run with
  `ngspice -b run.sp` under signoff's `.spiceinit` and timed with `/usr/bin/time -f "%U %S %e"`, their figures
  read with the post step's own functions over each window.
- Chosen deck, on commit 4bbb75f: the same `signoff sim` commands, and the tt and fast run.sp copied and
  timed alone.
