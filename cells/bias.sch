v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=IREF}
C {opin.sym} -200 30 0 0 {name=p2 lab=VCM}
C {opin.sym} -200 60 0 0 {name=p3 lab=IB_EFIN}
C {opin.sym} -200 90 0 0 {name=p4 lab=IB_GM}
C {opin.sym} -200 120 0 0 {name=p5 lab=IB_GF}
C {opin.sym} -200 150 0 0 {name=p6 lab=IB_VGA}
C {opin.sym} -200 180 0 0 {name=p7 lab=IB_CASCODE}
C {opin.sym} -200 210 0 0 {name=p10 lab=IB_EFOUT}
C {iopin.sym} -200 240 0 0 {name=p8 lab=VCC}
C {iopin.sym} -200 270 0 0 {name=p9 lab=GND}
T {emblin bias: IREF mirror, block references, VCM} -200 340 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MREF[1:0] l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=VCC}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VCC}
T {IREF diode, two output units} 250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=MEFIN l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l5 lab=IB_EFIN}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=IREF}
C {lab_pin.sym} 540 -30 0 1 {name=l7 lab=VCC}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=VCC}
T {100 uA unit, long L for rout} 570 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=MGM l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l9 lab=IB_GM}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=IREF}
C {lab_pin.sym} 860 -30 0 1 {name=l11 lab=VCC}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=VCC}
T {100 uA unit} 890 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1160 0 0 0 {name=MGF l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 30 0 1 {name=l13 lab=IB_GF}
C {lab_pin.sym} 1140 0 0 0 {name=l14 lab=IREF}
C {lab_pin.sym} 1180 -30 0 1 {name=l15 lab=VCC}
C {lab_pin.sym} 1180 0 0 1 {name=l16 lab=VCC}
T {100 uA unit} 1210 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 0 0 0 {name=MVGA l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 30 0 1 {name=l17 lab=IB_VGA}
C {lab_pin.sym} 1460 0 0 0 {name=l18 lab=IREF}
C {lab_pin.sym} 1500 -30 0 1 {name=l19 lab=VCC}
C {lab_pin.sym} 1500 0 0 1 {name=l20 lab=VCC}
T {DAC reference, beside MCASCODE} 1530 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MCASCODE l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l21 lab=IB_CASCODE}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=IREF}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 lab=VCC}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=VCC}
T {Bleed reference. It must match MVGA,
because the load DC is the difference
of the two mirrored currents.} 1850 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2120 0 0 0 {name=MEFOUT l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 30 0 1 {name=l41 lab=IB_EFOUT}
C {lab_pin.sym} 2100 0 0 0 {name=l42 lab=IREF}
C {lab_pin.sym} 2140 -30 0 1 {name=l43 lab=VCC}
C {lab_pin.sym} 2140 0 0 1 {name=l44 lab=VCC}
T {100 uA unit, follower tails} 2170 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 240 0 0 {name=MCMREF l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l25 lab=cm_ref}
C {lab_pin.sym} 180 240 0 0 {name=l26 lab=IREF}
C {lab_pin.sym} 220 210 0 1 {name=l27 lab=VCC}
C {lab_pin.sym} 220 240 0 1 {name=l28 lab=VCC}
T {half unit, 50 uA} 250 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 240 0 0 {name=MCMDIODE l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l29 lab=cm_ref}
C {lab_pin.sym} 500 240 0 0 {name=l30 lab=cm_ref}
C {lab_pin.sym} 540 270 0 1 {name=l31 lab=GND}
C {lab_pin.sym} 540 240 0 1 {name=l32 lab=GND}
T {50 uA diode} 570 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 240 0 0 {name=MCMSINK l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 210 0 1 {name=l33 lab=VCM}
C {lab_pin.sym} 820 240 0 0 {name=l34 lab=cm_ref}
C {lab_pin.sym} 860 270 0 1 {name=l35 lab=GND}
C {lab_pin.sym} 860 240 0 1 {name=l36 lab=GND}
T {100 uA sink, long L for a 1.5 V Vds gap} 890 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 240 0 0 {name=RCM w=2e-6 l=6.88e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 210 0 1 {name=l37 lab=VCC}
C {lab_pin.sym} 1160 270 0 1 {name=l38 lab=VCM}
T {0.93 kohm, 0.1 V with the 105 uA sink} 1210 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1480 240 0 0 {name=CCM model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 210 0 1 {name=l39 lab=VCM}
C {lab_pin.sym} 1480 270 0 1 {name=l40 lab=GND}
T {3.8 pF decoupling} 1530 180 0 0 0.2 0.2 {}
