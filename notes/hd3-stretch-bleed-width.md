# HD3 stretch at tt: a narrower bleed

## The attempt

The model's stage breakdown (notes "model: the cascade against the transistor chain") puts the chain's
HD3 on the vga's nearly imaginary cubic, the current that the capacitance of the cascode emitter node draws
from its log swing. No real cubic added to any stage brings the cascade below -68.2 dBc at tt, so the
attempt takes capacitance off that node and leaves power, gain and every bias as they are. An ideal choke
in series with each bleed drain, which removes the bleed's capacitance from the node and keeps its DC,
gave -69.05 dBc in the model at tt against -67.73 dBc, so the bleed can give at most 1.3 dB.

The bleeds MBLEEDP and MBLEEDN went from W = 51.3 um, L = 0.5 um, 46 fingers to W = 25.65 um,
L = 0.25 um, 23 fingers, and their reference MBLEEDREF from 4.4 um / 0.5 um, 4 fingers to 2.2 um / 0.25 um,
2 fingers. W/L and the mirror ratio stay, so the overdrive and the bleed current stay, and the drain
capacitance halves. Quartering the width at L = 0.5 um instead was tried first in the model and gave
-70.3 dBc, but only because the reference could no longer hold its current: the bleed gate went to 0 V,
the bleeds turned off and the output common mode fell from 1.135 to 0.45 V.

## Result

`signoff sim signoff/emblin.toml hd vce model --corner tt,slow,fast,cold_high --samples 0 -j 3` on the
attempt (a working copy of commit b0d3ca3 with the sizes above, not committed):

| corner | HD3 before (dBc) | HD3 with the narrower bleed (dBc) | largest Vce before / after (V) | largest lv MOS Vgs before / after (V) |
|---|---|---|---|---|
| tt | -66.99 | -67.75 | 1.098 / 1.103 | 1.118 / 1.158 |
| slow | -68.99 | -69.67 | 1.148 / 1.153 | 1.124 / 1.177 |
| fast | -63.91 | -64.75 | 1.026 / 1.030 | 1.096 / 1.118 |
| cold_high | -66.50 | -67.08 | 1.147 / 1.151 | 1.087 / 1.135 |

The model gave -68.57 dBc at tt and -65.67 dBc at fast (from -67.73 and -64.73). The gain fell by 0.02 dB
at tt and the noise figure did not move. The stretch target of -70 dBc at tt is missed by 2.25 dB.

## Why it is not taken

It misses the target, and it is not free. The largest Vce rises by 5 mV at every corner, and the largest lv MOS
Vgs that the vce testbench prints rises by 22 to 53 mV, to 1.177 V at slow against the 1.2 V rating that the
bleed mirror was degenerated to keep clear of (notes "cascode: lv PMOS bleed above its
voltage rating"). The 0.6 to 0.8 dB of HD3 would be worth a bleed mirror redesigned for the shorter
devices, which is left for later work. The stretch row stays open at -67.0 dBc.

The half-length bleed came back in the redesign of the output stack (notes "Output stack, attempt 3"),
whose target holds lv MOS voltages to their 1.2 V rating. There its largest Vgs is 1.185 V (slow_high).
