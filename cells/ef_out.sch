v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 30 0 0 {name=p2 lab=INN}
C {opin.sym} -200 60 0 0 {name=p3 lab=OUTP}
C {opin.sym} -200 90 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -200 120 0 0 {name=p5 lab=IB}
C {iopin.sym} -200 150 0 0 {name=p6 lab=VCC}
C {iopin.sym} -200 180 0 0 {name=p7 lab=GND}
T {emblin ef_out: resistor loads and output followers} -200 250 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RLOADP w=4e-6 l=4.350e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=VCC}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=INP}
T {R_L 300 ohm, V_DC 0.59 V at 1.98 mA.
The cascode current sets the HD3 and the share of
the mismatch offset that turns into HD2, so R_L is
low and V_DC as high as the vga and cascode Vcb allow.} 250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RLOADN w=4e-6 l=4.350e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l3 lab=VCC}
C {lab_pin.sym} 520 30 0 1 {name=l4 lab=INN}
T {R_L 300 ohm} 570 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MDIODE l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l5 lab=IB}
C {lab_pin.sym} 860 30 0 1 {name=l6 lab=GND}
C {lab_pin.sym} 820 0 0 0 {name=l7 lab=IB}
C {lab_pin.sym} 860 0 0 1 {name=l8 lab=GND}
T {100 uA reference diode} 890 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 240 0 0 {name=RBASEP w=2e-6 l=2.040e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 210 0 1 {name=l9 lab=INP}
C {lab_pin.sym} 200 270 0 1 {name=l10 lab=base_p}
T {300 ohm base resistor} 250 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 240 0 0 {name=RBASEN w=2e-6 l=2.040e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 210 0 1 {name=l11 lab=INN}
C {lab_pin.sym} 520 270 0 1 {name=l12 lab=base_n}
T {300 ohm base resistor} 570 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 240 0 0 {name=QP[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 210 0 1 {name=l13 lab=collector_p}
C {lab_pin.sym} 820 240 0 0 {name=l14 lab=base_p}
C {lab_pin.sym} 860 270 0 1 {name=l15 lab=OUTP}
C {lab_pin.sym} 860 240 0 1 {name=l16 lab=GND}
T {follower, 0.75 mA per instance} 890 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1160 240 0 0 {name=QN[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1180 210 0 1 {name=l17 lab=collector_n}
C {lab_pin.sym} 1140 240 0 0 {name=l18 lab=base_n}
C {lab_pin.sym} 1180 270 0 1 {name=l19 lab=OUTN}
C {lab_pin.sym} 1180 240 0 1 {name=l20 lab=GND}
T {follower, 0.75 mA per instance} 1210 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 480 0 0 {name=RCOLP w=8e-6 l=3.820e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 450 0 1 {name=l21 lab=VCC}
C {lab_pin.sym} 200 510 0 1 {name=l22 lab=collector_p}
T {133 ohm, 0.4 V drop. A diode here
would saturate the follower.} 250 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 480 0 0 {name=RCOLN w=8e-6 l=3.820e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 450 0 1 {name=l23 lab=VCC}
C {lab_pin.sym} 520 510 0 1 {name=l24 lab=collector_n}
T {133 ohm, 0.4 V drop} 570 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 480 0 0 {name=MTAILP l=1u w=600u ng=120 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 450 0 1 {name=l25 lab=OUTP}
C {lab_pin.sym} 860 510 0 1 {name=l26 lab=GND}
C {lab_pin.sym} 820 480 0 0 {name=l27 lab=IB}
C {lab_pin.sym} 860 480 0 1 {name=l28 lab=GND}
T {3.0 mA tail, x30, L 1u to match MDIODE} 890 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 480 0 0 {name=MTAILN l=1u w=600u ng=120 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 450 0 1 {name=l29 lab=OUTN}
C {lab_pin.sym} 1180 510 0 1 {name=l30 lab=GND}
C {lab_pin.sym} 1140 480 0 0 {name=l31 lab=IB}
C {lab_pin.sym} 1180 480 0 1 {name=l32 lab=GND}
T {3.0 mA tail, x30} 1210 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 720 0 0 {name=CWIRELOADP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 690 0 1 {name=l33 lab=INP}
C {lab_pin.sym} 200 750 0 1 {name=l34 lab=GND}
T {load node wiring, cascode collectors to R_L and follower} 250 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 720 0 0 {name=CWIRELOADN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 690 0 1 {name=l35 lab=INN}
C {lab_pin.sym} 520 750 0 1 {name=l36 lab=GND}
T {load node wiring} 570 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 720 0 0 {name=CWIREOUTP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 690 0 1 {name=l37 lab=OUTP}
C {lab_pin.sym} 840 750 0 1 {name=l38 lab=GND}
T {route to quantiser} 890 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1160 720 0 0 {name=CWIREOUTN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1160 690 0 1 {name=l39 lab=OUTN}
C {lab_pin.sym} 1160 750 0 1 {name=l40 lab=GND}
T {route to quantiser} 1210 660 0 0 0.2 0.2 {}
