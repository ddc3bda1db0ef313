v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -670 0 0 {name=p2 lab=INN}
C {opin.sym} 1600 -700 0 0 {name=p3 lab=OUTP}
C {opin.sym} 1600 -670 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -610 0 0 {name=p5 lab=G2}
C {ipin.sym} -400 -580 0 0 {name=p6 lab=G1}
C {ipin.sym} -400 -550 0 0 {name=p7 lab=G0}
C {iopin.sym} -400 -490 0 0 {name=p8 lab=IB}
C {iopin.sym} -400 -460 0 0 {name=p9 lab=VCC}
C {iopin.sym} -400 -430 0 0 {name=p10 lab=GND}
T {diodes} -100 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=QDP[23:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=GND}
T {24 per side, 0.125 mA each, no ballast} 450 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 250 -300 0 0 {name=QDN[23:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 270 -330 0 1 {name=l5 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 230 -300 0 0 {name=l6 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 270 -270 0 1 {name=l7 sig_type=std_logic lab=INN}
C {lab_pin.sym} 270 -300 0 1 {name=l8 sig_type=std_logic lab=GND}
T {gain pair} -100 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QPP[23:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=GND}
T {OUTP takes its base from INN, so the cell is non-inverting} -100 -95 0 0 0.15 0.15 {}
T {24 per side, 0.167 mA each at code 7.} -100 60 0 0 0.15 0.15 {}
T {each instance puts about 5 fF on its output, so 24 rather than 32} -100 80 0 0 0.15 0.15 {}
T {give 0.3 dB more gain at 1.6 GHz for 0.3 dB less span.} -100 100 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 250 0 0 0 {name=QPN[23:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 270 -30 0 1 {name=l13 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 230 0 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 270 30 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 270 0 0 1 {name=l16 sig_type=std_logic lab=GND}
T {dump quad} 600 -120 0 0 0.3 0.3 {}
T {Each output takes one device on INP and one on INN, so the dump adds no DM signal} 600 -95 0 0 0.15 0.15 {}
T {and its bases sit at the diode common level. 2 per role, 0.54 mA each at code 0.} 600 -75 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 700 0 0 0 {name=QXPP[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 720 -30 0 1 {name=l17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 680 0 0 0 {name=l18 sig_type=std_logic lab=INP}
C {lab_pin.sym} 720 30 0 1 {name=l19 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 720 0 0 1 {name=l20 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 950 0 0 0 {name=QXPN[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 970 -30 0 1 {name=l21 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 930 0 0 0 {name=l22 sig_type=std_logic lab=INN}
C {lab_pin.sym} 970 30 0 1 {name=l23 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 970 0 0 1 {name=l24 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QXNP[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1220 30 0 1 {name=l27 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1220 0 0 1 {name=l28 sig_type=std_logic lab=GND}
C {sg13g2_pr/npn13G2.sym} 1450 0 0 0 {name=QXNN[1:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1470 -30 0 1 {name=l29 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 1430 0 0 0 {name=l30 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1470 30 0 1 {name=l31 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1470 0 0 1 {name=l32 sig_type=std_logic lab=GND}
T {current DAC, 8 mA} -100 230 0 0 0.3 0.3 {}
C {dac.sym} 200 450 0 0 {name=xdac}
C {lab_pin.sym} 300 370 0 1 {name=l33 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 300 410 0 1 {name=l34 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 100 370 0 0 {name=l35 sig_type=std_logic lab=G2}
C {lab_pin.sym} 100 410 0 0 {name=l36 sig_type=std_logic lab=G1}
C {lab_pin.sym} 100 450 0 0 {name=l37 sig_type=std_logic lab=G0}
C {lab_pin.sym} 100 490 0 0 {name=l38 sig_type=std_logic lab=IB}
C {lab_pin.sym} 200 310 0 0 {name=l39 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 200 590 0 0 {name=l40 sig_type=std_logic lab=GND}
