# vga pair and cascode: forward-biased base-collector junctions

## What failed

The vga pair's collectors are the cascode emitters, and the cascode's collectors are the R_L node, so the
two share what the levels leave them. The vga pair sits at Vcb = -0.40 V at tt and -0.38 V at fast, and the
cascode at -0.16 V at DC and -0.25 V at the trough of a 400 mVpp output. Their sum is Vbe_d - Vbe_c - V_DC
(vga diode, cascode, R_L drop), and counted from the gain_fixed pair's base to the R_L node the three
junctions share Vbe_d(gain_fixed) - Vbe_c - V_DC - swing, about -0.58 V at fast. Moving the cascode base or the
vga diode node only moves the forward bias from one device to another, and only a lower V_DC removes it.

## What the fixes cost

HD3 comes from the hd testbench and the smallest Vcb of each device from the vce testbench's full-swing
transient, on the schematics of the chain before the cascode cell was split out, except the last paragraph.

| variant (fast unless named) | smallest Vcb: gain_fixed, vga, cascode (trough) | HD3 |
|---|---|---|
| as built | +0.06, -0.38, -0.25 V | -65.4 dBc |
| vga diode node 0.15 V lower (22 ohm from VCC, 1 nF) | -0.09, -0.24, -0.24 V | -65.1 dBc |
| vga diode node 0.28 V lower (42 ohm) | -0.22, -0.10, -0.22 V | -64.6 dBc |
| the same at tt | | -66.7 dBc (-68.4 dBc before) |
| cascode base 0.08 V lower | +0.06, -0.45, -0.18 V | -65.4 dBc |
| cascode base 0.2 V higher | +0.06, -0.20, -0.45 V | -65.5 dBc |
| ideal 0.35 V shift in the cascode collectors, cascode base 0.2 V higher | +0.06, -0.19, -0.10 V | -66.4 dBc |

Lowering the vga diode node puts the gain_fixed pair into forward bias (its collectors are the vga diode
emitters) and costs more HD3 than it recovers, 1.6 dB at tt. Lowering V_DC means less cascode current, which
costs HD3 and mismatch HD2 at the cascode emitter (ef_out-bleed-capacitance.md, ef_out-mismatch-hd2.md), or a
smaller R_L, which costs gain.

## Decision

The junctions stay as they are. On the final circuit the ideal shift of the last row (every npn13G2 at
-0.21 V or above at fast) gains 0.57 dB of HD3 at fast, 0.46 dB at fast_low, and over the 20 mismatch seeds
at fast 0.53 to 0.85 dB of HD3 and between -0.47 and +0.40 dB of HD2 (worst seed -52.0 against -51.9 dBc).
So the forward bias costs under 1 dB of HD3 and HD2 at fast. The vce and hd testbenches print the smallest
npn Vcb (vcb_min_v), so a later change that deepens it will show.
