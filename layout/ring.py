# ------------------------------------------------------------------------------
# ring.py -- layout of the banded ring oscillator, klayout.db
# ------------------------------------------------------------------------------
# Run with $PYTHON_EXE (it has the klayout module): writes build/gds/ring.gds.
# Devices stand in two rows, NMOS below and PMOS mirrored above, with one
# routing channel between them. Every device brings its gate, source and
# drain up to the channel on a metal-3 stub, and every net runs along the
# channel on one metal-2 track. The band bank sits under the stages, one
# column of seven units a ring node.

import os
import sys

import klayout.db as db

GRID = 0.005

# ============================================================================
# Layers
# ============================================================================
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
LI, MCON, MET1, VIA1, MET2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN, HVI, HVNTM, LVID = (93, 44), (94, 20), (125, 44), (75, 20), (125, 20), (81, 60)
RPM, POLYRES = (86, 20), (66, 13)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# ============================================================================
# Rules used (um)
# ============================================================================
SD      = 0.30     # contacted source or drain, licon 0.065 from gate and edge
CUT     = 0.17     # licon and mcon
CUT_PITCH = 0.34
MCON_PITCH = 0.36
STRIP   = 0.26     # met1 over a source or drain, wide enough for via1
BAR     = 0.38     # met2 bar under via1 and via2
STUB    = 0.34     # met3 stub, via2 with 0.07 of enclosure
COLUMN  = 1.28     # stub column pitch; PMOS columns sit half a pitch over
TRACK   = 0.40     # met2 channel track
TRACK_PITCH = 0.80


def snap(value):
    return round(value / GRID) * GRID


