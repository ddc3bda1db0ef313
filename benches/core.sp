* emblin core: transfer from the source EMF to the core's differential output current, its bandwidth and HD3
.include include/defaults.inc
.include include/source.inc
.include include/codepins.inc
vcc vcc 0 dc {vdd}
.include include/reference.inc
.include include/quantiser.inc

* the blocks around the core, as plain subcircuits written by make from their schematics
.include ../build/blocks/bias.spice
.include ../build/blocks/ef_in.spice
.include ../build/blocks/vga.spice
.include ../build/blocks/cascode.spice
.include ../build/blocks/ef_out.spice

* the chain of the top level, with 0 V probes between the core outputs and the vga inputs
xbias iref vcm ib_efin ib_gm ib_gf ib_vga ib_cascode ib_efout vcc 0 bias
xin inp inn vcm bufp bufn ib_efin vcc 0 ef_in
xcore bufp bufn corep coren ib_gm ib_gf vcc 0 core
vprobe_corep corep vgap dc 0
vprobe_coren coren vgan dc 0
xvga vgap vgan loadn loadp g2 g1 g0 ib_vga vcc 0 vga
xcascode loadp loadn rloadp rloadn ib_cascode vcc 0 cascode
xout rloadp rloadn outp outn ib_efout vcc 0 ef_out
xload outp outn vcc 0 quantiser

* wire loads as in the top level; the one between core and vga sits on the vga side of the probes,
* so the probed current is all that the core delivers into its load
xwire_bufp bufp 0 cparasitic C=15f
xwire_bufn bufn 0 cparasitic C=15f
xwire_corep vgap 0 cparasitic C=20f
xwire_coren vgan 0 cparasitic C=20f
xwire_loadp loadp 0 cparasitic C=15f
xwire_loadn loadn 0 cparasitic C=15f
xwire_outp outp 0 cparasitic C=10f
xwire_outn outn 0 cparasitic C=10f
.options reltol=1e-5 method=gear

* the post step expects exactly this order: the sweep, the tone and its harmonics, then the transient
.control
set num_threads=1
save i(vprobe_corep) i(vprobe_coren) v(outp) v(outn)
set appendwrite
ac dec 100 10meg 100g
write core_ac.raw
ac lin 3 1.6g 4.8g
write core_ac.raw

* input level for 0.2 V peak differential out, as in the hd testbench
let amplitude = 0.2 / mag(v(outp)[0] - v(outn)[0])
alterparam src_amp = $&amplitude
reset
* reset forgets the save list
save i(vprobe_corep) i(vprobe_coren) v(outp) v(outn)

* 10 ns of settling, then 16 whole cycles at 256 points a cycle
tran 2.44140625p 20n 9.9n 2.44140625p
write core_tran.raw
.endc
.end
