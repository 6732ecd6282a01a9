# DEVICE TABLE
# name type w l drain gate source bulk; w in um is the whole device, split evenly over the
# places it takes in the rows below
set device_table {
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
    CMN5    n 0.3  0.13 BOTP  P2L   V1P   VSS
    CMP5    p 0.6  0.13 BOTP  P2LB  V1P   VDD
    CMN6    n 0.3  0.13 TOPP  P2L   CMC   VSS
    CMP6    p 0.6  0.13 TOPP  P2LB  CMC   VDD
    CMN7    n 0.3  0.13 BOTN  P2L   V1N   VSS
    CMP7    p 0.6  0.13 BOTN  P2LB  V1N   VDD
    CMN8    n 0.3  0.13 TOPN  P2L   CMC   VSS
    CMP8    p 0.6  0.13 TOPN  P2LB  CMC   VDD
    CMN9    n 0.3  0.13 CMC   RST   VCMB  VSS
    CMN10   n 0.3  0.13 TOPP  RST   VCMB  VSS
    CMN11   n 0.3  0.13 TOPN  RST   VCMB  VSS
    CMN12   n 0.3  0.13 BOTP  RST   VOCM  VSS
    CMP12   p 0.6  0.13 BOTP  RSTB  VOCM  VDD
    CMN13   n 0.3  0.13 BOTN  RST   VOCM  VSS
    CMP13   p 0.6  0.13 BOTN  RSTB  VOCM  VDD

    S1PIN   n 0.3  0.13 C1PA  P1L   INN   VSS
    S1PIP   p 3.6  0.13 INN   P1LB  C1PA  VDD
    S1NIN   n 0.3  0.13 C1NA  P1L   INP   VSS
    S1NIP   p 3.6  0.13 INP   P1LB  C1NA  VDD
    S1PRN   n 0.3  0.13 C1PA  P2L   VOCM  VSS
    S1PRP   p 3.6  0.13 VOCM  P2LB  C1PA  VDD
    S1NRN   n 0.3  0.13 C1NA  P2L   VOCM  VSS
    S1NRP   p 3.6  0.13 VOCM  P2LB  C1NA  VDD
    S5PIN   n 0.3  0.13 C5PA  P1L   V2P   VSS
    S5PIP   p 3.6  0.13 V2P   P1LB  C5PA  VDD
    S5NIN   n 0.3  0.13 C5NA  P1L   V2N   VSS
    S5NIP   p 3.6  0.13 V2N   P1LB  C5NA  VDD
    S5PRN   n 0.3  0.13 C5PA  P2L   VOCM  VSS
    S5PRP   p 3.6  0.13 VOCM  P2LB  C5PA  VDD
    S5NRN   n 0.3  0.13 C5NA  P2L   VOCM  VSS
    S5NRP   p 3.6  0.13 VOCM  P2LB  C5NA  VDD
    RSTPN   n 0.3  0.13 V1P   RST   VOCM  VSS
    RSTPP   p 3.6  0.13 VOCM  RSTB  V1P   VDD
    RSTNN   n 0.3  0.13 V1N   RST   VOCM  VSS
    RSTNP   p 3.6  0.13 VOCM  RSTB  V1N   VDD

    G1PS    n 0.35 0.13 C1PB  P1E   SUMP  VSS
    G1PSD   n 0.15 0.13 C1PB  P1EB  C1PB  VSS
    G1NS    n 0.35 0.13 C1NB  P1E   SUMN  VSS
    G1NSD   n 0.15 0.13 C1NB  P1EB  C1NB  VSS
    G1PR    n 0.35 0.13 C1PB  P2E   VICM  VSS
    G1PRD   n 0.15 0.13 C1PB  P2EB  C1PB  VSS
    G1NR    n 0.35 0.13 C1NB  P2E   VICM  VSS
    G1NRD   n 0.15 0.13 C1NB  P2EB  C1NB  VSS
    G5PS    n 0.35 0.13 C5PB  P1E   SUMP  VSS
    G5PSD   n 0.15 0.13 C5PB  P1EB  C5PB  VSS
    G5NS    n 0.35 0.13 C5NB  P1E   SUMN  VSS
    G5NSD   n 0.15 0.13 C5NB  P1EB  C5NB  VSS
    G5PR    n 0.35 0.13 C5PB  P2E   VICM  VSS
    G5PRD   n 0.15 0.13 C5PB  P2EB  C5PB  VSS
    G5NR    n 0.35 0.13 C5NB  P2E   VICM  VSS
    G5NRD   n 0.15 0.13 C5NB  P2EB  C5NB  VSS
}

