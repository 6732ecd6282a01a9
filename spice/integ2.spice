* Second integrator: OTA2 with its CMFB, CB in feedback, C4 from v1, C6 damping
.subckt integ2 VDD VSS V1P V1N OAP OAN V2P V2N SUMP SUMN CMC VOCM VICM
+ VBP VBPC VBNC VCMB P1E P1EB P1L P1LB P2E P2EB P2L P2LB RST RSTB

* AMPLIFIER
* OTA output and the network it drives are separate pins, as in integ1
xota VDD VSS SUMN SUMP OAP OAN CMC VBP VBPC VBNC ota
xcmfb VDD VSS V2P V2N CMC VOCM VCMB P1L P1LB P2L P2LB RST RSTB cmfb

* INTEGRATING CAPACITORS
xcbp SUMP V2P cap_cmim w=6.5u l=6.5u m=54
xcbn SUMN V2N cap_cmim w=6.5u l=6.5u m=54

* COUPLING BRANCH C4 FROM v1
* Samples v1 in phase 1 and delivers it in phase 2, a half-period delay. C4 above C6
* keeps v1 below v2 at 1 kHz and within 2.2% of it over the passband.
xc4p C4PB C4PA cap_cmim w=6.5u l=6.5u m=6
xc4n C4NB C4NA cap_cmim w=6.5u l=6.5u m=6
xs4pi C4PA V1P P1L P1LB VDD VSS tgate
xs4ni C4NA V1N P1L P1LB VDD VSS tgate
xs4pr C4PA VOCM P2L P2LB VDD VSS tgate
xs4nr C4NA VOCM P2L P2LB VDD VSS tgate
xg4pr C4PB VICM P1E P1EB VSS vgswitch
xg4nr C4NB VICM P1E P1EB VSS vgswitch
xg4ps C4PB SUMP P2E P2EB VSS vgswitch
xg4ns C4NB SUMN P2E P2EB VSS vgswitch

* DAMPING BRANCH C6
xc6p C6PB C6PA cap_cmim w=6.5u l=6.5u m=5
xc6n C6NB C6NA cap_cmim w=6.5u l=6.5u m=5
xs6pi C6PA V2P P2L P2LB VDD VSS tgate
xs6ni C6NA V2N P2L P2LB VDD VSS tgate
xs6pr C6PA VOCM P1L P1LB VDD VSS tgate
xs6nr C6NA VOCM P1L P1LB VDD VSS tgate
xg6ps C6PB SUMP P2E P2EB VSS vgswitch
xg6ns C6NB SUMN P2E P2EB VSS vgswitch
xg6pr C6PB VICM P1E P1EB VSS vgswitch
xg6nr C6NB VICM P1E P1EB VSS vgswitch

* OUTPUT RESET
xrstp V2P VOCM RST RSTB VDD VSS tgate
xrstn V2N VOCM RST RSTB VDD VSS tgate

.ends integ2
