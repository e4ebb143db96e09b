v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
B 5 -2.5 -82.5 2.5 -77.5 {name=Y1 dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=Y2 dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=A dir=in}
B 5 -2.5 -22.5 2.5 -17.5 {name=B dir=in}
B 5 -2.5 -2.5 2.5 2.5 {name=VDD dir=inout}
B 5 -2.5 17.5 2.5 22.5 {name=VSS dir=inout}
