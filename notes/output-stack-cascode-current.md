# Output stack, attempt 1: more cascode current at the same R_L

## What changed

The model puts the chain's HD3 on the vga term, the current that the capacitance of the cascode emitter
node (C_e, about 200 fF a side) draws from the node's log swing. With the signal current i fixed by the
output level and R_L, that term goes as C_e i^2 / I_cas^3, so at a fixed R_L it falls with the cube of the
load DC V_DC = R_L I_cas. The attempt narrows the bleed from 46 to 37 fingers (2.33 to 1.85 mA), so the
cascode carries 2.15 of the vga's 4 mA a side instead of 1.67 mA and V_DC rises from 0.50 to 0.645 V at tt.
R_L, the DAC, the gain and the power stay as they were. The bleed source resistors were lengthened in the
same ratio, for the same 0.3 V drop.

## Result

Every run below is the hd testbench deck of `signoff sim signoff/emblin.toml hd` (extracted core, the rest
schematic) on the netlists of commit 5b6f863, with the cells edited in a copy of its flat netlist
(build/explore/runs/b645, not committed), and a gain print added after its AC step. The model's stage terms
come from benches/model.py run on the same edited netlist.

| figure | before | attempt 1 |
|---|---|---|
| model vga term, tt | -71.4 dBc at -170 deg | -76.8 dBc at -149 deg |
| model chain HD3, tt | -67.7 dBc | -70.4 dBc |
| transistor HD3, tt | -67.0 dBc | -69.4 dBc |
| model vga term, fast | -70.1 dBc at -167 deg | -75.8 dBc at -149 deg |
| model chain HD3, fast | -64.7 dBc | -67.4 dBc |
| transistor HD3, fast | -63.9 dBc | -66.3 dBc |
| transistor HD3, fast_low | -63.0 dBc | -65.4 dBc |
| transistor HD3, slow / slow_high / cold_high | -69.0 / -70.9 / -66.5 dBc | -71.7 / -73.0 / -69.9 dBc |
| gain at 1.6 GHz, tt / slow_high | 23.51 / 24.39 dB | 23.52 / 24.39 dB |
| smallest npn Vcb, slow / slow_high | -0.429 / -0.436 V | -0.442 / -0.449 V |

The vga term fell by 5.4 dB against the 6.6 dB of the cube law, and the chain by 2.4 dB at tt and fast. A
first step to V_DC = 0.60 V (40 fingers) gave -69.4 dBc at tt and -65.5 dBc at fast, so the last 45 mV
bought nothing at tt. There the chain is now held by gm's term (-71.2 dBc at 114 deg), which the output
stack does not set.

## Why it is not taken

The vga pair (at DC) and the cascode (at the trough of the swing) share Vbe_d - Vbe_c - V_DC - swing of
base-collector voltage, so every millivolt of V_DC goes into forward bias. At slow_high the vga pair sits
at -0.449 V, past the -0.43 V that the output stack must keep at every corner, and no cascode base level
puts both devices above it. Attempt 3 takes a smaller step with the cascode base rebalanced.
