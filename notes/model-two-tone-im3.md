# model: two-tone IM3 against the transistor chain

## What failed

The model's two-tone IM3 had never been held against a transistor run, because no testbench of the
sign-off drove the chain with two tones. A two-tone deck (benches/twotone.sp) on the chain with both
cells drawn, two equal tones of 100 mV peak each at the output, gave -70.46 dBc at 1.5/1.6 GHz and -69.82
dBc at 1.6/1.7 GHz at tt (run twotone_a). The model printed -71.84 and -71.86 dBc for the same pairs, so
it was 1.4 and 2.0 dB optimistic, against a target of 1 dB that we set ourselves for this figure.

## The two-tone deck

The deck is the hd testbench's chain and includes. Each tone's source level comes from a one-point AC run
at its own frequency, for 100 mV peak at OUTP - OUTN. The second tone enters as a current into the far end
of each 100 ohm source resistor, which equals a second EMF in series with the first, so the bench's source
include is left as it is. The pairs are 100 MHz apart, so a 10 ns window holds whole cycles of both tones
and of every product, each on a bin of its own (measure/harmonics.py, `two_tone`).

| pair | third-order products | second-order products | window |
|---|---|---|---|
| 1.5 / 1.6 GHz | 1.4 and 1.7 GHz | 0.1, 3.0, 3.1 and 3.2 GHz | 10 ns |
| 1.6 / 1.7 GHz | 1.5 and 1.8 GHz | 0.1, 3.2, 3.3 and 3.4 GHz | 10 ns |

The printed IM3 is the larger product, each over the tone next to it. The settle and step were checked
at tt against the deck's own variants (runs under build/tt_study, `ngspice -b run.sp` on copies of the
deck with the corner's header and cells).

| run | step | settle | 1.5/1.6 GHz | 1.6/1.7 GHz | CPU time |
|---|---|---|---|---|---|
| twotone_fine | T/512 (1.22 ps) | 10 ns | -70.471 dBc | -69.835 dBc | 345 s |
| twotone_a | T/256 | 10 ns | -70.462 dBc | -69.820 dBc | 228 s |
| twotone_coarse | T/128 (4.88 ps) | 10 ns | -70.453 dBc | -69.812 dBc | 98 s |
| twotone_early | T/256 | 5 ns | -70.491 dBc | -69.816 dBc | |
| twotone_settle | T/256 | 15 and 20 ns | -70.483, -70.467 dBc | -69.826, -69.825 dBc | |

Every variant is within 0.03 dB of every other, so the deck runs at T/128 (T being a 1.6 GHz cycle) after
10 ns of settling, about 100 s of CPU time for both pairs at tt.

## Cause

The model took the cubic fitted from each stage's third harmonic for the in-band kernel of two-tone IM3.
The two differ in any stage with memory ahead of its nonlinearity. For a filter G ahead of a memoryless
cubic a3, the third harmonic gives a3 G(f)^3 / G(3f) and the products near the tone give a3 |G(f)|^2, so
the two turn apart by 3 arg G(f) - arg G(3f) (notes "model: the sign check of ef_out").

To find the stage, a copy of the fit deck ran the two tones with the probes in place (runs fit2_a and
fit2_b, the second tone as a series EMF there, so that the source port holds both tones). Each stage's
own product, with what it was handed taken out, gives its in-band cubic as
c3 = (Y_p / H(p) - X_p) / (3/4 X1^2 conj(X2)) for the product p = 2 f1 - f2. The table is tt at
1.5/1.6 GHz, per V^2 for ef_in and gm and per A^2 for the rest.

| stage | cubic from the third harmonic | cubic of the product at 1.4 GHz | at 1.7 GHz | from the compression |
|---|---|---|---|---|
| ef_in | 0.042 at -100 deg | 0.034 at -144 deg | 0.036 at -145 deg | 0.039 at -145 deg |
| gm | 7.47 at -175 deg | 6.76 at -178 deg | 6.80 at -178 deg | 6.96 at -178 deg |
| gain_fixed | 3980 at -106 deg | 1178 at -90 deg | 1477 at -92 deg | 1425 at -93 deg |
| vga | 2494 at -88 deg | 1011 at -50 deg | 1130 at -57 deg | 1198 at -50 deg |
| ef_out | 1412 at -11 deg | 1504 at -110 deg | 1637 at -110 deg | 1733 at -110 deg |

