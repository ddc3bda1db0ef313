* emblin model: the chain with a 0 V probe at every current port, for the stage fits
.include include/defaults.inc
* the source resistors are noiseless here, so the output noise is the chain's own
.param src_noisy=0
.include include/source.inc
.include include/codepins.inc
vcc vcc 0 dc {vdd}
.include include/reference.inc
.include include/quantiser.inc

* The drawn core has no break between gm and gain_fixed, nor the drawn output stack between the vga and
* the cascode, so they are the schematic cells here, with the drawn cells' extracted wiring capacitance on
* the nets they fit across: 63 and 36 fF a side between gm and gain_fixed and on the core's outputs, and
* 100, 55.3 and 2.8 fF a side on the stack's inputs, cascode emitter nodes and outputs. The stack's TAIL
* and DUMP wiring (183 and 105 fF) is inside the vga cell and left out here.
* Each probe sits on the input side of its block's wire load, so a stage's response includes the load
* on its own output.
xbias iref vcm ib_efin ib_gm ib_gf ib_vga ib_cascode ib_efout vcc 0 bias
xin inp inn vcm buf_p buf_n ib_efin vcc 0 ef_in
xgm buf_p buf_n gmout_p gmout_n ib_gm vcc 0 gm
vprobe3p gf_p gmout_p dc 0
vprobe3n gf_n gmout_n dc 0
xgf gf_p gf_n core_p core_n ib_gf vcc 0 gain_fixed
vprobe4p vga_p core_p dc 0
vprobe4n vga_n core_n dc 0
* crossed so that OUTP is in phase with INP
xvga vga_p vga_n load_n load_p g2 g1 g0 ib_vga vcc 0 vga
vprobe5p casc_p load_p dc 0
vprobe5n casc_n load_n dc 0
xcascode casc_p casc_n rload_p rload_n ib_cascode vcc 0 cascode
xout rload_p rload_n outp outn ib_efout vcc 0 ef_out
xload outp outn vcc 0 quantiser

* wire loads as in the top level, and the drawn cells'
xwire_bufp buf_p 0 cparasitic C=15f
xwire_bufn buf_n 0 cparasitic C=15f
xwire_gmoutp gmout_p 0 cparasitic C=63f
xwire_gmoutn gmout_n 0 cparasitic C=63f
xwire_coreoutp core_p 0 cparasitic C=36f
xwire_coreoutn core_n 0 cparasitic C=36f
xwire_corep core_p 0 cparasitic C=20f
xwire_coren core_n 0 cparasitic C=20f
xwire_stackinp core_p 0 cparasitic C=100f
xwire_stackinn core_n 0 cparasitic C=100f
xwire_loadp load_p 0 cparasitic C=55.3f
xwire_loadn load_n 0 cparasitic C=55.3f
xwire_stackoutp rload_p 0 cparasitic C=2.8f
xwire_stackoutn rload_n 0 cparasitic C=2.8f
xwire_outp outp 0 cparasitic C=10f
xwire_outn outn 0 cparasitic C=10f
.options reltol=1e-5 method=gear

.control
set num_threads=1
set appendwrite
listing e > model_devices.txt

* The sweeps and transients save only the ports, and each code's plots are destroyed once written,
* because the deck grew to 1.8 GB at cold_high, most of it in the noise plots of 1000 devices. A save
* list leaves .noise without data, so it is deleted before each noise run, and reset drops it, so it is
* given again after each reset.

* every code: the responses on a 10 MHz grid to past three times the band, and the noise of every
* device at the output around the tone
foreach index 0 1 2 3 4 5 6 7
  alterparam code = $index
  reset
  save v(srcp) v(srcn) v(buf_p) v(buf_n) i(vprobe3p) i(vprobe3n) i(vprobe4p) i(vprobe4n) i(vprobe5p) i(vprobe5n) v(outp) v(outn)
  ac lin 600 10meg 6g
  write model_ac.raw v(srcp) v(srcn) v(buf_p) v(buf_n) i(vprobe3p) i(vprobe3n) i(vprobe4p) i(vprobe4n) i(vprobe5p) i(vprobe5n) v(outp) v(outn)
  delete all
  noise v(outp,outn) vsrcp lin 3 1.59g 1.61g 1
  setplot previous
  write model_noise.raw all
  destroy all
end

* top code at 0.2 V peak differential out, from the small-signal gain, then 4 cycles after 10 ns
* with the step held to T/256
alterparam code = 7
reset
ac lin 1 1.6g 1.6g
let amplitude = 0.2 / mag(v(outp) - v(outn))
let twice = 2 * amplitude
set twice_amplitude = $&twice
alterparam src_amp = $&amplitude
reset
save v(srcp) v(srcn) v(buf_p) v(buf_n) i(vprobe3p) i(vprobe3n) i(vprobe4p) i(vprobe4n) i(vprobe5p) i(vprobe5n) v(outp) v(outn)
tran 2.44140625p 12.5n 9.9n 2.44140625p
write model_tran.raw v(srcp) v(srcn) v(buf_p) v(buf_n) i(vprobe3p) i(vprobe3n) i(vprobe4p) i(vprobe4n) i(vprobe5p) i(vprobe5n) v(outp) v(outn)

* twice the amplitude (four times the power), for the sign of each cubic from its third harmonic and
* the in-band cubics from the compression
alterparam src_amp = $twice_amplitude
reset
save v(srcp) v(srcn) v(buf_p) v(buf_n) i(vprobe3p) i(vprobe3n) i(vprobe4p) i(vprobe4n) i(vprobe5p) i(vprobe5n) v(outp) v(outn)
tran 2.44140625p 12.5n 9.9n 2.44140625p
write model_tran.raw v(srcp) v(srcn) v(buf_p) v(buf_n) i(vprobe3p) i(vprobe3n) i(vprobe4p) i(vprobe4n) i(vprobe5p) i(vprobe5n) v(outp) v(outn)
.endc
.end
