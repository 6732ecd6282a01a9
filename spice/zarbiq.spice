* zarbiq: fully differential switched-capacitor Butterworth low-pass biquad
.subckt zarbiq VDD VSS EN PHI1 PHI2 VOCM INP INN OUTP OUTN

xbias VDD VSS EN VBP VBPC VBNC VCMB VICM bias
xdriver VDD VSS EN VCMB PHI1 PHI2 P1E P1EB P1L P1LB P2E P2EB P2L P2LB RST RSTB driver

* Each OTA output pin is joined here to the network it drives
xinteg1 VDD VSS INP INN V1P V1N V1P V1N OUTP OUTN S1P S1N CMC1 VOCM VICM
+ VBP VBPC VBNC VCMB P1E P1EB P1L P1LB P2E P2EB P2L P2LB RST RSTB integ1
xinteg2 VDD VSS V1P V1N OUTP OUTN OUTP OUTN S2P S2N CMC2 VOCM VICM
+ VBP VBPC VBNC VCMB P1E P1EB P1L P1LB P2E P2EB P2L P2LB RST RSTB integ2

* WIRE LOADS
* phase lines run the length of both switch banks, about 300 um of Metal2 each
xwp1e P1E VSS cparasitic c=25f
xwp1eb P1EB VSS cparasitic c=25f
xwp1l P1L VSS cparasitic c=25f
xwp1lb P1LB VSS cparasitic c=25f
xwp2e P2E VSS cparasitic c=25f
xwp2eb P2EB VSS cparasitic c=25f
xwp2l P2L VSS cparasitic c=25f
xwp2lb P2LB VSS cparasitic c=25f
xwvicm VICM VSS cparasitic c=30f
.ends zarbiq
