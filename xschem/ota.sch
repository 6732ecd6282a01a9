v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -280 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -250 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=CMC}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=VBP}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=VBPC}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=VBNC}
T {VBNC is not used: the NMOS cascodes are regulated by MB1 and MB2} -460 -100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MT l=2u w=14u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
T {tail: 7 x VBP reference, 3.5 uA} -60 -355 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MPS1 l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -400 0 0 {name=l6 lab=VBP}
C {lab_pin.sym} 320 -370 0 0 {name=l7 lab=YN}
C {lab_pin.sym} 320 -400 0 0 {name=l8 lab=VDD}
T {source: 2.5 x reference, 1.25 uA} 240 -355 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MPS2 l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 620 -370 0 0 {name=l11 lab=YP}
C {lab_pin.sym} 620 -400 0 0 {name=l12 lab=VDD}
T {source: as MPS1} 540 -355 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MBL1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 880 -400 0 0 {name=l14 lab=VBP}
C {lab_pin.sym} 920 -370 0 0 {name=l15 lab=GN}
C {lab_pin.sym} 920 -400 0 0 {name=l16 lab=VDD}
T {booster load: 0.25 uA} 840 -355 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MBL2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 1180 -400 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 1220 -370 0 0 {name=l19 lab=GP}
C {lab_pin.sym} 1220 -400 0 0 {name=l20 lab=VDD}
T {booster load: as MBL1} 1140 -355 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} -20 -200 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 20 -170 0 0 {name=l23 lab=XN}
C {lab_pin.sym} 20 -200 0 0 {name=l24 lab=TAIL}
T {input: 10 um2 for flicker noise and offset, well on TAIL} -60 -155 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 280 -200 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 320 -170 0 0 {name=l27 lab=XP}
C {lab_pin.sym} 320 -200 0 0 {name=l28 lab=TAIL}
T {input: as M1} 240 -155 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPC1 l=2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l29 lab=YN}
C {lab_pin.sym} 580 -200 0 0 {name=l30 lab=VBPC}
C {lab_pin.sym} 620 -170 0 0 {name=l31 lab=OUTN}
C {lab_pin.sym} 620 -200 0 0 {name=l32 lab=VDD}
T {cascode: wide, keeps YN 0.13 V below VDD} 540 -155 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MPC2 l=2u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l33 lab=YP}
C {lab_pin.sym} 880 -200 0 0 {name=l34 lab=VBPC}
C {lab_pin.sym} 920 -170 0 0 {name=l35 lab=OUTP}
C {lab_pin.sym} 920 -200 0 0 {name=l36 lab=VDD}
T {cascode: as MPC1} 840 -155 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNC1 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l37 lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l38 lab=GN}
C {lab_pin.sym} 20 30 0 0 {name=l39 lab=XN}
C {lab_pin.sym} 20 0 0 0 {name=l40 lab=VSS}
T {cascode: L=2u, its gain is multiplied by MB1} -60 45 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNC2 l=2u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l41 lab=OUTP}
C {lab_pin.sym} 280 0 0 0 {name=l42 lab=GP}
C {lab_pin.sym} 320 30 0 0 {name=l43 lab=XP}
C {lab_pin.sym} 320 0 0 0 {name=l44 lab=VSS}
T {cascode: as MNC1} 240 45 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MB1 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l45 lab=GN}
C {lab_pin.sym} 580 0 0 0 {name=l46 lab=XN}
C {lab_pin.sym} 620 30 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l48 lab=VSS}
T {booster: weak inversion, its Vgs sets XN near 0.15 V} 540 45 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MB2 l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l49 lab=GP}
C {lab_pin.sym} 880 0 0 0 {name=l50 lab=XP}
C {lab_pin.sym} 920 30 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l52 lab=VSS}
T {booster: as MB1} 840 45 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MS1 l=2u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l53 lab=XN}
C {lab_pin.sym} -20 200 0 0 {name=l54 lab=CMC}
C {lab_pin.sym} 20 230 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l56 lab=VSS}
T {sink: 3 uA, width puts CMC on VCMB at balance} -60 245 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MS2 l=2u w=4.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l57 lab=XP}
C {lab_pin.sym} 280 200 0 0 {name=l58 lab=CMC}
C {lab_pin.sym} 320 230 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l60 lab=VSS}
T {sink: as MS1} 240 245 0 0 0.2 0.2 {}
