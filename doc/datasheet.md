# emblin datasheet

emblin is a fully differential, current-mode IF amplifier chain on IHP SG13G2 for the forward path of a
bandpass delta-sigma converter. It takes a 1.6 GHz signal from a 200 ohm differential source and drives
the quantiser's input pair with about 23 dB of gain at the top code. A 3-bit code on G2 to G0 sets the
gain over a span of about 5.7 dB. An emitter follower buffers the input, a degenerated pair turns it into
a current, two Gilbert gain cells (gain_fixed, and the vga with its DAC) scale that current, and a cascode
with the output follower turns it back into a voltage.

Every figure below is marked with the netlist it comes from:

| mark | netlist |
|---|---|
| extracted | the transistor chain with both drawn cells, the core (gm and gain_fixed) and the output stack (the vga with its DAC, and the cascode with its bleed), extracted by Magic with capacitance only, and the other blocks (bias, ef_in, ef_out) as schematics with estimated wire loads |
| model | the behavioural model, a cascade of five fitted stages (ef_in, gm, gain_fixed, vga, and cascode with ef_out), fitted at the same corner |
| schematic | the schematic netlists alone |

The simulated figures come from one `make datasheet` on commit 10a3c40, with both cells drawn. It took
14.5 minutes on this machine's 8 cores (33 CPU minutes). It makes two runs of `signoff sim`:

| run | command | folder |
|---|---|---|
| D1 | `signoff sim benches/datasheet.toml model codes noise power --corner tt,slow,fast,cold_high --samples 0 -j 4` | build/signoff/datasheet |
| D2 | `signoff sim benches/datasheet.toml hd_levels --corner tt --samples 0 -j 4` | build/signoff/datasheet-levels |

The model's IM3 comes from a later run, M1, because the model gained in-band cubics after D1 (its other
figures did not move by more than 0.01 dB): `signoff sim signoff/emblin.toml model -j 3` on commit 1817750
(build/runs/cpu/model). The gain-step settling has a run of its own, named in its section.

The plots are drawn from the same two folders by doc/plots.py. The sign-off of every locked row is the
README's, under Results, and the runs here do not replace it.

## Ports

| pin | type | function |
|---|---|---|
| INP, INN | analog input | differential IF input, AC coupled. The pins self-bias at about VCC - 0.1 V (2.396 V at tt, extracted, operating point of the power testbench in run D1) through about 3 kohm. |
| OUTP, OUTN | analog output | differential output into the quantiser's input pair. The output common mode is 1.038 V at tt and spans 0.838 V (slow) to 1.264 V (fast) over the four corners (extracted, operating point of the power testbench in run D1), inside the 0.75 to 1.35 V that the design review of the emblin plan gives (finding R5). |
| G2, G1, G0 | digital input | gain code, G2 the most significant bit, driven to 0 V or VCC in every testbench. Code 7 gives the highest gain. |
| IREF | analog input | reference current. An external sink draws 200 uA from the pin, which sits at 1.25 V at tt (extracted, operating point of the power testbench in run D1). |
| VCC | supply | 2.5 V nominal |
| GND | ground | |

The top subcircuit is `emblin INP INN OUTP OUTN G2 G1 G0 IREF VCC GND` (top/emblin.spice).

emblin has no logic. The gain pins drive the DAC switches through inverters, so the chain has no OpenROAD
flow and no logic fault, and its specification rows judge it on transistors.

## Operating conditions

| condition | value |
|---|---|
| supply VCC | 2.375 to 2.625 V, 2.5 V nominal |
| temperature | -20 to 85 C, 27 C nominal |
| reference current into IREF | 200 uA |
| source | 200 ohm differential (2 x 100 ohm), AC coupled through 2 x 2 nF |
| load | the quantiser's input pair: an sg13_hv_pmos pair with a 200 uA PMOS mirror tail, 2 kohm drains and 200 fF of cap_cmim on each gate |
| tone | 1.6 GHz, band 1.5 to 1.7 GHz |
| gain pins | driven through 1 kohm each |
| input coupling at power-up | Start-up keeps every npn13G2 within 1.5 V of Vce with a 1 us supply ramp and at most 20 pF of input coupling, the case that the start-up testbench runs: it gives 1.19 V at most once VCC has passed 90 %, over eight corners (runs on commit c5e5a2e in the records outside CI, section "The redesigned output stack", with the core drawn and extracted and the output stack as its schematic). A slower ramp lowers the pins' lag, but no slower ramp was run. A coupling that only charges within the ramp is not enough, because the pins, which self-bias through about 3 kohm, lag VCC by the ramp's slope times the coupling's time constant. A faster ramp or a larger coupling puts the ef_in followers above 1.5 V while they conduct: with the 1 us ramp, 200 pF gave 2.2 V for about 0.8 us and 2 nF up to 2.4 V for about 8 us, and the function testbench's 1 ns ramp gave 2.6 V at cold_high. These three come from the schematic chain, with no cell drawn, in the first start-up runs and the design review of commits 9eea13f and bfdb548, and no run on the drawn cells repeats them (notes "Chain start-up: Vce while the input pins self-bias"; design review, R16). The testbenches that start from a supply ramp couple the source through 2 pF (function) and 20 pF (start-up), and the others through the 2 nF above. |

