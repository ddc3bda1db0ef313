# Chain: HD2 under mismatch misses -50 dBc hot with the extracted core

## What failed

With the drawn core extracted, `make vce-seeds JOBS=6` on the circuits of commit e151583 gave seed 15 an
HD2 of -49.5 dBc at fast and -48.9 dBc at fast_low, against the specification's -50 dBc. The locked
hd2_mismatch row is judged at tt, where the same seed gives -51.5 dBc, so the row is met there with
1.5 dB to spare. Slow and cold_high keep 2.4 dB or more.

| run | netlist of the core | tt median | fast median | fast_low median |
|---|---|---|---|---|
| commit 9eea13f | schematic | -64.7 dBc | -62.0 dBc | -61.0 dBc |
| commit e151583 | extracted | -61.5 dBc | -59.6 dBc | -58.9 dBc |

## Cause

Settled later by the per-block area replay over 100 seeds at fast (notes "Chain: HD2 spread under
mismatch, set by the vga's pair-to-diode areas"): the worst seeds are set by the vga's static
pair-to-diode area term. What follows is the reading made before that replay.

At the time, not settled. The medians say that the extracted core makes the chain 2 to 3 dB more sensitive to mismatch,
which a new order of draws alone would not do over 20 seeds. Two changes came with the extraction. The MID
nets carry 63 fF each, where the schematic had 15 fF, and the gm tail nodes carry 137 fF each, 65 fF of it
between them. In the same run the common-mode gain from the input pins to the output pins rose from
-19.8 dB (schematic core) to -11.7 dB at tt, so the even-order current that the gm pair makes in common mode
now reaches the gain cells more easily, where area mismatch turns it into a differential second harmonic.
That is a reading of the figures, not a tested cause.

## Fix

None yet. The next step is to find which block's mismatch sets the hot HD2 (mismatch on one block at a
time), and then to weigh more instances there against a lower common-mode gain through the core's tails.
