# Tail mirrors in gm and gain_fixed

## What failed

The first cut mirrored the 100 uA references into the gm and gain_fixed tails with plain lv NMOS (L = 1 um,
8 um fingers at 50 uA each). The reference diode sits at Vds = Vgs (about 0.42 V at tt), while the tails sit at
0.36 to 0.90 V depending on the corner. The lv devices lose about 1.6 % of current per 100 mV of drain voltage,
so the core output current came out at 3.21 mA per side at tt and 3.43 mA at fast instead of 3.0 mA.

## Fix

Each reference diode and each tail now has a source resistor that drops 50 mV (500 ohm under the reference,
33 ohm under each gm tail, 8.3 ohm under the gain_fixed tail). This halves the drain-voltage error. The output
current is now 2.93, 3.11 and 3.27 mA per side at slow, tt and fast. N1 is unaffected because it is the ratio of
two mirrors that see the same error.

The cost is 50 mV of tail compliance. At slow the gain_fixed tail node sits at 0.55 V and the tail keeps its
current down to about 0.33 V, which a supply sweep at the slow corner confirms (the knee is at VCC = 2.13 V).
