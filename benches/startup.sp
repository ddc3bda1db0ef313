* emblin startup: supply ramp of 1 us with no tone, largest npn13G2 Vce once VCC has passed 90 %
.include include/defaults.inc
* The input pins self-bias through about 3 kohm and lag VCC by the ramp's slope times the coupling's time
* constant. 20 pF (ten times an on-chip coupling capacitor) keeps that lag small with this ramp; the 2 nF of
* the other testbenches would take about 30 us to charge.
.param ramp=1u src_couple=20p
.include include/source.inc
vcc vcc 0 pwl(0 0 {ramp} {vdd})
.include include/reference.inc
.include ../top/emblin.spice
.include include/quantiser.inc
xdut inp inn outp outn g2 g1 g0 iref vcc 0 emblin
xload outp outn vcc 0 quantiser

* gain pins at the top code, from the same supply
rcode2 vcc g2 1k
rcode1 vcc g1 1k
rcode0 vcc g0 1k

* gear integration and a tight reltol, because the defaults stop with "timestep too small" in the vga pair or the
* output followers near 0.7 us, as the chain turns on
.options method=gear reltol=1e-4

.control
set num_threads=1
tran 2n 3u 0 5n
write startup.raw
.endc
.end
