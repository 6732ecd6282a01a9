* typed in: one capacitance is not a number
.subckt cell VSS SUMP SUMN OAP OAN
C0 SUMP VSS 100f
C1 SUMN VSS 1O0f
C2 OAP VSS 50f
C3 OAN VSS 50f
.ends
