* rc case: writes rc_tran_binary.raw, rc_tran_ascii.raw and rc_ac_ascii.raw for the raw-file tests
v1 a 0 dc 0 ac 1 sin(0 1 1g)
r1 a b 1k
c1 b 0 1p
.control
tran 20p 1n
write rc_tran_binary.raw v(a) v(b)
set filetype=ascii
write rc_tran_ascii.raw v(a) v(b)
ac dec 5 1meg 10g
write rc_ac_ascii.raw v(b)
set filetype=binary
write rc_ac_binary.raw v(b)
.endc
.end
