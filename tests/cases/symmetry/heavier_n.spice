* typed in: SUMP 100 fF against SUMN 105 fF, OAP 50 fF against OAN 55 fF
.subckt cell VSS SUMP SUMN OAP OAN
C0 SUMP VSS 100f
C1 SUMN VSS 105f
C2 OAP VSS 50f
C3 OAN VSS 55f
.ends
