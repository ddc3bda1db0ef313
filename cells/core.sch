v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=INP}
C {lab_pin.sym} -500 -300 0 1 {name=l1 sig_type=std_logic lab=INP}
C {ipin.sym} -500 -260 0 0 {name=p2 lab=INN}
C {lab_pin.sym} -500 -260 0 1 {name=l2 sig_type=std_logic lab=INN}
C {opin.sym} -500 -220 0 0 {name=p3 lab=OUTP}
C {lab_pin.sym} -500 -220 0 1 {name=l3 sig_type=std_logic lab=OUTP}
C {opin.sym} -500 -180 0 0 {name=p4 lab=OUTN}
C {lab_pin.sym} -500 -180 0 1 {name=l4 sig_type=std_logic lab=OUTN}
C {iopin.sym} -500 -140 0 0 {name=p5 lab=IB_GM}
C {lab_pin.sym} -500 -140 0 1 {name=l5 sig_type=std_logic lab=IB_GM}
C {iopin.sym} -500 -100 0 0 {name=p6 lab=IB_GF}
C {lab_pin.sym} -500 -100 0 1 {name=l6 sig_type=std_logic lab=IB_GF}
C {iopin.sym} -500 -60 0 0 {name=p7 lab=VCC}
C {lab_pin.sym} -500 -60 0 1 {name=l7 sig_type=std_logic lab=VCC}
C {iopin.sym} -500 -20 0 0 {name=p8 lab=GND}
C {lab_pin.sym} -500 -20 0 1 {name=l8 sig_type=std_logic lab=GND}
T {transconductor} -300 -200 0 0 0.25 0.25 {}
C {gm.sym} -200 0 0 0 {name=xgm}
C {lab_pin.sym} -300 -60 0 0 {name=l9 sig_type=std_logic lab=INP}
C {lab_pin.sym} -300 -20 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} -300 20 0 0 {name=l11 sig_type=std_logic lab=IB_GM}
C {lab_pin.sym} -100 -60 0 1 {name=l12 sig_type=std_logic lab=MIDP}
C {lab_pin.sym} -100 -20 0 1 {name=l13 sig_type=std_logic lab=MIDN}
C {lab_pin.sym} -200 -120 0 0 {name=l14 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -200 120 0 0 {name=l15 sig_type=std_logic lab=GND}
T {fixed gain cell} 200 -200 0 0 0.25 0.25 {}
C {gain_fixed.sym} 300 0 0 0 {name=xgf}
C {lab_pin.sym} 200 -60 0 0 {name=l16 sig_type=std_logic lab=MIDP}
C {lab_pin.sym} 200 -20 0 0 {name=l17 sig_type=std_logic lab=MIDN}
C {lab_pin.sym} 200 20 0 0 {name=l18 sig_type=std_logic lab=IB_GF}
C {lab_pin.sym} 400 -60 0 1 {name=l19 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 400 -20 0 1 {name=l20 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 300 -120 0 0 {name=l21 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 300 120 0 0 {name=l22 sig_type=std_logic lab=GND}
