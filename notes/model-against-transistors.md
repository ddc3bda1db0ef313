# model: the cascade against the transistor chain

## What the model is compared with

The model testbench (benches/model.py) fits five stages from one chain deck (benches/model.sp) and
cascades them. Beside it, the same command runs the hd, codes and noise decks on the chain with the drawn
core, so that every figure below has a transistor value from the same corner and the same commit. The
model's chain is not quite that chain. The drawn core has no break between gm and gain_fixed, so the fit
deck uses their schematic cells with only the extracted capacitance of the nets between them and of the
core outputs (63 and 36 fF a side). The rest of the drawn core's capacitance (emitters, tails, bases) is
not in the model.

Figures from the model testbench in the CI run (`make test`) on a fresh clone of commit 6f289c5.

| figure | tt model | tt transistors | slow | fast | cold_high |
|---|---|---|---|---|---|
| HD3 at 400 mVpp, top code | -67.73 dBc | -66.99 dBc | -69.48 / -68.99 | -64.73 / -63.91 | -67.26 / -66.50 |
| gain at 1.6 GHz, top code | 23.41 dB | 23.51 dB | 24.19 / 24.32 | 22.32 / 22.39 | 23.13 / 23.22 |
| noise figure, worst code | 9.47 dB | 9.42 dB | 9.20 / 9.14 | 9.86 / 9.83 | 8.85 / 8.81 |
| group delay at 1.6 GHz, top code | 56.9 ps | 59.3 ps | 64.3 / 66.4 | 51.3 / 54.0 | 55.9 / 57.9 |
| group-delay ripple, 1.5 to 1.7 GHz | 0.24 ps | 0.48 ps | 0.49 / 0.80 | 0.06 / 0.23 | 0.13 / 0.33 |

The corner columns give model / transistors. The transistor noise figure and group delay come from the
noise and codes decks (the noise figure over the eight codes, the group delay at the top code).

## Where they differ and why

HD3 agrees within 0.49 to 0.82 dB at every corner, the model always the lower. That is the drawn core's
remaining capacitance: the core testbench put 1.2 dB of chain HD3 on the extraction as a whole, and the
model carries only the part on the MID and output nets. The same capacitance gives the transistor chain
2.1 to 2.7 ps more group delay and about twice the ripple, although both ripples are under 1 ps. The gain
is 0.07 to 0.13 dB lower in the model. The noise figures agree within 0.06 dB. The model's noise leaves out
the bias block and the quantiser, whose share of the output noise at tt is under 1e-7.

The model takes the fitted stages at their own levels in the chain, so at 400 mVpp its HD3 returns the fit
deck's own output harmonic (the stage terms telescope). What it adds is the split into stages, the
behaviour at other levels and in-band two-tone IM3, which no transistor testbench of the sign-off runs.

## Stage breakdown

| stage | tt term | tt phase | fast term | fast phase |
|---|---|---|---|---|
| ef_in | -114.4 dBc | -171 deg | -112.4 dBc | -169 deg |
| gm | -71.2 dBc | 113 deg | -69.0 dBc | 121 deg |
| gain_fixed | -83.8 dBc | -175 deg | -82.8 dBc | -165 deg |
| vga | -71.4 dBc | -170 deg | -70.1 dBc | -167 deg |
| ef_out | -74.2 dBc | -81 deg | -74.5 dBc | -97 deg |
| sum | -67.7 dBc | 178 deg | -64.7 dBc | |

The terms add as phasors. gm has the largest term at fast, but it is nearly in quadrature with the sum,
and half of it cancels against ef_out's. Setting a stage's cubic to zero in the cascade moves the chain HD3
at tt to -68.3 dBc (gm), -69.2 dBc (gain_fixed), -76.1 dBc (vga) and -66.3 dBc (ef_out), and at fast to
-66.3, -65.8, -70.7 and -64.5 dBc. The vga therefore sets the chain's HD3 at tt and at fast. Its cubic is
nearly imaginary (c3 = -502 - 3292j per A^2 at tt), which is the current that the capacitance of its
collector node draws from the log swing of the cascode emitters (notes "ef_out: bleed capacitance and
output pole"). With a real cubic of the best size and sign added to any one stage, the cascade gets no
lower than -68.2 dBc at tt, so no memoryless predistortion reaches the stretch target.

## Sign check

At twice the amplitude (four times the power), the gain compression of gm at tt gives c3 = -6.96 - 0.28j
per V^2 against the fit's -7.44 - 0.61j, and gain_fixed and vga agree with their fits within 11 and 37
degrees (from the fit deck's raw files of the tt run of commit b0d3ca3, build/runs/model5, whose figures
equal the CI run's). ef_out does not (98 degrees), and in the CI run the testbench printed
cubic_signs_agreeing = 3 of cubic_signs_checked = 4 at tt, slow and cold_high, and 4 of 4 at fast. The
compression follows the in-band kernel, which the memory of ef_out's follower turns away from the
third-harmonic kernel, so the check now takes each cubic from the third harmonic at twice the amplitude
instead (notes "model: the sign check of ef_out").
