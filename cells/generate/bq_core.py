"""Generate cells/bq_core.sch and .sym."""
from pathlib import Path

from schematic import Schematic, symbol

ROOT = str(Path(__file__).resolve().parents[1]) + "/"
PORTS = [("VDD", "inout"), ("VSS", "inout"), ("VCM", "in"), ("HP", "inout"), ("BP", "inout"),
         ("LP", "inout"), ("IB", "in"), ("RAMP", "inout"), ("T1", "in"), ("T2", "in"),
         ("REP_EN", "in"), ("REP_EN_B", "in"), ("POL", "in"), ("POL_B", "in"), ("RST", "in"), ("RST_B", "in")]

PAIR = dict(model="nfet_01v8_lvt", w=2.5, l=20)
TAIL = dict(model="nfet_01v8", w=3, l=12)
LOAD = dict(model="pfet_01v8_lvt", w=1, l=12)
CASC = dict(model="pfet_01v8_lvt", w=2, l=1)
HALFP = dict(model="pfet_01v8_lvt", w=0.5, l=16)
SHIFT = dict(model="nfet_01v8_lvt", w=0.5, l=20)
NCAS = dict(model="nfet_01v8_lvt", w=4, l=0.5)
BIASP = dict(model="pfet_01v8_lvt", w=0.5, l=8)
BIASN = dict(model="nfet_01v8", w=1.5, l=12)
SWN = dict(model="nfet_01v8_lvt", w=1, l=0.5)
SWP = dict(model="pfet_01v8_lvt", w=1, l=0.35)
SINK = dict(model="nfet_01v8_lvt", w=1, l=2)
DEGEN = dict(model="res_high_po_0p35", w=0.35, l=750)
COPY = dict(model="pfet_01v8_lvt", w=0.5, l=6)
RSN = dict(model="nfet_01v8_lvt", w=8, l=0.5)
RSP = dict(model="pfet_01v8_lvt", w=8, l=0.35)
RAMPN = dict(model="nfet_01v8_lvt", w=2, l=0.5)
RAMPP = dict(model="pfet_01v8_lvt", w=2, l=0.35)

s = Schematic()
s.ports(PORTS)
fet = s.device


# Bias
s.text(0, -760, "Tail bias and load cascode bias", 0.35)
fet("MB0", TAIL, 0, -600, "IB", "IB", "VSS",
    "reference diode for every tail, same device as the tails; W/L 0.25 at 0.46 uA keeps Vdsat near 0.2 V")
fet("MB1", BIASN, 0, -400, "VBPC", "IB", "VSS", "half the tail current for the cascode bias")
fet("MB2", BIASP, 0, -200, "VBPC", "VBPC", "VDD",
    "W/L 1/16 sets VBPC about 0.2 V below the cascode gates' need, so the load sources keep 0.2 V Vsd")
fet("MB3", BIASN, 0, 0, "SB", "IB", "VSS", "sinks both branches of the NMOS cascode bias")
fet("MB4", PAIR, 0, 200, "VDD", "VCM", "SB", "pair device as a follower: SB tracks the pair sources")
fet("MB5", HALFP, 0, 400, "VBNC", "VBPC", "VDD", "half of MB2's current into the level shift")
fet("MB6", SHIFT, 0, 600, "VBNC", "VBNC", "SB",
    "lvt at W/L 1/40: its Vgs exceeds the cascodes' by about 0.25 V, the pair drain-source voltage")


def stage(prefix, x, tail_gate, diode_gate, out_gate, out, title):
    s.text(x, -760, title, 0.35)
    tail, diode, top_a, top_b = f"S{prefix}", f"A{prefix}", f"C{prefix}A", f"C{prefix}B"
    fet(f"MT{prefix}", TAIL, x, 250, tail, tail_gate, "VSS",
        "3 x 12 um for tail matching (36 um2); Vds about 0.26 V at ss_cold")
    fet(f"MI{prefix}A", PAIR, x, 100, f"D{prefix}A", diode_gate, tail,
        "lvt for headroom, IC about 2.5 at 0.23 uA so the replica step compresses under 1%; 50 um2 for offset and flicker")
    fet(f"MI{prefix}B", PAIR, x + 300, 100, f"D{prefix}B", out_gate, tail, "same as the diode side")
    fet(f"MN{prefix}A", NCAS, x, -50, diode, "VBNC", f"D{prefix}A",
        "pair cascode, wide lvt in weak inversion for a small Vgs")
    fet(f"MN{prefix}B", NCAS, x + 300, -50, out, "VBNC", f"D{prefix}B",
        "lifts the output resistance from 48 MOhm to the PMOS side's")
    fet(f"MC{prefix}A", CASC, x, -220, diode, "VBPC", top_a, "load cascode, short L is enough")
    fet(f"MC{prefix}B", CASC, x + 300, -220, out, "VBPC", top_b, "load cascode")
    fet(f"ML{prefix}A", LOAD, x, -400, top_a, diode, "VDD",
        "1/12 lvt: less gm than 2/12 for less noise; 12 um2 for mirror matching")
    fet(f"ML{prefix}B", LOAD, x + 300, -400, top_b, diode, "VDD", "same as the diode side")
    s.cap(f"CW{prefix}", x + 600, -300, "5f", diode, "VSS", "wire load")


