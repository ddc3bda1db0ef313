# cascode: lv PMOS bleed above its voltage rating

## What failed

The bleed's Vsd is the drop on the cascode base resistor (0.34 V) plus the cascode Vbe, whatever the supply,
so it rises cold. On the schematics it was 1.19 V at tt, 1.27 V at slow and 1.21 V at cold_high, over the
1.2 V rating of the lv PMOS.

## Fix

The bleed mirror has source resistors that take 0.3 V (130 ohm at 2.33 mA, 1.52 kohm on the 200 uA
reference). A first try with only the resistors put the reference diode at Vsd = Vsg = 1.17 V (tt), because
the sources then sit 0.3 V under the n-well and the body effect adds about 60 mV to Vsg. It also left 0.28 V
of Vsd between the reference and the bleed, which moved V_DC by 15 mV. So each lv PMOS now sits in its own
n-well tied to its source, and the reference takes its gate 1.0 kohm (0.2 V) below its drain, which brings its
Vsd to that of the bleeds while it stays saturated. V_DC is back at 0.50 V (tt), and the degeneration takes
about a third off the bleed's noise current.

| corner | bleed Vsd before | bleed Vsd after | bleed Vsg after |
|---|---|---|---|
| tt | 1.19 V | 0.89 V | 1.12 V |
| slow | 1.27 V | 0.94 V | 1.12 V |
| fast | 1.10 V | 0.82 V | 1.10 V |
| cold_high | 1.21 V | 0.93 V | 1.08 V |

These are operating points at the top code. The vce testbench now prints the largest lv MOS Vds and Vgs
over every code and the full-swing transient, and the largest Vds is no longer the bleed but the DAC units at
fast (1.04 V, with the DAC tail at 1.1 V when VCC is high and Vbe low).
