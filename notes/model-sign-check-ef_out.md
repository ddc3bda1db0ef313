# model: the sign check of ef_out

## What failed

The model testbench fits each stage's cubic from the complex third harmonics of its input and output in
the 400 mVpp transient, and a second transient at twice the amplitude was meant to check the sign of each
cubic from the compression of the stage's fundamental gain. The check counted a cubic as agreeing when the
compression's c3, 4/3 (ratio - 1) / (|X_high|^2 - |X_low|^2), had a positive projection on the fitted
c3. For ef_out it did not, at tt, slow and cold_high, so the testbench printed 3 of 4 there in the CI run
of commit 6f289c5.

The figures below come from the fit deck's raw files of `signoff sim signoff/emblin.toml model` on commit
5b6f863 (runs build/runs/h1/before_tt and build/runs/h1/before_cold_high). Cubics are per A^2 for ef_out
and the vga, per V^2 for gm.

| stage | corner | fitted c3 (third harmonic) | c3 from the compression | apart |
|---|---|---|---|---|
| gm | tt | 7.47 at -175 deg | 6.96 at -178 deg | 2 deg |
| vga | tt | 3330 at -99 deg | 1461 at -61 deg | 37 deg |
| ef_out | tt | 1581 at -10 deg | 1746 at -107 deg | 98 deg |
| ef_out | cold_high | 1045 at -8 deg | 1149 at -107 deg | 99 deg |

## Cause

The compression and the third harmonic measure two different third-order kernels. The fundamental's change
with level is the in-band kernel, H3(f, f, -f), and the harmonic is H3(f, f, f). They have the same phase
only when the stage is memoryless ahead of its nonlinearity. For a filter G in front of a memoryless cubic
(and any filter behind it), the fit returns a3 G(f)^3 / G(3f) and the compression returns a3 |G(f)|^2,
so the two turn apart by 3 arg G(f) - arg G(3f). A numeric test through the project's own harmonic
extractor and fit functions gave exactly that: 63.4 degrees for a single pole at 1.6 GHz, and 134 degrees
for a pole at 0.5 GHz, where the real part of the fitted cubic has the opposite sign from the compression.

In ef_out the memory is in the follower, which drives the quantiser's gates and its own tail drains. We split
the stage at the R_L node with a copy of the fit deck that also wrote v(rload_p) and v(rload_n) (runs
build/runs/h1/r22_levels_tt and build/runs/h1/r22_levels_ac_tt, tt).

| part of ef_out | H(f) | H(3f) | fitted c3 | c3 from the compression | apart |
|---|---|---|---|---|---|
| cascode and R_L (A to V) | 302 ohm at 174 deg | 310 ohm at 155 deg | 986 at -80 deg | 420 at -100 deg | 20 deg |
| follower (V to V, per V^2) | 0.989 at -7 deg | 1.054 at -22 deg | 0.0176 at 21 deg | 0.0146 at -110 deg | 131 deg |

With the quantiser's gate capacitors cut from 200 to 20 fF in another copy (run
build/runs/h1/r22_small_load_tt, at 391 mVpp because its level came from the gain at 10 MHz), the two
kernels of ef_out came to 46 degrees apart and the follower's own to 114 degrees, so the gap depends on
the follower's load, though the 200 fF are not all of it.

The other candidates were ruled out by the same copy of the deck at 0.5, 1 and 2 times the fitting
amplitude. The compression of ef_out gave 1618 at -107 degrees from the lower pair of levels and 1746 at
-107 degrees from the upper pair, and the fitted cubic was 1537, 1581 and 1671 at -10 to -11 degrees.
Both kernels therefore keep their phase within 1 degree over a factor of four in level and grow by only
5 to 8 % per doubling, so neither a fifth-order term nor a large-signal failure of the follower at
800 mVpp is behind the gap. Four-cycle windows from 10 to 20 ns gave the same compression within 1 %,
so the second transient had settled. The formula in the compression function was right for what it
measured.

## Fix

The sign check now compares each fitted cubic with the cubic fitted from the third harmonic of the run
at twice the amplitude, with the same projection test. This is the kernel that the model's HD3 uses, and
a third harmonic that grows as the cube of the level keeps its phase, whereas a term set by the numerical
floor does not (ef_in's cubic, at -114 dBc, turned by 46 degrees between half and full level in
r22_levels_tt). The testbench also checks that the second run's output is twice the first within 2 %.
The compression function is gone, with its test.

| corner | cubic_signs_agreeing of cubic_signs_checked, before | after | ef_out's cubic at twice the amplitude |
|---|---|---|---|
| tt | 3 of 4 | 4 of 4 | 1671 at -11 deg, 1.4 deg and 5.7 % from the fit |
| slow | 3 of 4 | 4 of 4 | 2278 at -3 deg, 0.4 deg and 6.8 % from the fit |
| fast | 4 of 4 | 4 of 4 | 1375 at -38 deg, 4.4 deg and 8.5 % from the fit |
| cold_high | 3 of 4 | 4 of 4 | 1094 at -9 deg, 1.0 deg and 4.7 % from the fit |

The figures after come from commit df5f588 (runs build/runs/h1/final_tt, final_slow, final_fast and
final_cold_high), and those before at slow and fast from the CI run. Every other printed figure of the
model testbench is unchanged. At fast the compression of ef_out is 75 degrees from its cubic, which is
why the old check passed there, and at slow 104 degrees (from the raw files of final_slow and
final_fast). Over every checked stage and corner, the cubic at twice the amplitude is at most 4.4 degrees
(ef_out at fast) and 10 % (the vga at fast) from the fit.

## What it leaves open

The model's two-tone IM3 uses the third-harmonic cubic in place of the in-band kernel, and the
compression shows that for ef_out, the vga and gain_fixed the in-band kernel differs (by 98, 37 and 11
degrees, with the vga's and gain_fixed's at a half and a third of the size). With the compression's c3
put in for every stage, the model's IM3 across the band moves from -70.70 to -70.24 dBc at tt and from
-70.07 to -70.92 dBc at cold_high (before_tt and before_cold_high). The compression is only the DC limit
of the in-band kernel, whose second-order path for tones 200 MHz apart runs at 200 MHz, so this shows
the size of the approximation rather than correcting it.
