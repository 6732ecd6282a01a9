* typed in for the top_loads tests, in the form of Magic's extraction of the wiring cell
.subckt zarbiq_wiring
C0 V1P VSS 30f
C1 V1P V1N 10f
C2 P1E VSS 40f
C3 P1E EN 2f
C4 VDD VICM 5f
C5 V1N VSS 30f
C6 OUTP VSS 60f
C7 OUTN VSS 60f
.ends
