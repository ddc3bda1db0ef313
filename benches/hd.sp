* emblin hd: HD3 and HD2 at 400 mVpp differential output, 1.6 GHz, top code
.include include/defaults.inc
.include include/source.inc
.include include/codepins.inc
vcc vcc 0 dc {vdd}
.include include/chain.inc
.options reltol=1e-5 method=gear

.control
set num_threads=1
* input level from the small-signal gain, for 0.2 V peak differential out
ac lin 1 1.6g 1.6g
let amplitude = 0.2 / mag(v(outp) - v(outn))
alterparam src_amp = $&amplitude
reset

* 5 cycles of settling, then the window of whole cycles that the post step reads back from this
* deck, saved from a little earlier because ngspice saves from the first step after tstart
let settle = 5 / 1.6g
let cycles = 4
let stop = settle + cycles / 1.6g
let start = settle - 0.1n
* 128 points a cycle; at 64 the error control already shortens some steps at the fast corner, and at
* 48 it sets them all and HD3 comes out 4 dB off
tran 4.8828125p $&stop $&start 4.8828125p
write hd.raw
.endc
.end
