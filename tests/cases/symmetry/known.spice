* typed in: SUMP 100 fF and SUMN 102 fF, OAP and OAN 50 fF each
.subckt cell VDD VSS SUMP SUMN OAP OAN
X0 OAP SUMN VDD VSS sg13_lv_nmos w=1u l=1u
X1 OAN SUMP VDD VSS sg13_lv_nmos w=1u l=1u
C0 SUMP VSS 60f
C1 SUMP OAP
+ 40f
C2 SUMN VSS 62e-15
C3 SUMN OAN 0.04p
C4 OAP VSS 1e-14
C5 OAN VSS 10f
.ends
