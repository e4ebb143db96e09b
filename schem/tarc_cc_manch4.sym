v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 100 -70 120 -70 {}
L 4 100 -50 120 -50 {}
L 4 100 -30 120 -30 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
L 4 100 30 120 30 {}
L 4 100 50 120 50 {}
L 4 100 70 120 70 {}
L 4 -100 -80 -120 -80 {}
L 4 -100 -60 -120 -60 {}
L 4 -100 -40 -120 -40 {}
L 4 -100 -20 -120 -20 {}
L 4 -100 0 -120 0 {}
L 4 -100 20 -120 20 {}
L 4 -100 40 -120 40 {}
L 4 -100 60 -120 60 {}
L 4 -100 80 -120 80 {}
B 5 117.5 -72.5 122.5 -67.5 {name=C1 dir=out}
B 5 117.5 -52.5 122.5 -47.5 {name=C2 dir=out}
B 5 117.5 -32.5 122.5 -27.5 {name=C3 dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=CO dir=out}
B 5 117.5 7.5 122.5 12.5 {name=P0 dir=out}
B 5 117.5 27.5 122.5 32.5 {name=P1 dir=out}
B 5 117.5 47.5 122.5 52.5 {name=P2 dir=out}
B 5 117.5 67.5 122.5 72.5 {name=P3 dir=out}
B 5 -122.5 -82.5 -117.5 -77.5 {name=A0 dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=A1 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=A2 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=A3 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=B0 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=B1 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=B2 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=B3 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=CI dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {C1} 95 -74 0 1 0.2 0.2 {}
T {C2} 95 -54 0 1 0.2 0.2 {}
T {C3} 95 -34 0 1 0.2 0.2 {}
T {CO} 95 -14 0 1 0.2 0.2 {}
T {P0} 95 6 0 1 0.2 0.2 {}
T {P1} 95 26 0 1 0.2 0.2 {}
T {P2} 95 46 0 1 0.2 0.2 {}
T {P3} 95 66 0 1 0.2 0.2 {}
T {A0} -95 -84 0 0 0.2 0.2 {}
T {A1} -95 -64 0 0 0.2 0.2 {}
T {A2} -95 -44 0 0 0.2 0.2 {}
T {A3} -95 -24 0 0 0.2 0.2 {}
T {B0} -95 -4 0 0 0.2 0.2 {}
T {B1} -95 16 0 0 0.2 0.2 {}
T {B2} -95 36 0 0 0.2 0.2 {}
T {B3} -95 56 0 0 0.2 0.2 {}
T {CI} -95 76 0 0 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 105 -132 0 0 0.2 0.2 {}
