v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tarc_cc_rca4: 4-bit ripple-carry adder, alternating carry polarity} -240 -400 0 0 0.5 0.5 {}
N 20 440 100 440 {}
N 20 380 20 410 {}
N 20 760 100 760 {}
N 20 790 20 820 {}
N 20 470 20 600 {}
N 20 600 20 730 {}
N 20 600 60 600 {}
N 260 440 340 440 {}
N 260 380 260 410 {}
N 260 760 340 760 {}
N 260 790 260 820 {}
N 260 470 260 600 {}
N 260 600 260 730 {}
N 260 600 300 600 {}
N 500 440 580 440 {}
N 500 380 500 410 {}
N 500 760 580 760 {}
N 500 790 500 820 {}
N 500 470 500 600 {}
N 500 600 500 730 {}
N 500 600 540 600 {}
N 740 440 820 440 {}
N 740 380 740 410 {}
N 740 760 820 760 {}
N 740 790 740 820 {}
N 740 470 740 600 {}
N 740 600 740 730 {}
N 740 600 780 600 {}
N 980 440 1060 440 {}
N 980 380 980 410 {}
N 980 760 1060 760 {}
N 980 790 980 820 {}
N 980 470 980 600 {}
N 980 600 980 730 {}
N 980 600 1020 600 {}
N 1220 440 1300 440 {}
N 1220 380 1220 410 {}
N 1220 760 1300 760 {}
N 1220 790 1220 820 {}
N 1220 470 1220 600 {}
N 1220 600 1220 730 {}
N 1220 600 1260 600 {}
N 1460 440 1540 440 {}
N 1460 380 1460 410 {}
N 1460 760 1540 760 {}
N 1460 790 1460 820 {}
N 1460 470 1460 600 {}
N 1460 600 1460 730 {}
N 1460 600 1500 600 {}
N 1700 440 1780 440 {}
N 1700 380 1700 410 {}
N 1700 760 1780 760 {}
N 1700 790 1700 820 {}
N 1700 470 1700 600 {}
N 1700 600 1700 730 {}
N 1700 600 1740 600 {}
N 1940 440 2020 440 {}
N 1940 380 1940 410 {}
N 1940 760 2020 760 {}
N 1940 790 1940 820 {}
N 1940 470 1940 600 {}
N 1940 600 1940 730 {}
N 1940 600 1980 600 {}
N 2180 440 2260 440 {}
N 2180 380 2180 410 {}
N 2180 760 2260 760 {}
N 2180 790 2180 820 {}
N 2180 470 2180 600 {}
N 2180 600 2180 730 {}
N 2180 600 2220 600 {}
N 2420 440 2500 440 {}
N 2420 380 2420 410 {}
N 2420 760 2500 760 {}
N 2420 790 2420 820 {}
N 2420 470 2420 600 {}
N 2420 600 2420 730 {}
N 2420 600 2460 600 {}
N 2660 440 2740 440 {}
N 2660 380 2660 410 {}
N 2660 760 2740 760 {}
N 2660 790 2660 820 {}
N 2660 470 2660 600 {}
N 2660 600 2660 730 {}
N 2660 600 2700 600 {}
C {opin.sym} 2500 -120 0 0 {name=p1 lab=S0}
C {opin.sym} 2500 -80 0 0 {name=p2 lab=S1}
C {opin.sym} 2500 -40 0 0 {name=p3 lab=S2}
C {opin.sym} 2500 0 0 0 {name=p4 lab=S3}
C {opin.sym} 2500 40 0 0 {name=p5 lab=CO}
C {ipin.sym} -220 -160 0 0 {name=p6 lab=A0}
C {ipin.sym} -220 -120 0 0 {name=p7 lab=A1}
C {ipin.sym} -220 -80 0 0 {name=p8 lab=A2}
C {ipin.sym} -220 -40 0 0 {name=p9 lab=A3}
C {ipin.sym} -220 0 0 0 {name=p10 lab=B0}
C {ipin.sym} -220 40 0 0 {name=p11 lab=B1}
C {ipin.sym} -220 80 0 0 {name=p12 lab=B2}
C {ipin.sym} -220 120 0 0 {name=p13 lab=B3}
C {ipin.sym} -220 160 0 0 {name=p14 lab=CI}
C {iopin.sym} -240 240 0 1 {name=p15 lab=VDD}
C {iopin.sym} -240 280 0 1 {name=p16 lab=VSS}
C {tarc_mirror_stage.sym} 200 0 0 0 {name=x0}
C {lab_pin.sym} 100 -20 0 0 {name=l1 lab=A0}
C {lab_pin.sym} 100 0 0 0 {name=l2 lab=B0}
C {lab_pin.sym} 100 20 0 0 {name=l3 lab=CI}
C {lab_pin.sym} 300 -20 0 1 {name=l4 lab=c1b}
C {lab_pin.sym} 300 20 0 1 {name=l5 lab=s0b}
C {lab_pin.sym} 200 -70 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 200 70 0 1 {name=l7 lab=VSS}
C {tarc_mirror_stage.sym} 800 0 0 0 {name=x1}
C {lab_pin.sym} 700 -20 0 0 {name=l8 lab=a1b}
C {lab_pin.sym} 700 0 0 0 {name=l9 lab=b1b}
C {lab_pin.sym} 700 20 0 0 {name=l10 lab=c1b}
C {lab_pin.sym} 900 -20 0 1 {name=l11 lab=c2}
C {lab_pin.sym} 900 20 0 1 {name=l12 lab=s1x}
C {lab_pin.sym} 800 -70 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 800 70 0 1 {name=l14 lab=VSS}
C {tarc_mirror_stage.sym} 1400 0 0 0 {name=x2}
C {lab_pin.sym} 1300 -20 0 0 {name=l15 lab=A2}
C {lab_pin.sym} 1300 0 0 0 {name=l16 lab=B2}
C {lab_pin.sym} 1300 20 0 0 {name=l17 lab=c2}
C {lab_pin.sym} 1500 -20 0 1 {name=l18 lab=c3b}
C {lab_pin.sym} 1500 20 0 1 {name=l19 lab=s2b}
C {lab_pin.sym} 1400 -70 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 1400 70 0 1 {name=l21 lab=VSS}
C {tarc_mirror_stage.sym} 2000 0 0 0 {name=x3}
C {lab_pin.sym} 1900 -20 0 0 {name=l22 lab=a3b}
C {lab_pin.sym} 1900 0 0 0 {name=l23 lab=b3b}
C {lab_pin.sym} 1900 20 0 0 {name=l24 lab=c3b}
C {lab_pin.sym} 2100 -20 0 1 {name=l25 lab=c4}
C {lab_pin.sym} 2100 20 0 1 {name=l26 lab=s3x}
C {lab_pin.sym} 2000 -70 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 2000 70 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MP1
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 440 0 0 {name=l29 lab=s0b}
C {lab_pin.sym} 100 440 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 20 380 0 1 {name=l31 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 760 0 0 {name=MN1
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 760 0 0 {name=l32 lab=s0b}
C {lab_pin.sym} 100 760 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 20 820 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 60 600 0 1 {name=l35 lab=S0}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 440 0 0 {name=MP2
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 440 0 0 {name=l36 lab=A1}
C {lab_pin.sym} 340 440 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 260 380 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 760 0 0 {name=MN2
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 760 0 0 {name=l39 lab=A1}
C {lab_pin.sym} 340 760 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} 260 820 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 300 600 0 1 {name=l42 lab=a1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 440 0 0 {name=MP3
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 460 440 0 0 {name=l43 lab=B1}
C {lab_pin.sym} 580 440 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 500 380 0 1 {name=l45 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 760 0 0 {name=MN3
l=0.13u
w=0.44u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 460 760 0 0 {name=l46 lab=B1}
C {lab_pin.sym} 580 760 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 500 820 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 540 600 0 1 {name=l49 lab=b1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 440 0 0 {name=MP4
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 700 440 0 0 {name=l50 lab=s1x}
C {lab_pin.sym} 820 440 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 740 380 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 760 0 0 {name=MN4
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 700 760 0 0 {name=l53 lab=s1x}
C {lab_pin.sym} 820 760 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 740 820 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 780 600 0 1 {name=l56 lab=s1xb}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 440 0 0 {name=MP5
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 940 440 0 0 {name=l57 lab=s1xb}
C {lab_pin.sym} 1060 440 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 980 380 0 1 {name=l59 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 760 0 0 {name=MN5
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 940 760 0 0 {name=l60 lab=s1xb}
C {lab_pin.sym} 1060 760 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 980 820 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1020 600 0 1 {name=l63 lab=S1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 440 0 0 {name=MP6
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 440 0 0 {name=l64 lab=s2b}
C {lab_pin.sym} 1300 440 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1220 380 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 760 0 0 {name=MN6
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 760 0 0 {name=l67 lab=s2b}
C {lab_pin.sym} 1300 760 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 1220 820 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1260 600 0 1 {name=l70 lab=S2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 440 0 0 {name=MP7
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 440 0 0 {name=l71 lab=A3}
C {lab_pin.sym} 1540 440 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 1460 380 0 1 {name=l73 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 760 0 0 {name=MN7
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 760 0 0 {name=l74 lab=A3}
C {lab_pin.sym} 1540 760 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1460 820 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1500 600 0 1 {name=l77 lab=a3b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 440 0 0 {name=MP8
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1660 440 0 0 {name=l78 lab=B3}
C {lab_pin.sym} 1780 440 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1700 380 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 760 0 0 {name=MN8
l=0.13u
w=0.44u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1660 760 0 0 {name=l81 lab=B3}
C {lab_pin.sym} 1780 760 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1700 820 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1740 600 0 1 {name=l84 lab=b3b}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 440 0 0 {name=MP9
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1900 440 0 0 {name=l85 lab=s3x}
C {lab_pin.sym} 2020 440 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1940 380 0 1 {name=l87 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 760 0 0 {name=MN9
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1900 760 0 0 {name=l88 lab=s3x}
C {lab_pin.sym} 2020 760 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1940 820 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1980 600 0 1 {name=l91 lab=s3xb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 440 0 0 {name=MP10
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2140 440 0 0 {name=l92 lab=s3xb}
C {lab_pin.sym} 2260 440 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2180 380 0 1 {name=l94 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 760 0 0 {name=MN10
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2140 760 0 0 {name=l95 lab=s3xb}
C {lab_pin.sym} 2260 760 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 2180 820 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 2220 600 0 1 {name=l98 lab=S3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 440 0 0 {name=MP11
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2380 440 0 0 {name=l99 lab=c4}
C {lab_pin.sym} 2500 440 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 2420 380 0 1 {name=l101 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 760 0 0 {name=MN11
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2380 760 0 0 {name=l102 lab=c4}
C {lab_pin.sym} 2500 760 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2420 820 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 2460 600 0 1 {name=l105 lab=c4b}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 440 0 0 {name=MP12
l=0.13u
w=0.78u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 440 0 0 {name=l106 lab=c4b}
C {lab_pin.sym} 2740 440 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 2660 380 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 760 0 0 {name=MN12
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 760 0 0 {name=l109 lab=c4b}
C {lab_pin.sym} 2740 760 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 2660 820 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2700 600 0 1 {name=l112 lab=CO}
