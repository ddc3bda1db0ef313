* replay case: cells of the deck, the core and the output stack as extractions with numbered instances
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
.subckt output_stack INP INN OUTP OUTN G2 G1 G0 IB_VGA IB_CASCODE VCC GND
X0 net_18_42_n45_095 xvga_xdac_on2 xvga_tail GND sg13_hv_nmos w=10u l=0.45u
X1 VCC VCC INP GND npn13g2 nx=1
X2 VCC VCC INN GND npn13g2 nx=1
X3 loadn INN xvga_tail GND npn13g2 nx=1
X4 loadp INP xvga_tail GND npn13g2 nx=1
X5 VCC VCC INP GND npn13g2 nx=1
X6 loadp INP xvga_tail GND npn13g2 nx=1
X7 loadn INP xvga_dump GND npn13g2 nx=1
X8 loadp INN xvga_dump GND npn13g2 nx=1
X9 OUTP xcascode_cascode_base loadp GND npn13g2 nx=1
X10 OUTN xcascode_cascode_base loadn GND npn13g2 nx=1
X11 GND GND GND GND npn13g2 nx=1
X12 loadn xcascode_bleed_gate xcascode_bleed_source_n xcascode_bleed_source_n sg13_lv_pmos w=1.11u l=0.25u
.ends output_stack
.subckt ef_out INP INN OUTP OUTN VCC GND
XQP[0] VCC INP OUTP GND npn13G2 nx=1
XQN[0] VCC INN OUTN GND npn13G2 nx=1
.ends ef_out
