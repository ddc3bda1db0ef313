# vga: output capacitance of the gain pair

## What failed

With 32 pair instances per side, as first sized, the current gain of the vga at 1.6 GHz into the bench load (390 ohm to VCC with 200 fF) was 3.8 dB below its 10 MHz value at code 7. Each OUTP and OUTN node carried 223 fF at code 7 and 180 fF at code 0, against the 65 fF that the output node budget allows for the vga, the dump, the follower and the wiring together.

## Cause

Every Nx = 1 instance puts about 1.9 fF of base-collector capacitance (cbco, cjc, cjep) and about 1.5 fF of collector-substrate capacitance on its collector. The base-collector part is multiplied by about 1 + N2, because the current it injects into the low-impedance diode node comes back out of the pair amplified. At code 7 this is about 5 fF per instance, and the collector capacitance therefore grows with the instance count, whatever the current density.

## Fix

The pair now has 24 instances per side (0.167 mA each at code 7) and the dump quad 2 per role. The output node carries 152 fF per side at code 7 and 125 fF at code 0 (tt), and the top-code gain at 1.6 GHz rose by 0.5 dB (0.3 dB from the pair, 0.2 dB from the smaller dump). The cost is 0.3 dB of span at 10 MHz (0.06 dB at 1.6 GHz) and a slightly larger mismatch HD2, from 24 rather than 32 pair instances. HD3 at x = 0.074 stays near -87 dBc, because the re mismatch between the diodes and the pair is small. The output node budget of the emblin architecture (65 fF, Budgets at the top code) cannot hold the vga, so ef_out now places a common-base cascode between the vga collectors and the loads (notes/ef_out-bleed-capacitance.md).
