* emblin output stack: current gain, bandwidth, code steps and HD3 of the vga with its DAC and the cascode
.include include/defaults.inc
.include include/source.inc
.include include/codepins.inc
vcc vcc 0 dc {vdd}
.include include/reference.inc
.include include/quantiser.inc

* the blocks around the stack, as plain subcircuits written by make from their schematics
.include ../build/blocks/bias.spice
.include ../build/blocks/ef_in.spice
.include ../build/blocks/core.spice
.include ../build/blocks/ef_out.spice

* the chain of the top level, with 0 V probes at the stack's inputs and outputs
xbias iref vcm ib_efin ib_gm ib_gf ib_vga ib_cascode ib_efout vcc 0 bias
xin inp inn vcm bufp bufn ib_efin vcc 0 ef_in
xcore bufp bufn corep coren ib_gm ib_gf vcc 0 core
vprobe_inp corep stackp dc 0
vprobe_inn coren stackn dc 0
xstack stackp stackn stack_outp stack_outn g2 g1 g0 ib_vga ib_cascode vcc 0 output_stack
vprobe_outp stack_outp rloadp dc 0
vprobe_outn stack_outn rloadn dc 0
xout rloadp rloadn outp outn ib_efout vcc 0 ef_out
xload outp outn vcc 0 quantiser

* Wire loads as in the top level. The one between core and vga sits on the stack side of the input
* probes, as in the core testbench, so the two testbenches split the chain at the same current. The wire
* load between vga and cascode belongs inside the stack and is not added here.
xwire_bufp bufp 0 cparasitic C=15f
xwire_bufn bufn 0 cparasitic C=15f
xwire_corep stackp 0 cparasitic C=20f
xwire_coren stackn 0 cparasitic C=20f
xwire_outp outp 0 cparasitic C=10f
xwire_outn outn 0 cparasitic C=10f
.options reltol=1e-5 method=gear

* the post step expects exactly this order: the eight codes, the sweep, the tone and its harmonics, then
* the transient
.control
set num_threads=1
set appendwrite
let index = 0
while index < 8
  alterparam code = $&index
  reset
  ac lin 21 1.5g 1.7g
  write stack_codes.raw i(vprobe_inp) i(vprobe_inn) i(vprobe_outp) i(vprobe_outn) v(outp) v(outn)
  let index = index + 1
end

* the loop leaves the top code set; reset forgets the save list
save i(vprobe_inp) i(vprobe_inn) i(vprobe_outp) i(vprobe_outn) v(outp) v(outn)
ac dec 100 10meg 100g
write stack_ac.raw
ac lin 3 1.6g 4.8g
write stack_ac.raw

* input level for 0.2 V peak differential out, as in the hd testbench
let amplitude = 0.2 / mag(v(outp)[0] - v(outn)[0])
alterparam src_amp = $&amplitude
reset
save i(vprobe_inp) i(vprobe_inn) i(vprobe_outp) i(vprobe_outn) v(outp) v(outn)

* 10 ns of settling, then 16 whole cycles at 256 points a cycle
tran 2.44140625p 20n 9.9n 2.44140625p
write stack_tran.raw
.endc
.end
