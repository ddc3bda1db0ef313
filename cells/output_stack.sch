v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=INP}
C {lab_pin.sym} -600 -400 0 1 {name=l1 sig_type=std_logic lab=INP}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=INN}
C {lab_pin.sym} -600 -360 0 1 {name=l2 sig_type=std_logic lab=INN}
C {opin.sym} -600 -320 0 0 {name=p3 lab=OUTP}
C {lab_pin.sym} -600 -320 0 1 {name=l3 sig_type=std_logic lab=OUTP}
C {opin.sym} -600 -280 0 0 {name=p4 lab=OUTN}
C {lab_pin.sym} -600 -280 0 1 {name=l4 sig_type=std_logic lab=OUTN}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=G2}
C {lab_pin.sym} -600 -240 0 1 {name=l5 sig_type=std_logic lab=G2}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=G1}
C {lab_pin.sym} -600 -200 0 1 {name=l6 sig_type=std_logic lab=G1}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=G0}
C {lab_pin.sym} -600 -160 0 1 {name=l7 sig_type=std_logic lab=G0}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=IB_VGA}
C {lab_pin.sym} -600 -120 0 1 {name=l8 sig_type=std_logic lab=IB_VGA}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=IB_CASCODE}
C {lab_pin.sym} -600 -80 0 1 {name=l9 sig_type=std_logic lab=IB_CASCODE}
C {iopin.sym} -600 -40 0 0 {name=p10 lab=VCC}
C {lab_pin.sym} -600 -40 0 1 {name=l10 sig_type=std_logic lab=VCC}
C {iopin.sym} -600 0 0 0 {name=p11 lab=GND}
C {lab_pin.sym} -600 0 0 1 {name=l11 sig_type=std_logic lab=GND}
T {gain cell with its DAC, outputs crossed so that OUTP is in phase with INP} -350 -260 0 0 0.25 0.25 {}
C {vga.sym} -200 0 0 0 {name=xvga}
C {lab_pin.sym} -300 -120 0 0 {name=l12 sig_type=std_logic lab=INP}
C {lab_pin.sym} -300 -80 0 0 {name=l13 sig_type=std_logic lab=INN}
C {lab_pin.sym} -300 -40 0 0 {name=l14 sig_type=std_logic lab=G2}
C {lab_pin.sym} -300 0 0 0 {name=l15 sig_type=std_logic lab=G1}
C {lab_pin.sym} -300 40 0 0 {name=l16 sig_type=std_logic lab=G0}
C {lab_pin.sym} -300 80 0 0 {name=l17 sig_type=std_logic lab=IB_VGA}
C {lab_pin.sym} -100 -120 0 1 {name=l18 sig_type=std_logic lab=LOADN}
C {lab_pin.sym} -100 -80 0 1 {name=l19 sig_type=std_logic lab=LOADP}
C {lab_pin.sym} -200 -180 0 0 {name=l20 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -200 180 0 0 {name=l21 sig_type=std_logic lab=GND}
T {common-base stage with its bleed} 250 -200 0 0 0.25 0.25 {}
C {cascode.sym} 350 0 0 0 {name=xcascode}
C {lab_pin.sym} 250 -60 0 0 {name=l22 sig_type=std_logic lab=LOADP}
C {lab_pin.sym} 250 -20 0 0 {name=l23 sig_type=std_logic lab=LOADN}
C {lab_pin.sym} 250 20 0 0 {name=l24 sig_type=std_logic lab=IB_CASCODE}
C {lab_pin.sym} 450 -60 0 1 {name=l25 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 450 -20 0 1 {name=l26 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 350 -120 0 0 {name=l27 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 350 120 0 0 {name=l28 sig_type=std_logic lab=GND}
