* emblin function: start-up from a supply ramp, then the code stepped 0 to 7 through the pins
.include include/defaults.inc
* 2 pF coupling settles the input bias in about 20 ns, where the usual 2 nF would take microseconds;
* at 1.6 GHz it costs under 0.01 dB
.param src_couple=2p src_amp=0.014
* the bias takes about 130 ns to settle after the ramp, so code 0 starts at 140 ns
.param ramp=1n settle=140n dwell=6.25n
.include include/source.inc
vcc vcc 0 pwl(0 0 {ramp} {vdd})
.include include/reference.inc
.include ../top/emblin.spice
.include include/quantiser.inc
xdut inp inn outp outn g2 g1 g0 iref vcc 0 emblin
xload outp outn vcc 0 quantiser

* gain pins: code k from settle + k dwell, 100 ps edges, each pin through 1 kohm
vcode0 code0 0 pwl(0 0 {settle+1*dwell} 0 {settle+1*dwell+100p} {vdd} {settle+2*dwell} {vdd} {settle+2*dwell+100p} 0
+ {settle+3*dwell} 0 {settle+3*dwell+100p} {vdd} {settle+4*dwell} {vdd} {settle+4*dwell+100p} 0
+ {settle+5*dwell} 0 {settle+5*dwell+100p} {vdd} {settle+6*dwell} {vdd} {settle+6*dwell+100p} 0
+ {settle+7*dwell} 0 {settle+7*dwell+100p} {vdd})
vcode1 code1 0 pwl(0 0 {settle+2*dwell} 0 {settle+2*dwell+100p} {vdd} {settle+4*dwell} {vdd} {settle+4*dwell+100p} 0
+ {settle+6*dwell} 0 {settle+6*dwell+100p} {vdd})
vcode2 code2 0 pwl(0 0 {settle+4*dwell} 0 {settle+4*dwell+100p} {vdd})
rcode2 code2 g2 1k
rcode1 code1 g1 1k
rcode0 code0 g0 1k

.control
set num_threads=1
* 64 points a cycle are enough for the fundamental
tran 9.765625p 190n 0 9.765625p
write function.raw v(outp) v(outn) v(srcp) v(srcn) v(vcc) v(g2) v(g1) v(g0)
.endc
.end
