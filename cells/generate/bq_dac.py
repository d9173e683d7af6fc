"""Generate cells/bq_dac.sch and .sym."""
from pathlib import Path

from schematic import Schematic, symbol

ROOT = str(Path(__file__).resolve().parents[1]) + "/"
PORTS = [("VDD", "inout"), ("VSS", "inout"), ("IBIAS", "in"), ("IOUT", "out"), ("IFSF", "in")] + \
    [(f"D{k}", "in") for k in range(5)] + [("HALF", "in")] + \
    [(f"D{k}_B", "in") for k in range(5)] + [("HALF_B", "in")]

UNIT = dict(model="nfet_01v8", w=0.5, l=4)
UCAS = dict(model="nfet_01v8_lvt", w=0.5, l=1)
PMIR = dict(model="pfet_01v8_lvt", w=2, l=4)
PCAS = dict(model="pfet_01v8_lvt", w=2, l=1)
PBIAS = dict(model="pfet_01v8_lvt", w=0.5, l=8)
NBIAS = dict(model="nfet_01v8", w=4, l=4, nf=8)
SWITCH = dict(model="nfet_01v8", w=0.5, l=0.15)

s = Schematic()
s.ports(PORTS)
fet = s.device


# Reference
REFERENCE_UNITS = 39
s.text(0, -760, f"Reference and FSF copy: {REFERENCE_UNITS} unit cells each", 0.35)
for index in range(REFERENCE_UNITS):
    x = -1200 - 300 * (index // 8)
    y = -600 + 400 * (index % 8)
    first = index == 0
    fet(f"MRC_{index}", UCAS, x, y, "IBIAS", "IBIAS", "VBN",
        "unit cascode as a diode: the sinks under it sit at the unit cells' Vds" if first else None)
    fet(f"MR_{index}", UNIT, x, y + 200, "VBN", "VBN", "VSS",
        f"{REFERENCE_UNITS} unit sinks set Iunit = IBIAS/{REFERENCE_UNITS}, which centres the trim range; "
        "only arrays of one device keep the ratio at every corner" if first else None)
    fet(f"MF_{index}", UNIT, x - 2800, y + 200, "IFSF", "VBN", "VSS",
        "as many unit sinks: 1:1 copy of IBIAS, no cascode so it works down to 0.2 V" if first else None)

# Output mirror
s.text(600, -760, "Summing mirror to IOUT", 0.35)
fet("MPA", PMIR, 600, -600, "PX", "SUM", "VDD", "lvt keeps SUM near 0.9 V at ss_cold; 8 um2")
fet("MPCA", PCAS, 600, -400, "SUM", "VBPD", "PX", "low-voltage cascode")
fet("MPB", PMIR, 900, -600, "PY", "SUM", "VDD", "1:1 with MPA")
fet("MPCB", PCAS, 900, -400, "IOUT", "VBPD", "PY", "output cascode")
fet("MBN", NBIAS, 600, -200, "VBPD", "VBN", "VSS", "8 units, about 93 nA for the cascode bias")
fet("MBP", PBIAS, 900, -200, "VBPD", "VBPD", "VDD", "W/L 1/16 leaves about 0.2 V across MPA and MPB")

# Unit cells
groups = [("base", 26, "SUM")] + [(f"b{k}", 2 ** k, f"X{k}") for k in range(5)]
x0 = 1400
column = 0
for group, count, drain in groups:
    s.text(x0 + 300 * column, -760, f"{group}: {count} unit cells", 0.3)
    for index in range(count):
        x = x0 + 300 * column
        y = -600 + 400 * (index % 8)
        first = group == "base" and index == 0
        fet(f"MU{group}_{index}", UNIT, x, y + 200, f"N{group}_{index}", "VBN", "VSS",
            "unit sink: W/L 1/8, every cell an instance of this device" if first else None)
        fet(f"MK{group}_{index}", UCAS, x, y, drain, "IBIAS", f"N{group}_{index}",
            "unit cascode, gate held at the reference so code changes leave it alone" if first else None)
        if index % 8 == 7:
            column += 1
    column += 1

x = x0 + 300 * column
s.text(x, -760, "half unit: two unit sinks in series", 0.3)
fet("MUH_0", UNIT, x, 200, "NH1", "VBN", "VSS", "two stacked units give half a unit")
fet("MUH_1", UNIT, x, 0, "NH2", "VBN", "NH1")
fet("MKH", UCAS, x, -200, "XH", "IBIAS", "NH2", "unit cascode")

# Steering switches
column += 1
x = x0 + 300 * column
s.text(x, -760, "Steering switches: a cell off dumps its current to VDD", 0.3)
for index, (node, bit) in enumerate([(f"X{k}", f"D{k}") for k in range(5)] + [("XH", "HALF")]):
    y = -600 + 400 * index
    fet(f"MS{index}", SWITCH, x, y, "SUM", bit, node,
        "steering keeps the sinks and their bias running, so a code change only moves SUM" if index == 0 else None)
    fet(f"MQ{index}", SWITCH, x + 300, y, "VDD", f"{bit}_B", node,
        "dump side, source follows to VDD - Vgs" if index == 0 else None)

# Wire loads
column += 1
x = x0 + 300 * column
s.text(x, -760, "Wire loads", 0.35)
s.cap("CWSUM", x, -600, "50f", "SUM", "VSS", "wire load, summing line across all cells")
s.cap("CWBN", x, -450, "50f", "VBN", "VSS", "wire load, sink gate line")
s.cap("CWBC", x, -300, "50f", "IBIAS", "VSS", "wire load, cascode bias line")
s.cap("CWOUT", x, -150, "30f", "IOUT", "VSS", "wire load, route to the core")
s.cap("CWFS", x, 0, "30f", "IFSF", "VSS", "wire load, route to the follower")
for index, line in enumerate(["X0", "X1", "X2", "X3", "X4", "XH"]):
    s.cap(f"CW{line}", x + 300, -600 + 150 * index, "5f", line, "VSS", "wire load")

s.write(ROOT + "bq_dac.sch", "bq_dac.py")
symbol(ROOT + "bq_dac.sym", PORTS)
