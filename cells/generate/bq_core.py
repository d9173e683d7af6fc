"""Generate cells/bq_core.sch and .sym."""
from pathlib import Path

from schematic import Schematic, symbol

ROOT = str(Path(__file__).resolve().parents[1]) + "/"
PORTS = [("VDD", "inout"), ("VSS", "inout"), ("VCM", "in"), ("HP", "inout"), ("BP", "inout"),
         ("LP", "inout"), ("IB", "in"), ("RAMP", "inout"), ("T1", "in"), ("T2", "in"),
         ("REP_EN", "in"), ("REP_EN_B", "in"), ("POL", "in"), ("POL_B", "in"),
         ("SWAP", "in"), ("SWAP_B", "in"), ("CHOP", "in"), ("CHOP_B", "in"),
         ("STEP", "in"), ("STEP_B", "in"), ("RST", "in"), ("RST_B", "in")]

PAIR = dict(model="nfet_01v8_lvt", w=1.25, l=20)
TAIL = dict(model="nfet_01v8", w=2.5, l=20)
LOAD = dict(model="pfet_01v8_lvt", w=1, l=12)
CASC = dict(model="pfet_01v8_lvt", w=10, l=5)
HALFP = dict(model="pfet_01v8_lvt", w=0.5, l=16)
SHIFT = dict(model="nfet_01v8_lvt", w=0.5, l=20)
NCAS = dict(model="nfet_01v8_lvt", w=4, l=0.5)
BIASP = dict(model="pfet_01v8_lvt", w=0.5, l=8)
BIASN = dict(model="nfet_01v8", w=1.5, l=12)
SWN = dict(model="nfet_01v8_lvt", w=1, l=0.5)
SWP = dict(model="pfet_01v8_lvt", w=1, l=0.35)
XN = dict(model="nfet_01v8", w=0.5, l=0.15)
XP = dict(model="pfet_01v8_lvt", w=0.5, l=0.35)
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


def gate(prefix, x, y, a, b, on, off, n=SWN, p=SWP, note=None):
    fet(f"{prefix}N", n, x, y, a, on, b, note)
    fet(f"{prefix}P", p, x + 300, y, a, off, b)


# Bias
s.text(0, -760, "Tail bias and cascode bias", 0.35)
fet("MB0A", TAIL, 0, -600, "IB", "IB", "VSS",
    "reference diode, two tail units: every pair tail is one unit and carries IB/2")
fet("MB0B", TAIL, 300, -600, "IB", "IB", "VSS")
fet("MB1", BIASN, 0, -400, "VBPC", "IB", "VSS", "half the tail current for the cascode bias")
fet("MB2", BIASP, 0, -200, "VBPC", "VBPC", "VDD",
    "W/L 1/16 sets VBPC about 0.2 V below the cascode gates' need, so the load sources keep 0.2 V Vsd")
fet("MB3", BIASN, 0, 0, "SB", "IB", "VSS", "sinks both branches of the NMOS cascode bias")
fet("MB4A", PAIR, 0, 200, "VDD", "VCM", "SB", "two pair devices as a follower at the pairs' density: SB tracks the pair sources")
fet("MB4B", PAIR, 300, 200, "VDD", "VCM", "SB")
fet("MB5", HALFP, 0, 400, "VBNC", "VBPC", "VDD", "half of MB2's current into the level shift")
fet("MB6", SHIFT, 0, 600, "VBNC", "VBNC", "SB",
    "lvt at W/L 1/40: its Vgs exceeds the cascodes' by about 0.25 V, the pair drain-source voltage")


