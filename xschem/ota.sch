v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -480 0 0 {name=p5 lab=OUTP}
C {opin.sym} -400 -450 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=CMC}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=VBP}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=VBPC}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=VBNC}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MT l=2u w=28u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VDD}
T {tail: 7 x VBP reference, 1.8 uA at tt} -60 -355 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MPS1 l=4u w=17.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -400 0 0 {name=l10 lab=VBP}
C {lab_pin.sym} 320 -370 0 0 {name=l11 lab=YN}
C {lab_pin.sym} 320 -400 0 0 {name=l12 lab=VDD}
T {source: single long device, saturated down to VOCM + 0.22 V at 1.14 V and 125 C} 240 -355 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MPS2 l=4u w=17.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l18 lab=VBP}
C {lab_pin.sym} 620 -370 0 0 {name=l19 lab=YP}
C {lab_pin.sym} 620 -400 0 0 {name=l20 lab=VDD}
T {source: as MPS1} 540 -355 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} -20 -200 0 0 {name=l22 lab=INP}
C {lab_pin.sym} 20 -170 0 0 {name=l23 lab=XN}
C {lab_pin.sym} 20 -200 0 0 {name=l24 lab=TAIL}
T {input: 20 um2 for offset and flicker noise, well on TAIL} -60 -155 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M2 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 280 -200 0 0 {name=l26 lab=INN}
C {lab_pin.sym} 320 -170 0 0 {name=l27 lab=XP}
C {lab_pin.sym} 320 -200 0 0 {name=l28 lab=TAIL}
T {input: as M1} 240 -155 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPC1 l=1u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l29 lab=YN}
C {lab_pin.sym} 580 -200 0 0 {name=l30 lab=VBPC}
C {lab_pin.sym} 620 -170 0 0 {name=l31 lab=OUTN}
C {lab_pin.sym} 620 -200 0 0 {name=l32 lab=VDD}
T {cascode: wide for weak inversion, same density as the VBPC diode} 540 -155 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MPC2 l=1u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l33 lab=YP}
C {lab_pin.sym} 880 -200 0 0 {name=l34 lab=VBPC}
C {lab_pin.sym} 920 -170 0 0 {name=l35 lab=OUTP}
C {lab_pin.sym} 920 -200 0 0 {name=l36 lab=VDD}
T {cascode: as MPC1} 840 -155 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNC1 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l37 lab=OUTN}
C {lab_pin.sym} -20 0 0 0 {name=l38 lab=GN}
C {lab_pin.sym} 20 30 0 0 {name=l39 lab=XN}
C {lab_pin.sym} 20 0 0 0 {name=l40 lab=VSS}
T {cascode: wide for weak inversion, vdsat near 4 kT/q} -60 45 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNC2 l=1u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l41 lab=OUTP}
C {lab_pin.sym} 280 0 0 0 {name=l42 lab=GP}
C {lab_pin.sym} 320 30 0 0 {name=l43 lab=XP}
C {lab_pin.sym} 320 0 0 0 {name=l44 lab=VSS}
T {cascode: as MNC1} 240 45 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MS1 l=4u w=12.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l45 lab=XN}
C {lab_pin.sym} -20 200 0 0 {name=l46 lab=CMC}
C {lab_pin.sym} 20 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l48 lab=VSS}
T {sink: single device, W/L puts CMC on VCMB, L as in the VCMB diode} -60 245 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MS2 l=4u w=12.7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l53 lab=XP}
C {lab_pin.sym} 280 200 0 0 {name=l54 lab=CMC}
C {lab_pin.sym} 320 230 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l56 lab=VSS}
T {sink: as MS1} 240 245 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MRC l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l62 lab=VBNC}
C {lab_pin.sym} 620 30 0 0 {name=l63 lab=XREF}
C {lab_pin.sym} 620 0 0 0 {name=l64 lab=VSS}
T {replica cascode: sets XREF about 30 mV above the sink's vdsat} 540 45 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MRS l=4u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l65 lab=XREF}
C {lab_pin.sym} 580 200 0 0 {name=l66 lab=CMC}
C {lab_pin.sym} 620 230 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l68 lab=VSS}
T {replica sink: about 0.1 uA at tt} 540 245 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -600 0 0 {name=MBT1 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -630 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1180 -600 0 0 {name=l70 lab=VBP}
C {lab_pin.sym} 1220 -570 0 0 {name=l71 lab=BTN}
C {lab_pin.sym} 1220 -600 0 0 {name=l72 lab=VDD}
T {booster tail: 0.27 uA at tt} 1140 -555 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=MBA1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l73 lab=BTN}
C {lab_pin.sym} 1180 -400 0 0 {name=l74 lab=XN}
C {lab_pin.sym} 1220 -370 0 0 {name=l75 lab=GN}
C {lab_pin.sym} 1220 -400 0 0 {name=l76 lab=BTN}
T {booster pair: narrow, so BTN leaves room above GN} 1140 -355 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -400 0 0 {name=MBR1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 0 {name=l77 lab=BTN}
C {lab_pin.sym} 1480 -400 0 0 {name=l78 lab=XREF}
C {lab_pin.sym} 1520 -370 0 0 {name=l79 lab=BDN}
C {lab_pin.sym} 1520 -400 0 0 {name=l80 lab=BTN}
T {booster pair: as MBA1} 1440 -355 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MBO1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l81 lab=GN}
C {lab_pin.sym} 1180 -200 0 0 {name=l82 lab=BDN}
C {lab_pin.sym} 1220 -170 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 -200 0 0 {name=l84 lab=VSS}
T {booster mirror: long for gain at 125 C} 1140 -155 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -200 0 0 {name=MBD1 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 0 {name=l85 lab=BDN}
C {lab_pin.sym} 1480 -200 0 0 {name=l86 lab=BDN}
C {lab_pin.sym} 1520 -170 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 -200 0 0 {name=l88 lab=VSS}
T {booster mirror: as MBO1} 1440 -155 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=MBT2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -630 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1780 -600 0 0 {name=l90 lab=VBP}
C {lab_pin.sym} 1820 -570 0 0 {name=l91 lab=BTP}
C {lab_pin.sym} 1820 -600 0 0 {name=l92 lab=VDD}
T {booster tail: as MBT1} 1740 -555 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MBA2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l93 lab=BTP}
C {lab_pin.sym} 1780 -400 0 0 {name=l94 lab=XP}
C {lab_pin.sym} 1820 -370 0 0 {name=l95 lab=GP}
C {lab_pin.sym} 1820 -400 0 0 {name=l96 lab=BTP}
T {booster pair: as MBA1} 1740 -355 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -400 0 0 {name=MBR2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 0 {name=l97 lab=BTP}
C {lab_pin.sym} 2080 -400 0 0 {name=l98 lab=XREF}
C {lab_pin.sym} 2120 -370 0 0 {name=l99 lab=BDP}
C {lab_pin.sym} 2120 -400 0 0 {name=l100 lab=BTP}
T {booster pair: as MBA1} 2040 -355 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MBO2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l101 lab=GP}
C {lab_pin.sym} 1780 -200 0 0 {name=l102 lab=BDP}
C {lab_pin.sym} 1820 -170 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 1820 -200 0 0 {name=l104 lab=VSS}
T {booster mirror: as MBO1} 1740 -155 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -200 0 0 {name=MBD2 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 0 {name=l105 lab=BDP}
C {lab_pin.sym} 2080 -200 0 0 {name=l106 lab=BDP}
C {lab_pin.sym} 2120 -170 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 2120 -200 0 0 {name=l108 lab=VSS}
T {booster mirror: as MBO1} 2040 -155 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=CC1 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l109 lab=OUTP}
C {lab_pin.sym} 900 230 0 0 {name=l110 lab=OUTN}
T {compensation: one unit across the outputs} 840 245 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1200 200 0 0 {name=CC2 model=cap_cmim w=6.5e-6 l=6.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l111 lab=OUTN}
C {lab_pin.sym} 1200 230 0 0 {name=l112 lab=OUTP}
T {compensation: as CC1, plates swapped for symmetry} 1140 245 0 0 0.2 0.2 {}
