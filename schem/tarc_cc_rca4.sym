v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -110 100 -110 {}
L 4 -100 110 100 110 {}
L 4 -100 -110 -100 110 {}
L 4 100 -110 100 110 {}
L 4 0 -130 0 -110 {}
L 4 0 110 0 130 {}
L 4 100 -40 120 -40 {}
L 4 100 -20 120 -20 {}
L 4 100 0 120 0 {}
L 4 100 20 120 20 {}
L 4 100 40 120 40 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 0 -100 0 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
B 5 117.5 -42.5 122.5 -37.5 {name=S0 dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=S1 dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=S2 dir=out}
B 5 117.5 17.5 122.5 22.5 {name=S3 dir=out}
B 5 117.5 37.5 122.5 42.5 {name=CO dir=out}
B 5 -122.5 -82.5 -117.5 -77.5 {name=A0 dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=A1 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=A2 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=A3 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=B0 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=B1 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=B2 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=B3 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=CI dir=in}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
T {S0} 95 -44 0 1 0.2 0.2 {}
T {S1} 95 -24 0 1 0.2 0.2 {}
T {S2} 95 -4 0 1 0.2 0.2 {}
T {S3} 95 16 0 1 0.2 0.2 {}
T {CO} 95 36 0 1 0.2 0.2 {}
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
T {@name} 105 -122 0 0 0.2 0.2 {}
T {VDD} 0 -106 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 90 0 0 0.2 0.2 {hcenter=true}
