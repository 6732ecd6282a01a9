* First integrator: OTA1 with its CMFB, CA in feedback, C1 from the input, C5 from v2
.subckt integ1 VDD VSS INP INN OAP OAN V1P V1N V2P V2N SUMP SUMN CMC VOCM VICM
+ VBP VBPC VBNC VCMB P1E P1EB P1L P1LB P2E P2EB P2L P2LB RST RSTB

* AMPLIFIER
* OUTP - OUTN = A (INP - INN), so the P-side summing node is the inverting input.
* The OTA output (OAP, OAN) and the network it drives (V1P, V1N) are separate pins,
* joined by the level above, so a bench can break the loop between them.
xota VDD VSS SUMN SUMP OAP OAN CMC VBP VBPC VBNC ota
xcmfb VDD VSS V1P V1N CMC VOCM VCMB P1L P1LB P2L P2LB RST RSTB cmfb

* INTEGRATING CAPACITORS
* 54 units of 6.5 x 6.5 um (about 64 fF each); top plate on the summing node
xcap SUMP V1P cap_cmim w=6.5u l=6.5u m=54
xcan SUMN V1N cap_cmim w=6.5u l=6.5u m=54

* INPUT BRANCH C1
* The input is crossed (INN feeds the P side) so the filter is non-inverting at DC
xc1p C1PB C1PA cap_cmim w=6.5u l=6.5u m=2
xc1n C1NB C1NA cap_cmim w=6.5u l=6.5u m=2
xs1pi C1PA INN P1L P1LB VDD VSS tgate
xs1ni C1NA INP P1L P1LB VDD VSS tgate
xs1pr C1PA VOCM P2L P2LB VDD VSS tgate
xs1nr C1NA VOCM P2L P2LB VDD VSS tgate
xg1ps C1PB SUMP P1E P1EB VSS vgswitch
xg1ns C1NB SUMN P1E P1EB VSS vgswitch
xg1pr C1PB VICM P2E P2EB VSS vgswitch
xg1nr C1NB VICM P2E P2EB VSS vgswitch

* FEEDBACK BRANCH C5 FROM v2
xc5p C5PB C5PA cap_cmim w=6.5u l=6.5u m=2
xc5n C5NB C5NA cap_cmim w=6.5u l=6.5u m=2
xs5pi C5PA V2P P1L P1LB VDD VSS tgate
xs5ni C5NA V2N P1L P1LB VDD VSS tgate
xs5pr C5PA VOCM P2L P2LB VDD VSS tgate
xs5nr C5NA VOCM P2L P2LB VDD VSS tgate
xg5ps C5PB SUMP P1E P1EB VSS vgswitch
xg5ns C5NB SUMN P1E P1EB VSS vgswitch
xg5pr C5PB VICM P2E P2EB VSS vgswitch
xg5nr C5NB VICM P2E P2EB VSS vgswitch

* OUTPUT RESET
* Holds the outputs at VOCM while EN is low, so that CA starts charged to VOCM - VICM
xrstp V1P VOCM RST RSTB VDD VSS tgate
xrstn V1N VOCM RST RSTB VDD VSS tgate

.ends integ1
