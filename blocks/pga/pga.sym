v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -180 100 180 {}
T {@symname} -40 -200 0 0 0.3 0.3 {}
T {@name} 105 -200 0 0 0.2 0.2 {}
L 4 -120 -160 -100 -160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=vdd dir=inout}
B 5 -102.5 -127.5 -97.5 -122.5 {name=vss dir=inout}
B 5 -102.5 -92.5 -97.5 -87.5 {name=inp dir=in}
B 5 -102.5 -57.5 -97.5 -52.5 {name=inn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=g0 dir=in}
B 5 -102.5 12.5 -97.5 17.5 {name=g1 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=g2 dir=in}
B 5 -102.5 82.5 -97.5 87.5 {name=pd dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=ibias dir=in}
T {vdd} -95 -166 0 0 0.2 0.2 {}
L 4 -120 -125 -100 -125 {}
T {vss} -95 -131 0 0 0.2 0.2 {}
L 4 -120 -90 -100 -90 {}
T {inp} -95 -96 0 0 0.2 0.2 {}
L 4 -120 -55 -100 -55 {}
T {inn} -95 -61 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
T {g0} -95 -26 0 0 0.2 0.2 {}
L 4 -120 15 -100 15 {}
T {g1} -95 9 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
T {g2} -95 44 0 0 0.2 0.2 {}
L 4 -120 85 -100 85 {}
T {pd} -95 79 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
T {ibias} -95 114 0 0 0.2 0.2 {}
L 4 100 -20 120 -20 {}
T {outp} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {outn} 95 14 0 1 0.2 0.2 {}
