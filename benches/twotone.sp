* emblin two-tone: IM3 of two equal tones at 100 mV peak each, differential out, top code
.include include/defaults.inc
.include include/source.inc
.include include/codepins.inc
vcc vcc 0 dc {vdd}
.include include/chain.inc

* The second tone is a current into the far end of each 100 ohm source resistor, which is the same as a
* second EMF of 100 ohm times that current in series with the first. tone2_amp is its differential peak
* EMF, as src_amp is the first tone's.
.param tone2_amp=0 tone2_freq=1.7g
itone2p 0 srcp_r dc 0 sin(0 {tone2_amp/200} {tone2_freq})
itone2n srcn_r 0 dc 0 sin(0 {tone2_amp/200} {tone2_freq})
.options reltol=1e-5 method=gear

.control
set num_threads=1
set appendwrite

* pairs 100 MHz apart, so 10 ns holds whole cycles of both tones and of every product
foreach first 1.5e9 1.6e9
  let upper = $first + 100e6
  set second = "$&upper"
  alterparam src_freq = $first
  alterparam tone2_freq = $second

  * each tone's level from the small-signal gain at its own frequency
  reset
  ac lin 1 $first $first
  let amplitude = 0.1 / mag(v(outp) - v(outn))
  set first_amplitude = "$&amplitude"
  ac lin 1 $second $second
  let amplitude = 0.1 / mag(v(outp) - v(outn))
  set second_amplitude = "$&amplitude"
  alterparam src_amp = $first_amplitude
  alterparam tone2_amp = $second_amplitude

  * 10 ns of settling, then one 10 ns window with the step held to 1/128 of a 1.6 GHz cycle
  reset
  save v(outp) v(outn)
  tran 4.8828125p 20n 9.9n 4.8828125p
  write twotone.raw v(outp) v(outn)
  destroy all
end
.endc
.end
