"""Types out xschem/bias.sch from the sizes below."""
import os

from schlib import Sheet

R_CORE_L = "425u"
R_ICM_L = "725u"
R_HIGH_L = "127u"

sheet = Sheet(columns=6)
for kind, name in [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "EN"), ("opin", "VBP"), ("opin", "VBPC"),
                   ("opin", "VBNC"), ("opin", "VCMB"), ("opin", "VICM")]:
    sheet.pin(kind, name)

# BETA MULTIPLIER
sheet.pmos("M1", "4u", "2u", "VBP", "VBP", "VDD", "VDD", "VBP reference diode, 0.27 uA at tt")
sheet.pmos("M2", "4u", "2u", "VCMB", "VBP", "VDD", "VDD", "1:1 mirror of M1")
sheet.nmos("M3", "3u", "4u", "VCMB", "VCMB", "VSS", "VSS", "VCMB reference diode, density of the OTA sinks")
sheet.nmos("M4", "12u", "4u", "VBP", "VCMB", "deg", "VSS", "K=4 against M3, 4 fingers", ng=4)
sheet.res("rppd", "R1", "0.5u", R_CORE_L, "deg", "VSS", "VSS",
          "rppd sets 0.27 uA; rsil would flatten the PTAT rise but needs some 20000 squares")

# CASCODE REFERENCES
sheet.pmos("M5", "0.55u", "2u", "VBPC", "VBPC", "VDD", "VDD", "VBPC diode: MPS Vds 0.1 V cold, 0.19 V hot")
sheet.nmos("M6", "2.52u", "4u", "VBPC", "VCMB", "VSS", "VSS", "W=2.52u: I0 at its higher Vds")
sheet.pmos("M7", "4u", "2u", "VBNC", "VBP", "VDD", "VDD", "1:1 mirror of M1")
sheet.nmos("M8", "1u", "4u", "VBNC", "VBNC", "VSS", "VSS", "VBNC diode: 1u/4u keeps XREF within 10 mV from ss to ff")

# INPUT COMMON MODE
sheet.pmos("M9", "4u", "2u", "VICM", "VBP", "VDD", "VDD", "1:1 mirror of M1, PTAT")
sheet.res("rppd", "R2", "0.5u", R_ICM_L, "VICM", "icm_x", "VSS",
          "R2/R1 sets the PTAT half of VICM")
sheet.res("rhigh", "R3", "0.5u", R_HIGH_L, "icm_x", "VSS", "VSS",
          "rhigh TC flattens VICM to 0.15-0.3 V")
sheet.cmim("C1", "30u", "30u", "VICM", "VSS", "1.35 pF against switch kicks")

# START-UP
sheet.nmos("M10", "0.5u", "1u", "VBP", "start", "VCMB", "VSS", "kick from VBP into VCMB")
sheet.pmos("M11", "0.15u", "100u", "start_x", "VBNC", "VBPC", "VDD",
           "L=100u: leg below 10 nA at ff, 125 C with wcs passives")
sheet.pmos("M12", "0.3u", "0.5u", "start", "enb", "start_x", "VDD", "opens the leg while EN is low")
sheet.nmos("M13", "0.3u", "1u", "start", "VCMB", "VSS", "VSS", "holds start low once running")
sheet.nmos("M14", "0.3u", "0.5u", "start", "enb", "VSS", "VSS", "holds start low while EN is low")

# ENABLE
sheet.pmos("M15", "0.3u", "0.13u", "enb", "EN", "VDD", "VDD", "EN inverter")
sheet.nmos("M16", "0.15u", "0.13u", "enb", "EN", "VSS", "VSS", "EN inverter")
sheet.pmos("M17", "0.3u", "0.5u", "VBP", "EN", "VDD", "VDD", "VBP to VDD when off")
sheet.pmos("M18", "0.3u", "0.5u", "VBPC", "EN", "VDD", "VDD", "VBPC to VDD when off")
sheet.nmos("M19", "0.3u", "0.5u", "VCMB", "enb", "VSS", "VSS", "VCMB to VSS when off")
sheet.nmos("M20", "0.3u", "0.5u", "VBNC", "enb", "VSS", "VSS", "VBNC to VSS when off")
sheet.nmos("M21", "0.15u", "1u", "VICM", "enb", "VSS", "VSS", "VICM to VSS when off; small, as its leakage at 125 C shows on VICM")

sheet.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), "bias.sch"), os.path.basename(__file__))
