* typed in for the top_loads tests, in the form of signoff's cells.spice
.subckt integ1 VDD VSS OAP OAN V1P V1N V2P V2N
C1 OAP VSS 20f
C2 V1P VSS 30f
C3 OAN VSS 20f
C4 V1N VSS 30f
C5 V2P VSS 5f
C6 V2N VSS 5f
.ends integ1
.subckt integ2 VDD VSS V1P V1N OAP OAN V2P V2N
C1 V1P VSS 10f
C2 V1N VSS 10f
C3 OAP VSS 15f
C4 OAN VSS 15f
C5 V2P VSS 40f
C6 V2N VSS 40f
.ends integ2
.subckt zarbiq VDD VSS OUTP OUTN
C1 V1P VSS 100f
C2 V1N VSS 95f
C3 OUTP VSS 120f
C4 OUTN VSS 120f
.ends zarbiq
