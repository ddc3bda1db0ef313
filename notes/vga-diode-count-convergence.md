# vga: operating point with 48 diodes per side

## What failed

To reduce the vga's own HD2 term we tried 48 diode instances per side (24 before) with the pair left at 24. The nominal chain solved, but every mismatch seed of the hd testbench at tt then failed its operating point. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the fallback transient stopped with "timestep too small". The same seed deck with 24 diodes solved by dynamic gmin stepping alone. With the 48 diodes kept, reverting the new ef_out loads or the new gm pair instead did not help.

## Cause

Not found. Only the diode count differed between the decks that solved and those that failed.

## Fix

The vga keeps 24 diodes per side. The remaining margin on hd2_mismatch comes from the ef_out cascode current and the gm and ef_in instance counts (ef_out-mismatch-hd2.md).
