# ef_out: bleed capacitance and output pole

## What failed

With the bleed sized for a low saturation voltage (lv PMOS, W = 294 um, L = 0.3 um, Vdsat 0.24 V at tt), the load node pole came out at 1.59 GHz instead of the 2.8 GHz of the budget, and the transimpedance at 1.6 GHz was 266 ohm per side against 334 ohm at 10 MHz.

## Cause

The lv PMOS drain capacitance is about 0.55 fF per um of width at Vsd = 0.6 V, nearly independent of L and of the finger count. A 2.45 mA bleed at Vdsat 0.24 V needs about 300 um, so it adds 164 fF, which is 67 fF/mA rather than the 33 fF/mA that the budget assumes. Its output conductance (0.41 mS at L = 0.3 um) also takes R_L from 390 ohm to an effective 336 ohm at low frequency.

## Fix and what remains

The bleed was narrowed to W = 240 um (Vdsat 0.26 V at tt, 0.28 V at fast). The pole is now 1.8 GHz at tt (1.6 to 2.0 GHz over corners) and the transimpedance at 1.6 GHz is 280 ohm per side. The width is a trade, because a narrower bleed is less linear near the trough of the swing. HD3 at 400 mVpp out, measured on the block with ideal 4.0 mA sinks:

| bleed W | Zt at 1.6 GHz, tt | HD3 tt | HD3 fast |
|---|---|---|---|
| 200 um | 290 ohm | -76 dBc | not run |
| 240 um | 280 ohm | -78 dBc | -68 dBc |
| 294 um | 266 ohm | -79 dBc | -71 dBc |

The fast corner misses the -80 dBc of the budget, mainly through the bleed (an ideal bleed gives -76 dBc there, which is the follower alone). A collector decoupling capacitor, more follower instances and the base resistor value moved HD3 by less than 1 dB. A shorter L (0.2 um) was worse, because its output conductance is higher. The pole and HD3 figures are a point to settle at chain level together with the gain margin.
