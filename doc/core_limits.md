# Core limits

The core (gm and gain_fixed with their mirrors) is judged on its own by the core testbench, inside the
schematic chain. The testbench is the chain of the top level with 0 V probes between the core outputs and
the vga inputs, so it sees the differential current i_d = i(corep) - i(coren) that the core delivers into
the vga. It prints four figures of the transfer from the differential source EMF to i_d, at the top code:

| figure | unit | taken as |
|---|---|---|
| `gain_dbms` | dB re 1 mS | \|i_d / EMF\| at 1.6 GHz |
| `bandwidth_ghz` | GHz | where \|i_d / EMF\| first falls 3 dB below its 10 MHz value (AC, 10 MHz to 100 GHz, 100 points a decade) |
| `delay_ps` | ps | group delay of i_d / EMF at 1.6 GHz |
| `hd3_dbc` | dBc | transient FFT of i_d over 16 cycles (T/256 step, reltol 1e-5, gear) at the source level that gives 400 mVpp at OUTP/OUTN, set from a one-point AC run as in the hd testbench |

For this record it also prints the chain's own gain and HD3 from the same run, and `rest_hd3_dbc` and
`carry_db` (below). Every limit here was derived before any extracted core existed, from schematic runs only.

## Splitting the chain

The chain's transfer from the EMF to OUTP - OUTN is exactly the product of two parts: the core's part
(EMF to i_d) and the rest (i_d to the output, through the vga, ef_out, the quantiser and the wire loads
between them). The rest is driven by i_d alone, so its transfer does not depend on the core. In dB the
chain's gain is the sum of the core's gain (dB re 1 mS) and the rest's transimpedance (dB re 1 kohm), and
its group delay is the sum of the two delays.

