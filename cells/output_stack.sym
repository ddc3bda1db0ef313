v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -200 80 -200 {}
L 4 80 -200 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -200 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=INP dir=in}
L 7 -100 -160 -80 -160 {}
T {INP} -75 -167 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=INN dir=in}
L 7 -100 -120 -80 -120 {}
T {INN} -75 -127 0 0 0.2 0.2 {}
B 5 97.5 -162.5 102.5 -157.5 {name=OUTP dir=out}
L 7 80 -160 100 -160 {}
T {OUTP} 75 -167 0 1 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=OUTN dir=out}
L 7 80 -120 100 -120 {}
T {OUTN} 75 -127 0 1 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=G2 dir=in}
L 7 -100 -40 -80 -40 {}
T {G2} -75 -47 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=G1 dir=in}
L 7 -100 0 -80 0 {}
T {G1} -75 -7 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=G0 dir=in}
L 7 -100 40 -80 40 {}
T {G0} -75 33 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=IB_VGA dir=inout}
L 7 -100 80 -80 80 {}
T {IB_VGA} -75 73 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=IB_CASCODE dir=inout}
L 7 -100 120 -80 120 {}
T {IB_CASCODE} -75 113 0 0 0.2 0.2 {}
B 5 -2.5 -222.5 2.5 -217.5 {name=VCC dir=inout}
L 7 0 -220 0 -200 {}
T {VCC} 5 -195 0 0 0.2 0.2 {}
B 5 -2.5 217.5 2.5 222.5 {name=GND dir=inout}
L 7 0 200 0 220 {}
T {GND} 5 183 0 0 0.2 0.2 {}
T {@symname} -60 -225 0 0 0.25 0.25 {}
T {@name} 85 -225 0 0 0.2 0.2 {}
