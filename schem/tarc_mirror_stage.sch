v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tarc_mirror_stage: mirror adder carry and sum stages} -240 -600 0 0 0.5 0.5 {}
N 20 -160 100 -160 {}
N 20 -300 100 -300 {}
N 20 -360 20 -330 {}
N 20 -270 20 -190 {}
N 260 -160 340 -160 {}
N 260 -300 340 -300 {}
N 260 -360 260 -330 {}
N 500 -300 580 -300 {}
N 500 -360 500 -330 {}
N 260 -270 260 -240 {}
N 260 -240 260 -190 {}
N 500 -270 500 -240 {}
N 260 -240 500 -240 {}
N 20 160 100 160 {}
N 20 300 100 300 {}
N 20 330 20 360 {}
N 20 190 20 270 {}
N 260 160 340 160 {}
N 260 300 340 300 {}
N 260 330 260 360 {}
N 500 300 580 300 {}
N 500 330 500 360 {}
N 260 190 260 240 {}
N 260 240 260 270 {}
N 500 240 500 270 {}
N 260 240 500 240 {}
N 20 -130 20 0 {}
N 20 0 20 130 {}
N 260 -130 260 0 {}
N 260 0 260 130 {}
N 20 0 260 0 {}
N 820 -160 900 -160 {}
N 820 -300 900 -300 {}
N 820 -440 900 -440 {}
N 820 -500 820 -470 {}
N 820 -270 820 -190 {}
N 820 -410 820 -330 {}
N 1060 -300 1140 -300 {}
N 1060 -360 1060 -330 {}
N 1300 -300 1380 -300 {}
N 1300 -360 1300 -330 {}
N 1540 -300 1620 -300 {}
N 1540 -360 1540 -330 {}
N 1060 -160 1140 -160 {}
N 1060 -270 1060 -240 {}
N 1060 -240 1060 -190 {}
N 1300 -270 1300 -240 {}
N 1540 -270 1540 -240 {}
N 1060 -240 1300 -240 {}
N 1300 -240 1540 -240 {}
N 820 160 900 160 {}
N 820 300 900 300 {}
N 820 440 900 440 {}
N 820 470 820 500 {}
N 820 190 820 270 {}
N 820 330 820 410 {}
N 1060 300 1140 300 {}
N 1060 330 1060 360 {}
N 1300 300 1380 300 {}
N 1300 330 1300 360 {}
N 1540 300 1620 300 {}
N 1540 330 1540 360 {}
N 1060 160 1140 160 {}
N 1060 190 1060 240 {}
N 1060 240 1060 270 {}
N 1300 240 1300 270 {}
N 1540 240 1540 270 {}
N 1060 240 1300 240 {}
N 1300 240 1540 240 {}
N 820 -130 820 0 {}
N 820 0 820 130 {}
N 1060 -130 1060 0 {}
N 1060 0 1060 130 {}
N 820 0 1060 0 {}
C {opin.sym} 1800 -40 0 0 {name=p1 lab=COB}
C {opin.sym} 1800 40 0 0 {name=p2 lab=SB}
C {ipin.sym} -220 -80 0 0 {name=p3 lab=A}
C {ipin.sym} -220 -40 0 0 {name=p4 lab=B}
C {ipin.sym} -220 0 0 0 {name=p5 lab=C}
C {iopin.sym} -240 40 0 1 {name=p6 lab=VDD}
C {iopin.sym} -240 80 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MP1
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -160 0 0 {name=l1 lab=A}
C {lab_pin.sym} 100 -160 0 1 {name=l2 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MP2
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=B}
C {lab_pin.sym} 100 -300 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 20 -360 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 20 -230 0 1 {name=l6 lab=pc1}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -160 0 0 {name=MP3
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -160 0 0 {name=l7 lab=C}
C {lab_pin.sym} 340 -160 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -300 0 0 {name=MP4
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -300 0 0 {name=l9 lab=A}
C {lab_pin.sym} 340 -300 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 260 -360 0 1 {name=l11 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -300 0 0 {name=MP5
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 -300 0 0 {name=l12 lab=B}
C {lab_pin.sym} 580 -300 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 500 -360 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 260 -240 0 1 {name=l15 lab=pc2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MN1
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 160 0 0 {name=l16 lab=A}
C {lab_pin.sym} 100 160 0 1 {name=l17 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN2
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=B}
C {lab_pin.sym} 100 300 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 360 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=nc1}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 160 0 0 {name=MN3
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 160 0 0 {name=l22 lab=C}
C {lab_pin.sym} 340 160 0 1 {name=l23 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 300 0 0 {name=MN4
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 300 0 0 {name=l24 lab=A}
C {lab_pin.sym} 340 300 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 260 360 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 0 {name=MN5
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 300 0 0 {name=l27 lab=B}
C {lab_pin.sym} 580 300 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 500 360 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 260 240 0 1 {name=l30 lab=nc2}
C {lab_pin.sym} 260 0 0 1 {name=l31 lab=COB}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -160 0 0 {name=MP6
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -160 0 0 {name=l32 lab=C}
C {lab_pin.sym} 900 -160 0 1 {name=l33 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MP7
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -300 0 0 {name=l34 lab=B}
C {lab_pin.sym} 900 -300 0 1 {name=l35 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -440 0 0 {name=MP8
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -440 0 0 {name=l36 lab=A}
C {lab_pin.sym} 900 -440 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 820 -500 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 820 -230 0 1 {name=l39 lab=ps1}
C {lab_pin.sym} 820 -370 0 1 {name=l40 lab=ps2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -300 0 0 {name=MP9
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -300 0 0 {name=l41 lab=A}
C {lab_pin.sym} 1140 -300 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1060 -360 0 1 {name=l43 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -300 0 0 {name=MP10
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1260 -300 0 0 {name=l44 lab=B}
C {lab_pin.sym} 1380 -300 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1300 -360 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -300 0 0 {name=MP11
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1500 -300 0 0 {name=l47 lab=C}
C {lab_pin.sym} 1620 -300 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 1540 -360 0 1 {name=l49 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -160 0 0 {name=MP12
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1020 -160 0 0 {name=l50 lab=COB}
C {lab_pin.sym} 1140 -160 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1060 -240 0 1 {name=l52 lab=ps3}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 160 0 0 {name=MN6
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 160 0 0 {name=l53 lab=C}
C {lab_pin.sym} 900 160 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MN7
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 300 0 0 {name=l55 lab=B}
C {lab_pin.sym} 900 300 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 440 0 0 {name=MN8
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 440 0 0 {name=l57 lab=A}
C {lab_pin.sym} 900 440 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 820 500 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 820 230 0 1 {name=l60 lab=ns1}
C {lab_pin.sym} 820 370 0 1 {name=l61 lab=ns2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 300 0 0 {name=MN9
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 300 0 0 {name=l62 lab=A}
C {lab_pin.sym} 1140 300 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1060 360 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 300 0 0 {name=MN10
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1260 300 0 0 {name=l65 lab=B}
C {lab_pin.sym} 1380 300 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 1300 360 0 1 {name=l67 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 300 0 0 {name=MN11
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1500 300 0 0 {name=l68 lab=C}
C {lab_pin.sym} 1620 300 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1540 360 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 160 0 0 {name=MN12
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 160 0 0 {name=l71 lab=COB}
C {lab_pin.sym} 1140 160 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 1060 240 0 1 {name=l73 lab=ns3}
C {lab_pin.sym} 1060 0 0 1 {name=l74 lab=SB}
