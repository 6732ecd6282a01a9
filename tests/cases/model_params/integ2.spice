* second integrator as written by hand: unit counts in m=
.subckt integ2 VDD VSS V1P V1N OAP OAN V2P V2N SUMP SUMN CMC VOCM VICM
+ VBP VBPC VBNC VCMB P1E P1EB P1L P1LB P2E P2EB P2L P2LB RST RSTB
xcbp SUMP V2P cap_cmim w=6.5u l=6.5u m=7
xcbn SUMN V2N cap_cmim w=6.5u l=6.5u m=7
xc4p C4PB C4PA cap_cmim w=6.5u l=6.5u m=3
xc4n C4NB C4NA cap_cmim w=6.5u l=6.5u m=3
xc6p C6PB C6PA cap_cmim w=6.5u l=6.5u m=1
xc6n C6NB C6NA cap_cmim w=6.5u l=6.5u m=2
xota VDD VSS SUMN SUMP OAP OAN CMC VBP VBPC VBNC ota
.ends integ2
