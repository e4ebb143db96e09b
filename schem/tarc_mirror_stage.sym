v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
B 5 97.5 -22.5 102.5 -17.5 {name=COB dir=out}
B 5 97.5 17.5 102.5 22.5 {name=SB dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=A dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=B dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=C dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 85 -62 0 0 0.2 0.2 {}
T {A} -75 -24 0 0 0.2 0.2 {}
T {B} -75 -4 0 0 0.2 0.2 {}
T {C} -75 16 0 0 0.2 0.2 {}
T {COB} 75 -24 0 1 0.2 0.2 {}
T {SB} 75 16 0 1 0.2 0.2 {}
T {VDD} 0 -46 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 34 0 0 0.2 0.2 {hcenter=true}
