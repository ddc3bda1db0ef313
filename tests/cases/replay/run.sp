* replay case: a seed's deck with the kit's mismatch libraries
.lib /kit/models/cornerMOSlv.lib mos_ff_mismatch
.lib /kit/models/cornerRES.lib res_bcs_mismatch
.lib /kit/models/cornerHBT.lib hbt_bcs_mismatch
.lib /kit/models/cornerDIO.lib dio_ff
.option seed=3 rshunt=1e8
.include cells.spice
.subckt chain INP INN OUTP OUTN G2 G1 G0 VCC GND
xin INP INN bufp bufn VCC GND ef_in
xcore bufp bufn corep coren VCC GND core
xstack corep coren rloadp rloadn G2 G1 G0 ib_vga ib_cascode VCC GND output_stack
xout rloadp rloadn OUTP OUTN VCC GND ef_out
.ends chain
xdut inp inn outp outn vcc vcc 0 vcc 0 chain
.control
ac lin 1 1.6g 1.6g
let amplitude = 0.2 / mag(v(outp) - v(outn))
alterparam src_amp = $&amplitude
reset
tran 2.44140625p 20n 9.9n 2.44140625p
write hd.raw
.endc
.end
