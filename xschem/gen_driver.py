"""Types out xschem/driver.sch from the sizes below."""
import os

from schlib import Sheet

# SIZES
S = dict(
    buf_n=("0.3u", "0.13u"), buf_p=("0.6u", "0.13u"),
    gate_n=("0.3u", "0.13u"), gate_p=("0.6u", "0.13u"),
    nand_n=("0.3u", "0.13u"), nand_p=("0.6u", "0.13u"),
    early_n=("0.3u", "0.13u"), early_p=("0.9u", "0.13u"),
    eb_n=("0.3u", "0.13u"), eb_p=("0.9u", "0.13u"),
    early_r=("0.5u", "22u"), eb_r=("0.5u", "38u"),
    delay_n=("0.15u", "2.6u"), delay_p=("0.3u", "2.6u"),
    late_n=("0.3u", "0.13u"), late_p=("0.6u", "0.13u"),
)

sheet = Sheet(columns=8)
for kind, name in [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "EN"), ("ipin", "VCMB"), ("ipin", "PHI1"), ("ipin", "PHI2"),
                   ("opin", "P1E"), ("opin", "P1EB"), ("opin", "P1L"), ("opin", "P1LB"),
                   ("opin", "P2E"), ("opin", "P2EB"), ("opin", "P2L"), ("opin", "P2LB"),
                   ("opin", "RST"), ("opin", "RSTB")]:
    sheet.pin(kind, name)

count = [0]


DEFAULT_NOTE = dict(buf="small, fast internal edge", gate="small, fast internal edge",
                    nand="small, fast internal edge", early="strong, the resistor sets the edge",
                    eb="strong, the resistor sets the edge", delay="L=2.6u sets the late lag",
                    late="105 fF, edge not timed")


def device(kind, size, d, g, s, note):
    count[0] += 1
    note = note or DEFAULT_NOTE[size.rsplit("_", 1)[0]]
    w, l = S[size]
    body = "VSS" if kind == "nmos" else "VDD"
    getattr(sheet, kind)(f"M{count[0]}", w, l, d, g, s, body, note)


def resistor(a, y, size, note):
    count[0] += 1
    w, l = S[size]
    sheet.res("rppd", f"R{count[0]}", w, l, a, y, "VSS", note)


def inverter(a, y, size, note_n="", note_p=""):
    device("pmos", size + "_p", y, a, "VDD", note_p)
    device("nmos", size + "_n", y, a, "VSS", note_n)


def nand(a, b, y, size, note=""):
    device("pmos", size + "_p", y, a, "VDD", note)
    device("pmos", size + "_p", y, b, "VDD", "")
    device("nmos", size + "_n", y, a, y + "_x", "")
    device("nmos", size + "_n", y + "_x", b, "VSS", "")


def nor(a, b, y, size, note=""):
    device("pmos", size + "_p", y + "_x", a, "VDD", note)
    device("pmos", size + "_p", y, b, y + "_x", "")
    device("nmos", size + "_n", y, a, "VSS", "")
    device("nmos", size + "_n", y, b, "VSS", "")


def schmitt(a, y):
    device("pmos", "buf_p", "st_p", a, "VDD", "Schmitt trigger on the slow ready_b ramp")
    device("pmos", "buf_p", y, a, "st_p", "")
    device("nmos", "buf_n", "st_n", a, "VSS", "")
    device("nmos", "buf_n", y, a, "st_n", "")
    device("pmos", "buf_p", "VSS", y, "st_p", "hysteresis feedback")
    device("nmos", "buf_n", "VDD", y, "st_n", "hysteresis feedback")


# RESET RELEASE
# The cell holds its EN-low state (virtual-ground switches closed, signal switches open,
# outputs reset) after EN rises until VCMB has been up for about 8 us, so the switches
# hand over to a settled bias, with VICM and every summing node charged. Released on EN alone, the CMFB starts from CMC
# near 0 V and kicks both outputs up by about 0.4 V.
sheet.pmos("M1", "0.3u", "0.5u", "ready_b", "EN", "VDD", "VDD", "precharges ready_b while EN is low")
sheet.nmos("M2", "0.15u", "7u", "ready_b", "VCMB", "VSS", "VSS", "1/36 of the VCMB diode W/L, about 8 nA once the bias is up")
sheet.cmim("C1", "13u", "13u", "ready_b", "VSS", "250 fF, about 8 us to release, as long as VICM takes to charge CA and CB")
count[0] = 2
schmitt("ready_b", "run")
inverter("run", "hold", "buf")
inverter("run", "RST", "buf", "RST load 20 fF", "")
inverter("hold", "RSTB", "buf", "RSTB load 20 fF", "")

for phase in ("1", "2"):
    phi = "PHI" + phase
    inb, inp = f"inb{phase}", f"in{phase}"
    # INPUT BUFFER
    inverter(phi, inb, "buf", "input buffer")
    inverter(inb, inp, "buf")

    # EARLY PAIR
    nor(inp, "hold", f"ne{phase}", "gate", "early gate, hold forces high")
    nand(inb, "run", f"neb{phase}", "nand", "early complement gate")
    # Each early output is timed by a poly resistor into its gate load, not by the inverter,
    # because an NMOS fall and a PMOS rise drift 0.5 ns apart between the sf and fs corners.
    # The complement resistor is longer because the dummy gates load P{phase}EB less than the
    # switch gates load P{phase}E.
    inverter(f"ne{phase}", f"ner{phase}", "early")
    inverter(f"neb{phase}", f"nebr{phase}", "eb")
    resistor(f"ner{phase}", f"P{phase}E", "early_r", "52 um rppd: 2 ns fall into eight gates and 25 fF of wire")
    resistor(f"nebr{phase}", f"P{phase}EB", "eb_r", "72 um rppd: rise centred on PxE fall")

    # DELAY TO LATE PAIR
    inverter(inp, f"d{phase}", "delay", "L=2.6u sets the late lag", "L=2.6u sets the late lag")
    inverter(f"d{phase}", f"ind{phase}", "delay")
    inverter(f"ind{phase}", f"inbd{phase}", "buf")

    # LATE PAIR
    nand(f"ind{phase}", "run", f"nl{phase}", "gate", "late gate, hold forces low")
    nor(f"inbd{phase}", "hold", f"nlb{phase}", "gate", "late complement gate")
    inverter(f"nl{phase}", f"P{phase}L", "late", "105 fF, edge not timed")
    inverter(f"nlb{phase}", f"P{phase}LB", "late", "105 fF, edge not timed")

sheet.write(os.path.join(os.path.dirname(os.path.abspath(__file__)), "driver.sch"), os.path.basename(__file__))