class Block:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ring")
        self.layers = {}

    def layer(self, pair):
        if pair not in self.layers:
            self.layers[pair] = self.layout.layer(pair[0], pair[1])
        return self.layers[pair]

    def box(self, cell, pair, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        cell.shapes(self.layer(pair)).insert(box)

    def label(self, pair, x, y, text):
        self.top.shapes(self.layer(TEXT[pair])).insert(db.DText(text, snap(x), snap(y)))


B = Block()


# ============================================================================
# Contacts and vias
# ============================================================================
def cut_row(cell, pair, x1, x2, y, size, pitch, margin):
    """Cuts of one size along x between x1 and x2, centred on y."""
    count = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
    span = (count - 1) * pitch + size
    start = snap((x1 + x2 - span) / 2)
    for i in range(count):
        x = start + i * pitch
        B.box(cell, pair, x, y - size / 2, x + size, y + size / 2)


def cut_column(cell, pair, x, y1, y2, size, pitch, margin):
    count = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
    span = (count - 1) * pitch + size
    start = snap((y1 + y2 - span) / 2)
    for i in range(count):
        y = start + i * pitch
        B.box(cell, pair, x - size / 2, y, x + size / 2, y + size)


def via12(cell, x, y):
    B.box(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    B.box(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    B.box(cell, MET2, x - BAR / 2, y - BAR / 2, x + BAR / 2, y + BAR / 2)


def via23(cell, x, y):
    B.box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    B.box(cell, MET2, x - BAR / 2, y - BAR / 2, x + BAR / 2, y + BAR / 2)
    B.box(cell, MET3, x - STUB / 2, y - 0.36, x + STUB / 2, y + 0.36)   # met3 area rule


def via34(cell, x, y):
    B.box(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    B.box(cell, MET3, x - STUB / 2, y - 0.36, x + STUB / 2, y + 0.36)
    B.box(cell, MET4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# ============================================================================
# Transistor
# ============================================================================
# Fingers run in y from 0 to the finger width. Gates join in a poly bar
# under the diffusion, sources go to a met2 bar over the lower diffusion and
# drains to a met2 bar over its top. The three stub points (gate, source,
# drain) sit one column apart from local x = 0.
KINDS = {
    "nfet":    dict(implant=NSDM, lvt=False, thick=False),
    "nfet_lvt": dict(implant=NSDM, lvt=True, thick=False),
    "pfet":    dict(implant=PSDM, lvt=False, thick=False),
    "pfet_lvt": dict(implant=PSDM, lvt=True, thick=False),
    "nfet_nvt": dict(implant=NSDM, lvt=True, thick=True),
}
_cells = {}


def transistor(kind, finger, length, fingers, pads="gsd"):
    key = (kind, finger, length, fingers, pads)
    if key in _cells:
        return _cells[key]
    spec = KINDS[kind]
    cell = B.layout.create_cell(f"{kind}_w{finger:g}_l{length:g}_f{fingers}_{pads}".replace(".", "p"))
    sd = 0.31 if spec["thick"] else SD
    pitch = length + sd
    left = 2 * COLUMN + 0.6                     # diffusion starts right of the gate and source stubs
    width = sd + fingers * pitch
    right = left + width
    B.box(cell, DIFF, left, 0, right, finger)
    B.box(cell, spec["implant"], left - 0.125, -0.125, right + 0.125, finger + 0.125)

    # gates and their bar; poly contacts stay 0.235 from the diffusion
    poly_bottom, poly_top = -0.485, -0.155
    for i in range(fingers):
        x = left + sd + i * pitch
        B.box(cell, POLY, x, poly_bottom, x + length, finger + 0.13)
    # a short single gate gets a bar wide enough for its contact
    centre = snap((left + right) / 2)
    bar_left, bar_right = min(left + sd, centre - 0.17), max(right - sd, centre + 0.17)
    B.box(cell, POLY, bar_left, poly_bottom, bar_right, poly_top)
    contact_y = (poly_bottom + poly_top) / 2
    cut_row(cell, LICON, bar_left, bar_right, contact_y, CUT, CUT_PITCH, 0.08)
    B.box(cell, NPC, bar_left - 0.1, poly_bottom - 0.02, bar_right + 0.1, poly_top + 0.02)
    B.box(cell, LI, bar_left, contact_y - 0.085, bar_right, contact_y + 0.085)
    cut_row(cell, MCON, bar_left + 0.05, bar_right - 0.05, contact_y, CUT, MCON_PITCH, 0.0)
    B.box(cell, MET1, 0.0, contact_y - 0.13, bar_right + 0.05, contact_y + 0.13)
    via12(cell, 0.0, contact_y)
    if "g" in pads:
        via23(cell, 0.0, contact_y)

    # sources and drains
    source_y = 0.04 + BAR / 2
    drain_y = finger + 0.25 + BAR / 2
    sources, drains = [], []
    for i in range(fingers + 1):
        x = left + i * pitch + sd / 2
        cut_column(cell, LICON, x, 0, finger, CUT, CUT_PITCH, 0.08)
        B.box(cell, LI, x - 0.085, 0.0, x + 0.085, finger)
        cut_column(cell, MCON, x, 0.02, finger - 0.02, CUT, MCON_PITCH, 0.04)
        if i % 2 == 0:
            sources.append(x)
            B.box(cell, MET1, x - STRIP / 2, 0.0, x + STRIP / 2, max(finger, source_y + 0.16))
            B.box(cell, VIA1, x - 0.075, source_y - 0.075, x + 0.075, source_y + 0.075)
        else:
            drains.append(x)
            B.box(cell, MET1, x - STRIP / 2, 0.0, x + STRIP / 2, drain_y + 0.16)
            B.box(cell, VIA1, x - 0.075, drain_y - 0.075, x + 0.075, drain_y + 0.075)
    if not drains:
        raise ValueError("a transistor needs a drain")
    B.box(cell, MET2, COLUMN - BAR / 2, source_y - BAR / 2, max(sources) + BAR / 2, source_y + BAR / 2)
    B.box(cell, MET2, min(drains) - BAR / 2, drain_y - BAR / 2,
          max(2 * COLUMN + BAR / 2, max(drains) + BAR / 2), drain_y + BAR / 2)
    B.box(cell, MET2, min(2 * COLUMN, min(drains)) - BAR / 2, drain_y - BAR / 2,
          max(drains) + BAR / 2, drain_y + BAR / 2)
    if "s" in pads:
        via23(cell, COLUMN, source_y)
    via23(cell, 2 * COLUMN, drain_y)

    # threshold and oxide
    gate_left, gate_right = left + sd, right - sd
    if spec["lvt"]:
        B.box(cell, LVTN, gate_left - 0.18, -0.18, gate_right + 0.18, finger + 0.18)
    if spec["thick"]:
        B.box(cell, HVI, left - 0.4, poly_bottom - 0.4, right + 0.4, finger + 0.4)
        B.box(cell, HVNTM, left - 0.185, -0.185, right + 0.185, finger + 0.185)
        B.box(cell, LVID, gate_left - 0.1, -0.1, gate_right + 0.1, finger + 0.1)

    info = dict(cell=cell, width=right + 0.6, height=drain_y + BAR / 2,
                terminals={"g": (0.0, contact_y), "s": (COLUMN, source_y), "d": (2 * COLUMN, drain_y)})
    _cells[key] = info
    return info


# ============================================================================
# Placement in rows
# ============================================================================
class Row:
    """Devices side by side; the PMOS row is mirrored about its base line."""

    def __init__(self, x, mirrored, offset):
        self.x = x
        self.mirrored = mirrored
        self.offset = offset      # stub columns of this row, in units of COLUMN
        self.items = []

    def place(self, name, info, nets, gap=0.0):
        x = self.column_after(self.x + gap)
        self.items.append((name, info, x, nets))
        self.x = x + info["width"]
        return x

    def column_after(self, x):
        count = int((x - self.offset * COLUMN) / COLUMN + 0.999999)
        return snap(self.offset * COLUMN + count * COLUMN)

    def skip_to(self, x):
        self.x = max(self.x, x)


# ============================================================================
# Netlist of the ring, as drawn
# ============================================================================
# (name, kind, finger width, length, fingers, gate, source, drain)
def stage_devices(stage, inp, inn, outp, outn):
    tail = f"tail{stage}"
    nmos = [
        (f"XS{stage}.XIP", "nfet_lvt", 4.0, 0.15, 4, inp, tail, outn),
        (f"XS{stage}.XT", "nfet", 4.0, 0.35, 16, "nbias", "vss", tail),
        (f"XS{stage}.XIN", "nfet_lvt", 4.0, 0.15, 4, inn, tail, outp),
    ]
    pmos = [
        (f"XS{stage}.XDP", "pfet_lvt", 3.0, 0.35, 4, outp, "vdd", outp),
        (f"XS{stage}.XCP", "pfet_lvt", 3.0, 0.35, 2, outn, "vdd", outp),
        (f"XS{stage}.XCN", "pfet_lvt", 3.0, 0.35, 2, outp, "vdd", outn),
        (f"XS{stage}.XDN", "pfet_lvt", 3.0, 0.35, 4, outn, "vdd", outn),
    ]
    return nmos, pmos


def gate_devices(name, kind, inputs, output):
    """Static CMOS gates of the band decoder, one device a transistor."""
    n_width, p_width = {"inv": (0.42, 0.84), "nand2": (0.84, 0.84), "nand3": (1.26, 0.84),
                        "nor2": (0.42, 1.68), "nor3": (0.42, 2.52)}[kind]
    nmos, pmos = [], []
    letters = "abc"
    if kind == "inv":
        nmos.append((f"{name}.XN", "nfet", n_width, 0.15, 1, inputs[0], "vss", output))
        pmos.append((f"{name}.XP", "pfet", p_width, 0.15, 1, inputs[0], "vdd", output))
    elif kind.startswith("nand"):
        chain = [output] + [f"{name}.x{i + 1}" for i in range(len(inputs) - 1)] + ["vss"]
        for i, net in enumerate(inputs):
            nmos.append((f"{name}.XN{letters[i]}", "nfet", n_width, 0.15, 1, net, chain[i + 1], chain[i]))
            pmos.append((f"{name}.XP{letters[i]}", "pfet", p_width, 0.15, 1, net, "vdd", output))
    else:
        chain = [output] + [f"{name}.x{i + 1}" for i in range(len(inputs) - 1)] + ["vdd"]
        for i, net in enumerate(inputs):
            nmos.append((f"{name}.XN{letters[i]}", "nfet", n_width, 0.15, 1, net, "vss", output))
            pmos.append((f"{name}.XP{letters[i]}", "pfet", p_width, 0.15, 1, net, chain[i + 1], chain[i]))
    return nmos, pmos


DECODER = [
    ("XIEN", "inv", ["en"], "enb"),
    ("XIB2", "inv", ["band2"], "b2n"),
    ("XG1", "nor3", ["band2", "band1", "band0"], "t1n"),
    ("XI1", "inv", ["t1n"], "t1"),
    ("XG2", "nor2", ["band2", "band1"], "t2n"),
    ("XI2", "inv", ["t2n"], "t2"),
    ("XG3A", "nand2", ["band1", "band0"], "and10n"),
    ("XG3", "nand2", ["b2n", "and10n"], "t3"),
    ("XI4", "inv", ["b2n"], "t4"),
    ("XG5A", "nor2", ["band1", "band0"], "or10n"),
    ("XG5", "nor2", ["b2n", "or10n"], "t5"),
    ("XG6", "nand2", ["band2", "band1"], "t6n"),
    ("XI6", "inv", ["t6n"], "t6"),
    ("XG7", "nand3", ["band2", "band1", "band0"], "t7n"),
    ("XI7", "inv", ["t7n"], "t7"),
]

CONTROL_NMOS = [
    ("XSVI", "nfet", 2.0, 0.15, 2, "en", "vss", "vir"),
    ("XNVI", "nfet_nvt", 5.0, 0.9, 4, "vctrl", "vis", "vid"),
    ("XNC", "nfet_lvt", 3.29, 0.15, 3, "vcas", "xref", "nbias"),
    ("XNB", "nfet", 3.1, 0.35, 6, "nbias", "vss", "xref"),
    ("XNOFF", "nfet", 1.0, 0.15, 1, "enb", "vss", "nbias"),
    ("XRN", "nfet_lvt", 2.465, 0.15, 2, "vcas", "xrep", "vcas"),
    ("XRT", "nfet", 3.1, 0.35, 3, "nbias", "vss", "xrep"),
]
CONTROL_PMOS = [
    ("XPPIN", "pfet_lvt", 4.0, 2.0, 2, "ib_ring", "vdd", "ib_ring"),
    ("XPFIX", "pfet_lvt", 4.0, 2.0, 4, "ib_ring", "vdd", "fix"),
    ("XSFIX", "pfet", 2.0, 0.15, 1, "enb", "fix", "nbias"),
    ("XPVD", "pfet_lvt", 5.0, 1.0, 16, "vid", "vdd", "vid"),
    ("XPVM", "pfet_lvt", 5.0, 1.0, 32, "vid", "vdd", "vim"),
    ("XSVM", "pfet", 2.0, 0.15, 1, "enb", "vim", "nbias"),
    ("XRP", "pfet_lvt", 3.34, 0.35, 5, "vcas", "vdd", "vcas"),
]

# band units: cap side and switch finger (two fingers a switch)
UNITS = [(3.48, 1.32), (3.83, 1.585), (4.205, 1.9), (4.62, 2.28), (5.075, 2.735),
         (5.575, 3.285), (6.12, 3.94)]
NODES = ["p1", "n1", "p2", "n2", "outp", "outn"]


# ============================================================================
# Rows, stubs and channel
# ============================================================================
stubs = []          # (net, x, y of the terminal, 'n' or 'p')


def place_device(row, device, base_y, side):
    name, kind, finger, length, fingers, gate, source, drain = device
    info = transistor(kind, finger, length, fingers)
    x = row.place(name, info, (gate, source, drain))
    trans = db.DTrans(db.DTrans.M0 if row.mirrored else db.DTrans.R0, db.DVector(x, base_y))
    B.top.insert(db.DCellInstArray(info["cell"].cell_index(), trans))
    for key, net in zip("gsd", (gate, source, drain)):
        point = trans * db.DPoint(*info["terminals"][key])
        stubs.append((net, point.x, point.y, side))
    return x, info


def tap_strip(x1, x2, y, implant, rail_net):
    """Tap row with its met1 rail, centred on y."""
    B.box(B.top, TAP, x1, y - 0.205, x2, y + 0.205)
    B.box(B.top, implant, x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
    cut_row(B.top, LICON, x1, x2, y, CUT, CUT_PITCH, 0.12)
    B.box(B.top, LI, x1, y - 0.085, x2, y + 0.085)
    cut_row(B.top, MCON, x1 + 0.05, x2 - 0.05, y, CUT, MCON_PITCH, 0.0)
    B.box(B.top, MET1, x1, y - 0.16, x2, y + 0.16)


def mim(x, y, side):
    """cap_mim_m3_1 of side x side um; bottom plate met3 0.2 round the capm."""
    B.box(B.top, MET3, x, y, x + side + 0.4, y + side + 0.4)
    B.box(B.top, CAPM, x + 0.2, y + 0.2, x + side + 0.2, y + side + 0.2)
    inner = (x + 0.5, y + 0.5, x + side - 0.1, y + side - 0.1)
    count = int((inner[2] - inner[0] - 0.2) / 0.4 + 1e-6) + 1
    for i in range(count):
        for j in range(count):
            vx, vy = inner[0] + i * 0.4, inner[1] + j * 0.4
            B.box(B.top, VIA3, vx, vy, vx + 0.2, vy + 0.2)
    B.box(B.top, MET4, x + 0.4, y + 0.4, x + side, y + side)


def resistor(x, top):
    """res_high_po 0.35 x 16 um, vertical, heads at top and top - 20.16."""
    length, head = 16.0, 2.08
    bottom = top - length - 2 * head
    B.box(B.top, POLY, x - 0.175, bottom, x + 0.175, top)
    B.box(B.top, POLYRES, x - 0.175, bottom + head, x + 0.175, top - head)
    B.box(B.top, RPM, x - 0.635, bottom - 0.2, x + 0.635, top + 0.2)
    B.box(B.top, PSDM, x - 0.5, bottom - 0.3, x + 0.5, top + 0.3)
    B.box(B.top, NPC, x - 0.27, bottom - 0.095, x + 0.27, top + 0.095)
    ends = []
    for y1 in (top - head, bottom + 0.08):
        B.box(B.top, LICON, x - 0.095, y1, x + 0.095, y1 + 2.0)
        B.box(B.top, LI, x - 0.175, y1 - 0.08, x + 0.175, y1 + 2.08)
        cut_column(B.top, MCON, x, y1, y1 + 2.0, CUT, MCON_PITCH, 0.0)
        B.box(B.top, MET1, x - 0.16, y1 - 0.05, x + 0.16, y1 + 2.05)
        ends.append(y1 + 1.0)
    return ends


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ring.gds"

    control_n, control_p = [], []
    for name, kind, inputs, output in DECODER:
        n, p = gate_devices(name, kind, inputs, output)
        control_n += n
        control_p += p
    control_n += CONTROL_NMOS
    control_p += CONTROL_PMOS
    wiring = [("outn", "outp", "p1", "n1"), ("p1", "n1", "p2", "n2"), ("p2", "n2", "outp", "outn")]
    stages = [stage_devices(s, *w) for s, w in enumerate(wiring, start=1)]

    def height(device):
        return transistor(*device[1:5])["height"]

    nmos_height = max(height(d) for d in control_n + sum((s[0] for s in stages), []))
    pmos_height = max(height(d) for d in control_p + sum((s[1] for s in stages), []))

    # NMOS row: control part, a gap for the resistor and the bank lines, stages
    nmos_row = Row(0.0, False, 0)
    pmos_row = Row(0.0, True, 0.5)
    for device in control_n:
        place_device(nmos_row, device, 0.0, "n")
    resistor_x = nmos_row.column_after(nmos_row.x + 1.0)
    line_x = resistor_x + 4 * COLUMN
    core_x = line_x + 12 * COLUMN

    # stage slots of equal pitch; two free columns in each carry the node trunks
    slot = 30 * COLUMN
    trunks = {}
    for s, (nmos, pmos) in enumerate(stages):
        trunk_x = nmos_row.column_after(core_x + s * slot)
        nmos_row.skip_to(trunk_x + 2 * COLUMN)
        for device in nmos:
            place_device(nmos_row, device, 0.0, "n")
        outputs = wiring[s][2:]
        trunks[outputs[0]] = trunk_x
        trunks[outputs[1]] = trunk_x + COLUMN
    core_right = core_x + 3 * slot

    # channel tracks, left-edge packing of each net's span; the ring nodes
    # span the whole core so that the six see equal wiring
    channel_bottom = nmos_height + 0.8
    spans = {}
    for net, x, _, _ in stubs:
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))

    # PMOS placement needs the channel height, so the PMOS spans are
    # estimated from their row first and tracks are laid out after.
    pmos_positions = []
    probe = Row(0.0, True, 0.5)
    for device in control_p:
        x = probe.place(device[0], transistor(*device[1:5]), None)
        pmos_positions.append(x)
    for s, (nmos, pmos) in enumerate(stages):
        probe.skip_to(core_x + s * slot + 0.64)
        for device in pmos:
            x = probe.place(device[0], transistor(*device[1:5]), None)
            pmos_positions.append(x)
    for device, x in zip(control_p + sum((s[1] for s in stages), []), pmos_positions):
        for offset, net in zip((0.0, COLUMN, 2 * COLUMN), device[5:8]):
            lo, hi = spans.get(net, (x + offset, x + offset))
            spans[net] = (min(lo, x + offset), max(hi, x + offset))

    # bank lines and the supplies' own stubs
    bank_nets = [f"t{k}" for k in range(1, 8)] + ["vss"]
    for k, net in enumerate(bank_nets):
        lo, hi = spans.get(net, (line_x, line_x))
        spans[net] = (min(lo, line_x + k * COLUMN), max(hi, line_x + k * COLUMN))
    vdd_x = line_x + 8.5 * COLUMN
    lo, hi = spans["vdd"]
    spans["vdd"] = (min(lo, vdd_x), max(hi, vdd_x))
    node_lo = min([core_x - 0.5] + [spans[net][0] for net in trunks])
    node_hi = max([core_right] + [spans[net][1] for net in trunks])
    for net in trunks:
        spans[net] = (node_lo, node_hi)
    resistor_top = -3.0
    lo, hi = spans["vis"]
    spans["vis"] = (min(lo, resistor_x), max(hi, resistor_x))
    lo, hi = spans["vir"]
    spans["vir"] = (min(lo, resistor_x + COLUMN), max(hi, resistor_x + COLUMN))
    ports = ["vctrl", "band2", "band1", "band0", "en", "outp", "outn", "ib_ring", "vdd", "vss"]
    for net in ports:
        lo, hi = spans[net]
        spans[net] = (min(lo, -1.0), hi)

    tracks = {}
    ends = []
    for net, (lo, hi) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(ends):
            if end + 1.0 < lo:
                ends[index] = hi
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(hi)
    track_y = {net: channel_bottom + 0.4 + index * TRACK_PITCH for net, index in tracks.items()}
    channel_top = channel_bottom + 0.4 + len(ends) * TRACK_PITCH
    pmos_base = channel_top + 0.6 + pmos_height

    for device in control_p:
        place_device(pmos_row, device, pmos_base, "p")
    for s, (nmos, pmos) in enumerate(stages):
        pmos_row.skip_to(core_x + s * slot + 0.64)
        for device in pmos:
            place_device(pmos_row, device, pmos_base, "p")
    right = max(nmos_row.x, pmos_row.x, core_right) + 1.0

    # tracks and stubs
    for net, (lo, hi) in spans.items():
        y = track_y[net]
        B.box(B.top, MET2, lo - 0.3, y - TRACK / 2, hi + 0.3, y + TRACK / 2)
    for net, x, y, side in stubs:
        ty = track_y[net]
        B.box(B.top, MET3, x - STUB / 2, min(y, ty) - STUB / 2, x + STUB / 2, max(y, ty) + STUB / 2)
        via23(B.top, x, ty)

    # taps and wells
    tap_strip(-1.0, right, -1.2, PSDM, "vss")
    tap_strip(-1.0, right, pmos_base + 1.2, NSDM, "vdd")
    B.box(B.top, NWELL, -1.4, channel_top + 0.3, right + 0.4, pmos_base + 1.8)
    via12(B.top, vdd_x, pmos_base + 1.2)
    via23(B.top, vdd_x, pmos_base + 1.2)
    B.box(B.top, MET3, vdd_x - STUB / 2, track_y["vdd"], vdd_x + STUB / 2, pmos_base + 1.2)
    via23(B.top, vdd_x, track_y["vdd"])

    # resistor under the row, its two heads brought up on stubs
    head_top, head_bottom = resistor(resistor_x, resistor_top)
    for x, y, net in ((resistor_x, head_top, "vis"), (resistor_x + COLUMN, head_bottom, "vir")):
        if x != resistor_x:
            B.box(B.top, MET1, resistor_x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        via12(B.top, x, y)
        via23(B.top, x, y)
        B.box(B.top, MET3, x - STUB / 2, y, x + STUB / 2, track_y[net])
        via23(B.top, x, track_y[net])

    # band bank under the stages
    bank_top = -4.0
    rows = []
    y = bank_top
    for side, finger in reversed(UNITS):
        plate = side + 0.4
        base = y - plate
        rows.append((base, side, finger))
        y = base - 1.2
    rows.reverse()                      # unit 1 first
    column_width = 2 * COLUMN + 0.6 + 0.3 + 2 * 0.45 + 0.6 + 0.8 + UNITS[-1][0] + 0.4 + 1.8
    for c, node in enumerate(NODES):
        stage = c // 2
        x0 = core_x + stage * slot + (c % 2) * (column_width + 1.0)
        trunk_bank_x = x0 + column_width - 0.6
        for k, (base, side, finger) in enumerate(rows):
            info = transistor("nfet", finger, 0.15, 2, "d")
            switch_y = base + 0.6
            trans = db.DTrans(db.DTrans.R0, db.DVector(x0 + 0.8, switch_y))
            B.top.insert(db.DCellInstArray(info["cell"].cell_index(), trans))
            cap_x = x0 + 0.8 + info["width"] + 0.2
            mim(cap_x, base, side)
            drain = trans * db.DPoint(*info["terminals"]["d"])
            B.box(B.top, MET3, drain.x - STUB / 2, drain.y - STUB / 2, cap_x + 0.5, drain.y + STUB / 2)
            B.box(B.top, MET4, x0 + 0.8 + info["width"] + 0.6, base + side / 2 - 0.5,
                  trunk_bank_x + 0.5, base + side / 2 + 0.5)
        # up to the channel on met4, over the NMOS row; the two nodes of a
        # stage jog at different heights
        jog = -3.4 if c % 2 == 0 else -2.6
        B.box(B.top, MET4, trunk_bank_x - 0.5, rows[0][0], trunk_bank_x + 0.5, jog + 0.4)
        tx = trunks[node]
        B.box(B.top, MET4, min(tx, trunk_bank_x) - 0.5, jog, max(tx, trunk_bank_x) + 0.5, jog + 0.4)
        B.box(B.top, MET4, tx - 0.2, jog, tx + 0.2, track_y[node] + 0.2)
        via34(B.top, tx, track_y[node])
        via23(B.top, tx, track_y[node])
        # ptap column at the left, tying the vss lines
        B.box(B.top, TAP, x0, rows[0][0], x0 + 0.41, bank_top)
        B.box(B.top, PSDM, x0 - 0.125, rows[0][0] - 0.125, x0 + 0.535, bank_top + 0.125)
        cut_column(B.top, LICON, x0 + 0.205, rows[0][0], bank_top, CUT, CUT_PITCH, 0.12)
        B.box(B.top, LI, x0 + 0.12, rows[0][0], x0 + 0.29, bank_top)
        cut_column(B.top, MCON, x0 + 0.205, rows[0][0] + 0.05, bank_top - 0.05, CUT, MCON_PITCH, 0.0)
        B.box(B.top, MET1, x0 + 0.045, rows[0][0], x0 + 0.365, bank_top)
    bank_right = core_x + 2 * slot + 2 * (column_width + 1.0)
    for k, (base, side, finger) in enumerate(rows):
        switch_y = base + 0.6
        gate_y = switch_y - 0.32
        source_y = switch_y + 0.23
        tx = line_x + k * COLUMN
        B.box(B.top, MET2, tx - 0.2, gate_y - 0.1, bank_right, gate_y + 0.1)
        via23(B.top, tx, gate_y)
        B.box(B.top, MET3, tx - STUB / 2, gate_y, tx + STUB / 2, track_y[f"t{k + 1}"])
        via23(B.top, tx, track_y[f"t{k + 1}"])
        vx = line_x + 7 * COLUMN
        B.box(B.top, MET2, vx - 0.2, source_y - 0.16, bank_right, source_y + 0.16)
        via23(B.top, vx, source_y)
        for c in range(6):
            x0 = core_x + (c // 2) * slot + (c % 2) * (column_width + 1.0)
            B.box(B.top, VIA1, x0 + 0.13, source_y - 0.075, x0 + 0.28, source_y + 0.075)
    vx = line_x + 7 * COLUMN
    B.box(B.top, MET3, vx - STUB / 2, rows[0][0], vx + STUB / 2, track_y["vss"])
    via12(B.top, vx, -1.2)
    via23(B.top, vx, -1.2)
    via23(B.top, vx, track_y["vss"])

    # ports and probe points on the tracks
    for net in ports + ["p1", "n1", "p2", "n2", "nbias"]:
        lo, _ = spans[net]
        B.label(MET2, lo, track_y[net], net)

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    B.layout.write(out)
    bbox = B.top.dbbox()
    print(f"ring: {bbox.width():.2f} x {bbox.height():.2f} um, {len(stubs)} stubs, {len(ends)} tracks")


if __name__ == "__main__":
    main()
