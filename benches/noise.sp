* emblin noise: noise figure at 1.6 GHz from the 200 ohm source, eight codes
.include include/defaults.inc
* the source resistors are noiseless here, and the post step adds their noise back at 290 K
.param src_noisy=0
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
  noise v(outp,outn) vsrcp lin 3 1.59g 1.61g
  setplot previous
  write noise.raw inoise_spectrum onoise_spectrum
  let index = index + 1
end
.endc
.end
