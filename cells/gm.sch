v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm: degenerated emitter-coupled pair with split tails} -640 -560 0 0 0.3 0.3 {}
C {ipin.sym} -640 -400 0 0 {name=p1 lab=INP}
C {lab_pin.sym} -640 -400 0 1 {name=l1 sig_type=std_logic lab=INP}
C {ipin.sym} -640 -360 0 0 {name=p2 lab=INN}
C {lab_pin.sym} -640 -360 0 1 {name=l2 sig_type=std_logic lab=INN}
C {opin.sym} -640 -320 0 0 {name=p3 lab=OUTP}
C {lab_pin.sym} -640 -320 0 1 {name=l3 sig_type=std_logic lab=OUTP}
C {opin.sym} -640 -280 0 0 {name=p4 lab=OUTN}
C {lab_pin.sym} -640 -280 0 1 {name=l4 sig_type=std_logic lab=OUTN}
C {iopin.sym} -640 -240 0 0 {name=p5 lab=IB}
C {lab_pin.sym} -640 -240 0 1 {name=l5 sig_type=std_logic lab=IB}
C {iopin.sym} -640 -200 0 0 {name=p6 lab=VCC}
C {lab_pin.sym} -640 -200 0 1 {name=l6 sig_type=std_logic lab=VCC}
C {iopin.sym} -640 -160 0 0 {name=p7 lab=GND}
C {lab_pin.sym} -640 -160 0 1 {name=l7 sig_type=std_logic lab=GND}
T {input shunts and base resistors} -400 -480 0 0 0.25 0.25 {}
T {Without them the input resistance is negative in common mode from 0.7 to 40 GHz.} -400 -450 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -400 -300 0 0 {name=RHP w=2u l=3.6u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -330 0 0 {name=l8 sig_type=std_logic lab=INP}
C {lab_pin.sym} -400 -270 0 0 {name=l9 sig_type=std_logic lab=MID}
T {500 ohm shunt} -360 -355 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -200 -300 0 0 {name=RHN w=2u l=3.6u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -330 0 0 {name=l10 sig_type=std_logic lab=INN}
C {lab_pin.sym} -200 -270 0 0 {name=l11 sig_type=std_logic lab=MID}
T {500 ohm shunt} -160 -355 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CMID model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 0 {name=l12 sig_type=std_logic lab=MID}
C {lab_pin.sym} 0 -270 0 0 {name=l13 sig_type=std_logic lab=GND}
T {2 pF midpoint decoupling} 40 -355 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -400 -120 0 0 {name=RBP w=4u l=1.27u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -150 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} -400 -90 0 0 {name=l15 sig_type=std_logic lab=BP}
T {100 ohm} -360 -175 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -200 -120 0 0 {name=RBN w=4u l=1.27u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -150 0 0 {name=l16 sig_type=std_logic lab=INN}
C {lab_pin.sym} -200 -90 0 0 {name=l17 sig_type=std_logic lab=BN}
T {100 ohm} -160 -175 0 0 0.18 0.18 {}
T {pair} -400 20 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} -300 120 0 0 {name=QP[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -280 90 0 1 {name=l18 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} -320 120 0 0 {name=l19 sig_type=std_logic lab=BP}
C {lab_pin.sym} -280 150 0 1 {name=l20 sig_type=std_logic lab=EP}
C {lab_pin.sym} -280 120 0 1 {name=l21 sig_type=std_logic lab=GND}
T {8 x Nx=1, 0.19 mA each, for offset} -260 65 0 0 0.18 0.18 {}
C {sg13g2_pr/npn13G2.sym} 0 120 0 0 {name=QN[7:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 90 0 1 {name=l22 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} -20 120 0 0 {name=l23 sig_type=std_logic lab=BN}
C {lab_pin.sym} 20 150 0 1 {name=l24 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 120 0 1 {name=l25 sig_type=std_logic lab=GND}
T {8 x Nx=1, 0.19 mA each, for offset} 40 65 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -150 250 0 0 {name=RDEG w=10u l=1.40u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 220 0 0 {name=l26 sig_type=std_logic lab=EP}
C {lab_pin.sym} -150 280 0 0 {name=l27 sig_type=std_logic lab=EN}
T {43 ohm, D = 66 mV with re} -110 195 0 0 0.18 0.18 {}
T {split tails} -400 330 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -280 400 0 0 {name=RTP w=5u l=1.27u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -280 370 0 0 {name=l28 sig_type=std_logic lab=EP}
C {lab_pin.sym} -280 430 0 0 {name=l29 sig_type=std_logic lab=TP}
T {80 ohm, isolates tail capacitance} -240 345 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 20 400 0 0 {name=RTN w=5u l=1.27u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 370 0 0 {name=l30 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 430 0 0 {name=l31 sig_type=std_logic lab=TN}
T {80 ohm, isolates tail capacitance} 60 345 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 520 0 0 {name=MTP l=1u w=240u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 490 0 1 {name=l32 sig_type=std_logic lab=TP}
C {lab_pin.sym} -320 520 0 0 {name=l33 sig_type=std_logic lab=IB}
C {lab_pin.sym} -280 550 0 1 {name=l34 sig_type=std_logic lab=SP}
C {lab_pin.sym} -280 520 0 1 {name=l35 sig_type=std_logic lab=GND}
T {30 x 8u/1u, 1.5 mA} -260 465 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MTN l=1u w=240u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l36 sig_type=std_logic lab=TN}
C {lab_pin.sym} -20 520 0 0 {name=l37 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 550 0 1 {name=l38 sig_type=std_logic lab=SN}
C {lab_pin.sym} 20 520 0 1 {name=l39 sig_type=std_logic lab=GND}
T {30 x 8u/1u, 1.5 mA} 40 465 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -280 640 0 0 {name=RSP w=10u l=1u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -280 610 0 0 {name=l40 sig_type=std_logic lab=SP}
C {lab_pin.sym} -280 670 0 0 {name=l41 sig_type=std_logic lab=GND}
T {33 ohm} -240 585 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 20 640 0 0 {name=RSN w=10u l=1u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 610 0 0 {name=l42 sig_type=std_logic lab=SN}
C {lab_pin.sym} 20 670 0 0 {name=l43 sig_type=std_logic lab=GND}
T {33 ohm} 60 585 0 0 0.18 0.18 {}
T {reference} -640 330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 520 0 0 {name=MB l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 490 0 1 {name=l44 sig_type=std_logic lab=IB}
C {lab_pin.sym} -620 520 0 0 {name=l45 sig_type=std_logic lab=IB}
C {lab_pin.sym} -580 550 0 1 {name=l46 sig_type=std_logic lab=SB}
C {lab_pin.sym} -580 520 0 1 {name=l47 sig_type=std_logic lab=GND}
T {2 x 8u/1u, 100 uA} -560 465 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -580 640 0 0 {name=RSB w=2u l=3.6u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -580 610 0 0 {name=l48 sig_type=std_logic lab=SB}
C {lab_pin.sym} -580 670 0 0 {name=l49 sig_type=std_logic lab=GND}
T {500 ohm} -540 585 0 0 0.18 0.18 {}
T {Mirror degenerated by 50 mV, because the tail Vds (0.36 to 0.78 V over corners) differs from} -640 740 0 0 0.18 0.18 {}
T {the diode's and the lv devices lose 1.6 % of current per 100 mV.} -640 765 0 0 0.18 0.18 {}
