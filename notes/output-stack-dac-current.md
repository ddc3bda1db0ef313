# Output stack, attempt 2: more DAC current with a lower R_L

## What changed

At a fixed V_DC the vga term goes as C_e R_L / V_DC^3, so a lower R_L should lower it, with the gain
taken back from the vga current. The attempt scales every DAC unit by 1.5 (12 mA at the top code), lowers
R_L from 300 to 200 ohm, widens the bleed to 55 fingers (2.75 mA) so that V_DC stays at 0.65 V with
3.25 mA in each cascode, and gives the cascode five instances a side. The DAC current costs 4 mA more
(10 mW at 2.5 V). Two side runs on attempt 1 took capacitance off the node instead: 16 vga pair instances a
side in place of 24, and the estimated wiring of the node (25 fF a side) removed, the last to measure the
node's weight only.

## Result

Runs as in attempt 1 (hd testbench deck on the edited netlists of commit 5b6f863, build/explore/runs/a15v65,
a15, p16 and nowire, not committed), model terms from benches/model.py on the same netlists.

| figure | attempt 1 | attempt 2 |
|---|---|---|
| model vga term, tt | -76.8 dBc at -149 deg | -72.5 dBc at -102 deg |
| model gm term, tt | -71.2 dBc | -69.4 dBc |
| model chain HD3, tt | -70.4 dBc | -69.9 dBc |
| transistor HD3, tt | -69.4 dBc | -69.1 dBc |
| model vga term, fast | -75.8 dBc | -73.4 dBc at -103 deg |
| model chain HD3, fast | -67.4 dBc | -67.9 dBc |
| transistor HD3, fast | -66.3 dBc | -66.7 dBc |
| gain at 1.6 GHz, tt | 23.52 dB | 22.67 dB |

The same scaling at V_DC = 0.60 V gave -69.4 dBc at tt and -65.9 dBc at fast. The side runs on attempt 1
gave -69.7 dBc at tt with 16 pair instances (and 0.8 dB less gain), and -69.9 dBc without the node's
estimated wiring.

## Why it is not taken

The vga term rose instead of falling. The vga's current gain N2 goes from 1.33 to 2.0 at the top code,
and the base-collector capacitance of each pair instance loads the node about (1 + N2) times, because the
current it injects into the diode node comes back out of the pair amplified. The pair also runs at twice
the diodes' current density, so its emitter resistance no longer matches theirs, which costs 0.84 dB of
gain and, through the larger input level, raises gm's term by 1.8 dB. The lever left is the cascode current
at the same R_L (attempts 1 and 3).
