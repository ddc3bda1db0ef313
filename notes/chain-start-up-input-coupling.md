# Chain start-up: Vce while the input pins self-bias

## What failed

The first start-up testbench (1 us supply ramp, no tone) used the 2 x 2 nF source coupling of the other
testbenches. The input pins self-bias to VCM_IN through the 2 kohm resistors and the VCM resistor, about
3 kohm in all, so that coupling charges with a time constant near 6 us and the pins reach VCM_IN some 30 us
after the supply. Until the pins pass about 0.8 V the ef_in followers and the gm pair are off, and their Vce
is the whole supply with no current (2.5 V at tt at the end of the ramp). After that the followers carry their
full tail current while the emitters climb, and their Vce stays above 1.5 V for about 8 us (2.4 V at 4 us,
1.6 V at 10 us, tt and cold_high alike). With 200 pF the same happens for about 0.8 us (2.2 V at the end of
the ramp). The first runs also stopped with "timestep too small" in the vga pair near 0.7 us at tt, and in the
output follower at cold_high when the step was allowed to reach 20 ns.

| input coupling | largest Vce after VCC passes 90 % (tt) | followers conducting above 1.5 V |
|---|---|---|
| 2 pF | 0.97 V | no |
| 20 pF | 1.10 V | no |
| 200 pF | 2.22 V | about 0.8 us |
| 2 nF | 2.50 V | about 8 us |

## Fix

The 2 nF of the other testbenches is a bench value that keeps the 10 MHz reference of the peaking figure on
flat gain. On chip the stage before emblin couples through a few picofarads, which is plenty at 1.6 GHz. The
start-up testbench uses 20 pF, ten times that, with a 1 us ramp, and the chain's start-up condition is that
case, the one that was run: a 1 us supply ramp with at most 20 pF of input coupling. A coupling that only
charges through about 3 kohm within the ramp is not enough, because the pins lag VCC by the ramp's slope
times the coupling's time constant, and the followers conduct across that lag. The testbench integrates with gear at reltol 1e-4 and steps at most 5 ns (gear alone still stopped at
cold_high once rshunt went to 1e8), and it then runs in seconds at all eight corners of benches/crossings.toml. A chain that must also take a large coupling would need a pre-charge of the input pins or a
follower current that waits for them; neither is built.
