# DEVICE TABLE
# name type w l drain gate source bulk; w in um is the whole device, split evenly over the
# places it takes in the rows below
source layout/amplifier.tcl
set device_table [concat [amplifier_devices V2P V2N] {
    S4PIN   n 0.3  0.13 C4PA  P1L   V1P   VSS
    S4PIP   p 3.6  0.13 V1P   P1LB  C4PA  VDD
    S4NIN   n 0.3  0.13 C4NA  P1L   V1N   VSS
    S4NIP   p 3.6  0.13 V1N   P1LB  C4NA  VDD
    S4PRN   n 0.3  0.13 C4PA  P2L   VOCM  VSS
    S4PRP   p 3.6  0.13 VOCM  P2LB  C4PA  VDD
    S4NRN   n 0.3  0.13 C4NA  P2L   VOCM  VSS
    S4NRP   p 3.6  0.13 VOCM  P2LB  C4NA  VDD
    S6PIN   n 0.3  0.13 C6PA  P2L   V2P   VSS
    S6PIP   p 3.6  0.13 V2P   P2LB  C6PA  VDD
    S6NIN   n 0.3  0.13 C6NA  P2L   V2N   VSS
    S6NIP   p 3.6  0.13 V2N   P2LB  C6NA  VDD
    S6PRN   n 0.3  0.13 C6PA  P1L   VOCM  VSS
    S6PRP   p 3.6  0.13 VOCM  P1LB  C6PA  VDD
    S6NRN   n 0.3  0.13 C6NA  P1L   VOCM  VSS
    S6NRP   p 3.6  0.13 VOCM  P1LB  C6NA  VDD
    RSTPN   n 0.3  0.13 V2P   RST   VOCM  VSS
    RSTPP   p 3.6  0.13 VOCM  RSTB  V2P   VDD
    RSTNN   n 0.3  0.13 V2N   RST   VOCM  VSS
    RSTNP   p 3.6  0.13 VOCM  RSTB  V2N   VDD

    G4PS    n 0.35 0.13 C4PB  P2E   SUMP  VSS
    G4PSD   n 0.15 0.13 C4PB  P2EB  C4PB  VSS
    G4NS    n 0.35 0.13 C4NB  P2E   SUMN  VSS
    G4NSD   n 0.15 0.13 C4NB  P2EB  C4NB  VSS
    G4PR    n 0.35 0.13 C4PB  P1E   VICM  VSS
    G4PRD   n 0.15 0.13 C4PB  P1EB  C4PB  VSS
    G4NR    n 0.35 0.13 C4NB  P1E   VICM  VSS
    G4NRD   n 0.15 0.13 C4NB  P1EB  C4NB  VSS
    G6PS    n 0.35 0.13 C6PB  P2E   SUMP  VSS
    G6PSD   n 0.15 0.13 C6PB  P2EB  C6PB  VSS
    G6NS    n 0.35 0.13 C6NB  P2E   SUMN  VSS
    G6NSD   n 0.15 0.13 C6NB  P2EB  C6NB  VSS
    G6PR    n 0.35 0.13 C6PB  P1E   VICM  VSS
    G6PRD   n 0.15 0.13 C6PB  P1EB  C6PB  VSS
    G6NR    n 0.35 0.13 C6NB  P1E   VICM  VSS
    G6NRD   n 0.15 0.13 C6NB  P1EB  C6NB  VSS
}]

