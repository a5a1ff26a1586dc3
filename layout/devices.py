# ------------------------------------------------------------------------------
# devices.py -- sky130 device and contact drawing, klayout.db
# ------------------------------------------------------------------------------
# The kit's KLayout PCells do not run here, so the block scripts draw their
# devices with these functions. Run the scripts with $PYTHON_EXE from the
# project root.

import os

import klayout.db as db

GRID = 0.005

# ============================================================================
# Layers
# ============================================================================
NWELL, DIFF, TAP, POLY, LICON, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (95, 20)
LI, MCON, MET1, VIA1, MET2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, CAPM = (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN, HVI, HVNTM, LVID = (93, 44), (94, 20), (125, 44), (75, 20), (125, 20), (81, 60)
RPM, URPM, POLYRES = (86, 20), (79, 20), (66, 13)
TEXT = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# ============================================================================
# Rules used (um)
# ============================================================================
SD          = 0.30     # contacted source or drain, licon 0.065 from gate and edge
CUT         = 0.17     # licon and mcon
CUT_PITCH   = 0.34
MCON_PITCH  = 0.36
STRIP       = 0.26     # met1 over a source or drain, wide enough for via1
BAR         = 0.38     # met2 bar under via1 and via2
STUB        = 0.34     # met3 stub, via2 with 0.07 of enclosure
COLUMN      = 1.28     # pitch of a transistor's gate, source and drain points
HEAD        = 2.08     # poly resistor head, 2 um contact slot
SLOT        = 0.19     # poly resistor contact slot width
SLOT_PITCH  = 0.36
HVI_UNDER   = 0.30     # hvi under a thick gate's poly bar, 0.21 clear of a tap row 0.51 below it


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, top):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)
        self.layers = {}
        self.cells = {}

    def layer(self, pair):
        if pair not in self.layers:
            self.layers[pair] = self.layout.layer(pair[0], pair[1])
        return self.layers[pair]

    def box(self, cell, pair, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        cell.shapes(self.layer(pair)).insert(box)

    def label(self, pair, x, y, text):
        self.top.shapes(self.layer(TEXT[pair])).insert(db.DText(text, snap(x), snap(y)))

    def place(self, info, x, y, mirrored=False, rotated=False):
        """Instance in the top cell; returns the transformation for its points."""
        rotation = db.DTrans.R90 if rotated else (db.DTrans.M0 if mirrored else db.DTrans.R0)
        trans = db.DTrans(rotation, db.DVector(snap(x), snap(y)))
        self.top.insert(db.DCellInstArray(info["cell"].cell_index(), trans))
        return trans

    def write(self, path):
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        self.layout.write(path)
        box = self.top.dbbox()
        return box.width(), box.height()


class Sheet:
    """Drawing calls bound to one cell of a Drawing."""

    def __init__(self, d, cell):
        self.d, self.cell = d, cell

    def box(self, pair, x1, y1, x2, y2):
        self.d.box(self.cell, pair, x1, y1, x2, y2)

    def stack(self, x, y, lower, upper):
        stack(self.d, self.cell, x, y, lower, upper)

    def hwire(self, pair, x1, x2, y, width):
        self.box(pair, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, pair, x, y1, y2, width):
        self.box(pair, x - width / 2, y1, x + width / 2, y2)


# ============================================================================
# Contacts and vias
# ============================================================================
def cut_row(d, cell, pair, x1, x2, y, size, pitch, margin):
    """Cuts of one size along x between x1 and x2, centred on y."""
    count = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
    span = (count - 1) * pitch + size
    start = snap((x1 + x2 - span) / 2)
    for i in range(count):
        x = start + i * pitch
        d.box(cell, pair, x, y - size / 2, x + size, y + size / 2)


def cut_column(d, cell, pair, x, y1, y2, size, pitch, margin):
    count = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
    span = (count - 1) * pitch + size
    start = snap((y1 + y2 - span) / 2)
    for i in range(count):
        y = start + i * pitch
        d.box(cell, pair, x - size / 2, y, x + size / 2, y + size)


def diff_contact(d, cell, x, y1, y2):
    """Licon, li and mcon column over diffusion from y1 to y2."""
    cut_column(d, cell, LICON, x, y1, y2, CUT, CUT_PITCH, 0.08)
    d.box(cell, LI, x - 0.085, y1, x + 0.085, y2)
    cut_column(d, cell, MCON, x, y1 + 0.02, y2 - 0.02, CUT, MCON_PITCH, 0.04)


def via1(d, cell, x, y):
    d.box(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    d.box(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    d.box(cell, MET2, x - BAR / 2, y - BAR / 2, x + BAR / 2, y + BAR / 2)


def via2(d, cell, x, y):
    d.box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    d.box(cell, MET2, x - BAR / 2, y - BAR / 2, x + BAR / 2, y + BAR / 2)
    d.box(cell, MET3, x - STUB / 2, y - 0.36, x + STUB / 2, y + 0.36)   # met3 area rule


def via3(d, cell, x, y):
    d.box(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    d.box(cell, MET3, x - STUB / 2, y - 0.36, x + STUB / 2, y + 0.36)
    d.box(cell, MET4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stack(d, cell, x, y, lower, upper):
    """Vias from metal `lower` up to metal `upper` (1 to 4) at one point."""
    for level, via in ((1, via1), (2, via2), (3, via3)):
        if lower <= level < upper:
            via(d, cell, x, y)


# ============================================================================
# Transistor
# ============================================================================
# Fingers run in y from 0 to the finger width. The gates join in a poly bar
# under the diffusion, the sources in a met2 bar over its lower edge and the
# drains in a met2 bar above it. The gate, source and drain points sit on
# met2 one COLUMN apart from local x = 0, left of the diffusion.
KINDS = {
    "nfet_01v8":     dict(implant=NSDM, lvt=False, thick=False),
    "nfet_01v8_lvt": dict(implant=NSDM, lvt=True, thick=False),
    "pfet_01v8":     dict(implant=PSDM, lvt=False, thick=False),
    "pfet_01v8_lvt": dict(implant=PSDM, lvt=True, thick=False),
    "nfet_03v3_nvt": dict(implant=NSDM, lvt=True, thick=True),
}


def transistor(d, kind, finger, length, fingers):
    key = ("mos", kind, finger, length, fingers)
    if key in d.cells:
        return d.cells[key]
    spec = KINDS[kind]
    cell = d.layout.create_cell(f"{kind}_w{finger:g}_l{length:g}_f{fingers}".replace(".", "p"))
    sd = 0.31 if spec["thick"] else SD
    pitch = length + sd
    left = 2 * COLUMN + 0.6
    right = left + sd + fingers * pitch
    d.box(cell, DIFF, left, 0, right, finger)
    d.box(cell, spec["implant"], left - 0.125, -0.125, right + 0.125, finger + 0.125)

    # gates and their bar; poly contacts stay 0.235 from the diffusion
    poly_bottom, poly_top = -0.485, -0.155
    for i in range(fingers):
        x = left + sd + i * pitch
        d.box(cell, POLY, x, poly_bottom, x + length, finger + 0.13)
    # a short single gate gets a bar wide enough for its contact
    centre = snap((left + right) / 2)
    bar_left, bar_right = min(left + sd, centre - 0.17), max(right - sd, centre + 0.17)
    d.box(cell, POLY, bar_left, poly_bottom, bar_right, poly_top)
    gate_y = (poly_bottom + poly_top) / 2
    cut_row(d, cell, LICON, bar_left, bar_right, gate_y, CUT, CUT_PITCH, 0.08)
    d.box(cell, NPC, bar_left - 0.1, poly_bottom - 0.02, bar_right + 0.1, poly_top + 0.02)
    d.box(cell, LI, bar_left, gate_y - 0.085, bar_right, gate_y + 0.085)
    cut_row(d, cell, MCON, bar_left + 0.05, bar_right - 0.05, gate_y, CUT, MCON_PITCH, 0.0)
    d.box(cell, MET1, 0.0, gate_y - 0.13, bar_right + 0.05, gate_y + 0.13)
    via1(d, cell, 0.0, gate_y)

    # sources and drains
    source_y = 0.04 + BAR / 2
    drain_y = finger + 0.25 + BAR / 2
    sources, drains = [], []
    for i in range(fingers + 1):
        x = left + i * pitch + sd / 2
        diff_contact(d, cell, x, 0.0, finger)
        if i % 2 == 0:
            sources.append(x)
            d.box(cell, MET1, x - STRIP / 2, 0.0, x + STRIP / 2, max(finger, source_y + 0.16))
            d.box(cell, VIA1, x - 0.075, source_y - 0.075, x + 0.075, source_y + 0.075)
        else:
            drains.append(x)
            d.box(cell, MET1, x - STRIP / 2, 0.0, x + STRIP / 2, drain_y + 0.16)
            d.box(cell, VIA1, x - 0.075, drain_y - 0.075, x + 0.075, drain_y + 0.075)
    d.box(cell, MET2, COLUMN - BAR / 2, source_y - BAR / 2, max(sources) + BAR / 2, source_y + BAR / 2)
    d.box(cell, MET2, 2 * COLUMN - BAR / 2, drain_y - BAR / 2, max(drains) + BAR / 2, drain_y + BAR / 2)

    # threshold and oxide
    gate_left, gate_right = left + sd, right - sd
    if spec["lvt"]:
        d.box(cell, LVTN, gate_left - 0.18, -0.18, gate_right + 0.18, finger + 0.18)
    if spec["thick"]:
        d.box(cell, HVI, left - 0.4, poly_bottom - HVI_UNDER, right + 0.4, finger + 0.4)
        d.box(cell, HVNTM, left - 0.185, -0.185, right + 0.185, finger + 0.185)
        d.box(cell, LVID, gate_left - 0.1, -0.1, gate_right + 0.1, finger + 0.1)

    info = dict(cell=cell, width=right + 0.6, height=drain_y + BAR / 2,
                points={"g": (0.0, gate_y), "s": (COLUMN, source_y), "d": (2 * COLUMN, drain_y)})
    d.cells[key] = info
    return info


def compact_transistor(d, kind, finger, length, fingers, reach=()):
    """The transistor above without its terminal columns: the diffusion starts
    at local x = 0, and the caller lands its vias on the gate's met1 bar under
    the diffusion, the sources' met2 bar over its lower edge or the drains'
    met2 bar above it. reach: local x that the gate bar must cover."""
    reach = tuple(snap(x) for x in reach)
    key = ("compact", kind, finger, length, fingers, reach)
    if key in d.cells:
        return d.cells[key]
    spec = KINDS[kind]
    name = f"c{kind}_w{finger:g}_l{length:g}_f{fingers}" + "".join(f"_{x:g}" for x in reach)
    cell = d.layout.create_cell(name.replace(".", "p").replace("-", "m"))
    sd = 0.31 if spec["thick"] else SD
    pitch = length + sd
    right = sd + fingers * pitch
    d.box(cell, DIFF, 0, 0, right, finger)
    d.box(cell, spec["implant"], -0.125, -0.125, right + 0.125, finger + 0.125)

    poly_bottom, poly_top = -0.485, -0.155
    for i in range(fingers):
        x = sd + i * pitch
        d.box(cell, POLY, x, poly_bottom, x + length, finger + 0.13)
    centre = snap(right / 2)
    bar_left, bar_right = min(sd, centre - 0.17), max(right - sd, centre + 0.17)
    d.box(cell, POLY, bar_left, poly_bottom, bar_right, poly_top)
    gate_y = (poly_bottom + poly_top) / 2
    cut_row(d, cell, LICON, bar_left, bar_right, gate_y, CUT, CUT_PITCH, 0.08)
    d.box(cell, NPC, bar_left - 0.1, poly_bottom - 0.02, bar_right + 0.1, poly_top + 0.02)
    d.box(cell, LI, bar_left, gate_y - 0.085, bar_right, gate_y + 0.085)
    cut_row(d, cell, MCON, bar_left + 0.05, bar_right - 0.05, gate_y, CUT, MCON_PITCH, 0.0)
    g1 = min([bar_left - 0.05] + [x - 0.25 for x in reach])
    g2 = max([bar_right + 0.05] + [x + 0.25 for x in reach])
    d.box(cell, MET1, g1, gate_y - 0.13, g2, gate_y + 0.13)

    source_y = 0.04 + BAR / 2
    drain_y = finger + 0.25 + BAR / 2
    sources, drains = [], []
    for i in range(fingers + 1):
        x = i * pitch + sd / 2
        diff_contact(d, cell, x, 0.0, finger)
        if i % 2 == 0:
            sources.append(x)
            d.box(cell, MET1, x - STRIP / 2, 0.0, x + STRIP / 2, max(finger, source_y + 0.16))
            d.box(cell, VIA1, x - 0.075, source_y - 0.075, x + 0.075, source_y + 0.075)
        else:
            drains.append(x)
            d.box(cell, MET1, x - STRIP / 2, 0.0, x + STRIP / 2, drain_y + 0.16)
            d.box(cell, VIA1, x - 0.075, drain_y - 0.075, x + 0.075, drain_y + 0.075)
    d.box(cell, MET2, min(sources) - BAR / 2, source_y - BAR / 2, max(sources) + BAR / 2, source_y + BAR / 2)
    d.box(cell, MET2, min(drains) - BAR / 2, drain_y - BAR / 2, max(drains) + BAR / 2, drain_y + BAR / 2)

    if spec["lvt"]:
        d.box(cell, LVTN, sd - 0.18, -0.18, right - sd + 0.18, finger + 0.18)
    if spec["thick"]:
        d.box(cell, HVI, -0.4, poly_bottom - HVI_UNDER, right + 0.4, finger + 0.4)
        d.box(cell, HVNTM, -0.185, -0.185, right + 0.185, finger + 0.185)
        d.box(cell, LVID, sd - 0.1, -0.1, right - sd + 0.1, finger + 0.1)

    info = dict(cell=cell, width=right, finger=finger, gate_y=gate_y, gate=(g1, g2),
                source_y=source_y, sources=sources, drain_y=drain_y, drains=drains)
    d.cells[key] = info
    return info


# ============================================================================
# Taps, capacitor and resistor
# ============================================================================
def tap_strip(d, cell, kind, x1, x2, y):
    """ptap or ntap row with its met1 rail, centred on y; the nwell is the caller's."""
    implant = PSDM if kind == "ptap" else NSDM
    d.box(cell, TAP, x1, y - 0.205, x2, y + 0.205)
    d.box(cell, implant, x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
    cut_row(d, cell, LICON, x1, x2, y, CUT, CUT_PITCH, 0.12)
    d.box(cell, LI, x1, y - 0.085, x2, y + 0.085)
    cut_row(d, cell, MCON, x1 + 0.05, x2 - 0.05, y, CUT, MCON_PITCH, 0.0)
    d.box(cell, MET1, x1, y - 0.16, x2, y + 0.16)


def mim(d, cell, x, y, width, length, pitch=0.4):
    """cap_mim_m3_1 of width x length um, its met3 bottom plate 0.2 round the
    capm; the top plate is met4 over a via3 array of the given pitch."""
    d.box(cell, MET3, x, y, x + width + 0.4, y + length + 0.4)
    d.box(cell, CAPM, x + 0.2, y + 0.2, x + width + 0.2, y + length + 0.2)
    nx = int((width - 0.8) / pitch + 1e-6) + 1
    ny = int((length - 0.8) / pitch + 1e-6) + 1
    x0 = x + 0.2 + (width - (nx - 1) * pitch - 0.2) / 2
    y0 = y + 0.2 + (length - (ny - 1) * pitch - 0.2) / 2
    for i in range(nx):
        for j in range(ny):
            d.box(cell, VIA3, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + 0.2, y0 + j * pitch + 0.2)
    d.box(cell, MET4, x + 0.4, y + 0.4, x + width, y + length)


def tap_column(d, cell, kind, x, y1, y2, rail=None):
    """ptap or ntap column 0.41 um wide from y1 to y2 with its met1; the met1
    runs on to a rail at y = rail. An ntap's nwell is the caller's."""
    implant = PSDM if kind == "ptap" else NSDM
    d.box(cell, TAP, x, y1, x + 0.41, y2)
    lo, hi = (y1, y2) if rail is None else (min(y1, rail), max(y2, rail))
    d.box(cell, implant, x - 0.125, lo - 0.125, x + 0.535, hi + 0.125)
    cut_column(d, cell, LICON, x + 0.205, y1, y2, CUT, CUT_PITCH, 0.12)
    d.box(cell, LI, x + 0.12, y1, x + 0.29, y2)
    cut_column(d, cell, MCON, x + 0.205, y1 + 0.05, y2 - 0.05, CUT, MCON_PITCH, 0.0)
    d.box(cell, MET1, x + 0.045, lo, x + 0.365, hi)


def resistor(d, width, length, kind="high"):
    """res_high_po or res_xhigh_po cell, body along y from 0; its heads are
    on met1. The two differ only in the implant marker."""
    key = ("res", kind, width, length)
    if key in d.cells:
        return d.cells[key]
    cell = d.layout.create_cell(f"res_{kind}_po_w{width:g}_l{length:g}".replace(".", "p"))
    half = width / 2
    top = length + 2 * HEAD
    d.box(cell, POLY, -half, 0, half, top)
    d.box(cell, POLYRES, -half, HEAD, half, top - HEAD)
    marker = {"high": RPM, "xhigh": URPM}[kind]
    d.box(cell, marker, -half - 0.46, -0.2, half + 0.46, top + 0.2)
    d.box(cell, PSDM, -half - 0.325, -0.3, half + 0.325, top + 0.3)
    d.box(cell, NPC, -half - 0.095, -0.095, half + 0.095, top + 0.095)

    # two-micron contact slots side by side, as many as the width holds
    count = int((width - 0.16 - SLOT) / SLOT_PITCH + 1e-6) + 1
    first = snap(-(count - 1) * SLOT_PITCH / 2)
    columns = [first + i * SLOT_PITCH for i in range(count)]
    heads = []
    for y1 in (0.08, top - HEAD):
        for x in columns:
            d.box(cell, LICON, x - SLOT / 2, y1, x + SLOT / 2, y1 + 2.0)
            cut_column(d, cell, MCON, x, y1, y1 + 2.0, CUT, MCON_PITCH, 0.0)
        d.box(cell, LI, columns[0] - SLOT / 2 - 0.08, y1 - 0.08, columns[-1] + SLOT / 2 + 0.08, y1 + 2.08)
        d.box(cell, MET1, columns[0] - 0.16, y1 - 0.05, columns[-1] + 0.16, y1 + 2.05)
        heads.append((0.0, y1 + 1.0))

    info = dict(cell=cell, width=width + 0.92, height=top, points={"a": heads[0], "b": heads[1]})
    d.cells[key] = info
    return info
