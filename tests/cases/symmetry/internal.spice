* typed in: OAP and V1P load nothing but each other
.subckt cell VSS OAP OAN V1P V1N
C0 OAP V1P 10f
C1 OAN VSS 10f
C2 V1N VSS 10f
.ends
