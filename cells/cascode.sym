v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 80 -100 80 100 {}
L 4 80 100 -80 100 {}
L 4 -80 100 -80 -100 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=INP dir=in}
L 7 -100 -60 -80 -60 {}
T {INP} -75 -67 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INN dir=in}
L 7 -100 -20 -80 -20 {}
T {INN} -75 -27 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=OUTP dir=out}
L 7 80 -60 100 -60 {}
T {OUTP} 75 -67 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTN dir=out}
L 7 80 -20 100 -20 {}
T {OUTN} 75 -27 0 1 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=IB dir=in}
L 7 -100 20 -80 20 {}
T {IB} -75 13 0 0 0.2 0.2 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VCC dir=inout}
L 7 0 -120 0 -100 {}
T {VCC} 5 -95 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=GND dir=inout}
L 7 0 120 0 100 {}
T {GND} 5 83 0 0 0.2 0.2 {}
T {@symname} -40 -125 0 0 0.25 0.25 {}
T {@name} 85 -125 0 0 0.2 0.2 {}
