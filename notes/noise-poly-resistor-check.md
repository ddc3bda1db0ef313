# rppd thermal noise in .noise

The noise figure depends on the poly resistors making thermal noise in ngspice's `.noise`, since the kit's
rppd is an OSDI model (r3_cmc) and not a plain resistor. We checked this once by hand at tt, 27 C.

An rppd of w = 2 um, l = 7 um measured 939.57 ohm from a DC operating point (0.1 V across it). It was then
driven through a noiseless 1 ohm source resistor (`noisy=0`), and the same was done for an ideal resistor of
939.57 ohm. The output noise density at 1.6 GHz was 4.19579e-12 V/sqrt(Hz) with the rppd and 4.19579e-12
V/sqrt(Hz) with the ideal resistor (they differ in the sixth digit), which is the thermal noise of 939.57 ohm
seen through the 1 ohm divider. So rppd noise is modelled and the noise testbench needs no correction for it.

The same session confirmed that `noisy=0` on an ideal resistor removes its noise and that ngspice refers
`inoise_spectrum` to a unit drive of the named input source, whatever its `ac` value. A source of two noiseless
100 ohm resistors into two 100 ohm loads gave 8.9486e-10 V/sqrt(Hz) at the output, as computed by hand.
