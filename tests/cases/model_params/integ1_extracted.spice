* first integrator typed in as an extraction writes it: one line a unit, dummies on VSS
.subckt integ1 VDD VSS INP INN OAP OAN V1P V1N V2P V2N SUMP SUMN CMC VOCM VICM
+ VBP VBPC VBNC VCMB P1E P1EB P1L P1LB P2E P2EB P2L P2LB RST RSTB
X1 VSS VSS cap_cmim l=6.5u w=6.5u
X2 SUMP V1P cap_cmim l=6.5u w=6.5u
X3 V1P SUMP cap_cmim l=6.5u w=6.5u
X4 SUMN V1N cap_cmim l=6.5u w=6.5u
X5 sumn v1n cap_cmim l=6.5u w=6.5u
X6 SUMP V1P cap_cmim l=6.5u
+ w=6.5u
X7 SUMN V1N cap_cmim l=6.5u w=6.5u
X8 c1pb c1pa cap_cmim l=6.5u w=6.5u
X9 c1pb c1pa cap_cmim l=6.5u w=6.5u
X10 c1nb c1na cap_cmim l=6.5u w=6.5u
X11 c1nb c1na cap_cmim l=6.5u w=6.5u
X12 c5pb c5pa cap_cmim l=6.5u w=6.5u
X13 c5pb c5pa cap_cmim l=6.5u w=6.5u
X14 c5nb c5na cap_cmim l=6.5u w=6.5u
X15 c5nb c5na cap_cmim l=6.5u w=6.5u
X16 xcmfb_topp xcmfb_botp cap_cmim l=6.5u w=6.5u
X17 OAP OAN cap_cmim l=6.5u w=6.5u
X18 CMC V1P cap_cmim l=6.5u w=6.5u
XM1 SUMP P1E c1pb VSS sg13_lv_nmos l=0.13u w=0.35u
.ends
