# DEVICE TABLE
# name type w l drain gate source bulk; w in um is the whole device, split evenly over the
# places it takes in the rows below
source layout/amplifier.tcl
set device_table [concat [amplifier_devices V1P V1N] {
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
}]

# CAPACITORS
# unit 6.5 x 6.5 um cap_cmim; name top bottom
set unit_cap 6.5
# three to a row, lower row first. Each upper line runs 1 um beside a lower line for its whole
# height, so the order puts OAN beside V1N and OAP beside V1P, the same on both sides, because
# the top level joins each pair into one net and a coupling inside one net drops out.
set single_caps {
    CC1  OAP  OAN
    CC2  OAN  OAP
    CRP  TOPP BOTP
    CSN  CMC  V1N
    CSP  CMC  V1P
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
# T is a tap to the row's well or substrate, | starts a new well, @X moves on to X um.
# The virtual-ground switches have the top row to themselves, under the centre column, so
# the summing-side plates of C1 and C5 reach them in a few um. Whatever those plates carry
# beside C1 and C5 takes OTA1's offset onto CA each period, as C1 and C5 do. Each plate's
# four devices stand in the order that puts the trunks of P1E, P2E, VICM, P2EB and P1EB side
# by side in that order: the top level runs them up the cell from its channel, and there the
# two lines of each early pair, which switch against each other, must not be neighbours, while
# P2E and P2EB on either side of VICM cancel their kicks on it. The lowest row starts 30 um
# in, which keeps the trunks of the input, v1 and v2, and with them the top level's drops to
# those pins, apart.
set rows {
    {n VSS {@30 T S1PIN S1NIN S1PRN S1NRN S5PIN S5NIN S5PRN S5NRN RSTPN RSTNN T
            CMN1 CMN2 CMN3 CMN4 CMN5 CMN6 CMN7 CMN8 T CMN9 CMN10 CMN11 CMN12 CMN13 T}}
    {p VDD {T S1PIP S1NIP S1PRP S1NRP S5PIP S5NIP S5PRP S5NRP RSTPP RSTNP T
            CMP1 CMP2 CMP3 CMP4 CMP5 CMP6 CMP7 CMP8 CMP12 CMP13 T}}
    {n VSS {T D:MS1 MS1 MS2 MS2 MS1 D:MS1 T D:MNC1 MNC1 MNC2 MNC2 MNC1 MNC1 MNC2 MNC2 MNC1 D:MNC1 T
            MRC MRS MBO1 MBD1 MBD2 MBO2 T}}
    {p VDD {T D:MT MT MT MT MT D:MT T D:MPS1 MPS1 MPS2 MPS2 MPS1 D:MPS1 T
            D:MPC1 MPC1 MPC2 MPC2 MPC1 MPC1 MPC2 MPC2 MPC1 D:MPC1 T MBT1 MBT2 T}}
    {p TAIL {T D:M1 M1 M2 M2 M1 M1 M2 M2 M1 D:M1 T | BTN T MBA1 MBR1 T | BTP T MBR2 MBA2 T}}
    {n VSS {@75 T G1PS G1PR G1PRD G1PSD G1NS G1NR G1NRD G1NSD T G5PS G5PR G5PRD G5PSD G5NS G5NR G5NRD G5NSD T}}
}

# SHIELDED NETS
# a VSS shield runs beside every track and trunk of these nets; any other net beside them would
# add to a capacitor or couple charge into a summing node
set shielded_nets {SUMP SUMN C1PA C1PB C1NA C1NB C5PA C5PB C5NA C5NB}

# the summing-side plates of one side sit on VICM in phase 2 and on their summing node in
# phase 1, so they run side by side; the far plates of one side likewise
set shield_groups {{C1PB C5PB} {C1NB C5NB} {C1PA C5PA} {C1NA C5NA}}

# PORTS
set ports {VDD VSS INP INN OAP OAN V1P V1N V2P V2N SUMP SUMN CMC VOCM VICM VBP VBPC VBNC VCMB
           P1E P1EB P1L P1LB P2E P2EB P2L P2LB RST RSTB}


# TRACK BALANCE
# extra track length in um for the lighter net of a pair, set from the extracted loads
set balance {SUMP 14.9 OAN 20.5 V1P 77.7 C1PA 7.3 C1NB 8.0 C5NA 0.9 C5NB 4.6 TOPN 72.2 BOTP 140.4}

set cell_name integ1
source layout/integrator.tcl
