v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
B 5 97.5 -82.5 102.5 -77.5 {name=TAIL dir=out}
L 7 80 -80 100 -80 {}
T {TAIL} 75 -87 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=DUMP dir=out}
L 7 80 -40 100 -40 {}
T {DUMP} 75 -47 0 1 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=G2 dir=in}
L 7 -100 -80 -80 -80 {}
T {G2} -75 -87 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=G1 dir=in}
L 7 -100 -40 -80 -40 {}
T {G1} -75 -47 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=G0 dir=in}
L 7 -100 0 -80 0 {}
T {G0} -75 -7 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=IB dir=in}
L 7 -100 40 -80 40 {}
T {IB} -75 33 0 0 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VCC dir=inout}
L 7 0 -140 0 -120 {}
T {VCC} 5 -115 0 0 0.2 0.2 {}
B 5 -2.5 137.5 2.5 142.5 {name=GND dir=inout}
L 7 0 140 0 120 {}
T {GND} 5 103 0 0 0.2 0.2 {}
T {@symname} -40 -145 0 0 0.25 0.25 {}
T {@name} 85 -145 0 0 0.2 0.2 {}
