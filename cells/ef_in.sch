v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 30 0 0 {name=p2 lab=INN}
C {ipin.sym} -200 60 0 0 {name=p3 lab=VCM}
C {opin.sym} -200 90 0 0 {name=p4 lab=OUTP}
C {opin.sym} -200 120 0 0 {name=p5 lab=OUTN}
C {ipin.sym} -200 150 0 0 {name=p6 lab=IB}
C {iopin.sym} -200 180 0 0 {name=p7 lab=VCC}
C {iopin.sym} -200 210 0 0 {name=p8 lab=GND}
T {emblin ef_in: input bias and emitter followers} -200 280 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RSELFP w=1e-6 l=7.45e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=INP}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=VCM}
T {2 kohm input bias} 250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RSELFN w=1e-6 l=7.45e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l3 lab=INN}
C {lab_pin.sym} 520 30 0 1 {name=l4 lab=VCM}
T {2 kohm input bias} 570 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RBASEP w=4e-6 l=1.27e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -30 0 1 {name=l5 lab=INP}
C {lab_pin.sym} 840 30 0 1 {name=l6 lab=base_p}
T {100 ohm base resistor} 890 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 0 0 0 {name=RBASEN w=4e-6 l=1.27e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 -30 0 1 {name=l7 lab=INN}
C {lab_pin.sym} 1160 30 0 1 {name=l8 lab=base_n}
T {100 ohm base resistor} 1210 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1480 0 0 0 {name=QP[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l9 lab=VCC}
C {lab_pin.sym} 1460 0 0 0 {name=l10 lab=base_p}
C {lab_pin.sym} 1500 30 0 1 {name=l11 lab=OUTP}
C {lab_pin.sym} 1500 0 0 1 {name=l12 lab=GND}
T {follower, 0.125 mA per instance} 1530 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QN[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 1 {name=l13 lab=VCC}
C {lab_pin.sym} 1780 0 0 0 {name=l14 lab=base_n}
C {lab_pin.sym} 1820 30 0 1 {name=l15 lab=OUTN}
C {lab_pin.sym} 1820 0 0 1 {name=l16 lab=GND}
T {follower, 0.125 mA per instance} 1850 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 240 0 0 {name=MDIODE l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l17 lab=IB}
C {lab_pin.sym} 180 240 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 220 270 0 1 {name=l19 lab=GND}
C {lab_pin.sym} 220 240 0 1 {name=l20 lab=GND}
T {100 uA reference diode} 250 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 240 0 0 {name=MTAILP l=1u w=200u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l21 lab=OUTP}
C {lab_pin.sym} 500 240 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 540 270 0 1 {name=l23 lab=GND}
C {lab_pin.sym} 540 240 0 1 {name=l24 lab=GND}
T {1.0 mA tail, x10, hv for 1.8 V drain} 570 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 240 0 0 {name=MTAILN l=1u w=200u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 210 0 1 {name=l25 lab=OUTN}
C {lab_pin.sym} 820 240 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 860 270 0 1 {name=l27 lab=GND}
C {lab_pin.sym} 860 240 0 1 {name=l28 lab=GND}
T {1.0 mA tail, x10} 890 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1160 240 0 0 {name=CWIREP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1160 210 0 1 {name=l29 lab=OUTP}
C {lab_pin.sym} 1160 270 0 1 {name=l30 lab=GND}
T {route to gm} 1210 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1480 240 0 0 {name=CWIREN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1480 210 0 1 {name=l31 lab=OUTN}
C {lab_pin.sym} 1480 270 0 1 {name=l32 lab=GND}
T {route to gm} 1530 180 0 0 0.2 0.2 {}
