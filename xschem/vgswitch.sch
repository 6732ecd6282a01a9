v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=A}
C {iopin.sym} -200 -90 0 0 {name=p2 lab=B}
C {ipin.sym} -200 -60 0 0 {name=p3 lab=G}
C {ipin.sym} -200 -30 0 0 {name=p4 lab=GB}
C {iopin.sym} -200 0 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {switch 0.35u/0.13u: under 5k at ss, 1.14 V, -40 C, wide enough that a minimum dummy meets its plate-side share} -80 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=A}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=GB}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=A}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VSS}
T {dummy 0.15u/0.13u on the plate: takes 0.28 fC against a plate-side share of 0.30 fC at tt} 140 60 0 0 0.2 0.2 {}
