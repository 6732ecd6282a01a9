* typed in: OAP 50 fF, OAN 50 fF, V1P 102 fF, V1N 102 fF; joined, OAP+V1P 132 fF and OAN+V1N 152 fF,
* because 10 fF lies between OAP and V1P and only a 2 fF cross coupling between the two sides
.subckt cell VSS OAP OAN V1P V1N
C0 OAP VSS 40f
C1 OAP V1P 10f
C2 V1P VSS 90f
C3 OAN VSS 48f
C4 OAN V1P 2f
C5 V1N VSS 102f
.ends
