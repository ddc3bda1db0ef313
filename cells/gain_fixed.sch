v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_fixed: Gilbert gain cell, N1 = 2} -740 -560 0 0 0.3 0.3 {}
C {ipin.sym} -740 -400 0 0 {name=p1 lab=INP}
C {lab_pin.sym} -740 -400 0 1 {name=l1 sig_type=std_logic lab=INP}
C {ipin.sym} -740 -360 0 0 {name=p2 lab=INN}
C {lab_pin.sym} -740 -360 0 1 {name=l2 sig_type=std_logic lab=INN}
C {opin.sym} -740 -320 0 0 {name=p3 lab=OUTP}
C {lab_pin.sym} -740 -320 0 1 {name=l3 sig_type=std_logic lab=OUTP}
C {opin.sym} -740 -280 0 0 {name=p4 lab=OUTN}
C {lab_pin.sym} -740 -280 0 1 {name=l4 sig_type=std_logic lab=OUTN}
C {iopin.sym} -740 -240 0 0 {name=p5 lab=IB}
C {lab_pin.sym} -740 -240 0 1 {name=l5 sig_type=std_logic lab=IB}
C {iopin.sym} -740 -200 0 0 {name=p6 lab=VCC}
C {lab_pin.sym} -740 -200 0 1 {name=l6 sig_type=std_logic lab=VCC}
C {iopin.sym} -740 -160 0 0 {name=p7 lab=GND}
C {lab_pin.sym} -740 -160 0 1 {name=l7 sig_type=std_logic lab=GND}
T {diodes} -450 -480 0 0 0.25 0.25 {}
T {Diodes and pair run 0.19 mA per instance, so one ballast value serves both and keeps N1 exact.} -450 -450 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} -400 -300 0 0 {name=QDP[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -380 -330 0 1 {name=l8 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -420 -300 0 0 {name=l9 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -380 -270 0 1 {name=l10 sig_type=std_logic lab=DEP[7:0]}
C {lab_pin.sym} -380 -300 0 1 {name=l11 sig_type=std_logic lab=GND}
T {8 x Nx=1} -360 -355 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -380 -180 0 0 {name=RDP[7:0] w=2u l=1.85u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -380 -210 0 0 {name=l12 sig_type=std_logic lab=DEP[7:0]}
C {lab_pin.sym} -380 -150 0 0 {name=l13 sig_type=std_logic lab=INP}
T {274 ohm, 2 VT} -340 -235 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} -100 -300 0 0 {name=QDN[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 -330 0 1 {name=l14 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -120 -300 0 0 {name=l15 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -80 -270 0 1 {name=l16 sig_type=std_logic lab=DEN[7:0]}
C {lab_pin.sym} -80 -300 0 1 {name=l17 sig_type=std_logic lab=GND}
T {8 x Nx=1} -60 -355 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -80 -180 0 0 {name=RDN[7:0] w=2u l=1.85u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 -210 0 0 {name=l18 sig_type=std_logic lab=DEN[7:0]}
C {lab_pin.sym} -80 -150 0 0 {name=l19 sig_type=std_logic lab=INN}
T {274 ohm, 2 VT} -40 -235 0 0 0.18 0.18 {}
T {pair} -450 -60 0 0 0.25 0.25 {}
T {OUTP takes its base from the INN diode, so the current gain is non-inverting.} -450 -30 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} -400 60 0 0 {name=QPP[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -380 30 0 1 {name=l20 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -420 60 0 0 {name=l21 sig_type=std_logic lab=INN}
C {lab_pin.sym} -380 90 0 1 {name=l22 sig_type=std_logic lab=EPP[15:0]}
C {lab_pin.sym} -380 60 0 1 {name=l23 sig_type=std_logic lab=GND}
T {16 x Nx=1} -360 5 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -380 180 0 0 {name=RPP[15:0] w=2u l=1.85u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -380 150 0 0 {name=l24 sig_type=std_logic lab=EPP[15:0]}
C {lab_pin.sym} -380 210 0 0 {name=l25 sig_type=std_logic lab=TAIL}
T {274 ohm, 2 VT} -340 125 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} -100 60 0 0 {name=QPN[15:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -80 30 0 1 {name=l26 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -120 60 0 0 {name=l27 sig_type=std_logic lab=INP}
C {lab_pin.sym} -80 90 0 1 {name=l28 sig_type=std_logic lab=EPN[15:0]}
C {lab_pin.sym} -80 60 0 1 {name=l29 sig_type=std_logic lab=GND}
T {16 x Nx=1} -60 5 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -80 180 0 0 {name=RPN[15:0] w=2u l=1.85u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -80 150 0 0 {name=l30 sig_type=std_logic lab=EPN[15:0]}
C {lab_pin.sym} -80 210 0 0 {name=l31 sig_type=std_logic lab=TAIL}
T {274 ohm, 2 VT} -40 125 0 0 0.18 0.18 {}
T {tail} -450 300 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -380 380 0 0 {name=RT w=20u l=1.3u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -380 350 0 0 {name=l32 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -380 410 0 0 {name=l33 sig_type=std_logic lab=TD}
T {20 ohm, isolates tail capacitance} -340 325 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 500 0 0 {name=MT l=1u w=960u ng=120 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 470 0 1 {name=l34 sig_type=std_logic lab=TD}
C {lab_pin.sym} -420 500 0 0 {name=l35 sig_type=std_logic lab=IB}
C {lab_pin.sym} -380 530 0 1 {name=l36 sig_type=std_logic lab=ST}
C {lab_pin.sym} -380 500 0 1 {name=l37 sig_type=std_logic lab=GND}
T {120 x 8u/1u, 6 mA} -360 445 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -380 620 0 0 {name=RST w=40u l=1.01u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -380 590 0 0 {name=l38 sig_type=std_logic lab=ST}
C {lab_pin.sym} -380 650 0 0 {name=l39 sig_type=std_logic lab=GND}
T {8.3 ohm} -340 565 0 0 0.18 0.18 {}
T {reference} -740 300 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 500 0 0 {name=MB l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 470 0 1 {name=l40 sig_type=std_logic lab=IB}
C {lab_pin.sym} -720 500 0 0 {name=l41 sig_type=std_logic lab=IB}
C {lab_pin.sym} -680 530 0 1 {name=l42 sig_type=std_logic lab=SB}
C {lab_pin.sym} -680 500 0 1 {name=l43 sig_type=std_logic lab=GND}
T {2 x 8u/1u, 100 uA} -660 445 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -680 620 0 0 {name=RSB w=2u l=3.6u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -680 590 0 0 {name=l44 sig_type=std_logic lab=SB}
C {lab_pin.sym} -680 650 0 0 {name=l45 sig_type=std_logic lab=GND}
T {500 ohm} -640 565 0 0 0.18 0.18 {}
T {Mirror degenerated by 50 mV to hold the ratio while the tail Vds moves from 0.36 to 0.85 V over corners.} -740 720 0 0 0.18 0.18 {}
