v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 100 -10 120 -10 {}
L 4 100 10 120 10 {}
L 4 -100 -20 -120 -20 {}
L 4 -100 0 -120 0 {}
L 4 -100 20 -120 20 {}
B 5 117.5 -12.5 122.5 -7.5 {name=P dir=out}
B 5 117.5 7.5 122.5 12.5 {name=COUT dir=out}
B 5 -122.5 -22.5 -117.5 -17.5 {name=A dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=B dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=CIN dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {P} 95 -14 0 1 0.2 0.2 {}
T {COUT} 95 6 0 1 0.2 0.2 {}
T {A} -95 -24 0 0 0.2 0.2 {}
T {B} -95 -4 0 0 0.2 0.2 {}
T {CIN} -95 16 0 0 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 105 -72 0 0 0.2 0.2 {}