# CAPACITORS
# unit 6.5 x 6.5 um cap_cmim; name top bottom
set unit_cap 6.5
# three to a row, lower row first. Each upper line runs 1 um beside a lower line for its whole
# height, so the order puts OAN beside V2N and OAP beside V2P, the same on both sides, because
# the top level joins each pair into one net and a coupling inside one net drops out.
set single_caps {
    CC1  OAP  OAN
    CC2  OAN  OAP
    CRP  TOPP BOTP
    CSN  CMC  V2N
    CSP  CMC  V2P
    CRN  TOPN BOTN
}
# integrating array: columns left to right, each CB column one net pair (9 units); the three
# centre columns (-) hold C4 and C6 of both sides and five dummies, the outer two alike, so
# that every net's units share the array's centre
set array_rows 9
set ca_columns {CBP CBN CBP - CBN CBP CBN - CBN CBP CBN - CBP CBN CBP}
set ca_nets {CBP {SUMP V2P} CBN {SUMN V2N}}
set centre_columns {
    {C4P C4N C6N C6P DUMMY C6N C6P C4N C4P}
    {DUMMY C4P C6P C4N DUMMY C4N C6N C4P DUMMY}
    {C4P C4N C6N C6P DUMMY C6N C6P C4N C4P}
}
set centre_nets {C4P {C4PB C4PA} C4N {C4NB C4NA} C6P {C6PB C6PA} C6N {C6NB C6NA} DUMMY {VSS VSS}}
set uniform_gaps 1

# ROWS
# bottom to top; D:NAME is a dummy shaped like NAME with every terminal on the row's dummy net,
# T is a tap to the row's well or substrate, | starts a new well
set rows {
    {n VSS {T S4PIN S4NIN S4PRN S4NRN S6PIN S6NIN S6PRN S6NRN RSTPN RSTNN T
            CMN1 CMN2 CMN3 CMN4 CMN5 CMN6 CMN7 CMN8 T CMN9 CMN10 CMN11 CMN12 CMN13 T}}
    {p VDD {T S4PIP S4NIP S4PRP S4NRP S6PIP S6NIP S6PRP S6NRP RSTPP RSTNP T
            CMP1 CMP2 CMP3 CMP4 CMP5 CMP6 CMP7 CMP8 CMP12 CMP13 T}}
    {n VSS {T D:MS1 MS1 MS2 MS2 MS1 D:MS1 T D:MNC1 MNC1 MNC2 MNC2 MNC1 MNC1 MNC2 MNC2 MNC1 D:MNC1 T
            MRC MRS MBO1 MBD1 MBD2 MBO2 T}}
    {p VDD {T D:MT MT MT MT MT D:MT T D:MPS1 MPS1 MPS2 MPS2 MPS1 D:MPS1 T
            D:MPC1 MPC1 MPC2 MPC2 MPC1 MPC1 MPC2 MPC2 MPC1 D:MPC1 T MBT1 MBT2 T}}
    {p TAIL {T D:M1 M1 M2 M2 M1 M1 M2 M2 M1 D:M1 T | BTN T MBA1 MBR1 T | BTP T MBR2 MBA2 T}}
    {n VSS {T G4PS G4PSD G4NS G4NSD G4PR G4PRD G4NR G4NRD T G6PS G6PSD G6NS G6NSD G6PR G6PRD G6NR G6NRD T}}
}

# SHIELDED NETS
# a VSS shield runs beside every track and trunk of these nets; any other net beside them would
# add to a capacitor or couple charge into a summing node. The A plates are driven from V1, V2
# or VOCM in both phases, so they go unshielded.
set shielded_nets {SUMP SUMN C4PB C4NB C6PB C6NB}

# in phase 2 each B plate is switched onto its summing node, and in phase 1 every B plate sits
# on VICM, so a group's lanes and tracks run side by side; the A plates of one side likewise
set shield_groups {{SUMP C4PB C6PB} {SUMN C4NB C6NB} {C4PA C6PA} {C4NA C6NA}}

# wider than integ1's, so the shields stand off the summing-node tracks
set track_pitch 1.4
set trunk_pitch 1.4

# PORTS
set ports {VDD VSS V1P V1N OAP OAN V2P V2N SUMP SUMN CMC VOCM VICM VBP VBPC VBNC VCMB
           P1E P1EB P1L P1LB P2E P2EB P2L P2LB RST RSTB}


# TRACK BALANCE
# extra track length in um for the lighter net of a pair, set from the extracted loads
set balance {OAN 50.9 BOTP 97.9 C4PA 39.8 C4NB 6.8 C6NB 16.4 C6PA 3.8 SUMP 5.4 TOPP 21.0}

set cell_name integ2
source layout/integrator.tcl
