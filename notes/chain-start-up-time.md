# Chain start-up time

## What failed

The first function testbench stepped the code from 25 ns after the supply ramp. With the ef_out cascode in
place, the output fundamental at codes 0 to 3 was 60 to 90 dB below its settled value and the chain was still
settling at code 7, so the count of rising code steps (7) came from the start-up and not from the DAC.

## Cause

A no-signal transient of the whole chain at tt, saving the bias nodes, showed the 100 uA references settle
within 1 % at different times after the 1 ns ramp:

| node | settled within 1 % |
|---|---|
| IB_EFIN | 18 ns |
| IB_GM, IB_GF | 38 to 39 ns |
| VCM, INP | 42 to 47 ns |
| IB_EFOUT | 69 ns |
| IB_VGA | 105 ns |
| OUTP, OUTN | 128 ns |

The slowest reference is the DAC's. Its diode carries the gates of 13 units of W = 80 um, L = 2 um (about
10 pF in all), and the bias block charges them with its 100 uA, so the node slews for tens of nanoseconds. The
tail mirrors of gm and gain_fixed (about 6 pF of gate) come next.

## Fix

The function testbench now waits 140 ns before code 0 and samples each code over its last 8 cycles. The per-code
gain then agrees with the AC figures within 0.4 dB (at tt, largest at the step from code 3 to code 4, where every
bit switches). A faster start-up would need a smaller DAC unit or a start-up boost of the reference, which the
chain does not need for its function today.
