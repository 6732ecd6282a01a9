* zarbiq: fully differential switched-capacitor Butterworth low-pass biquad
.subckt zarbiq VDD VSS EN PHI1 PHI2 VOCM INP INN OUTP OUTN

xbias VDD VSS EN VBP VBPC VBNC VCMB VICM bias
xdriver VDD VSS EN VCMB PHI1 PHI2 P1E P1EB P1L P1LB P2E P2EB P2L P2LB RST RSTB driver

* Each OTA output pin is joined here to the network it drives
xinteg1 VDD VSS INP INN V1P V1N V1P V1N OUTP OUTN S1P S1N CMC1 VOCM VICM
+ VBP VBPC VBNC VCMB P1E P1EB P1L P1LB P2E P2EB P2L P2LB RST RSTB integ1
xinteg2 VDD VSS V1P V1N OUTP OUTN OUTP OUTN S2P S2N CMC2 VOCM VICM
+ VBP VBPC VBNC VCMB P1E P1EB P1L P1LB P2E P2EB P2L P2LB RST RSTB integ2

.ends zarbiq
