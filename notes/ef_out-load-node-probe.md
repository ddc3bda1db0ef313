# ef_out: the R_L node was out of reach of the stability testbench

## What failed

With the cascode drawn inside ef_out, the stability testbench put its probe in front of the cascode emitters
(vga to ef_out) and behind the followers (back into OUTP/OUTN). The R_L node, where the output follower's base
resistor and follower hang, had no probe, although a follower driving the quantiser's 200 fF is the case the
stability rows exist for. In the review of the built chain (design review, R13) a probe in series with the
300 ohm base resistor found the follower alone negative at tt (down to -13 kohm DM at 350 MHz, -6.5 kohm DM at
1.6 GHz, -1.3 kohm CM near 1 GHz). The node stays positive only because R_L is in parallel, and with R_L at
850 ohm or more it turns negative near 7 GHz with every row still met.

## Fix

ef_out is now two leaf cells. The cascode cell holds the common-base cascode, the bleeds and their bias, and
ef_out holds R_L, the base resistors and the followers with their tails, which is the "R_L + follower, I to V"
block of the emblin architecture. top/emblin.spice joins them at rloadp and rloadn, and the stability
testbench puts a series probe there that looks from the cascode collectors into R_L, base resistor and
follower. Each cell mirrors its own 100 uA reference, so the bias block has one more output (IB_CASCODE,
the bleed reference next to the DAC's; IB_EFOUT now feeds only the follower tails).

We split the cell rather than bring the R_L node out of ef_out as a pair of extra ports joined at the top
level, because a cell that works only when its own ports are strapped outside it is easy to misuse and hides
the interface from layout. The split costs one more 100 uA reference (0.25 mW) and moves no figure by more
than 0.02 dB. The new interface reads at least 133 ohm DM and 33 ohm CM from 10 MHz to 100 GHz at tt
(stability testbench, probe 6), and the rin rows stay set by the output probe (4.9 and 1.2 ohm).
