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
C {iopin.sym} -200 0 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 30 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {NMOS 0.3u/0.13u: wider buys little, narrow-width Vth} -80 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=A}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=GB}
C {lab_pin.sym} 220 30 0 0 {name=l7 lab=B}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=VDD}
T {PMOS 3.6u/0.13u: moves the Ron peak at ss, 1.14 V, -40 C (100k) to 0.53 V, below VOCM} 140 90 0 0 0.2 0.2 {}
T {9 tau of C4, 6 units, in about 0.4 us} 140 110 0 0 0.2 0.2 {}