The four corners below are the specification's locked corners. Every table gives all four, unless it says
otherwise.

| corner | MOS | HBT | resistors | capacitors | VCC | temperature |
|---|---|---|---|---|---|---|
| tt | tt | typical | typical | typical | 2.5 V | 27 C |
| slow | ss | wcs | wcs | wcs | 2.375 V | -20 C |
| fast | ff | bcs | bcs | bcs | 2.625 V | 85 C |
| cold_high | tt | wcs | bcs | typical | 2.625 V | -20 C |

## Gain

The gain is taken from the source EMF to OUTP - OUTN at 1.6 GHz. The transistor figures come from the codes
testbench, the model's from the stage responses of each code at tt (run D1).

| code | tt, extracted (dB) | slow, extracted (dB) | fast, extracted (dB) | cold_high, extracted (dB) | tt, model (dB) |
|---|---|---|---|---|---|
| 0 | 17.73 | 18.87 | 16.34 | 17.82 | 17.66 |
| 1 | 18.92 | 20.00 | 17.57 | 18.95 | 18.85 |
| 2 | 19.93 | 20.96 | 18.62 | 19.90 | 19.86 |
| 3 | 20.81 | 21.79 | 19.54 | 20.72 | 20.74 |
| 4 | 21.58 | 22.51 | 20.36 | 21.44 | 21.51 |
| 5 | 22.27 | 23.16 | 21.08 | 22.08 | 22.20 |
| 6 | 22.89 | 23.73 | 21.74 | 22.65 | 22.82 |
| 7 | 23.45 | 24.25 | 22.34 | 23.16 | 23.38 |
| span, code 7 over code 0 | 5.73 | 5.39 | 6.00 | 5.34 | 5.72 |
| smallest step | 0.56 | 0.52 | 0.60 | 0.51 | |

The specification asks for 20 to 26 dB at the top code, a span of at least 3 dB and a gain that rises
with every code. The model stays 0.07 dB below the transistor chain at every code at tt. Note that its
fitting deck has the schematic cells with the extracted capacitance of the drawn cells' nets as lumped
loads, where the chain has the extracted cells, and we have not separated this from the fitting error.

![gain against code](gain_codes.png)

## Gain-step settling

The function testbench starts the chain from a 1 ns supply ramp, lets the bias settle for 300 ns and then
steps the code from 0 to 7 through the pins (100 ps edges, 1 kohm each), 7.5 ns a code, with a 1.6 GHz tone
of 14 mV peak EMF through 2 pF. The gain of the output fundamental is read over one cycle, slid by an eighth
of a cycle from each code edge. The settling time runs from the edge to the end of the first cycle after which
the gain stays within 0.1 dB of the new code's settled gain, so it includes that cycle (625 ps). The dip is
the largest drop below the lower of the two codes' settled gains, so the rise of a step up does not count.

| corner | 3 to 4: settling, extracted (ns) | 3 to 4: dip, extracted (dB) | 1 to 2 and 5 to 6: settling, extracted (ns) | 1 to 2 and 5 to 6: dip, extracted (dB) | one-bit steps: settling, extracted (ns) | one-bit steps: dip, extracted (dB) |
|---|---|---|---|---|---|---|
| tt | 2.81 | 5.68 | 2.11 | 1.69 | 1.56 | 0.08 |
| slow | 3.28 | 5.53 | 2.19 | 1.63 | 1.48 | 0.14 |
| fast | 2.66 | 5.38 | 2.11 | 1.24 | 1.48 | 0.06 |
| cold_high | 2.50 | 5.45 | 1.80 | 1.08 | 1.41 | 0.10 |

The columns of two step groups give the larger of the group. The step from code 3 to code 4, where G2 rises
while G1 and G0 fall, is the slowest at every corner and dips deepest, so a code change can disturb the
output for up to 3.3 ns. No row of the specification limits the settling. The figures come from
`signoff sim signoff/emblin.toml function --corner tt,slow,fast,cold_high -j 2` on commit 1d3e612 (build/signoff/function-final), with the extracted core and
output stack, and are the post step's settle_code and dip_code figures. The settled gains of that run are
within 0.09 dB of the codes testbench's in run D1 (commit 10a3c40) at every code and corner.

