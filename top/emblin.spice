* emblin IF amplifier chain
.subckt emblin INP INN OUTP OUTN G2 G1 G0 IREF VCC GND
xbias IREF vcm ib_efin ib_gm ib_gf ib_vga ib_cascode ib_efout VCC GND bias
xin INP INN vcm bufp bufn ib_efin VCC GND ef_in
xcore bufp bufn corep coren ib_gm ib_gf VCC GND core
xstack corep coren rloadp rloadn G2 G1 G0 ib_vga ib_cascode VCC GND output_stack
xout rloadp rloadn OUTP OUTN ib_efout VCC GND ef_out

* estimated wire loads between blocks; the R_L node carries its own in ef_out, and the wiring
* between the vga and the cascode is inside the output stack
xwire_bufp bufp GND cparasitic C=15f
xwire_bufn bufn GND cparasitic C=15f
xwire_corep corep GND cparasitic C=20f
xwire_coren coren GND cparasitic C=20f
xwire_outp OUTP GND cparasitic C=10f
xwire_outn OUTN GND cparasitic C=10f
.ends emblin
