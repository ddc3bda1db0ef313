* replay case: cells of the deck, the core as an extraction with numbered instances
.subckt ef_in INP INN OUTP OUTN VCC GND
XQP[1] VCC INP OUTP GND npn13G2 nx=1
XQP[0] VCC INP OUTP GND npn13G2 nx=1
XQN[1] VCC INN OUTN GND npn13G2 nx=1
XQN[0] VCC INN OUTN GND npn13G2 nx=1
.ends ef_in
.subckt core INP INN OUTP OUTN VCC GND
X10 midp INP xgm_ep GND npn13g2 nx=1
X11 midn INN xgm_en GND npn13g2 nx=1
X12 OUTN midp emitter_ GND npn13g2 nx=1
X13 OUTP midn emitter__ GND npn13g2 nx=1
X14 VCC VCC emitter___ GND npn13g2 nx=1
X15 GND GND GND GND npn13g2 nx=1
X16 xgm_ep xgm_en GND rppd l=1.85u w=2u
.ends core
.subckt ef_out INP INN OUTP OUTN VCC GND
XQP[0] VCC INP OUTP GND npn13G2 nx=1
XQN[0] VCC INN OUTN GND npn13G2 nx=1
.ends ef_out
