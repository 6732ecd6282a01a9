v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=OUTN}
C {opin.sym} -400 -280 0 0 {name=p5 lab=CMC}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=VOCM}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=VCMB}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=P1L}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=P1LB}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=P2L}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=P2LB}
C {ipin.sym} -400 -70 0 0 {name=p12 lab=RST}
C {ipin.sym} -400 -40 0 0 {name=p13 lab=RSTB}

C {sg13g2_pr/cap_cmim.sym} 0 -400 0 0 {name=CSP model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=CMC}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=OUTP}
T {sense: one unit, bottom plate on the output} -60 -355 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 300 -400 0 0 {name=CSN model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -430 0 0 {name=l3 lab=CMC}
C {lab_pin.sym} 300 -370 0 0 {name=l4 lab=OUTN}
T {sense: as CSP} 240 -355 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 600 -400 0 0 {name=CRP model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -430 0 0 {name=l5 lab=TOPP}
C {lab_pin.sym} 600 -370 0 0 {name=l6 lab=BOTP}
T {refresh: one unit, halves the error every period} 540 -355 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 900 -400 0 0 {name=CRN model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -430 0 0 {name=l7 lab=TOPN}
C {lab_pin.sym} 900 -370 0 0 {name=l8 lab=BOTN}
T {refresh: as CRP} 840 -355 0 0 0.2 0.2 {}


C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l9 lab=BOTP}
C {lab_pin.sym} -20 -150 0 0 {name=l10 lab=P1L}
C {lab_pin.sym} 20 -120 0 0 {name=l11 lab=VOCM}
C {lab_pin.sym} 20 -150 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -150 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 -180 0 0 {name=l13 lab=VOCM}
C {lab_pin.sym} 100 -150 0 0 {name=l14 lab=P1LB}
C {lab_pin.sym} 140 -120 0 0 {name=l15 lab=BOTP}
C {lab_pin.sym} 140 -150 0 0 {name=l16 lab=VDD}
T {reference switch: minimum size, its charge moves the common mode only} -60 -105 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 -150 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -180 0 0 {name=l17 lab=TOPP}
C {lab_pin.sym} 280 -150 0 0 {name=l18 lab=P1L}
C {lab_pin.sym} 320 -120 0 0 {name=l19 lab=VCMB}
C {lab_pin.sym} 320 -150 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -150 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -180 0 0 {name=l21 lab=VCMB}
C {lab_pin.sym} 400 -150 0 0 {name=l22 lab=P1LB}
C {lab_pin.sym} 440 -120 0 0 {name=l23 lab=TOPP}
C {lab_pin.sym} 440 -150 0 0 {name=l24 lab=VDD}
T {reference switch: as MN1/MP1} 240 -105 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 -150 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -180 0 0 {name=l25 lab=BOTN}
C {lab_pin.sym} 580 -150 0 0 {name=l26 lab=P1L}
C {lab_pin.sym} 620 -120 0 0 {name=l27 lab=VOCM}
C {lab_pin.sym} 620 -150 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -150 0 0 {name=MP3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -180 0 0 {name=l29 lab=VOCM}
C {lab_pin.sym} 700 -150 0 0 {name=l30 lab=P1LB}
C {lab_pin.sym} 740 -120 0 0 {name=l31 lab=BOTN}
C {lab_pin.sym} 740 -150 0 0 {name=l32 lab=VDD}
T {reference switch: as MN1/MP1} 540 -105 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -180 0 0 {name=l33 lab=TOPN}
C {lab_pin.sym} 880 -150 0 0 {name=l34 lab=P1L}
C {lab_pin.sym} 920 -120 0 0 {name=l35 lab=VCMB}
C {lab_pin.sym} 920 -150 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -150 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -180 0 0 {name=l37 lab=VCMB}
C {lab_pin.sym} 1000 -150 0 0 {name=l38 lab=P1LB}
C {lab_pin.sym} 1040 -120 0 0 {name=l39 lab=TOPN}
C {lab_pin.sym} 1040 -150 0 0 {name=l40 lab=VDD}
T {reference switch: as MN1/MP1} 840 -105 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l41 lab=BOTP}
C {lab_pin.sym} -20 50 0 0 {name=l42 lab=P2L}
C {lab_pin.sym} 20 80 0 0 {name=l43 lab=OUTP}
C {lab_pin.sym} 20 50 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 50 0 0 {name=MP5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 20 0 0 {name=l45 lab=OUTP}
C {lab_pin.sym} 100 50 0 0 {name=l46 lab=P2LB}
C {lab_pin.sym} 140 80 0 0 {name=l47 lab=BOTP}
C {lab_pin.sym} 140 50 0 0 {name=l48 lab=VDD}
T {sense switch: as MN1/MP1} -60 95 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 50 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 20 0 0 {name=l49 lab=TOPP}
C {lab_pin.sym} 280 50 0 0 {name=l50 lab=P2L}
C {lab_pin.sym} 320 80 0 0 {name=l51 lab=CMC}
C {lab_pin.sym} 320 50 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 50 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 20 0 0 {name=l53 lab=CMC}
C {lab_pin.sym} 400 50 0 0 {name=l54 lab=P2LB}
C {lab_pin.sym} 440 80 0 0 {name=l55 lab=TOPP}
C {lab_pin.sym} 440 50 0 0 {name=l56 lab=VDD}
T {sense switch: as MN1/MP1} 240 95 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 50 0 0 {name=MN7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 20 0 0 {name=l57 lab=BOTN}
C {lab_pin.sym} 580 50 0 0 {name=l58 lab=P2L}
C {lab_pin.sym} 620 80 0 0 {name=l59 lab=OUTN}
C {lab_pin.sym} 620 50 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 50 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 20 0 0 {name=l61 lab=OUTN}
C {lab_pin.sym} 700 50 0 0 {name=l62 lab=P2LB}
C {lab_pin.sym} 740 80 0 0 {name=l63 lab=BOTN}
C {lab_pin.sym} 740 50 0 0 {name=l64 lab=VDD}
T {sense switch: as MN1/MP1} 540 95 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 900 50 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 20 0 0 {name=l65 lab=TOPN}
C {lab_pin.sym} 880 50 0 0 {name=l66 lab=P2L}
C {lab_pin.sym} 920 80 0 0 {name=l67 lab=CMC}
C {lab_pin.sym} 920 50 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 50 0 0 {name=MP8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 20 0 0 {name=l69 lab=CMC}
C {lab_pin.sym} 1000 50 0 0 {name=l70 lab=P2LB}
C {lab_pin.sym} 1040 80 0 0 {name=l71 lab=TOPN}
C {lab_pin.sym} 1040 50 0 0 {name=l72 lab=VDD}
T {sense switch: as MN1/MP1} 840 95 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l1001 lab=CMC}
C {lab_pin.sym} -20 450 0 0 {name=l1002 lab=RST}
C {lab_pin.sym} 20 480 0 0 {name=l1003 lab=VCMB}
C {lab_pin.sym} 20 450 0 0 {name=l1004 lab=VSS}
T {reset: CMC follows VCMB until the bias is up} -60 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 450 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 0 {name=l1005 lab=TOPP}
C {lab_pin.sym} 280 450 0 0 {name=l1006 lab=RST}
C {lab_pin.sym} 320 480 0 0 {name=l1007 lab=VCMB}
C {lab_pin.sym} 320 450 0 0 {name=l1008 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=l1009 lab=TOPN}
C {lab_pin.sym} 580 450 0 0 {name=l1010 lab=RST}
C {lab_pin.sym} 620 480 0 0 {name=l1011 lab=VCMB}
C {lab_pin.sym} 620 450 0 0 {name=l1012 lab=VSS}
T {reset: refresh tops at VCMB} 240 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MN12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 0 {name=l1013 lab=BOTP}
C {lab_pin.sym} -20 650 0 0 {name=l1014 lab=RST}
C {lab_pin.sym} 20 680 0 0 {name=l1015 lab=VOCM}
C {lab_pin.sym} 20 650 0 0 {name=l1016 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 650 0 0 {name=MP12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 620 0 0 {name=l1017 lab=VOCM}
C {lab_pin.sym} 100 650 0 0 {name=l1018 lab=RSTB}
C {lab_pin.sym} 140 680 0 0 {name=l1019 lab=BOTP}
C {lab_pin.sym} 140 650 0 0 {name=l1020 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 650 0 0 {name=MN13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 620 0 0 {name=l1021 lab=BOTN}
C {lab_pin.sym} 280 650 0 0 {name=l1022 lab=RST}
C {lab_pin.sym} 320 680 0 0 {name=l1023 lab=VOCM}
C {lab_pin.sym} 320 650 0 0 {name=l1024 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 650 0 0 {name=MP13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 620 0 0 {name=l1025 lab=VOCM}
C {lab_pin.sym} 400 650 0 0 {name=l1026 lab=RSTB}
C {lab_pin.sym} 440 680 0 0 {name=l1027 lab=BOTN}
C {lab_pin.sym} 440 650 0 0 {name=l1028 lab=VDD}
T {reset: refresh bottoms at VOCM, so every capacitor starts at its settled charge} -60 695 0 0 0.2 0.2 {}
