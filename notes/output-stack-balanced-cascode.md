# Output stack, attempt 3: the cascode current that the Vcb limit allows

## What changed

Attempt 1 showed that the cascode current is the lever and the base-collector voltage of the vga pair and
the cascode is the limit. The two share Vbe_d - Vbe_c - V_DC - swing, where the vga pair's worst point is
at DC and the cascode's at the trough of the swing. Most of the room sits in the cascode, so the cascode
base was raised to share it evenly at the corners with the highest V_DC (res wcs: slow_high and
fast_passives_slow), and V_DC was then raised until both devices reached -0.43 V there.

| device | before | now | reason |
|---|---|---|---|
| bleed MBLEEDP, MBLEEDN | 51.3 um / 0.5 um, 46 fingers, 2.33 mA | 22.2 um / 0.25 um, 20 fingers, 2.02 mA | the cascode keeps 1.98 mA (V_DC 0.59 V at tt), and the shorter channel halves the drain capacitance on the node |
| bleed reference MBLEEDREF | 4.4 um / 0.5 um | 2.2 um / 0.25 um | same W/L, so the same Vgs as the bleeds |
| bleed source resistors | 130 ohm | 152 ohm | 0.3 V at the new current, about a tenth of the reference's 1.51 kohm |
| cascode base resistor RCASCODE | 785 ohm | 725 ohm | base 25 mV higher, to share the Vcb between the vga pair and the cascode |

The bleed at half the width and half the length was the first stretch attempt (notes "HD3 stretch at tt:
a narrower bleed"), left out then for its Vgs of 1.177 V at slow. The output stack's target allows lv MOS
voltages up to 1.2 V, and the largest Vgs is now 1.186 V (slow_high). Two steps on the way, with the
bleed at 1.95 and 1.98 mA, left the cascode trough at -0.432 V (slow_high) and -0.435 V
(fast_passives_slow), so the bleed was widened twice.

## Result

The table compares the committed circuit before (commit 5b6f863) and after the change, on the chain with the
drawn core extracted. The figures after come from `signoff sim` on the commit that holds the change, with
the runs named in doc/records.md (section The redesigned output stack). The model terms come from
benches/model.py on the edited flat netlist of the first step (bleed at 1.95 mA with the short channel,
build/explore/runs/c4, not committed), which gave the same transistor HD3 as the final circuit within
0.1 dB.

| figure | before | after |
|---|---|---|
| model vga term, tt | -71.4 dBc at -170 deg | -76.1 dBc at -151 deg |
| model gm term, tt | -71.2 dBc at 113 deg | -71.1 dBc at 115 deg |
| model ef_out term, tt | -74.2 dBc at -81 deg | -75.3 dBc at -83 deg |
| model chain HD3, tt | -67.7 dBc | -70.5 dBc |
| model vga term, fast | -70.1 dBc at -167 deg | -74.9 dBc at -149 deg |
| model chain HD3, fast | -64.7 dBc | -67.3 dBc |

The transistor figures at every corner are in doc/records.md.

## What holds the stretch row

HD3 at tt is now about -69.4 dBc on the transistor chain, 0.6 dB short of the -70 dBc stretch row. With the
vga term at -76 dBc, the chain at tt is held by gm's term (-71.1 dBc at 115 deg), which the degeneration D
and the input level set inside the drawn core, and by the rest of the drawn core's capacitance, which puts
the transistor chain about 1 dB above the model. The levers of the output stack are spent:
- More cascode current at the same R_L raises V_DC, and the Vcb limit of -0.43 V at slow_high and
  fast_passives_slow is now reached on both devices.
- More DAC current with a lower R_L raises the vga's current gain and the Miller part of its collector
  capacitance, and loses gain (attempt 2).
- Taking capacitance off the node moves the chain little now: 16 pair instances instead of 24 gave
  0.26 dB at tt (and cost 0.8 dB of gain and HD2 margin), and the node's whole estimated wiring gave
  0.5 dB. The drawn output stack will add wiring, not remove it.
- No real cubic of any size and sign added to any one stage brings the model below -71.0 dBc at tt, against
  -70.5 dBc without it (a scan of the cascade on the fit of build/explore/runs/c4), so a memoryless
  predistortion cannot close the gap either.
So the stretch row stays open at its best figure. The row that the output stack must meet hot, -65 dBc at
fast and fast_low, is met.
