v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} 1400 -700 0 0 {name=p1 lab=TAIL}
C {opin.sym} 1400 -670 0 0 {name=p2 lab=DUMP}
C {ipin.sym} -200 -700 0 0 {name=p3 lab=G2}
C {ipin.sym} -200 -670 0 0 {name=p4 lab=G1}
C {ipin.sym} -200 -640 0 0 {name=p5 lab=G0}
C {iopin.sym} -200 -580 0 0 {name=p6 lab=IB}
C {iopin.sym} -200 -550 0 0 {name=p7 lab=VCC}
C {iopin.sym} -200 -520 0 0 {name=p8 lab=GND}
T {reference} -200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -300 0 0 {name=MREF l=2u w=14.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -330 0 1 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -160 -300 0 0 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} -120 -270 0 1 {name=l3 sig_type=std_logic lab=GND}
C {lab_pin.sym} -120 -300 0 1 {name=l4 sig_type=std_logic lab=GND}
T {W trimmed for 8.00 mA total at tt, since the units sit about 0.3 V higher in Vds} -50 -345 0 0 0.15 0.15 {}
T {steering drivers} -200 0 0 0 0.3 0.3 {}
T {ON drives the TAIL switches, OFF the DUMP switches} -200 30 0 0 0.15 0.15 {}
T {small hv inverters, the gain pins are static} -200 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 100 0 0 {name=MPA0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 70 0 1 {name=l5 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -220 100 0 0 {name=l6 sig_type=std_logic lab=G0}
C {lab_pin.sym} -180 130 0 1 {name=l7 sig_type=std_logic lab=OFF0}
C {lab_pin.sym} -180 100 0 1 {name=l8 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 200 0 0 {name=MNA0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 170 0 1 {name=l9 sig_type=std_logic lab=OFF0}
C {lab_pin.sym} -220 200 0 0 {name=l10 sig_type=std_logic lab=G0}
C {lab_pin.sym} -180 230 0 1 {name=l11 sig_type=std_logic lab=GND}
C {lab_pin.sym} -180 200 0 1 {name=l12 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 350 0 0 {name=MPB0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -180 320 0 1 {name=l13 sig_type=std_logic lab=VCC}
C {lab_pin.sym} -220 350 0 0 {name=l14 sig_type=std_logic lab=OFF0}
C {lab_pin.sym} -180 380 0 1 {name=l15 sig_type=std_logic lab=ON0}
C {lab_pin.sym} -180 350 0 1 {name=l16 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 450 0 0 {name=MNB0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -180 420 0 1 {name=l17 sig_type=std_logic lab=ON0}
C {lab_pin.sym} -220 450 0 0 {name=l18 sig_type=std_logic lab=OFF0}
C {lab_pin.sym} -180 480 0 1 {name=l19 sig_type=std_logic lab=GND}
C {lab_pin.sym} -180 450 0 1 {name=l20 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 100 0 0 {name=MPA1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 70 0 1 {name=l21 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 40 100 0 0 {name=l22 sig_type=std_logic lab=G1}
C {lab_pin.sym} 80 130 0 1 {name=l23 sig_type=std_logic lab=OFF1}
C {lab_pin.sym} 80 100 0 1 {name=l24 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 200 0 0 {name=MNA1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 170 0 1 {name=l25 sig_type=std_logic lab=OFF1}
C {lab_pin.sym} 40 200 0 0 {name=l26 sig_type=std_logic lab=G1}
C {lab_pin.sym} 80 230 0 1 {name=l27 sig_type=std_logic lab=GND}
C {lab_pin.sym} 80 200 0 1 {name=l28 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 350 0 0 {name=MPB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 320 0 1 {name=l29 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 40 350 0 0 {name=l30 sig_type=std_logic lab=OFF1}
C {lab_pin.sym} 80 380 0 1 {name=l31 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 80 350 0 1 {name=l32 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 450 0 0 {name=MNB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 420 0 1 {name=l33 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 40 450 0 0 {name=l34 sig_type=std_logic lab=OFF1}
C {lab_pin.sym} 80 480 0 1 {name=l35 sig_type=std_logic lab=GND}
C {lab_pin.sym} 80 450 0 1 {name=l36 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 100 0 0 {name=MPA2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 70 0 1 {name=l37 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 300 100 0 0 {name=l38 sig_type=std_logic lab=G2}
C {lab_pin.sym} 340 130 0 1 {name=l39 sig_type=std_logic lab=OFF2}
C {lab_pin.sym} 340 100 0 1 {name=l40 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 200 0 0 {name=MNA2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 170 0 1 {name=l41 sig_type=std_logic lab=OFF2}
C {lab_pin.sym} 300 200 0 0 {name=l42 sig_type=std_logic lab=G2}
C {lab_pin.sym} 340 230 0 1 {name=l43 sig_type=std_logic lab=GND}
C {lab_pin.sym} 340 200 0 1 {name=l44 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 350 0 0 {name=MPB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 320 0 1 {name=l45 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 300 350 0 0 {name=l46 sig_type=std_logic lab=OFF2}
C {lab_pin.sym} 340 380 0 1 {name=l47 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 340 350 0 1 {name=l48 sig_type=std_logic lab=VCC}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 450 0 0 {name=MNB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 420 0 1 {name=l49 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 300 450 0 0 {name=l50 sig_type=std_logic lab=OFF2}
C {lab_pin.sym} 340 480 0 1 {name=l51 sig_type=std_logic lab=GND}
C {lab_pin.sym} 340 450 0 1 {name=l52 sig_type=std_logic lab=GND}
T {The six fixed units keep their switch pair, tied on, so every unit sees the same drain voltage.} 700 -520 0 0 0.18 0.18 {}
T {No series resistor per unit: the on switch already isolates each source from TAIL,} 700 -495 0 0 0.18 0.18 {}
T {and 10 ohm per unit moved the CM current gain by less than 0.1 dB.} 700 -470 0 0 0.18 0.18 {}
T {six fixed units} 640 -420 0 0 0.25 0.25 {}
T {hv switch pair, 65 mV on} 640 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -300 0 0 {name=MTF[5:0] l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -330 0 1 {name=l53 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 680 -300 0 0 {name=l54 sig_type=std_logic lab=VCC}
C {lab_pin.sym} 720 -270 0 1 {name=l55 sig_type=std_logic lab=CF[5:0]}
C {lab_pin.sym} 720 -300 0 1 {name=l56 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 -300 0 0 {name=MDF[5:0] l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 870 -330 0 1 {name=l57 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 830 -300 0 0 {name=l58 sig_type=std_logic lab=GND}
C {lab_pin.sym} 870 -270 0 1 {name=l59 sig_type=std_logic lab=CF[5:0]}
C {lab_pin.sym} 870 -300 0 1 {name=l60 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MSF[5:0] l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l61 sig_type=std_logic lab=CF[5:0]}
C {lab_pin.sym} 680 0 0 0 {name=l62 sig_type=std_logic lab=IB}
C {lab_pin.sym} 720 30 0 1 {name=l63 sig_type=std_logic lab=GND}
C {lab_pin.sym} 720 0 0 1 {name=l64 sig_type=std_logic lab=GND}
T {unit 0.615 mA, L for output resistance} 790 -45 0 0 0.15 0.15 {}
T {bit 0 one unit} 970 -420 0 0 0.25 0.25 {}
T {hv switch pair, 65 mV on} 970 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1030 -300 0 0 {name=MTB0 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1050 -330 0 1 {name=l65 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1010 -300 0 0 {name=l66 sig_type=std_logic lab=ON0}
C {lab_pin.sym} 1050 -270 0 1 {name=l67 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 1050 -300 0 1 {name=l68 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -300 0 0 {name=MDB0 l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 1 {name=l69 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1160 -300 0 0 {name=l70 sig_type=std_logic lab=OFF0}
C {lab_pin.sym} 1200 -270 0 1 {name=l71 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 1200 -300 0 1 {name=l72 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1030 0 0 0 {name=MSB0 l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1050 -30 0 1 {name=l73 sig_type=std_logic lab=CB0}
C {lab_pin.sym} 1010 0 0 0 {name=l74 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1050 30 0 1 {name=l75 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1050 0 0 1 {name=l76 sig_type=std_logic lab=GND}
T {bit 1 two units} 1300 -420 0 0 0.25 0.25 {}
T {hv switch pair, 65 mV on} 1300 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 -300 0 0 {name=MTB1[1:0] l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -330 0 1 {name=l77 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1340 -300 0 0 {name=l78 sig_type=std_logic lab=ON1}
C {lab_pin.sym} 1380 -270 0 1 {name=l79 sig_type=std_logic lab=CB1[1:0]}
C {lab_pin.sym} 1380 -300 0 1 {name=l80 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1510 -300 0 0 {name=MDB1[1:0] l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1530 -330 0 1 {name=l81 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1490 -300 0 0 {name=l82 sig_type=std_logic lab=OFF1}
C {lab_pin.sym} 1530 -270 0 1 {name=l83 sig_type=std_logic lab=CB1[1:0]}
C {lab_pin.sym} 1530 -300 0 1 {name=l84 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 0 0 0 {name=MSB1[1:0] l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 1 {name=l85 sig_type=std_logic lab=CB1[1:0]}
C {lab_pin.sym} 1340 0 0 0 {name=l86 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1380 30 0 1 {name=l87 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1380 0 0 1 {name=l88 sig_type=std_logic lab=GND}
T {bit 2 four units} 1630 -420 0 0 0.25 0.25 {}
T {hv switch pair, 65 mV on} 1630 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1690 -300 0 0 {name=MTB2[3:0] l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1710 -330 0 1 {name=l89 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1670 -300 0 0 {name=l90 sig_type=std_logic lab=ON2}
C {lab_pin.sym} 1710 -270 0 1 {name=l91 sig_type=std_logic lab=CB2[3:0]}
C {lab_pin.sym} 1710 -300 0 1 {name=l92 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 -300 0 0 {name=MDB2[3:0] l=0.45u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 -330 0 1 {name=l93 sig_type=std_logic lab=DUMP}
C {lab_pin.sym} 1820 -300 0 0 {name=l94 sig_type=std_logic lab=OFF2}
C {lab_pin.sym} 1860 -270 0 1 {name=l95 sig_type=std_logic lab=CB2[3:0]}
C {lab_pin.sym} 1860 -300 0 1 {name=l96 sig_type=std_logic lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1690 0 0 0 {name=MSB2[3:0] l=2u w=80u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1710 -30 0 1 {name=l97 sig_type=std_logic lab=CB2[3:0]}
C {lab_pin.sym} 1670 0 0 0 {name=l98 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1710 30 0 1 {name=l99 sig_type=std_logic lab=GND}
C {lab_pin.sym} 1710 0 0 1 {name=l100 sig_type=std_logic lab=GND}
