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

* 10 ns of settling, then 16 whole cycles at 256 points a cycle (saved from a little earlier,
* because ngspice saves from the first step after tstart)
tran 2.44140625p 20n 9.9n 2.44140625p
write hd.raw
.endc
.end
