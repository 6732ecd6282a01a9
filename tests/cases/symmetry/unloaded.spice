* typed in: OAN is on a device but carries no capacitance
.subckt cell VDD VSS SUMP SUMN OAP OAN
X0 OAN SUMP VDD VSS sg13_lv_nmos w=1u l=1u
C0 SUMP VSS 100f
C1 SUMN VSS 100f
C2 OAP VSS 50f
.ends