## Linearity

HD3 is taken at the top code from a transient FFT over 16 cycles of 1.6 GHz, with the source level set from
the small-signal gain for the wanted output level. At 400 mVpp differential out (run D1, the hd testbench as
run by the model testbench, and the model's cascade at the same corner):

| corner | HD3, extracted (dBc) | HD3, model (dBc) | model less extracted (dB) |
|---|---|---|---|
| tt | -68.9 | -69.0 | -0.1 |
| slow | -71.2 | -71.0 | 0.3 |
| fast | -65.4 | -65.8 | -0.5 |
| cold_high | -68.9 | -69.2 | -0.3 |

The limit is -60 dBc at every corner, and the stretch target of -70 dBc at tt is missed by 1.1 dB. The
model agrees with the transistors within 0.5 dB at every corner, well inside the 3 dB that the
specification allows at tt.

Against the previous `make datasheet` (commit a23abbd, the output stack a schematic, -69.4 dBc at tt and
-66.0 dBc at fast), the drawn output stack raised HD3 by 0.5 to 0.6 dB at every corner. Its wiring puts
about 56 fF a side on the cascode emitter node, where the schematic estimated 25 fF, and that node's
capacitance sets the vga's share of HD3 (notes "output stack layout: wiring capacitance of the cascode
emitter node").

HD3 against the output level at tt comes from the hd_levels testbench (run D2), which runs one transient per
level, and from the model of run D1 at the measured level:

| output level, extracted (mVpp) | HD3, extracted (dBc) | HD3, model (dBc) |
|---|---|---|
| 100.0 | -93.2 | -93.1 |
| 200.0 | -81.1 | -81.0 |
| 399.8 | -68.9 | -69.0 |
| 599.1 | -61.7 | -62.0 |
| 797.6 | -56.8 | -57.0 |

The model holds one cubic term per stage, fitted at 400 mVpp, so its HD3 rises by 40 dB a decade of level.
The transistor chain stays within 0.3 dB of the model at every level, so it rises at nearly the same rate
up to 800 mVpp.

![HD3 against output level](hd3_level.png)

## Noise

The noise figure is taken at 1.6 GHz against the source's 200 ohm at 290 K, whatever the corner
temperature. The transistor figures come from the noise testbench (`.noise`), the model's from Friis's sum
over its stages at tt (run D1).

| code | tt, extracted (dB) | slow, extracted (dB) | fast, extracted (dB) | cold_high, extracted (dB) | tt, model (dB) |
|---|---|---|---|---|---|
| 0 | 9.42 | 9.14 | 9.83 | 8.81 | 9.46 |
| 1 | 9.09 | 8.84 | 9.47 | 8.53 | 9.13 |
| 2 | 8.86 | 8.63 | 9.22 | 8.33 | 8.90 |
| 3 | 8.69 | 8.48 | 9.04 | 8.18 | 8.73 |
| 4 | 8.56 | 8.35 | 8.91 | 8.06 | 8.60 |
| 5 | 8.47 | 8.26 | 8.82 | 7.97 | 8.50 |
| 6 | 8.40 | 8.19 | 8.75 | 7.90 | 8.43 |
| 7 | 8.36 | 8.14 | 8.71 | 7.85 | 8.39 |

The limit is 12 dB at every code. The noise figure is highest at code 0, where the vga gives least gain
and the stages behind it count most.

![noise figure against code](noise_figure.png)

## Group delay

The group delay is taken from the phase of the gain on a 10 MHz grid. The transistor figures come from the
codes testbench and the model's from its cascade at the top code (run D1). The ripple is the largest less
the smallest delay across 1.5 to 1.7 GHz at the top code.

| corner | at 1.6 GHz, top code, extracted (ps) | largest over the codes, extracted (ps) | ripple, extracted (ps) | at 1.6 GHz, model (ps) | ripple, model (ps) |
|---|---|---|---|---|---|
| tt | 60.8 | 60.8 | 0.47 | 58.4 | 0.23 |
| slow | 68.0 | 68.0 | 0.78 | 66.1 | 0.47 |
| fast | 55.5 | 55.5 | 0.22 | 52.3 | 0.06 |
| cold_high | 59.4 | 59.4 | 0.32 | 57.3 | 0.12 |

The limit is 120 ps at every code. The top code has the most delay at every corner. The model reads 1.9 to
3.2 ps low, which is of the size that the lumped capacitances of its fitting deck could explain (not
checked). Against the previous `make datasheet` with the output stack a schematic, the drawn stack added
2.6 ps at tt.

![group delay against frequency at the top code](group_delay.png)

## Power

Supply power at the top code, including the reference current, averaged over 3 ns of a transient (power
testbench, run D1):

| corner | power, extracted (mW) |
|---|---|
| tt | 69.0 |
| slow | 63.3 |
| fast | 74.6 |
| cold_high | 73.3 |

The specification limits the power to 90 mW at tt.

## Area

| part | area | source |
|---|---|---|
| core (gm and gain_fixed with their mirrors) | 21547 um2, 116.4 x 185.0 um | extracted: the bounding box of build/layout/core.gds from `make layout` on commit 32895d5, read with KLayout |
| output stack (vga with its DAC, cascode with its bleed) | 26524 um2, 245.8 x 107.9 um | drawn: output_stack.area_um2 of `signoff run signoff/output_stack.toml --only drc,lvs,pex` on commit 10a3c40 |
| whole chain | about 69000 um2 (0.07 mm2) | the two drawn cells and an estimate for the rest |

The chain's area adds the two drawn cells and an estimate for the three blocks that are still schematics.
Each of their devices was given a footprint: 6.7 x 7.11 um for an npn13G2 (the kit's cell), (W/ng + 1 um)
x (ng (L + 0.7 um) + 0.7 um) for a MOS device, (W + 0.4 um) x (L + 2 um) for an rppd resistor and
(W + 1.2 um) x (L + 1.2 um) for a cap_cmim capacitor. In the core, the drawn area is 2.98 times the
footprints of its devices other than the capacitor, which covers wiring, dummies and spacing, and bias,
ef_in and ef_out were given the same factor on their devices and their capacitors at their own footprint.
That gives bias 6500, ef_in 5000 and ef_out 9100 um2. The quantiser and the pads are not included. The
same estimate had given 35800 um2 for the vga and the cascode, against the 26524 um2 that the output stack
takes drawn.

## Model figures

The model testbench fits its five stages at each corner (run D1): the response of each stage over 10 MHz
to 6 GHz at every code, one cubic term per stage from the top code's transient at 400 mVpp out, an in-band cubic per stage
from the compression of its fundamental at twice that level (run M1), and each stage's noise from `.noise`. The figures below come from the cascade of those stages at the top code,
except the noise figure, which is the largest over the codes. IM3 is the larger of the two third-order
products, in dBc of one tone, for two equal tones whose sum peaks at 400 mVpp, taken over every pair of
tones on a 20 MHz grid across 1.5 to 1.7 GHz, from run M1. At every corner the worst pair is 1.5 and
1.7 GHz.

| corner | gain (dB) | HD3 at 400 mVpp (dBc) | IM3, worst in band (dBc) | NF, worst code (dB) | group delay at 1.6 GHz (ps) | group-delay ripple (ps) |
|---|---|---|---|---|---|---|
| tt | 23.38 | -69.0 | -70.5 | 9.46 | 58.4 | 0.23 |
| slow | 24.15 | -71.0 | -71.3 | 9.19 | 66.1 | 0.47 |
| fast | 22.30 | -65.8 | -69.1 | 9.86 | 52.3 | 0.06 |
| cold_high | 23.10 | -69.2 | -71.4 | 8.85 | 57.3 | 0.12 |

The specification's stretch target for IM3 is -65 dBc, which the model meets at every corner. At tt the
model testbench also runs the chain on transistors with two tones of 100 mV peak each at the output: -70.45
dBc at 1.5/1.6 GHz and -69.81 dBc at 1.6/1.7 GHz (extracted, run M1), where the model gives -70.53 and
-70.55 dBc, 0.74 dB optimistic at most. The
testbench fits each cubic again at twice the amplitude and checks that it keeps the sign of the first fit,
and all four checked stages passed at every corner (notes "model: the sign check of ef_out", section Fix).
The model's share of HD3 by stage shows where the distortion comes from. At tt the gm stage gives
-71.2 dBc, the vga -74.0 dBc, ef_out -75.3 dBc, gain_fixed -82.0 dBc and ef_in -114.5 dBc, and the shares
add as phasors. The vga's share was -75.7 dBc in the previous `make datasheet` with the output stack a
schematic, so the drawn stack's wiring raised it by 1.7 dB, and the gm stage still sets most of the
chain's HD3.

## Not covered yet

HD3 against level is run at tt only. HD2 under mismatch, Vce, stability and start-up are covered by the
sign-off run in the README and by the records of runs outside CI, not here. No figure of this datasheet
comes from a measured chip.
