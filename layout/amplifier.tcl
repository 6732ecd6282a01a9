# OTA and CMFB devices, the same in both integrators; the CMFB senses the integrator's output
proc amplifier_devices {outp outn} {
    return [subst -nocommands -nobackslashes {
    MT      p 28   2    TAIL  VBP   VDD   VDD
    MPS1    p 17.6 4    YN    VBP   VDD   VDD
    MPS2    p 17.6 4    YP    VBP   VDD   VDD
    M1      p 20   1    XN    SUMN  TAIL  TAIL
    M2      p 20   1    XP    SUMP  TAIL  TAIL
    MPC1    p 24   1    OAN   VBPC  YN    VDD
    MPC2    p 24   1    OAP   VBPC  YP    VDD
    MNC1    n 20   1    OAN   GN    XN    VSS
    MNC2    n 20   1    OAP   GP    XP    VSS
    MS1     n 12.7 4    XN    CMC   VSS   VSS
    MS2     n 12.7 4    XP    CMC   VSS   VSS
    MRC     n 4    1    VDD   VBNC  XREF  VSS
    MRS     n 0.9  4    XREF  CMC   VSS   VSS
    MBT1    p 2    2    BTN   VBP   VDD   VDD
    MBA1    p 1    2    GN    XN    BTN   BTN
    MBR1    p 1    2    BDN   XREF  BTN   BTN
    MBO1    n 0.5  4    GN    BDN   VSS   VSS
    MBD1    n 0.5  4    BDN   BDN   VSS   VSS
    MBT2    p 2    2    BTP   VBP   VDD   VDD
    MBA2    p 1    2    GP    XP    BTP   BTP
    MBR2    p 1    2    BDP   XREF  BTP   BTP
    MBO2    n 0.5  4    GP    BDP   VSS   VSS
    MBD2    n 0.5  4    BDP   BDP   VSS   VSS

    CMN1    n 0.3  0.13 BOTP  P1L   VOCM  VSS
    CMP1    p 0.6  0.13 BOTP  P1LB  VOCM  VDD
    CMN2    n 0.3  0.13 TOPP  P1L   VCMB  VSS
    CMP2    p 0.6  0.13 TOPP  P1LB  VCMB  VDD
    CMN3    n 0.3  0.13 BOTN  P1L   VOCM  VSS
    CMP3    p 0.6  0.13 BOTN  P1LB  VOCM  VDD
    CMN4    n 0.3  0.13 TOPN  P1L   VCMB  VSS
    CMP4    p 0.6  0.13 TOPN  P1LB  VCMB  VDD
    CMN5    n 0.3  0.13 BOTP  P2L   $outp  VSS
    CMP5    p 0.6  0.13 BOTP  P2LB  $outp  VDD
    CMN6    n 0.3  0.13 TOPP  P2L   CMC   VSS
    CMP6    p 0.6  0.13 TOPP  P2LB  CMC   VDD
    CMN7    n 0.3  0.13 BOTN  P2L   $outn  VSS
    CMP7    p 0.6  0.13 BOTN  P2LB  $outn  VDD
    CMN8    n 0.3  0.13 TOPN  P2L   CMC   VSS
    CMP8    p 0.6  0.13 TOPN  P2LB  CMC   VDD
    CMN9    n 0.3  0.13 CMC   RST   VCMB  VSS
    CMN10   n 0.3  0.13 TOPP  RST   VCMB  VSS
    CMN11   n 0.3  0.13 TOPN  RST   VCMB  VSS
    CMN12   n 0.3  0.13 BOTP  RST   VOCM  VSS
    CMP12   p 0.6  0.13 BOTP  RSTB  VOCM  VDD
    CMN13   n 0.3  0.13 BOTN  RST   VOCM  VSS
    CMP13   p 0.6  0.13 BOTN  RSTB  VOCM  VDD
    }]
}