# CAPACITORS
# unit 6.5 x 6.5 um cap_cmim; name top bottom
set unit_cap 6.5
set single_caps {
    CC1  OAP  OAN
    CC2  OAN  OAP
    CSP  CMC  V1P
    CSN  CMC  V1N
    CRP  TOPP BOTP
    CRN  TOPN BOTN
}
# integrating array: columns left to right, each CA column one net pair (9 units); the centre
# column (-) holds C1 and C5 of both sides, placed symmetrically about its middle unit
set array_rows 9
set ca_columns {CAP CAN CAN CAP CAP CAN - CAN CAP CAP CAN CAN CAP}
set ca_nets {CAP {SUMP V1P} CAN {SUMN V1N}}
set centre_columns {
    {C1P C1N C5P C5N DUMMY C5N C5P C1N C1P}
}
set uniform_gaps 1
set centre_nets {C1P {C1PB C1PA} C1N {C1NB C1NA} C5P {C5PB C5PA} C5N {C5NB C5NA} DUMMY {VSS VSS}}

# ROWS
# bottom to top; D:NAME is a dummy shaped like NAME with every terminal on the row's dummy net,
# T is a tap to the row's well or substrate, | starts a new well
set rows {
    {n VSS {T G1PS G1PSD G1NS G1NSD G1PR G1PRD G1NR G1NRD T G5PS G5PSD G5NS G5NSD G5PR G5PRD G5NR G5NRD T
            S1PIN S1NIN S1PRN S1NRN S5PIN S5NIN S5PRN S5NRN RSTPN RSTNN T
            CMN1 CMN2 CMN3 CMN4 CMN5 CMN6 CMN7 CMN8 T CMN9 CMN10 CMN11 CMN12 CMN13 T}}
    {p VDD {T S1PIP S1NIP S1PRP S1NRP S5PIP S5NIP S5PRP S5NRP RSTPP RSTNP T
            CMP1 CMP2 CMP3 CMP4 CMP5 CMP6 CMP7 CMP8 CMP12 CMP13 T}}
    {n VSS {T D:MS1 MS1 MS2 MS2 MS1 D:MS1 T D:MNC1 MNC1 MNC2 MNC2 MNC1 MNC1 MNC2 MNC2 MNC1 D:MNC1 T
            MRC MRS MBO1 MBD1 MBD2 MBO2 T}}
    {p VDD {T D:MT MT MT MT MT D:MT T D:MPS1 MPS1 MPS2 MPS2 MPS1 D:MPS1 T
            D:MPC1 MPC1 MPC2 MPC2 MPC1 MPC1 MPC2 MPC2 MPC1 D:MPC1 T MBT1 MBT2 T}}
    {p TAIL {T D:M1 M1 M2 M2 M1 M1 M2 M2 M1 D:M1 T | BTN T MBA1 MBR1 T | BTP T MBR2 MBA2 T}}
}

# SHIELDED NETS
# a VSS shield runs beside every track and trunk of these nets; any other net beside them would
# add to a capacitor or couple charge into a summing node
set shielded_nets {SUMP SUMN C1PA C1PB C1NA C1NB C5PA C5PB C5NA C5NB}

# PORTS
set ports {VDD VSS INP INN OAP OAN V1P V1N V2P V2N SUMP SUMN CMC VOCM VICM VBP VBPC VBNC VCMB
           P1E P1EB P1L P1LB P2E P2EB P2L P2LB RST RSTB}


# TRACK BALANCE
# extra track length in um for the lighter net of a pair, set from the extracted loads
set balance {OAN 15.3 TOPN 101.0 BOTP 167.2 SUMN 16.7 C1NB 10.6 C5NA 4.0 C5NB 6.6 V1N 19.9}

set cell_name integ1
source layout/integrator.tcl