ef_out's in-band cubic is 100 degrees from its third-harmonic one. With the third-harmonic cubics,
ef_out's IM3 term lay nearly opposite gm's and took 1.5 dB off the sum (-71.85 dBc, against -70.37 dBc
without it, at 1.5/1.6 GHz in the model of after_tt). With the in-band cubics it lies 68 degrees from
gm's and adds 4.9 dB (-70.55 against -75.42 dBc). The in-band cubics of the vga and gain_fixed are turned
by 38 and 13 degrees from their third-harmonic ones and are about a half and a third of their size.

The other candidates were ruled out by the same runs. The differential second-order products are at most
-89.8 dBc of a tone at any port (f2 - f1 at the gm output), so no second-order product of one stage mixes
back in the next. The in-band cubics barely depend on the tone spacing. With the tone that makes the
product held (1.5 or 1.6 GHz), the cubics of gm, the vga and ef_out moved by at most 0.4 dB and 4 degrees
between tones 20, 100 and 200 MHz apart (run fit2_c at 1.6/1.62 GHz with a 50 ns window, and fit2_a at
1.5/1.7 GHz), and gain_fixed's, whose term is at -94 dBc, by 1 dB. So the path through f2 - f1 (the
npn13G2's self-heating, whose time constant is about 5 ns, and the tails and bias lines) adds little, and
the kernel near the tone is what the compression of the fundamental measures.

## Fix

Each stage now carries an in-band cubic beside the third-harmonic one (model/stage.py), and the cascade's
IM3 takes it (model/cascade.py). It comes from the compression of the stage's fundamental between the
fitting transient at 400 mVpp and the one at twice the amplitude that the sign check already ran
(`fit.band_cubic`, c3 = 4/3 (G'/G - 1) / (|X1'|^2 - |X1|^2), with G = Y1 / X1 at each level, so the
stage's response drops out). Taken from the AC response and one level instead, it was 25 to 90 degrees
off for gm and the vga, because the compression is about 1e-3 of the gain. The HD3 figures keep the
third-harmonic cubic. Under the gain_fixed ballast fault, whose second run compresses to 1.95 times the
first, the fit deck on that commit still gives the model's HD3 at -48.07 dBc at tt (run fault_tt, the
pair ballast set to 18.5 um in a copy of the cells), so the fault is still caught.

At tt only, the model testbench now also runs the two-tone deck and prints the transistor IM3, the model's
IM3 at the same pair and their difference (model less transistors) for each pair, and the largest
magnitude as im3_error_db, a figure of our own with a target of 1 dB. The figures come from
`signoff sim signoff/emblin.toml model --corner tt` on commit 3ce047e (run build/signoff/after_tt). The
fast columns come from the two-tone deck run by hand at fast (run twotone_fast) beside the model of
`signoff sim ... --corner fast` on the same commit (build/signoff/after_fast). The model's column before
is the third-harmonic cubic of the same fits.

| corner | pair | transistors, both cells drawn | model before | difference | model after | difference |
|---|---|---|---|---|---|---|
| tt | 1.5/1.6 GHz | -70.45 dBc | -71.84 dBc | -1.39 dB | -70.53 dBc | -0.08 dB |
| tt | 1.6/1.7 GHz | -69.81 dBc | -71.86 dBc | -2.05 dB | -70.55 dBc | -0.74 dB |
| fast | 1.5/1.6 GHz | -68.69 dBc | -68.69 dBc | 0.00 dB | -69.06 dBc | -0.37 dB |
| fast | 1.6/1.7 GHz | -68.18 dBc | -68.70 dBc | -0.52 dB | -69.07 dBc | -0.89 dB |

The model's IM3 across the band (the im3_model_stretch row) moves from -71.84 to -70.53 dBc at tt and
from -68.69 to -69.06 dBc at fast, both within the -65 dBc stretch limit. At fast the third-harmonic
cubic had agreed within 0.52 dB although ef_out's is as far from its in-band cubic there (-35 against
-111 degrees), because the model's error and the drawn core's capacitance happened to cancel.

## What it leaves open

The model is still 0.74 dB (tt) and 0.89 dB (fast) optimistic at 1.6/1.7 GHz, inside the target but not
by much. About 0.24 dB (tt) and 0.34 dB (fast) of that is the drawn core's remaining capacitance, which
the fit deck leaves out (its own chain gave -70.69 and -70.05 dBc at tt, and -69.02 and -68.52 dBc at
fast, runs fit2_a and fit2_fast). The rest is the in-band cubic's dependence on where the tones sit in
the band, which one compression at 1.6 GHz cannot give: ef_out's grows from 1504 to 1734 per A^2 between
the lower products of the two pairs, and the upper product's cubic is 0.7 to 2 dB above the lower one's
in ef_out, the vga and gain_fixed. Fitting the compression also at 1.5 and 1.7 GHz (four more transients
of 12.5 ns, about 70 s at tt) and interpolating each stage's in-band cubic in frequency would take that
out. The two-tone comparison runs at tt only.

