v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tarc_sleep_ft_x4: NMOS footer, VGND to VSS while EN is high} -240 -300 0 0 0.5 0.5 {}
T {four unit widths of the kit's NMOS at minimum length; substrate ties on VSS only} -240 -240 0 0 0.3 0.3 {}
N 20 -100 20 -30 {}
N 20 30 20 100 {}
N 20 0 100 0 {}
N -80 0 -20 0 {}
C {iopin.sym} -220 -120 0 1 {name=p1 lab=VGND}
C {ipin.sym} -200 -80 0 0 {name=p2 lab=EN}
C {iopin.sym} -220 -40 0 1 {name=p3 lab=VDD}
C {iopin.sym} -220 0 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1
l=0.13u
w=2.96u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 20 -100 0 1 {name=l2 lab=VGND}
C {lab_pin.sym} 20 100 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 100 0 0 1 {name=l4 lab=VSS}
