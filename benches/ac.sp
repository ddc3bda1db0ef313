* emblin ac: differential gain at 1.6 GHz, top code
.include include/defaults.inc
.include include/source.inc
.include include/codepins.inc
vcc vcc 0 dc {vdd}
.include include/chain.inc

.control
set num_threads=1
ac dec 50 10meg 20g

* gain from the differential source EMF (1 V) to OUTP - OUTN
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=1.6g

* capacitance that the quantiser load shows at OUTP
let cload = imag(i(vprobe_outp) / v(outp_q)) / (2*pi*frequency) * 1e15
meas ac load_cap_ff find cload at=1.6g
.endc
.end