def quad(prefix, x, inp, inn, tail_gate, node_p, node_n, notes=False):
    """Two pairs with swapped inputs and crosswise drains: node_p takes both inp devices."""
    for index, (name, drain, gate_net, source) in enumerate(
            [("A1", node_p, inp, "A"), ("A2", node_n, inn, "A"), ("B1", node_n, inn, "B"), ("B2", node_p, inp, "B")]):
        fet(f"MI{prefix}{name}", PAIR, x + 300 * index, 100, drain, gate_net, f"S{prefix}{source}",
            "lvt, IC about 2.5 at 0.12 uA so that the 22 mV step compresses gm under 1%; A1 B2 and A2 B1 sit on common centroids"
            if notes and index == 0 else None)
    fet(f"MT{prefix}A", TAIL, x, 250, f"S{prefix}A", tail_gate, "VSS",
        "one tail unit per pair, 50 um2 for matching; Vds about 0.26 V at ss_cold" if notes else None)
    fet(f"MT{prefix}B", TAIL, x + 600, 250, f"S{prefix}B", tail_gate, "VSS")


def stage1(prefix, x, inputs, tail_gate, straight, crossed, window, out, dump, title, notes=False):
    """Stage 1 or its replica: quad, drain and mirror crossbars, output steering."""
    s.text(x, -760, title, 0.35)
    inp, inn = f"P{prefix}", f"N{prefix}"
    dp, dn, kp, kn = f"D{prefix}P", f"D{prefix}N", f"K{prefix}P", f"K{prefix}N"
    ma, mb, qa, qb = f"M{prefix}A", f"M{prefix}B", f"Q{prefix}A", f"Q{prefix}B"
    diode, node = f"G{prefix}", f"O{prefix}"
    straight_n, crossed_n = straight
    straight_p, crossed_p = crossed_n, straight_n

    # input switches
    (p_on, p_off), (n_on, n_off) = inputs
    gate(f"MV{prefix}", x + 1200, -600, inp, "VCM", *p_on)
    gate(f"MU{prefix}", x + 1200, -450, inp, p_off[0], *p_off[1:])
    gate(f"MW{prefix}", x + 1200, -300, inn, n_on[0], *n_on[1:])
    gate(f"MZ{prefix}", x + 1200, -150, inn, "VCM", *n_off)

    # mirror load and its crossbar
    fet(f"ML{prefix}A", LOAD, x, -600, ma, diode, "VDD",
        "1/12 lvt: a mirror pole near 2.5 MHz, which a larger device would pull into the filter band" if notes else None)
    fet(f"ML{prefix}B", LOAD, x + 300, -600, mb, diode, "VDD")
    fet(f"MY{prefix}1", XP, x, -450, qa, straight_p, ma,
        "mirror crossbar: the diode and output devices trade places when chopped" if notes else None)
    fet(f"MY{prefix}2", XP, x + 300, -450, qb, straight_p, mb)
    fet(f"MY{prefix}3", XP, x + 600, -450, qb, crossed_p, ma)
    fet(f"MY{prefix}4", XP, x + 900, -450, qa, crossed_p, mb)
    fet(f"MC{prefix}A", CASC, x, -300, diode, "VBPC", qa, "load cascode, 50 um2: the mirror sits near triode, so its current follows this device's Vt" if notes else None)
    fet(f"MC{prefix}B", CASC, x + 300, -300, node, "VBPC", qb)

    # pair cascodes and drain crossbar
    fet(f"MN{prefix}P", NCAS, x, -150, diode, "VBNC", kp,
        "pair cascode, wide lvt in weak inversion for a small Vgs" if notes else None)
    fet(f"MN{prefix}N", NCAS, x + 300, -150, node, "VBNC", kn)
    fet(f"MX{prefix}1", XN, x, -20, kp, straight_n, dp,
        "drain crossbar between nodes at nearly equal voltage, so little charge moves" if notes else None)
    fet(f"MX{prefix}2", XN, x + 300, -20, kn, straight_n, dn)
    fet(f"MX{prefix}3", XN, x + 600, -20, kn, crossed_n, dp)
    fet(f"MX{prefix}4", XN, x + 900, -20, kp, crossed_n, dn)

    quad(prefix, x, inp, inn, tail_gate, dp, dn, notes)

    # output steering
    gate(f"MO{prefix}", x + 1200, 50, node, out, *window)
    gate(f"MH{prefix}", x + 1200, 200, node, dump, window[1], window[0])



