v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 80 -160 80 160 {}
L 4 80 160 -80 160 {}
L 4 -80 160 -80 -160 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=IREF dir=in}
L 7 -100 -120 -80 -120 {}
T {IREF} -75 -127 0 0 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=VCM dir=out}
L 7 80 -120 100 -120 {}
T {VCM} 75 -127 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=IB_EFIN dir=out}
L 7 80 -80 100 -80 {}
T {IB_EFIN} 75 -87 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=IB_GM dir=out}
L 7 80 -40 100 -40 {}
T {IB_GM} 75 -47 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=IB_GF dir=out}
L 7 80 0 100 0 {}
T {IB_GF} 75 -7 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=IB_VGA dir=out}
L 7 80 40 100 40 {}
T {IB_VGA} 75 33 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=IB_CASCODE dir=out}
L 7 80 80 100 80 {}
T {IB_CASCODE} 75 73 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=IB_EFOUT dir=out}
L 7 80 120 100 120 {}
T {IB_EFOUT} 75 113 0 1 0.2 0.2 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=VCC dir=inout}
L 7 0 -180 0 -160 {}
T {VCC} 5 -155 0 0 0.2 0.2 {}
B 5 -2.5 177.5 2.5 182.5 {name=GND dir=inout}
L 7 0 180 0 160 {}
T {GND} 5 143 0 0 0.2 0.2 {}
T {@symname} -40 -185 0 0 0.25 0.25 {}
T {@name} 85 -185 0 0 0.2 0.2 {}
