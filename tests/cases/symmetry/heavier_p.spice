* typed in: SUMP 110 fF against SUMN 100 fF, OAP 50 fF against OAN 52.5 fF
.subckt cell VSS SUMP SUMN OAP OAN
C0 SUMP VSS 110f
C1 SUMN VSS 100f
C2 OAP VSS 50f
C3 OAN VSS 52.5f
.ends