## Cost of the model testbench

The fit deck was timed in parts at tt, each part alone with `/usr/bin/time` on copies of its run.sp (runs
fitv_aconly, fitv_notran and fitv_tran512). Its eight AC sweeps take 8 s, its eight noise runs 6 s and its
two transients 134 s, so only the transients were worth shortening. The hd, codes and noise decks that
the testbench runs beside it took 87, 18 and 19 s (part_hd, part_codes, part_noise), and hd.sp is left
as it is. Fewer noise frequencies would save about 2 s, and a one-point noise sweep writes no noise plot
in this deck, so the noise runs are unchanged.

The transients were rerun from 1.9 ns at T/512, T/256 and T/128 (fitv_tran512, fitv_tran256,
fitv_tran128) and read over shorter windows. The table gives the largest change of any printed model
figure against the deck before (T/512, 16 cycles after 10 ns), with the model's IM3 taken from the in-band
cubics in both.

| transients | HD3 | largest stage term | IM3 | gain, NF, group delay |
|---|---|---|---|---|
| T/256, 16 cycles after 10 ns | +0.004 dB | -0.020 dB (ef_out) | +0.002 dB | unchanged |
| T/256, 4 cycles after 10 ns | +0.004 dB | -0.020 dB (ef_out) | +0.024 dB | unchanged |
| T/256, 4 cycles after 7.5 ns | +0.003 dB | +0.027 dB (ef_in) | +0.046 dB | unchanged |
| T/256, 8 cycles after 5 ns | +0.003 dB | +0.034 dB (ef_in) | +0.060 dB | unchanged |
| T/256, 4 cycles after 2.5 ns | +0.009 dB | +0.055 dB (ef_in) | +0.109 dB | unchanged |
| T/128, 4 cycles after 10 ns | +0.020 dB | -0.106 dB (ef_out) | +0.031 dB | unchanged |

The fit deck now runs both transients to 12.5 ns at T/256 and reads 4 cycles after 10 ns. T/128 moves
ef_out's term by more than 0.1 dB, and a shorter settle brings the change of the IM3 nearer 0.1 dB. The
sweeps and the noise, and so the gain, span, noise figure and group delay, are untouched. The figures
before and after come from `signoff sim signoff/emblin.toml model` with the fit deck of commit cd882bf
(build/signoff/base_tt, base_fast) and of commit 3ce047e (after_tt, after_fast), all read with the
in-band cubics. The CPU times are user time of the whole command or of the fit deck alone
(fitdeck_before_tt and so on), with two other workers on the machine, so they carry about 10 % of
scatter.

| figure | tt before | tt after | fast before | fast after |
|---|---|---|---|---|
| hd3_dbc | -68.992 dBc | -68.988 dBc | -65.848 dBc | -65.843 dBc |
| hd3_ef_out_dbc | -75.276 dBc | -75.295 dBc | -75.303 dBc | -75.324 dBc |
| hd3_gm_dbc, hd3_vga_dbc, hd3_gain_fixed_dbc | | within 0.005 dB | | within 0.005 dB |
| hd3_ef_in_dbc | -114.454 dBc | -114.44 dBc | -112.44 dBc | -112.42 dBc |
| im3_dbc, in-band cubics | -70.555 dBc | -70.531 dBc | -69.075 dBc | -69.059 dBc |
| gain_db, nf_db, gd_ps | 23.382 dB, 9.462 dB, 58.37 ps | unchanged | 22.297 dB, 9.858 dB, 52.31 ps | unchanged |
| fit deck, CPU time | 133 s | 50 s | 132 s | 52 s |
| model testbench, CPU time | 285 s | 275 s, two-tone run included | 288 s | 207 s |

At tt the two-tone run takes back most of what the fit deck saves, and the other corners keep the saving.
At cold_high the fit deck took 142 s before and 58 s after (fitdeck_before_cold_high,
fitdeck_after_cold_high), and the whole testbench 188 s after, with HD3 at -69.21 dBc and the IM3 at
-71.39 dBc. At slow it took 173 s after, with HD3 at -70.99 dBc and the IM3 at -71.29 dBc
(build/signoff/after_cold_high and after_slow, commit 3ce047e). The model's IM3 therefore meets the -65
dBc stretch row at all four corners, by 4 dB or more.
