* typed in: OAN is not in the cell
.subckt cell VSS SUMP SUMN OAP
C0 SUMP VSS 100f
C1 SUMN VSS 100f
C2 OAP VSS 50f
.ends
