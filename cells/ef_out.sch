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
T {emblin ef_out: cascodes, loads, bleeds and output followers} -200 250 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RLOADP w=4e-6 l=4.350e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 1 {name=l1 lab=VCC}
C {lab_pin.sym} 200 30 0 1 {name=l2 lab=load_p}
T {R_L 300 ohm, V_DC 0.5 V at 1.67 mA.
The cascode current sets how much of the
mismatch offset turns into HD2, so R_L is low
and gm carries the gain.} 250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RLOADN w=4e-6 l=4.350e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l3 lab=VCC}
C {lab_pin.sym} 520 30 0 1 {name=l4 lab=load_n}
T {R_L 300 ohm} 570 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=QCP[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 860 -30 0 1 {name=l5 lab=load_p}
C {lab_pin.sym} 820 0 0 0 {name=l6 lab=cascode_base}
C {lab_pin.sym} 860 30 0 1 {name=l7 lab=INP}
C {lab_pin.sym} 860 0 0 1 {name=l8 lab=GND}
T {cascode, 0.56 mA per instance.
The vga collectors and the bleed sit on its emitter,
so only three instances load the R_L node.} 890 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1160 0 0 0 {name=QCN[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1180 -30 0 1 {name=l9 lab=load_n}
C {lab_pin.sym} 1140 0 0 0 {name=l10 lab=cascode_base}
C {lab_pin.sym} 1180 30 0 1 {name=l11 lab=INN}
C {lab_pin.sym} 1180 0 0 1 {name=l12 lab=GND}
T {cascode} 1210 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 0 0 0 {name=MBLEEDP l=0.5u w=51.3u ng=46 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l13 lab=VCC}
C {lab_pin.sym} 1500 30 0 1 {name=l14 lab=INP}
C {lab_pin.sym} 1460 0 0 0 {name=l15 lab=bleed_gate}
C {lab_pin.sym} 1500 0 0 1 {name=l16 lab=VCC}
T {2.33 mA bleed into the cascode emitter.
At this low-impedance node its drain C and rout
cost no gain, so it is sized for high Vov and low noise.} 1530 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MBLEEDN l=0.5u w=51.3u ng=46 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l17 lab=VCC}
C {lab_pin.sym} 1820 30 0 1 {name=l18 lab=INN}
C {lab_pin.sym} 1780 0 0 0 {name=l19 lab=bleed_gate}
C {lab_pin.sym} 1820 0 0 1 {name=l20 lab=VCC}
T {bleed} 1850 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=MBLEEDREF l=0.5u w=4.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l21 lab=VCC}
C {lab_pin.sym} 220 270 0 1 {name=l22 lab=bleed_gate}
C {lab_pin.sym} 180 240 0 0 {name=l23 lab=bleed_gate}
C {lab_pin.sym} 220 240 0 1 {name=l24 lab=VCC}
T {200 uA diode, ratio 11.7.
Its Vsg is near the bleed Vsd, which keeps the ratio.} 250 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 240 0 0 {name=CBLEED model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 210 0 1 {name=l25 lab=VCC}
C {lab_pin.sym} 520 270 0 1 {name=l26 lab=bleed_gate}
T {0.9 pF bleed gate filter} 570 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 240 0 0 {name=RLEVEL w=1e-6 l=7.600e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 210 0 1 {name=l27 lab=bleed_gate}
C {lab_pin.sym} 840 270 0 1 {name=l28 lab=bleed_leg}
T {2.05 kohm, MLEG Vds near MDIODE} 890 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 240 0 0 {name=MLEG l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 210 0 1 {name=l29 lab=bleed_leg}
C {lab_pin.sym} 1180 270 0 1 {name=l30 lab=GND}
C {lab_pin.sym} 1140 240 0 0 {name=l31 lab=IB}
C {lab_pin.sym} 1180 240 0 1 {name=l32 lab=GND}
T {200 uA leg, x2} 1210 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 240 0 0 {name=MDIODE l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 210 0 1 {name=l33 lab=IB}
C {lab_pin.sym} 1500 270 0 1 {name=l34 lab=GND}
C {lab_pin.sym} 1460 240 0 0 {name=l35 lab=IB}
C {lab_pin.sym} 1500 240 0 1 {name=l36 lab=GND}
T {100 uA reference diode} 1530 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 240 0 0 {name=RCASCODE w=2e-6 l=5.770e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 210 0 1 {name=l37 lab=VCC}
C {lab_pin.sym} 1800 270 0 1 {name=l38 lab=cascode_base}
T {785 ohm, cascode base at VCC - 0.34 V.
This splits 2 Vbe - V_DC about evenly between
the vga pair and the cascode at the swing trough.} 1850 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 480 0 0 {name=MCASCODE l=1u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l39 lab=cascode_base}
C {lab_pin.sym} 220 510 0 1 {name=l40 lab=GND}
C {lab_pin.sym} 180 480 0 0 {name=l41 lab=IB}
C {lab_pin.sym} 220 480 0 1 {name=l42 lab=GND}
T {400 uA, x4} 250 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 480 0 0 {name=CCASCODE model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l43 lab=cascode_base}
C {lab_pin.sym} 520 510 0 1 {name=l44 lab=GND}
T {7.4 pF cascode base decoupling.
With 3.8 pF the CM input resistance at INP/INN
fell to -0.5 ohm near 35 MHz.} 570 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 480 0 0 {name=RBASEP w=2e-6 l=2.040e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 450 0 1 {name=l45 lab=load_p}
C {lab_pin.sym} 840 510 0 1 {name=l46 lab=base_p}
T {300 ohm base resistor} 890 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 480 0 0 {name=RBASEN w=2e-6 l=2.040e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 450 0 1 {name=l47 lab=load_n}
C {lab_pin.sym} 1160 510 0 1 {name=l48 lab=base_n}
T {300 ohm base resistor} 1210 420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1480 480 0 0 {name=QP[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1500 450 0 1 {name=l49 lab=collector_p}
C {lab_pin.sym} 1460 480 0 0 {name=l50 lab=base_p}
C {lab_pin.sym} 1500 510 0 1 {name=l51 lab=OUTP}
C {lab_pin.sym} 1500 480 0 1 {name=l52 lab=GND}
T {follower, 0.75 mA per instance} 1530 420 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1800 480 0 0 {name=QN[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 450 0 1 {name=l53 lab=collector_n}
C {lab_pin.sym} 1780 480 0 0 {name=l54 lab=base_n}
C {lab_pin.sym} 1820 510 0 1 {name=l55 lab=OUTN}
C {lab_pin.sym} 1820 480 0 1 {name=l56 lab=GND}
T {follower, 0.75 mA per instance} 1850 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 720 0 0 {name=RCOLP w=8e-6 l=3.820e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 690 0 1 {name=l57 lab=VCC}
C {lab_pin.sym} 200 750 0 1 {name=l58 lab=collector_p}
T {133 ohm, 0.4 V drop. A diode here
would saturate the follower.} 250 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 720 0 0 {name=RCOLN w=8e-6 l=3.820e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 690 0 1 {name=l59 lab=VCC}
C {lab_pin.sym} 520 750 0 1 {name=l60 lab=collector_n}
T {133 ohm, 0.4 V drop} 570 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 720 0 0 {name=MTAILP l=1u w=600u ng=120 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 860 690 0 1 {name=l61 lab=OUTP}
C {lab_pin.sym} 860 750 0 1 {name=l62 lab=GND}
C {lab_pin.sym} 820 720 0 0 {name=l63 lab=IB}
C {lab_pin.sym} 860 720 0 1 {name=l64 lab=GND}
T {3.0 mA tail, x30, L 1u to match MDIODE} 890 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1160 720 0 0 {name=MTAILN l=1u w=600u ng=120 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 690 0 1 {name=l65 lab=OUTN}
C {lab_pin.sym} 1180 750 0 1 {name=l66 lab=GND}
C {lab_pin.sym} 1140 720 0 0 {name=l67 lab=IB}
C {lab_pin.sym} 1180 720 0 1 {name=l68 lab=GND}
T {3.0 mA tail, x30} 1210 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1480 720 0 0 {name=CWIRELOADP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1480 690 0 1 {name=l69 lab=load_p}
C {lab_pin.sym} 1480 750 0 1 {name=l70 lab=GND}
T {load node wiring} 1530 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 720 0 0 {name=CWIRELOADN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 690 0 1 {name=l71 lab=load_n}
C {lab_pin.sym} 1800 750 0 1 {name=l72 lab=GND}
T {load node wiring} 1850 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 960 0 0 {name=CWIREOUTP model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 930 0 1 {name=l73 lab=OUTP}
C {lab_pin.sym} 200 990 0 1 {name=l74 lab=GND}
T {route to quantiser} 250 900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 960 0 0 {name=CWIREOUTN model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 520 930 0 1 {name=l75 lab=OUTN}
C {lab_pin.sym} 520 990 0 1 {name=l76 lab=GND}
T {route to quantiser} 570 900 0 0 0.2 0.2 {}
