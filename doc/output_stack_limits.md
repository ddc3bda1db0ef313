# Output stack limits

The output stack (the vga with its DAC, and the cascode with its bleed) is judged on its own by the output
stack testbench, inside the schematic chain. The testbench is the chain of the top level with 0 V probes at
both ends of the stack: between the core outputs and the vga inputs, placed as in the core testbench, and
between the cascode collectors and the R_L node of ef_out. It sees the differential current i_in that the
core delivers into the stack and the differential current i_out that the stack delivers into the R_L
node. Its figures are taken from the transfer i_out / i_in:

| figure | unit | taken as |
|---|---|---|
| `gain_db` | dB | \|i_out / i_in\| at 1.6 GHz, top code |
| `bandwidth_ghz` | GHz | where \|i_out / i_in\| first falls 3 dB below its 10 MHz value, top code (AC, 10 MHz to 100 GHz, 100 points a decade) |
| `delay_ps` | ps | group delay of i_out / i_in at 1.6 GHz, largest over the eight codes (AC, 21 points from 1.5 to 1.7 GHz) |
| `span_db` | dB | \|i_out / i_in\| at 1.6 GHz, code 7 over code 0 |
| `min_step_db` | dB | smallest step of that gain between neighbouring codes, negative where it falls |
| `hd3_dbc` | dBc | transient FFT of i_out over 16 cycles (T/256 step, reltol 1e-5, gear) at the source level that gives 400 mVpp at OUTP/OUTN, set from a one-point AC run as in the hd testbench |

For this record it also prints the parts of the chain in front of and behind the stack, and the chain's own
gain, steps, delay and HD3 from the same run (below). Every limit here was derived before any extracted
figure of the output stack existed, from schematic runs only.

## Splitting the chain

The chain's transfer from the source EMF to OUTP - OUTN is exactly the product of three parts:

| part | blocks | transfer | printed as |
|---|---|---|---|
| front | source, bias, ef_in, core | EMF to i_in | `front_gain_dbms` (dB re 1 mS) |
| stack | vga with its DAC, cascode with its bleed | i_in to i_out | `gain_db` (dB) |
| back | ef_out (R_L, base resistors, followers), quantiser | i_out to OUTP - OUTN | `back_gain_dbkohm` (dB re 1 kohm) |

In dB the chain's gain is the sum of the three, and its group delay is the sum of their delays. The back is
driven by i_out alone, so its transfer does not depend on the stack. The front sees the stack only through
the stack's input impedance, which is that of the vga diodes (a few ohms) against the much higher output
impedance of the core's collectors. Everything that the layout of the stack changes (its input capacitance,
the cascode emitter node, its output capacitance at the R_L node) sits between the probes, so it shows up
in the stack's figures and leaves the front and the back as measured here.

Neither the front nor the back depends on the code. The vga diodes carry the core's current whatever the
code, and the DAC total is constant, so the R_L node keeps its DC level. The testbench prints the largest
change of the front and back together between neighbouring codes (`rest_step_db`) and their largest delay
over the codes (`rest_delay_max_ps`).

