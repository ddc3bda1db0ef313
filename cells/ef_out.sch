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
T {emblin ef_out: loads, bleeds and output followers} -200 250 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RLOADP w=4e-6 l=5.73e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=VCC}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=INP}
T {R_L 390 ohm} 250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RLOADN w=4e-6 l=5.73e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l3 lab=VCC}
C {lab_pin.sym} 520 30 0 1 {name=l4 lab=INN}
T {R_L 390 ohm} 570 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MBLEEDP l=0.3u w=240u ng=49 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l5 lab=INP}
C {lab_pin.sym} 820 0 0 0 {name=l6 lab=bleed_gate}
C {lab_pin.sym} 860 -30 0 1 {name=l7 lab=VCC}
C {lab_pin.sym} 860 0 0 1 {name=l8 lab=VCC}
T {2.45 mA bleed, lv for low drain C.
W sets the output pole against HD3 at fast:
200u gives more gain, 294u lower HD3.} 890 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=MBLEEDN l=0.3u w=240u ng=49 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 30 0 1 {name=l9 lab=INN}
C {lab_pin.sym} 1140 0 0 0 {name=l10 lab=bleed_gate}
C {lab_pin.sym} 1180 -30 0 1 {name=l11 lab=VCC}
C {lab_pin.sym} 1180 0 0 1 {name=l12 lab=VCC}
T {2.45 mA bleed, lv for low drain C} 1210 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=MBLEEDREF l=0.3u w=19.592u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 30 0 1 {name=l13 lab=bleed_gate}
C {lab_pin.sym} 1460 0 0 0 {name=l14 lab=bleed_gate}
C {lab_pin.sym} 1500 -30 0 1 {name=l15 lab=VCC}
C {lab_pin.sym} 1500 0 0 1 {name=l16 lab=VCC}
T {200 uA diode, ratio 12.25} 1530 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CBLEED model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l17 lab=VCC}
C {lab_pin.sym} 1800 30 0 1 {name=l18 lab=bleed_gate}
T {0.9 pF bleed gate filter} 1850 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 240 0 0 {name=RLEVEL w=1e-6 l=16.65e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 210 0 1 {name=l19 lab=bleed_gate}
C {lab_pin.sym} 200 270 0 1 {name=l20 lab=bleed_leg}
T {Drops 0.9 V at 200 uA so that MLEG
runs near the Vds of MDIODE.
This keeps the bleed ratio exact.} 250 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 240 0 0 {name=MLEG l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l21 lab=bleed_leg}
C {lab_pin.sym} 500 240 0 0 {name=l22 lab=IB}
C {lab_pin.sym} 540 270 0 1 {name=l23 lab=GND}
C {lab_pin.sym} 540 240 0 1 {name=l24 lab=GND}
T {200 uA leg, x2} 570 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 240 0 0 {name=MDIODE l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 210 0 1 {name=l25 lab=IB}
C {lab_pin.sym} 820 240 0 0 {name=l26 lab=IB}
C {lab_pin.sym} 860 270 0 1 {name=l27 lab=GND}
C {lab_pin.sym} 860 240 0 1 {name=l28 lab=GND}
T {100 uA reference diode} 890 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 240 0 0 {name=RBASEP w=2e-6 l=2.04e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 210 0 1 {name=l29 lab=INP}
C {lab_pin.sym} 1160 270 0 1 {name=l30 lab=base_p}
T {300 ohm base resistor} 1210 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 240 0 0 {name=RBASEN w=2e-6 l=2.04e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 210 0 1 {name=l31 lab=INN}
C {lab_pin.sym} 1480 270 0 1 {name=l32 lab=base_n}
T {300 ohm base resistor} 1530 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 240 0 0 {name=QP[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 210 0 1 {name=l33 lab=collector_p}
C {lab_pin.sym} 1780 240 0 0 {name=l34 lab=base_p}
C {lab_pin.sym} 1820 270 0 1 {name=l35 lab=OUTP}
C {lab_pin.sym} 1820 240 0 1 {name=l36 lab=GND}
T {follower, 0.75 mA per instance} 1850 180 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 480 0 0 {name=QN[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 450 0 1 {name=l37 lab=collector_n}
C {lab_pin.sym} 180 480 0 0 {name=l38 lab=base_n}
C {lab_pin.sym} 220 510 0 1 {name=l39 lab=OUTN}
C {lab_pin.sym} 220 480 0 1 {name=l40 lab=GND}
T {follower, 0.75 mA per instance} 250 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 480 0 0 {name=RCOLP w=8e-6 l=3.82e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 450 0 1 {name=l41 lab=VCC}
C {lab_pin.sym} 520 510 0 1 {name=l42 lab=collector_p}
T {133 ohm, 0.4 V drop. A diode here
would saturate the follower.} 570 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 480 0 0 {name=RCOLN w=8e-6 l=3.82e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 450 0 1 {name=l43 lab=VCC}
C {lab_pin.sym} 840 510 0 1 {name=l44 lab=collector_n}
T {133 ohm, 0.4 V drop} 890 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 480 0 0 {name=MTAILP l=1u w=600u ng=120 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 450 0 1 {name=l45 lab=OUTP}
C {lab_pin.sym} 1140 480 0 0 {name=l46 lab=IB}
C {lab_pin.sym} 1180 510 0 1 {name=l47 lab=GND}
C {lab_pin.sym} 1180 480 0 1 {name=l48 lab=GND}
T {3.0 mA tail, x30, L 1u to match MDIODE} 1210 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 480 0 0 {name=MTAILN l=1u w=600u ng=120 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 450 0 1 {name=l49 lab=OUTN}
C {lab_pin.sym} 1460 480 0 0 {name=l50 lab=IB}
C {lab_pin.sym} 1500 510 0 1 {name=l51 lab=GND}
C {lab_pin.sym} 1500 480 0 1 {name=l52 lab=GND}
T {3.0 mA tail, x30} 1530 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 480 0 0 {name=CWIREINP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 450 0 1 {name=l53 lab=INP}
C {lab_pin.sym} 1800 510 0 1 {name=l54 lab=GND}
T {load node wiring} 1850 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 720 0 0 {name=CWIREINN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 690 0 1 {name=l55 lab=INN}
C {lab_pin.sym} 200 750 0 1 {name=l56 lab=GND}
T {load node wiring} 250 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 720 0 0 {name=CWIREOUTP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 690 0 1 {name=l57 lab=OUTP}
C {lab_pin.sym} 520 750 0 1 {name=l58 lab=GND}
T {route to quantiser} 570 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 720 0 0 {name=CWIREOUTN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 690 0 1 {name=l59 lab=OUTN}
C {lab_pin.sym} 840 750 0 1 {name=l60 lab=GND}
T {route to quantiser} 890 660 0 0 0.2 0.2 {}
