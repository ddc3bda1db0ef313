* emblin codes: gain, span, steps and group delay over the eight gain codes
.include include/defaults.inc
.include include/source.inc
.include include/codepins.inc
vcc vcc 0 dc {vdd}
.include include/chain.inc

.control
set num_threads=1
set appendwrite
let index = 0
while index < 8
  alterparam code = $&index
  reset
  ac lin 21 1.5g 1.7g
  write codes.raw v(outp) v(outn)
  let index = index + 1
end
.endc
.end
