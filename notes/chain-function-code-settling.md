# Chain function testbench: codes read before they settle

## What failed

The function testbench stepped the code 0 to 7 with a dwell of 6.25 ns (10 cycles) and read each code's
gain over the last 8 cycles of its dwell, so the read began 1.25 ns after the code edge. At the step from
code 3 to code 4, where G2 rises while G1 and G0 fall, the gain dips to about 6 dB below code 4's settled
gain and comes within 0.1 dB of it only about 3 ns after the edge. The window held the dip, and code 4 read 0.49 dB (cold_high)
to 1.12 dB (slow) below its settled gain. At slow the figure counted 6 steps up, with code 4 at 21.42 dB
under code 3 at 21.74 dB, while the settled gains rise by 0.80 dB. The function_codes row is judged at tt
only, where it still read 7.

One-cycle reads of the gain after the 3 to 4 edge, on the old deck at slow (dB):

| cycle after the edge | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| gain | 21.67 | 19.61 | 16.25 | 18.05 | 22.34 | 22.48 | 22.52 | 22.53 | 22.54 | 22.54 |

The testbench was also the slowest chain testbench per corner. It stepped at 9.77 ps (64 points a cycle)
from time zero, so 140 ns of bias settling, with the tone on, took about 14300 of its 19510 points. Each
corner took 188 to 207 CPU seconds on this machine, run alone.

## Cause

The read window was placed by the dwell, not by the settling. Nothing checked that a code had settled before
its window began.

The bias also had not quite settled at 140 ns. With code 0 started at 300 ns instead, codes 0 to 3 read
0.02 to 0.06 dB higher at tt, and starting at 1500 ns moves no code by more than a further 0.001 dB (tt,
slow, fast). The references are within 1 % by 130 ns (notes "Chain start-up time"), but the gain still
moves by a few hundredths of a dB after that.

## Fix

The post step now reads every step one cycle at a time from its edge to the end of its dwell. The one-cycle
window slides by an eighth of a cycle. A window of exactly one cycle reads a steady tone's amplitude at any
phase, so sliding costs no accuracy and resolves the time to 78 ps. For each step it takes:

- the settling time, from the edge to the end of the first window after which every window is within 0.1 dB
  of the new code's settled gain,
- the dip, the largest drop below the lower of the two codes' settled gains, so an ordinary step up reads
  about 0 dB and only an undershoot counts.

It prints both for every step under the code that the step goes to (settle_code4_ns and dip_code4_db for
3 to 4), and the worst of each over the seven steps (settle_worst_ns, dip_worst_db) with its code. The
settled gain of a code is read over the last 4 cycles of its dwell, and the post step fails if any step has
not settled by the start of that window, or if the run stepped longer than a 16th of a cycle while the codes
were read. code_steps_up counts the settled gains.

The deck dwells 12 cycles (7.5 ns) a code, so the slowest step (3.28 ns at slow) leaves 1.7 ns before its
window. Code 0 starts at 300 ns. The tone starts 8 cycles before code 0, and until then the bias settles in
steps that only the truncation error limits (ngspice's nostepsizelimit). The run saves from the tone on, which
caps those steps at a fiftieth of the saved span (1.3 ns). With 4 ns, slow stopped with "timestep too small"
in the output follower 40 ns after the ramp, and with 7.2 ns so did fast and cold_high. At the tone a stop point halts the run, nostepsizelimit is
unset, and resume takes tstep (16 points a cycle) as the longest step. The 16 points read every gain within
0.003 dB of 32 points at slow, and at tt on a variant of the deck with code 0 at 140 ns. At the stop ngspice
prints the last message it kept, which at tt and fast is "Too many iterations without convergence" from the
operating point before its gmin stepping. The run goes on at resume, and signoff reads no error from it
(all four corners gave their figures).

## Runs

The old deck is commit cd882bf, `signoff sim signoff/emblin.toml function --corner tt,slow,fast,cold_high
-j 1` (build/signoff/function-old). Its gains are the old post step's. Its settling and dip come from the new
post step applied to the same raw files. The new deck is commit 1d3e612, the same command with `-j 2`
(build/signoff/function-final). CPU seconds are ngspice's user and system time for the corner's run.sp run
alone under /usr/bin/time. Both runs have the extracted core and output stack.

| corner | deck | CPU (s) | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 | steps up | worst settling (ns) | deepest dip (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | old | 207.3 | 17.58 | 18.79 | 19.85 | 20.74 | 20.79 | 22.26 | 22.89 | 23.44 | 7 | 2.81 | 5.72 |
| tt | new | 24.7 | 17.65 | 18.85 | 19.88 | 20.76 | 21.60 | 22.27 | 22.89 | 23.43 | 7 | 2.81 | 5.68 |
| slow | old | 188.0 | 18.74 | 19.90 | 20.81 | 21.74 | 21.42 | 23.18 | 23.68 | 24.25 | 6 | 3.28 | 5.53 |
| slow | new | 25.2 | 18.78 | 19.93 | 20.92 | 21.75 | 22.55 | 23.17 | 23.74 | 24.23 | 7 | 3.28 | 5.53 |
| fast | old | 190.7 | 16.10 | 17.37 | 18.50 | 19.42 | 19.72 | 21.03 | 21.71 | 22.29 | 7 | 2.66 | 5.45 |
| fast | new | 22.6 | 16.26 | 17.50 | 18.57 | 19.49 | 20.36 | 21.07 | 21.73 | 22.31 | 7 | 2.66 | 5.38 |
| cold_high | old | 200.5 | 17.70 | 18.85 | 19.84 | 20.66 | 20.95 | 22.07 | 22.64 | 23.13 | 7 | 2.50 | 5.45 |
| cold_high | new | 22.6 | 17.73 | 18.87 | 19.85 | 20.67 | 21.45 | 22.06 | 22.63 | 23.12 | 7 | 2.50 | 5.45 |

Gains are in dB. The worst step is 3 to 4 at every corner, for settling and dip alike. The whole signoff
command took 919 CPU seconds for the four corners on the old deck and 97 on the new one, both with the
extraction of the two drawn cells.
