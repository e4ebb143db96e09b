v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -130 100 -130 {}
L 4 -100 130 100 130 {}
L 4 -100 -130 -100 130 {}
L 4 100 -130 100 130 {}
L 4 0 -150 0 -130 {}
L 4 0 130 0 150 {}
L 4 100 -30 120 -30 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
L 4 100 30 120 30 {}
L 4 -100 -90 -120 -90 {}
L 4 -100 -70 -120 -70 {}
L 4 -100 -50 -120 -50 {}
L 4 -100 -30 -120 -30 {}
L 4 -100 -10 -120 -10 {}
L 4 -100 10 -120 10 {}
L 4 -100 30 -120 30 {}
L 4 -100 50 -120 50 {}
L 4 -100 70 -120 70 {}
L 4 -100 90 -120 90 {}
B 5 117.5 -32.5 122.5 -27.5 {name=C1 dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=C2 dir=out}
B 5 117.5 7.5 122.5 12.5 {name=C3 dir=out}
B 5 117.5 27.5 122.5 32.5 {name=CO dir=out}
B 5 -122.5 -92.5 -117.5 -87.5 {name=P0 dir=in}
B 5 -122.5 -72.5 -117.5 -67.5 {name=P1 dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=P2 dir=in}
B 5 -122.5 -32.5 -117.5 -27.5 {name=P3 dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=G0 dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=G1 dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=G2 dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=G3 dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=CI dir=in}
B 5 -122.5 87.5 -117.5 92.5 {name=ADD dir=in}
B 5 -2.5 -152.5 2.5 -147.5 {name=VDD dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=VSS dir=inout}
T {C1} 95 -34 0 1 0.2 0.2 {}
T {C2} 95 -14 0 1 0.2 0.2 {}
T {C3} 95 6 0 1 0.2 0.2 {}
T {CO} 95 26 0 1 0.2 0.2 {}
T {P0} -95 -94 0 0 0.2 0.2 {}
T {P1} -95 -74 0 0 0.2 0.2 {}
T {P2} -95 -54 0 0 0.2 0.2 {}
T {P3} -95 -34 0 0 0.2 0.2 {}
T {G0} -95 -14 0 0 0.2 0.2 {}
T {G1} -95 6 0 0 0.2 0.2 {}
T {G2} -95 26 0 0 0.2 0.2 {}
T {G3} -95 46 0 0 0.2 0.2 {}
T {CI} -95 66 0 0 0.2 0.2 {}
T {ADD} -95 86 0 0 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 105 -142 0 0 0.2 0.2 {}
