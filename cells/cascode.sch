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
T {emblin cascode: common-base cascode on the vga collectors, bleeds and their bias} -200 250 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QCP[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=cascode_base}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=INP}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=GND}
T {cascode, 0.66 mA per instance.
The vga collectors and the bleed sit on its emitter,
so only three instances load the R_L node in ef_out.} 250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=QCN[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=OUTN}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=cascode_base}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=INN}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=GND}
T {cascode} 570 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MBLEEDP l=0.25u w=22.2u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=bleed_source_p}
C {lab_pin.sym} 860 30 0 1 {name=l10 lab=INP}
C {lab_pin.sym} 820 0 0 0 {name=l11 lab=bleed_gate}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=bleed_source_p}
T {2.02 mA bleed into the cascode emitter, so the
cascode keeps 1.98 mA of the vga's 4 mA. The log swing
of this node over its capacitance sets the vga's HD3,
which falls with the cube of the cascode current.
L = 0.25 um halves the drain capacitance for the same
W/L, at a Vgs of 1.18 V at slow (lv rating 1.2 V).} 890 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=MBLEEDN l=0.25u w=22.2u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l13 lab=bleed_source_n}
C {lab_pin.sym} 1180 30 0 1 {name=l14 lab=INN}
C {lab_pin.sym} 1140 0 0 0 {name=l15 lab=bleed_gate}
C {lab_pin.sym} 1180 0 0 1 {name=l16 lab=bleed_source_n}
T {bleed} 1210 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1480 0 0 0 {name=RSOURCEP w=8e-6 l=4.401e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1480 -30 0 1 {name=l17 lab=VCC}
C {lab_pin.sym} 1480 30 0 1 {name=l18 lab=bleed_source_p}
T {152 ohm, 0.3 V at 2.02 mA. The bleed Vsd is
0.34 V + Vbe less this drop, under the lv
rating of 1.2 V cold, and the degeneration
also takes about a third off the bleed noise.
Each lv PMOS sits in its own n-well tied to
its source, which keeps the body effect off Vsg.} 1530 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RSOURCEN w=8e-6 l=4.401e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l19 lab=VCC}
C {lab_pin.sym} 1800 30 0 1 {name=l20 lab=bleed_source_n}
T {152 ohm bleed source resistor} 1850 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 240 0 0 {name=MBLEEDREF l=0.25u w=2.2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l21 lab=bleed_source_ref}
C {lab_pin.sym} 220 270 0 1 {name=l22 lab=bleed_drain_ref}
C {lab_pin.sym} 180 240 0 0 {name=l23 lab=bleed_gate}
C {lab_pin.sym} 220 240 0 1 {name=l24 lab=bleed_source_ref}
T {200 uA reference, W ratio 10.1.
Its gate is taken below RLEVEL, so its Vsd
is near the bleed Vsd and not its own Vsg.} 250 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 240 0 0 {name=RSOURCEREF w=1e-6 l=5.56e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 210 0 1 {name=l25 lab=VCC}
C {lab_pin.sym} 520 270 0 1 {name=l26 lab=bleed_source_ref}
T {1.51 kohm, about 10 x RSOURCEP for the same drop} 570 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 240 0 0 {name=CBLEED model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 210 0 1 {name=l27 lab=VCC}
C {lab_pin.sym} 840 270 0 1 {name=l28 lab=bleed_gate}
T {0.9 pF bleed gate filter} 890 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1160 240 0 0 {name=RLEVEL w=1e-6 l=3.58e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1160 210 0 1 {name=l29 lab=bleed_drain_ref}
C {lab_pin.sym} 1160 270 0 1 {name=l30 lab=bleed_gate}
T {1.0 kohm, 0.2 V under the reference Vsg} 1210 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 240 0 0 {name=MLEG l=1u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 210 0 1 {name=l31 lab=bleed_gate}
C {lab_pin.sym} 1500 270 0 1 {name=l32 lab=GND}
C {lab_pin.sym} 1460 240 0 0 {name=l33 lab=IB}
C {lab_pin.sym} 1500 240 0 1 {name=l34 lab=GND}
T {200 uA leg, x2} 1530 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 240 0 0 {name=MDIODE l=1u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 210 0 1 {name=l35 lab=IB}
C {lab_pin.sym} 1820 270 0 1 {name=l36 lab=GND}
C {lab_pin.sym} 1780 240 0 0 {name=l37 lab=IB}
C {lab_pin.sym} 1820 240 0 1 {name=l38 lab=GND}
T {100 uA reference diode} 1850 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 480 0 0 {name=RCASCODE w=2e-6 l=5.324e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 450 0 1 {name=l39 lab=VCC}
C {lab_pin.sym} 200 510 0 1 {name=l40 lab=cascode_base}
T {725 ohm, cascode base at VCC - 0.30 V.
This splits Vbe_d - Vbe_c - V_DC - swing evenly
between the vga pair (DC) and the cascode (trough)
at slow_high and fast_passives_slow, where
V_DC is highest (res wcs).} 250 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 480 0 0 {name=MCASCODE l=1u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l41 lab=cascode_base}
C {lab_pin.sym} 540 510 0 1 {name=l42 lab=GND}
C {lab_pin.sym} 500 480 0 0 {name=l43 lab=IB}
C {lab_pin.sym} 540 480 0 1 {name=l44 lab=GND}
T {400 uA, x4} 570 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 480 0 0 {name=CCASCODE model=cap_cmim w=70e-6 l=70e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 450 0 1 {name=l45 lab=cascode_base}
C {lab_pin.sym} 840 510 0 1 {name=l46 lab=GND}
T {7.4 pF cascode base decoupling.
With 3.8 pF the CM input resistance at INP/INN
fell to -0.5 ohm near 35 MHz.} 890 420 0 0 0.2 0.2 {}
