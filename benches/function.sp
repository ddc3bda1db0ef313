* emblin function: start-up from a supply ramp, then the code stepped 0 to 7 through the pins
.include include/defaults.inc
* 2 pF coupling settles the input bias in about 20 ns, where the usual 2 nF would take microseconds;
* at 1.6 GHz it costs under 0.01 dB
.param src_couple=2p src_amp=0.014
* The gain at code 0 still rises by 0.06 dB from 140 to 300 ns after the ramp and no further (tt), so code 0
* starts at 300 ns. Each code dwells 12 cycles, and the slowest step (3 to 4) settles before the last 4
* cycles, which are read.
* The tone is held off until 8 cycles before code 0.
.param ramp=1n settle=300n dwell=7.5n tone={settle-5n} src_delay={tone}
.csparam tone={tone} finish={settle+8*dwell}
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
* Without the tone the bias settles in steps as long as the truncation error allows (nostepsizelimit). The
* run saves from the tone on, which keeps those steps to a fiftieth of that span (1.3 ns); with 4 ns, slow
* stopped with "timestep too small" in the output follower at 40 ns. The run stops at the first point after
* the tone starts, and resume takes tstep as its longest step from there on. 16 points a cycle read every
* gain within 0.003 dB of 32 (slow). At the stop ngspice prints the last message it kept, which is "Too many
* iterations without convergence" where the operating point needed gmin stepping; the run goes on.
set nostepsizelimit
stop when time > $&tone
tran 39.0625p $&finish $&tone
unset nostepsizelimit
delete all
resume
write function.raw v(outp) v(outn) v(srcp) v(srcn) v(vcc) v(g2) v(g1) v(g0)
.endc
.end