# Stage 1, with the replica's switches held in their straight state
stage1("1", 600, [(("VDD", "VSS"), ("HP", "VSS", "VDD")), (("HP", "VDD", "VSS"), ("VSS", "VDD"))],
       "IB", ("VDD", "VSS"), ("VSS", "VDD"), ("VDD", "VSS"), "BP", "VCM",
       "Stage 1: Iz = gm1 (VCM - HP) into BP", notes=True)


def source(name, x, gate_net, out, note=None):
    fet(f"ML{name}", COPY, x, -600, f"C{name}", gate_net, "VDD", note)
    fet(f"MC{name}", CASC, x, -420, out, "VBPC", f"C{name}")


def sink(name, x, gate_net, out, note=None):
    fet(f"MG{name}", NCAS, x, 400, out, "VBNC", f"E{name}")
    fet(f"MK{name}", SINK, x, 550, f"E{name}", gate_net, f"R{name}", note)
    s.res(f"RK{name}", DEGEN, x, 700, f"R{name}", "VSS", "VSS",
          None if note is None else "0.75 MOhm, about 0.17 V at tt: more would push KB into the PMOS cascode above it at ss_hot and high codes")


# Stage 2, one quad for both outputs
x2 = 3600
s.text(x2, -760, "Stage 2: X+ = gm2 (BP - VCM) into HP, X- = -gm2 (BP - VCM) into LP", 0.35)
quad("2", x2, "BP", "VCM", "IB", "D2A", "D2B")
fet("MN2A", NCAS, x2, -150, "A2", "VBNC", "D2A",
    "one quad drives both outputs, so its noise reaches HP and LP correlated and cancels at LP below f0")
fet("MN2B", NCAS, x2 + 300, -150, "B2", "VBNC", "D2B")
source("2A", x2 + 1200, "A2", "A2",
       "0.5/6 lvt: the gm of 1/12 on a quarter of the gate area keeps the X+ lag at 100 kHz near 4 degrees")
source("2B", x2 + 1500, "B2", "B2", "same as the A side")
source("HP", x2 + 1800, "A2", "HP")
source("LP", x2 + 2100, "B2", "LP")
source("KB", x2 + 2400, "B2", "KB")
source("KA", x2 + 2700, "A2", "KA")
sink("KB", x2 + 2400, "KB", "KB",
     "1/2 lvt, degenerated, so that its noise current is a fraction of the pair's")
sink("KA", x2 + 2700, "KA", "KA")
sink("HP", x2 + 1800, "KB", "HP")
sink("LP", x2 + 2100, "KA", "LP")

# Replica of stage 1
x3 = 7500
stage1("R", x3, [(("SWAP_B", "SWAP"), ("T1", "SWAP", "SWAP_B")), (("T1", "SWAP_B", "SWAP"), ("SWAP", "SWAP_B"))],
       "NTR", ("CHOP_B", "CHOP"), ("CHOP", "CHOP_B"), ("STEP", "STEP_B"), "RAMP", "RS",
       "Replica of stage 1 into RAMP, chopped at mid-window")
gate("MEN", x3 + 2600, 100, "IB", "NTR", "REP_EN", "REP_EN_B", note="gate switch only, it carries no current")
fet("MOFF", SWN, x3 + 2600, 250, "NTR", "REP_EN_B", "VSS", "pulls the replica tail gates low when off")

# Ramp reset
x4 = 10800
s.text(x4, -760, "Ramp reset; the replica's output waits on RS outside the window", 0.35)
gate("MRS", x4, -600, "RAMP", "RS", "RST", "RST_B", RAMPN, RAMPP,
     note="2 um lvt pair, the same devices as the ladder's REF switch on the same drive, so that their injections cancel at the comparator")
gate("MRT", x4, -400, "RS", "T2", "POL_B", "POL", RSN, RSP)
gate("MRV", x4, -200, "RS", "VCM", "POL", "POL_B", RSN, RSP)


s.write(ROOT + "bq_core.sch", "bq_core.py")
symbol(ROOT + "bq_core.sym", PORTS)
