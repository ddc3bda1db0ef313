# gm input resistance

## What failed

With the 500 ohm shunts and the base resistors removed, the impedance looking into the gm bases has a negative
real part in common mode from 0.7 to 40 GHz, down to -480 ohm near 2.5 GHz (tt, gain_fixed and the vga stand-in
as the load). The tails look capacitive to the emitters, and an emitter follower loaded that way shows negative
resistance at its base. Differential mode stayed positive in that run.

## Fix

Each input has a 500 ohm shunt to a midpoint decoupled by 2 pF, and a 100 ohm base resistor covers the band above
the shunts. The real part then stays above 190 ohm (DM) and 48 ohm (CM) from 10 MHz to 100 GHz at tt, slow, fast
and cold_high. We chose 100 ohm, the low end of the usable range, because the base resistors were the largest
noise source of the core at 147 ohm (together 356 ohm of the input-referred noise resistance at tt, now 242 ohm).