Note that the core's part also holds the source, ef_in and the bias. These stay schematic, and everything
that the layout changes (the core's input load on ef_in, its inner nodes, its output capacitance) sits on
the core's side of the probes, so it shows up in the core's figures and leaves the rest as measured here.

The output's third harmonic is the core's third harmonic current carried through the rest at 4.8 GHz, plus
what the rest makes itself. The testbench takes the rest's transfer at 1.6 and 4.8 GHz from a three-point
AC run, subtracts the carried part from the output's complex third harmonic, and prints what is left
against the output fundamental (`rest_hd3_dbc`). `carry_db` is the rest's transfer at 4.8 GHz over that at
1.6 GHz, which scales the core's HD3 on its way to the output. The output level is fixed at 400 mVpp, so
the rest sees the same fundamental current whatever the core's gain, and its own HD3 does not depend on
the core.

## Schematic figures

All figures below are from the schematics of commit dea826f. The core's come from
`signoff sim signoff/core.toml core --corner CORNER --samples 0` (runs build/runs/corebench/core_CORNER),
and the chain's from `signoff sim signoff/emblin.toml ac codes hd --corner tt,slow,fast,cold_high --samples 0`
(run build/runs/corebench/chain_corners). The chain's gain and HD3 printed by the core testbench equal
those of the ac and hd testbenches to the last digit printed.

| corner | core gain (dB re 1 mS) | chain gain, ac (dB) | rest (dB re 1 kohm) | core delay (ps) | chain delay, codes, worst code (ps) | rest delay (ps) | core bandwidth (GHz) |
|---|---|---|---|---|---|---|---|
| tt | 32.19 | 23.46 | -8.73 | 21.28 | 54.09 | 32.82 | 13.91 |
| slow | 32.09 | 24.23 | -7.86 | 22.93 | 61.16 | 38.23 | 12.96 |
| fast | 32.11 | 22.37 | -9.74 | 19.88 | 48.68 | 28.80 | 14.70 |
| cold_high | 32.86 | 23.16 | -9.70 | 21.10 | 53.37 | 32.27 | 14.22 |

| corner | core HD3 (dBc) | chain HD3, hd (dBc) | rest HD3 (dBc) | carry (dB) |
|---|---|---|---|---|
| tt | -71.43 | -68.36 | -69.56 | 0.60 |
| slow | -73.03 | -70.03 | -69.92 | 0.48 |
| fast | -69.38 | -65.45 | -67.74 | 0.53 |
| cold_high | -70.30 | -67.72 | -69.36 | 0.44 |

The worst code for group delay is the top code at every corner, and the core adds the same delay at
every code because the vga's input diodes carry the same current whatever the code.

## Gain

The gain_top row asks for 20 to 26 dB at every corner, so at each corner the core's gain must lie in
[20 - rest, 26 - rest]:

| corner | lowest (dB re 1 mS) | highest (dB re 1 mS) |
|---|---|---|
| tt | 28.73 | 34.73 |
| slow | 27.86 | 33.86 |
| fast | 29.74 | 35.74 |
| cold_high | 29.70 | 35.70 |

One window that holds at every corner is the intersection, 29.74 to 33.86 dB re 1 mS. Rounded inwards,
`core_gain` is **29.8 to 33.8 dB re 1 mS** (31 to 49 mS). The low end comes from fast, where the rest gives
least, and the high end from slow, where it gives most. A single window costs up to 1.9 dB against what one
corner alone would allow. The architecture's 2 dB design margin to the chain limits is a target and is not
taken into the limit. The schematic core gives 32.09 to 32.86, which is inside.

## Bandwidth and delay

The group_delay row allows 120 ps at every code, so the core's delay must stay below 120 ps less the rest's
delay, which is 87.2, 81.8, 91.2 and 87.7 ps at tt, slow, fast and cold_high. Rounded inwards (and below the
0.01 ps by which the two testbenches' delay estimates differ), `core_delay` is at most **81.5 ps**. This
row needs no assumption about the shape of the core's response.

A bandwidth limit needs a shape. One real pole adds at most 1/(4 pi f) = 49.7 ps at 1.6 GHz (with the
pole at 1.6 GHz itself), so a single pole cannot break the delay row, and it would cost 3 dB of gain first,
which core_gain catches. The transfer from the EMF to i_d passes five nodes that each carry a pole (ef_in
input, gm bases, gm emitters, gm collectors into the gain_fixed diodes, gain_fixed collectors). For a given
-3 dB frequency, n real poles give the most delay when they are equal. With n equal poles at B /
sqrt(2^(1/n) - 1), the bandwidth at which the delay at 1.6 GHz reaches 81.8 ps is:

| poles | lowest bandwidth (GHz) | gain lost at 1.6 GHz (dB) |
|---|---|---|
| 2 | 1.97 | 2.11 |
| 3 | 2.73 | 1.11 |
| 4 | 3.24 | 0.79 |
| 5 | 3.65 | 0.61 |
| 6 | 4.01 | 0.50 |

With five poles, `core_bandwidth` is at least **3.7 GHz**. The gain lost at 1.6 GHz at that bandwidth is
inside the core_gain row, which holds the gain at 1.6 GHz whatever the roll-off. The schematic core has
2 pi B times its delay of 1.84 to 1.88 at the four corners, against 1.93 for five equal poles, so its
shape is no worse than the assumption. A shape with more delay for its bandwidth (peaking, or excess phase
from the transit times) is caught by core_delay.

## HD3

Third harmonics referred to the output are added as amplitudes, in phase, which is the worst case:

    HD3_chain <= c * HD3_core + HD3_rest     (ratios, not dB; c = carry)

With HD3_chain at most -60 dBc (1e-3), the core may have HD3_core <= (1e-3 - HD3_rest) / c. At the four
corners this is:

| corner | rest | c | core at most |
|---|---|---|---|
| tt | 3.33e-4 | 1.072 | -64.12 dBc |
| slow | 3.19e-4 | 1.057 | -63.82 dBc |
| fast | 4.10e-4 | 1.063 | -65.12 dBc |
| cold_high | 3.41e-4 | 1.052 | -64.06 dBc |

Rounded inwards, `core_hd3` is at most **-65.2 dBc**, set by fast. The core's HD3 is taken at the source
level that gives 400 mVpp out, so a core with less gain is driven harder and is judged at the level that it
will see in the chain. The schematic core gives -69.4 dBc at fast.

The stretch target of -70 dBc at typical (3.16e-4) is already taken by the rest alone, which gives
-69.56 dBc at tt, so no core meets it in this chain and the core row does not carry it.

## Rows

| row | limit | reason |
|---|---|---|
| core_gain | 29.8 to 33.8 dB re 1 mS | keeps gain_top within 20 to 26 dB with the rest as measured at each corner |
| core_bandwidth | at least 3.7 GHz | five equal poles at this bandwidth add the delay that group_delay leaves |
| core_delay | at most 81.5 ps | keeps group_delay within 120 ps with the rest's delay at slow |
| core_hd3 | at most -65.2 dBc | keeps hd3 within -60 dBc at fast, added in phase to the rest |

The schematic core meets all four at every corner. The rows hold at nominal only, since mismatch moves HD2
and the chain's hd2_mismatch row covers it. They rest on the schematic rest of the chain as measured here,
including the top level's estimated wire loads of 20 fF on each net between the core and the vga. If those
go when the core is drawn, the rest changes slightly (not simulated), and gain_top, group_delay and hd3 on
the chain still judge the result.

## The extracted core against these limits

The limits above were committed before the core was drawn and have not changed. `signoff run
signoff/core.toml -j 2` on commit e151583 (run build/runs/main/corefull, SIGNOFF PASS) then simulated the
extracted core (capacitance only) in the same testbench:

| corner | gain (dB re 1 mS) | bandwidth (GHz) | delay (ps) | core HD3 (dBc) |
|---|---|---|---|---|
| tt | 32.23 | 10.83 | 26.3 | -70.9 |
| slow | 32.15 | 10.27 | 28.1 | -72.5 |
| fast | 32.12 | 11.21 | 25.0 | -69.0 |
| cold_high | 32.89 | 11.33 | 25.6 | -69.8 |

Against the schematic core the wiring capacitance of the layout lowers the bandwidth from 13 to 15 GHz to
10 to 11 GHz, adds 4.5 to 5.2 ps of delay and costs about 0.5 dB of the core's HD3. The tightest margins are 0.9 dB to the
gain window at cold_high and 3.8 dB to the HD3 limit at fast.
