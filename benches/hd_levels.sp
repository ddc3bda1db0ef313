* emblin hd_levels: HD3 against output level at 1.6 GHz, top code
.include include/defaults.inc
.include include/source.inc
.include include/codepins.inc
vcc vcc 0 dc {vdd}
.include include/chain.inc
.options reltol=1e-5 method=gear
.save v(outp) v(outn)

.control
set num_threads=1
set appendwrite

* output levels in V peak-to-peak differential; the post step reads this line back
compose levels values 0.1 0.2 0.4 0.6 0.8

let index = 0
while index < length(levels)
  * input level from the small-signal gain, as in the hd testbench
  ac lin 1 1.6g 1.6g
  let amplitude = levels[index] / 2 / mag(v(outp) - v(outn))
  alterparam src_amp = $&amplitude
  reset

  * 10 ns of settling, then 16 whole cycles at 256 points a cycle
  tran 2.44140625p 20n 9.9n 2.44140625p
  write hd_levels.raw v(outp) v(outn)
  let index = index + 1
end
.endc
.end