stage("1", 600, "IB", "VCM", "HP", "BP", "Stage 1: Iz = gm1 (VCM - HP) into BP")


def source(name, x, gate, out, note=None):
    fet(f"ML{name}", COPY, x, -400, f"C{name}", gate, "VDD", note)
    fet(f"MC{name}", CASC, x, -220, out, "VBPC", f"C{name}")


def sink(name, x, gate, out, note=None):
    fet(f"MG{name}", NCAS, x, 400, out, "VBNC", f"E{name}")
    fet(f"MK{name}", SINK, x, 550, f"E{name}", gate, f"R{name}", note)
    s.res(f"RK{name}", DEGEN, x, 700, f"R{name}", "VSS", "VSS",
          None if note is None else "0.75 MOhm, about 0.17 V at tt: more would push KB into the PMOS cascode above it at ss_hot and high codes")


# Stage 2, one pair for both outputs
s.text(1600, -760, "Stage 2: X+ = gm2 (BP - VCM) into HP, X- = -gm2 (BP - VCM) into LP", 0.35)
fet("MT2", TAIL, 1600, 250, "S2", "IB", "VSS", "same tail as stage 1, so gm2 = gm1")
fet("MI2A", PAIR, 1600, 100, "D2A", "BP", "S2",
    "one pair drives both outputs, so its noise reaches HP and LP correlated and cancels at LP below f0")
fet("MI2B", PAIR, 1900, 100, "D2B", "VCM", "S2")
fet("MN2A", NCAS, 1600, -50, "A2", "VBNC", "D2A")
fet("MN2B", NCAS, 1900, -50, "B2", "VBNC", "D2B")
source("2A", 1600, "A2", "A2",
       "0.5/6 lvt: the gm of 1/12 on a quarter of the gate area keeps the X+ lag at 100 kHz near 4 degrees")
source("2B", 1900, "B2", "B2", "same as the A side")
source("HP", 2200, "A2", "HP")
source("LP", 2500, "B2", "LP")
source("KB", 2800, "B2", "KB")
source("KA", 3100, "A2", "KA")
sink("KB", 2800, "KB", "KB",
     "1/2 lvt, degenerated, so that its noise current is a fraction of the pair's")
sink("KA", 3100, "KA", "KA")
sink("HP", 2200, "KB", "HP")
sink("LP", 2500, "KA", "LP")
s.cap("CW2A", 3400, -300, "10f", "A2", "VSS", "wire load")
s.cap("CW2B", 3400, -150, "10f", "B2", "VSS", "wire load")
stage("4", 3900, "NTR", "PR", "NR", "RAMP", "Replica of stage 1 into RAMP")


def gate(prefix, x, y, a, b, on, off, n=SWN, p=SWP, note=None):
    fet(f"{prefix}N", n, x, y, a, on, b, note)
    fet(f"{prefix}P", p, x + 300, y, a, off, b)


# Replica switches
s.text(5400, -760, "Replica enable, polarity and reset switches", 0.35)
gate("MEN", 5400, -600, "IB", "NTR", "REP_EN", "REP_EN_B", note="gate switch only, it carries no current")
fet("MOFF", SWN, 5400, -400, "NTR", "REP_EN_B", "VSS", "pulls the replica tail gate low when off")
gate("MPV", 5400, -200, "PR", "VCM", "POL_B", "POL", note="polarity switches drive gates only")
gate("MPT", 5400, 0, "PR", "T1", "POL", "POL_B")
gate("MNT", 5400, 200, "NR", "T1", "POL_B", "POL")
gate("MNV", 5400, 400, "NR", "VCM", "POL", "POL_B")
gate("MRS", 6200, -600, "RAMP", "RS", "RST", "RST_B", RAMPN, RAMPP,
     note="2 um lvt pair: its charge lands on RAMP when the reset opens, and only the replica offset flows through it")
gate("MRT", 6200, -400, "RS", "T2", "POL_B", "POL", RSN, RSP)
gate("MRV", 6200, -200, "RS", "VCM", "POL", "POL_B", RSN, RSP)

# Wire loads
s.text(6200, 0, "Wire loads", 0.35)
s.cap("CWHP", 6200, 100, "20f", "HP", "VSS", "wire load, HP runs from stage 2 to stage 1")
s.cap("CWBP", 6200, 250, "30f", "BP", "VSS", "wire load, BP runs from stage 1 to stage 2")
s.cap("CWLP", 6200, 400, "20f", "LP", "VSS", "wire load")
s.cap("CWIB", 6600, 100, "30f", "IB", "VSS", "wire load, tail bias line across the block")
s.cap("CWVB", 6600, 250, "20f", "VBPC", "VSS", "wire load, cascode bias line")
s.cap("CWRA", 6600, 400, "10f", "RAMP", "VSS", "wire load")
s.cap("CWRS", 7000, 100, "5f", "RS", "VSS", "wire load")
s.cap("CWNT", 7000, 250, "10f", "NTR", "VSS", "wire load")
s.cap("CWNC", 7000, 400, "20f", "VBNC", "VSS", "wire load, cascode bias line")

s.write(ROOT + "bq_core.sch", "bq_core.py")
symbol(ROOT + "bq_core.sym", PORTS)
