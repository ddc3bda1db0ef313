* emblin vce: largest npn13G2 collector-emitter voltage, DC at every code and a transient at 400 mVpp out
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
  op
  write vce_op.raw
  let index = index + 1
end

alterparam code = 7
reset
ac lin 1 1.6g 1.6g
let amplitude = 0.2 / mag(v(outp) - v(outn))
alterparam src_amp = $&amplitude
reset
tran 4.8828125p 8n 5n 4.8828125p
write vce_tran.raw
.endc
.end
