# ef_out: bleed capacitance and output pole

## What failed

With the bleed sized for a low saturation voltage (lv PMOS, W = 294 um, L = 0.3 um, Vdsat 0.24 V at tt), the load node pole came out at 1.59 GHz instead of the 2.8 GHz of the budget, and the transimpedance at 1.6 GHz was 266 ohm per side against 334 ohm at 10 MHz. In the chain, with the vga collectors adding about 150 fF per side, the pole was near 1.2 to 1.3 GHz and the top-code gain was 18.3 to 18.6 dB over the corners.

## Cause

The lv PMOS drain capacitance is about 0.55 fF per um of width at Vsd = 0.6 V, nearly independent of L and of the finger count. A 2.45 mA bleed at Vdsat 0.24 V needs about 300 um, so it adds 164 fF, which is 67 fF/mA rather than the 33 fF/mA that the budget assumes. Its output conductance (0.41 mS at L = 0.3 um) also takes R_L from 390 ohm to an effective 336 ohm at low frequency. Narrowing it to 240 um only moved the pole to 1.8 GHz (block alone), because the width is also what keeps it saturated at the swing trough.

## Fix

ef_out now has a common-base cascode (three npn13G2 per side) between the vga collectors and R_L. The vga collectors and the bleed both sit on the cascode emitters, so neither their capacitance nor the bleed's output conductance loads R_L. The load node carries only the cascode collectors, the follower and the wiring. The bleed no longer needs a low Vdsat, so it is an lv PMOS of L = 0.5 um with its 200 uA reference at a Vsg (1.1 V) close to its own Vsd. V_DC is 0.50 V at tt. The first cascode version had R_L = 390 ohm, a 2.7 mA bleed (W = 59.4 um) and 1.3 mA in the cascode, which gave the figures below. R_L is now 300 ohm with a 2.33 mA bleed (W = 51.3 um) and 1.67 mA in the cascode, and gm makes up the gain (see ef_out-mismatch-hd2.md).

| corner | gain 1.6 GHz before | gain after | HD3 after (400 mVpp) |
|---|---|---|---|
| tt | 18.6 dB | 23.3 dB | -67.7 dBc |
| slow | 18.4 dB | 23.9 dB | -69.1 dBc |
| fast | 18.4 dB | 22.5 dB | -64.9 dBc |
| cold_high | 18.3 dB | 22.8 dB | -67.5 dBc |

## What limits it

The cascode emitter is not an ideal virtual ground. Its voltage follows the log of the cascode current, and the current this drives into the 150 fF of vga collector capacitance is a third-order error that grows as the cascode DC falls. With V_DC = 0.44 V (1.15 mA in the cascode) HD3 was -64.5 dBc at tt and -61.9 dBc at fast, and 0.50 V gave the figures above. A higher V_DC does not fit, because the vga pair and the cascode share 2 Vbe - V_DC of Vce, and at fast both already run at Vcb = -0.36 V at the trough of the swing with 0.1 V of offset, just past the knee where alpha starts to fall (0.998 at -0.35 V, 0.994 at -0.4 V, 85 C).

Keeping the bleed on the load node behind the cascode gave only 20.7 dB at tt and -68.3 dBc at fast without offset, because the bleed still loads R_L and its Vsd at the trough leaves no room to lower V_DC.