The third harmonic of i_out is the front's, carried through the stack at 4.8 GHz, plus what the stack makes
itself. `hd3_dbc` is the whole of it, in the same way as the core's figure holds what ef_in makes. For this
record the testbench also prints the front's HD3 (`front_hd3_dbc`, of i_in), the stack's own part
(`own_hd3_dbc`, with the front's third harmonic times the stack's transfer at 4.8 GHz taken out of i_out's)
and the back's own part (`back_hd3_dbc`, likewise at the output). `carry_db` is the back's transfer at
4.8 GHz over that at 1.6 GHz, which scales the stack's HD3 on its way to the output.

The top level places an estimated 15 fF on each net between the vga and the cascode (loadp, loadn). In the
output stack these nets are inside the cell, whose schematic does not carry that load, and the testbench
does not add it, because the extracted layout brings its own wiring there. The schematic stack in this
testbench therefore has 15 fF a side less on the cascode emitter node than the chain's own testbenches.
The table below compares the chain's figures from this testbench with those of the ac, codes and hd
testbenches with every block schematic. The gain agrees within 0.001 dB, while the missing load makes HD3
0.35 to 0.45 dB lower and the delay 0.33 to 0.44 ps shorter.

| corner | chain gain, this testbench / ac | chain HD3, this testbench / hd | chain delay, this testbench / codes |
|---|---|---|---|
| tt | 23.429 / 23.428 dB | -71.89 / -71.44 dBc | 51.73 / 52.11 ps |
| slow | 24.208 / 24.207 dB | -73.85 / -73.41 dBc | 58.63 / 59.07 ps |
| fast | 22.335 / 22.334 dB | -68.24 / -67.89 dBc | 46.37 / 46.70 ps |
| cold_high | 23.142 / 23.141 dB | -72.13 / -71.69 dBc | 51.17 / 51.56 ps |

## Schematic figures

All figures below are from the schematics of commit 6afd613. The stack's come from `signoff sim
signoff/output_stack.toml output_stack --corner CORNER --schematic` (runs build/runs/stack_CORNER), and the
chain's in the table above from `signoff sim signoff/emblin.toml ac codes hd --corner CORNER --schematic
--samples 0` (runs build/runs/chain_schematic_tt and build/runs/chain_schematic_corners). `--schematic` is
needed because signoff refuses to simulate a listed cell without its layout.

| corner | stack gain (dB) | front (dB re 1 mS) | back (dB re 1 kohm) | stack bandwidth (GHz) | stack delay, worst code (ps) | front and back delay, worst code (ps) | span (dB) | smallest step (dB) | front and back, largest step (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.675 | 32.195 | -10.441 | 20.68 | 11.37 | 40.36 | 5.725 | 0.562 | 0.00019 |
| slow | 1.769 | 32.098 | -9.659 | 18.63 | 12.61 | 46.02 | 5.386 | 0.520 | 0.00028 |
| fast | 1.503 | 32.110 | -11.278 | 21.76 | 10.61 | 35.76 | 6.002 | 0.599 | 0.00015 |
| cold_high | 1.668 | 32.864 | -11.390 | 20.10 | 11.50 | 39.67 | 5.338 | 0.513 | 0.00019 |

| corner | stack HD3 (dBc) | front HD3 (dBc) | stack's own (dBc) | back's own (dBc) | carry (dB) | chain HD3 (dBc) |
|---|---|---|---|---|---|---|
| tt | -68.64 | -71.53 | -73.15 | -73.58 | 1.007 | -71.89 |
| slow | -70.75 | -73.15 | -75.13 | -73.36 | 1.020 | -73.85 |
| fast | -66.08 | -69.45 | -70.48 | -74.29 | 0.847 | -68.24 |
| cold_high | -69.02 | -70.39 | -73.88 | -75.16 | 0.823 | -72.13 |

The stack's delay is largest at the top code at every corner, as the chain's is.

## Gain

The gain_top row asks for 20 to 26 dB at every corner, so at each corner the stack's current gain must lie
in [20 - front - back, 26 - front - back]:

| corner | front + back (dB) | lowest (dB) | highest (dB) |
|---|---|---|---|
| tt | 21.754 | -1.754 | 4.246 |
| slow | 22.439 | -2.439 | 3.561 |
| fast | 20.832 | -0.832 | 5.168 |
| cold_high | 21.474 | -1.474 | 4.526 |

One window that holds at every corner is the intersection, -0.83 to 3.56 dB. Rounded inwards, `stack_gain`
is **-0.8 to 3.5 dB**. The low end comes from fast, where the front and back give least, and the high end
from slow, where they give most. The schematic stack gives 1.50 dB at fast, 2.30 dB above the low end, and
1.77 dB at slow, 1.73 dB below the high end.

## Code steps and span

The chain's step between two neighbouring codes is the stack's step plus the change of the front and back
between those codes, which is 0.0003 dB at most (slow). The gain_monotonic row asks for steps of at least
0 dB, so `stack_monotonic` is at least **0.01 dB**, rounded up from 0.0003 dB. The front and back change by
at most 7 x 0.0003 = 0.002 dB from code 0 to code 7, so for the gain_span row of at least 3 dB `stack_span`
is at least **3.01 dB**. The schematic stack gives steps of 0.51 dB or more and a span of 5.34 dB or more.

## Delay and bandwidth

The group_delay row allows 120 ps at every code, so the stack's delay must stay below 120 ps less the front
and back's, which is at most 40.36, 46.02, 35.76 and 39.67 ps at tt, slow, fast and cold_high. The
tightest is slow, which leaves 73.98 ps, and `stack_delay` is at most **73.9 ps**. Taking each part's worst
code on its own is an upper bound on the chain's delay at any one code.

A bandwidth limit needs a shape, as for the core. One real pole adds at most 49.7 ps at 1.6 GHz, so a single
pole cannot break the delay row. With n equal poles, the bandwidth at which the delay at 1.6 GHz reaches
73.98 ps is:

| poles | lowest bandwidth (GHz) | gain lost at 1.6 GHz (dB) |
|---|---|---|
| 2 | 2.31 | 1.57 |
| 3 | 3.07 | 0.89 |
| 4 | 3.61 | 0.63 |
| 5 | 4.05 | 0.50 |

The stack's transfer passes three nodes that carry a pole: the vga input (diodes and pair bases), the
cascode emitter node, and the cascode collectors against the R_L node. With three poles, `stack_bandwidth`
is at least **3.1 GHz**. The schematic stack has 2 pi B times its delay of 1.45 to 1.48, against 1.53 for
three equal poles well above 1.6 GHz, so its shape is no worse than the assumption. Any shape with more
delay for its bandwidth is caught by stack_delay, and the gain lost at 1.6 GHz by stack_gain.

## HD3

Third harmonics referred to the output are added as amplitudes, in phase, which is the worst case:

    HD3_chain <= c * HD3_stack + HD3_back     (ratios, not dB; c = carry)

HD3_stack here is the figure of the testbench, which already holds the front's part. With HD3_chain at most
-60 dBc (1e-3), the stack may have HD3_stack <= (1e-3 - HD3_back) / c:

| corner | back | c | stack at most |
|---|---|---|---|
| tt | 2.09e-4 | 1.123 | -63.05 dBc |
| slow | 2.15e-4 | 1.125 | -63.12 dBc |
| fast | 1.93e-4 | 1.102 | -62.71 dBc |
| cold_high | 1.75e-4 | 1.099 | -62.49 dBc |

Rounded inwards, `stack_hd3` is at most **-63.2 dBc**, set by slow. The input level is the one that gives
400 mVpp at the output, so a stack with less gain is driven harder and is judged at the current that it will
see in the chain. The schematic stack gives -66.1 dBc at fast, 2.9 dB inside the limit, and -68.6 dBc at tt.

The stretch target of -70 dBc at typical leaves the stack -80.4 dBc under the same sum, while the front
alone hands it -71.5 dBc at tt. No stack meets that target in this chain with the harmonics in phase, so the
row does not carry it.

## Rows

| row | limit | reason |
|---|---|---|
| stack_gain | -0.8 to 3.5 dB | keeps gain_top within 20 to 26 dB with the front and back as measured at each corner |
| stack_bandwidth | at least 3.1 GHz | three equal poles at this bandwidth add the delay that group_delay leaves |
| stack_delay | at most 73.9 ps | keeps group_delay within 120 ps with the front and back's delay at slow |
| stack_span | at least 3.01 dB | keeps gain_span at 3 dB or more, with 0.002 dB for the front and back |
| stack_monotonic | at least 0.01 dB | keeps gain_monotonic, with 0.0003 dB for the front and back between codes |
| stack_hd3 | at most -63.2 dBc | keeps hd3 within -60 dBc at slow, added in phase to the back's own |

The schematic stack meets all six at every corner. The rows hold at nominal only, since mismatch moves HD2
and the chain's hd2_mismatch row covers it. They rest on the schematic front and back as measured here,
including the top level's estimated wire loads of 20 fF on each net between the core and the vga, which the
testbench keeps on the stack side of the input probes.

Note that the front here is the schematic core, and the core's own rows were derived the same way against
the schematic stack. Each cell's rows therefore leave the whole margin of a chain row to that cell alone,
and two drawn cells that both sit near their limits can still miss a chain row. The chain's own
configuration simulates the drawn cells together and judges gain_top, gain_span, gain_monotonic, hd3 and
group_delay on the result.
