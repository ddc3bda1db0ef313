# dac: mirror ratio and drain voltage

## What failed

The first DAC, with L = 1 um units drawn at exactly 80/13 times the reference width, gave 9.03 mA instead of 8.00 mA at tt, and the total then moved from -3.9 % (slow) to +2.4 % (fast and cold_high) around its tt value after a width trim.

## Cause

The reference diode sits at Vds = Vgs (about 0.55 V), while the units sit at TAIL less the switch drop, which is 0.85 V at tt, 0.6 V at slow and 1.1 V at fast. The lv NMOS at L = 1 um gains about 20 % of current per volt of Vds, so the ratio was 13 % high at tt and tracked the supply and the Vbe of the gain cell.

## Fix

The units are now L = 2 um (W = 80 um, ng = 8), and the reference width was trimmed to 14.5 um for 8.00 mA at tt. The total over corners is 7.80 mA (slow) to 8.18 mA (cold_high), within the 3 % mirror error that the load DC budget allows. A cascoded unit would remove the rest, but it needs about 0.15 V more compliance and a second bias.
