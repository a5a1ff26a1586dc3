# ------------------------------------------------------------------------------
# ring.py -- layout of the banded ring oscillator, klayout.db
# ------------------------------------------------------------------------------
# The three stages stand side by side in slices of two bank columns each, NMOS
# at the bottom, PMOS above, with the six ring nodes on metal-2 tracks of equal
# span between them. Each node climbs on metal 4 to its own column of seven
# units, which stands straight over its half of the stage. The control part
# (V-to-I, fixed part, tail reference and replica) is placed left of the
# stages, and the band decoder, in kit logic cells, left of the bank. The
# fixed part's gate filter stands over the control part, away from the ring
# nodes.

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev   # noqa: E402

from devices import (BAR, MCON, MET1, MET2, MET3, MET4, NWELL, STUB, VIA1, VIA2, VIA3, snap)   # noqa: E402

D = dev.Drawing("ring")
TOP = D.top


SHEET = dev.Sheet(D, TOP)
box, stack, hwire, vwire = SHEET.box, SHEET.stack, SHEET.hwire, SHEET.vwire


# ============================================================================
# Placement helpers
# ============================================================================
def mos(kind, finger, length, fingers, reach=()):
    return dev.compact_transistor(D, kind, finger, length, fingers, reach)


class Placed:
    """A compact transistor placed in the top cell, in top-cell coordinates."""

    def __init__(self, info, x, y, mirrored=False):
        self.info, self.x, self.y, self.mirrored = info, x, y, mirrored
        trans = db.DTrans(db.DTrans.M0 if mirrored else db.DTrans.R0, db.DVector(snap(x), snap(y)))
        TOP.insert(db.DCellInstArray(info["cell"].cell_index(), trans))

    def ly(self, local):
        return self.y - local if self.mirrored else self.y + local

    @property
    def gate_y(self):
        return self.ly(self.info["gate_y"])

    @property
    def source_y(self):
        return self.ly(self.info["source_y"])

    @property
    def drain_y(self):
        return self.ly(self.info["drain_y"])

    def xs(self, key):
        return [self.x + x for x in self.info[key]]

    @property
    def gate_x(self):
        return (self.x + self.info["gate"][0], self.x + self.info["gate"][1])

    @property
    def right(self):
        return self.x + self.info["width"]

    def top_edge(self):
        """Far edge of the drain bar from the base line."""
        return self.ly(self.info["drain_y"] + BAR / 2)


def gate_via(device, x, upper=3):
    """Via stack from the gate bar at x up to metal `upper`."""
    stack(x, device.gate_y, 1, upper)


# ============================================================================
# Sizes as drawn
# ============================================================================
# Finger counts are kept low on purpose: Magic extracts every finger as its
# own device, and each one costs simulation time in every bench.
TAIL      = ("nfet_01v8", 16.0, 0.5, 6)
PAIR      = ("nfet_01v8_lvt", 8.0, 0.15, 2)
DIODE     = ("pfet_01v8_lvt", 6.0, 0.35, 2)
CROSS     = ("pfet_01v8_lvt", 6.0, 0.35, 1)

# band units: capm width, capm length and switch width, unit 1 first; the
# capm is 4 um wide so that each switch fits beside its unit in one finger
UNIT_WIDTH = 4.0
UNITS = [(4.26, 1.83), (4.811, 2.06), (5.431, 2.32), (6.128, 2.61),
         (6.914, 2.93), (7.796, 3.3), (8.79, 3.71)]
NODES = ["p1", "n1", "p2", "n2", "outp", "outn"]
# stage s drives NODES[2s] and NODES[2s+1]; its inputs (inp, inn) are below
STAGE_INPUTS = [("outn", "outp"), ("p1", "n1"), ("p2", "n2")]   # crossed at the wrap

COLUMN_WIDTH = 7.4      # bank column: tap, switch, unit
PLATE_GAP    = 1.3      # between bottom plates (capm.2b 1.2, capm.11 1.34 to the capm)
SLICE        = 2 * COLUMN_WIDTH
LANE         = 0.7      # met3 lane pitch
TRACK_WIDTH  = 0.3
TRACK_PITCH  = 1.0

# ============================================================================
# Stages
# ============================================================================
# Slice-local x of everything in the left (p) half; the right half mirrors it.
# Lanes are met3 verticals from a device bar to its node track.
X_DIODE       = 1.0     # XDP diffusion
X_CROSS       = 3.6     # XCP diffusion
X_PAIR        = 5.3     # XIN diffusion
LANE_DIODE    = 0.55    # XDP gate and drain
LANE_BANK     = 2.35    # via stack to the bank strap
LANE_INPUT    = 3.05    # XIN gate, from the stage before
LANE_CROSS_D  = 4.4     # XCP drain (X_CROSS + 0.8)
LANE_CROSS_G  = 5.1     # XCP gate, to the other half's node
LANE_PAIR_D   = 5.9     # XIN drain (X_PAIR + 0.6)


def mirror(x):
    return SLICE - x


def draw_core(x0, y0):
    """Stages, node channel and bank; returns the nets' attachment points."""
    tail = mos(*TAIL)
    pair_width = PAIR[3] * (PAIR[2] + 0.3) + 0.3
    diode_width = DIODE[3] * (DIODE[2] + 0.3) + 0.3
    cross_width = CROSS[3] * (CROSS[2] + 0.3) + 0.3
    pair_left = mos(*PAIR, reach=(LANE_INPUT - X_PAIR,))
    pair_right = mos(*PAIR, reach=(X_PAIR + pair_width - LANE_INPUT,))
    diode_left = mos(*DIODE, reach=(LANE_DIODE - X_DIODE,))
    diode_right = mos(*DIODE, reach=(X_DIODE + diode_width - LANE_DIODE,))
    cross_left = mos(*CROSS, reach=(LANE_CROSS_G - X_CROSS,))
    cross_right = mos(*CROSS, reach=(X_CROSS + cross_width - LANE_CROSS_G,))

    # rows, bottom up
    ptap_y = y0
    tail_y = ptap_y + 1.2
    pair_y = tail_y + tail["drain_y"] + BAR / 2 + 0.3 + 0.485
    channel_bottom = pair_y + pair_left["drain_y"] + BAR / 2 + 0.6
    track_y = {}
    # nodes in phase order, so that neighbouring tracks are 60 degrees apart
    # and never a stage's own pair
    order = ["p1", "p2", "outp", "n1", "n2", "outn"]
    for i, net in enumerate(order):
        track_y[net] = channel_bottom + TRACK_WIDTH / 2 + i * TRACK_PITCH
    channel_top = channel_bottom + len(order) * TRACK_PITCH
    pmos_base = channel_top + 0.6 + DIODE[1] + 0.25 + BAR
    ntap_y = pmos_base + 1.2
    width = 3 * SLICE
    points = {"nbias": [], "vdd": [], "vss": []}

    for s in range(3):
        sx = x0 + s * SLICE
        outp, outn = NODES[2 * s], NODES[2 * s + 1]
        inp, inn = STAGE_INPUTS[s]

        # tail, centred
        t = Placed(tail, sx + (SLICE - tail["width"]) / 2, tail_y)
        # gate via over a drain strip, clear of the source jumpers
        gate_via(t, t.xs("drains")[0])
        points["nbias"].append((t.xs("drains")[0], t.gate_y))

        # substrate tap column at the slice's edge, within the latch-up
        # distance of the tail and the pair
        dev.tap_column(D, TOP, "ptap", sx + 0.5, ptap_y + 0.6, channel_bottom - 0.4, rail=ptap_y)
        for x in t.xs("sources"):
            vwire(MET2, x, ptap_y, t.source_y, 0.3)
            stack(x, ptap_y, 1, 2)

        # pair: XIN (drain outp) left, XIP (drain outn) right
        halves = [(Placed(pair_left, sx + X_PAIR, pair_y), inn, outp, +1),
                  (Placed(pair_right, sx + mirror(X_PAIR) - pair_width, pair_y), inp, outn, -1)]
        for device, gate_net, drain_net, side in halves:
            lane = lambda x: sx + (x if side > 0 else mirror(x))   # noqa: E731
            gate_via(device, lane(LANE_INPUT))
            vwire(MET3, lane(LANE_INPUT), device.gate_y, track_y[gate_net], STUB)
            stack(lane(LANE_INPUT), track_y[gate_net], 2, 3)
            drain_x = lane(LANE_PAIR_D)
            stack(drain_x, device.drain_y, 2, 3)
            vwire(MET3, drain_x, device.drain_y, track_y[drain_net], STUB)
            stack(drain_x, track_y[drain_net], 2, 3)
            # sources down to the tail's drain bar
            # inner sources down to the tail's drain bar
            bar = (min(t.xs("drains")), max(t.xs("drains")))
            for x in device.xs("sources"):
                if bar[0] <= x <= bar[1]:
                    vwire(MET2, x, t.drain_y, device.source_y, 0.3)

        # loads, mirrored row: drains face the channel, gates the well tap
        loads = [(Placed(diode_left, sx + X_DIODE, pmos_base, True), outp, outp, LANE_DIODE, LANE_DIODE, +1),
                 (Placed(cross_left, sx + X_CROSS, pmos_base, True), outn, outp, LANE_CROSS_G, LANE_CROSS_D, +1),
                 (Placed(cross_right, sx + mirror(X_CROSS) - cross_width, pmos_base, True), outp, outn,
                  LANE_CROSS_G, LANE_CROSS_D, -1),
                 (Placed(diode_right, sx + mirror(X_DIODE) - diode_width, pmos_base, True), outn, outn,
                  LANE_DIODE, LANE_DIODE, -1)]
        for device, gate_net, drain_net, gate_lane, drain_lane, side in loads:
            lane = lambda x: sx + (x if side > 0 else mirror(x))   # noqa: E731
            gx, dx = lane(gate_lane), lane(drain_lane)
            if gate_lane != drain_lane:
                # a single finger is not symmetric: its drain lies on the right
                dx = device.xs("drains")[0]
            gate_via(device, gx)
            vwire(MET3, gx, device.gate_y, track_y[gate_net], STUB)
            stack(gx, track_y[gate_net], 2, 3)
            if dx != gx:
                stack(dx, device.drain_y, 2, 3)
                vwire(MET3, dx, device.drain_y, track_y[drain_net], STUB)
                stack(dx, track_y[drain_net], 2, 3)
            else:
                # diode: the drain bar runs out to the gate's lane
                lo, hi = sorted((gx, min(device.xs("drains"), key=lambda x: abs(x - gx))))
                hwire(MET2, lo - BAR / 2, hi + BAR / 2, device.drain_y, BAR)
                stack(gx, device.drain_y, 2, 3)
            for x in device.xs("sources"):
                vwire(MET2, x, device.source_y, ntap_y, 0.3)
                stack(x, ntap_y, 1, 2)

        # node tracks' bank vias
        for net, side in ((outp, +1), (outn, -1)):
            x = sx + (LANE_BANK if side > 0 else mirror(LANE_BANK))
            stack(x, track_y[net], 2, 4)
            points.setdefault("bank_" + net, (x, track_y[net]))

    # nbias on met3 along the tails' gates
    xs = [x for x, _ in points["nbias"]]
    hwire(MET3, min(xs) - STUB / 2, max(xs) + STUB / 2, points["nbias"][0][1], STUB)

    # node tracks span the whole core, so that every node sees the same wiring
    for net in order:
        hwire(MET2, x0 + 0.2, x0 + width - 0.2, track_y[net], TRACK_WIDTH)

    # taps and well; vss climbs at the left edge to the bank's tap columns
    dev.tap_strip(D, TOP, "ptap", x0 - 1.0, x0 + width, ptap_y)
    dev.tap_strip(D, TOP, "ntap", x0, x0 + width, ntap_y)
    box(NWELL, x0 - 0.4, channel_top + 0.3, x0 + width + 0.4, ntap_y + 0.6)
    points["track_y"] = track_y
    points["ptap_y"], points["ntap_y"] = ptap_y, ntap_y
    points["top"] = ntap_y + 0.6
    return points


# ============================================================================
# Band bank
# ============================================================================
def draw_bank(x0, y0, points):
    """Six columns of seven units over the stages; returns the band lines' y."""
    switch_cells = [mos("nfet_01v8", w, 0.15, 1, reach=(1.0,)) for _, w in UNITS]
    rows = []
    y = y0
    for (length, w), cell in zip(UNITS, switch_cells):
        height = max(length + 0.6, w + 1.2)
        rows.append((y, length, w, cell))
        y += height + PLATE_GAP
    top = y - PLATE_GAP
    gate_lines = []
    for c, node in enumerate(NODES):
        cx = x0 + c * COLUMN_WIDTH
        # ptap column for the switches' sources
        dev.tap_column(D, TOP, "ptap", cx + 0.1, y0 - 0.3, top)
        strap_x = cx + 3.2 + UNIT_WIDTH / 2
        for k, (ry, length, w, cell) in enumerate(rows):
            switch = Placed(cell, cx + 0.9, ry + 0.5)
            dev.mim(D, TOP, cx + 3.0, ry + 0.2, UNIT_WIDTH, length)
            # drain to the bottom plate on met3; the via stays 1.34 um from
            # the capm (capm.11)
            dx = switch.xs("drains")[0]
            stack(dx, switch.drain_y, 2, 3)
            hwire(MET3, dx - STUB / 2, cx + 3.6, switch.drain_y, STUB)
            # source to the tap column on met2
            hwire(MET2, cx + 0.2, switch.xs("sources")[0] + BAR / 2, switch.source_y, BAR)
            stack(cx + 0.305, switch.source_y, 1, 2)
            if c == 0:
                gate_lines.append(switch.gate_y)
            # gate to the row's band line on met2
            stack(switch.x + 1.0, switch.gate_y, 1, 2)
        # node strap on met4 down to the track via
        bx, by = points["bank_" + node]
        vwire(MET4, strap_x, rows[0][0] + 0.4, rows[-1][0] + rows[-1][1], 1.0)
        hwire(MET4, min(bx, strap_x) - 0.2, max(bx, strap_x) + 0.2, y0 - 1.0, 0.6)
        vwire(MET4, strap_x, y0 - 1.3, rows[0][0] + 0.5, 1.0)
        vwire(MET4, bx, by - 0.2, y0 - 0.7, 0.4)
    # the tap columns' vss line, joined to the core's substrate rail at the left
    hwire(MET1, x0 - 1.0, x0 + 5 * COLUMN_WIDTH + 0.465, y0 - 0.7, 0.32)
    for c in range(6):
        box(MET1, x0 + c * COLUMN_WIDTH + 0.145, y0 - 0.86, x0 + c * COLUMN_WIDTH + 0.465, y0 - 0.3)

    # band lines along each row, met2
    for k, gy in enumerate(gate_lines):
        hwire(MET2, x0 - 0.2, x0 + 6 * COLUMN_WIDTH - 0.4, gy, BAR)
    return gate_lines, top



# ============================================================================
# Control part
# ============================================================================
# NMOS in a row over the substrate tap, PMOS mirrored above under the well
# tap, each device with its gate, source and drain points on met3 stubs left
# of its diffusion, and the nets on metal-2 tracks packed from the left in the
# channel between the rows. The fingers are tall to keep the device count
# low, so tap columns stand between the devices (LU.2, 15 um).
# (name, kind, finger width, length, fingers, gate, source, drain)
CONTROL_NMOS = [
    ("XSVI", "nfet_01v8", 8.0, 0.15, 1, "en", "vss", "vir"),
    ("XNVI", "nfet_03v3_nvt", 20.0, 0.9, 2, "vctrl", "vis", "vid"),
    "tap",
    ("XNOFF", "nfet_01v8", 1.0, 0.15, 1, "enb", "vss", "nbias"),
    ("XNC", "nfet_01v8_lvt", 19.74, 0.15, 1, "vcas", "xref", "nbias"),
    ("XRN", "nfet_01v8_lvt", 4.93, 0.15, 1, "vcas", "xrep", "vcas"),
    "tap",
    ("XNB", "nfet_01v8", 31.25, 0.5, 4, "nbias", "xnb", "xref"),
    "tap",
    ("XNB2", "nfet_01v8", 31.25, 0.5, 4, "nbias", "vss", "xnb"),
    ("XRT", "nfet_01v8", 13.95, 0.5, 1, "nbias", "vss", "xrep"),
    "tap",
]
CONTROL_PMOS = [
    ("XPPIN", "pfet_01v8_lvt", 8.0, 2.0, 1, "ib_ring", "vdd", "ib_ring"),
    ("XPFIX", "pfet_01v8_lvt", 32.0, 2.0, 1, "ibf", "vdd", "fix"),
    ("XSFIX", "pfet_01v8", 4.0, 0.15, 1, "enb", "fix", "nbias"),
    "tap",
    ("XPVD", "pfet_01v8_lvt", 32.0, 1.0, 5, "vid", "vdd", "vid"),
    "tap",
    ("XPVM", "pfet_01v8_lvt", 32.0, 1.0, 10, "vid", "vdd", "vim"),
    "tap",
    ("XSVM", "pfet_01v8", 4.0, 0.15, 1, "enb", "vim", "nbias"),
    ("XRP", "pfet_01v8_lvt", 16.7, 0.35, 1, "vcas", "vdd", "vcas"),
    "tap",
]
RESISTOR = (0.69, 16.0)       # XRVI, vis to vir
CHANNEL_TRACK = 0.4
CHANNEL_PITCH = 0.8


def column_after(x, offset):
    count = int((x - offset * dev.COLUMN) / dev.COLUMN + 0.999999)
    return snap(offset * dev.COLUMN + count * dev.COLUMN)


def draw_control(x0, ptap_y, reach, rising=()):
    """Control rows and channel from x0. `reach` gives the x that the track
    of a net leaving the block must run to. The PMOS terminals of the nets in
    `rising` get no track and are returned for the caller to take upward.
    Returns track y, terminals and the edges."""
    stubs = []           # (net, x, y, side)
    taps = []            # (x, side)
    placed = []

    def height(devices):
        return max(dev.transistor(D, *d[1:5])["height"] for d in devices if d != "tap")

    def arrange(devices, offset):
        x, items = x0 + 1.0, []
        for device in devices:
            if device == "tap":
                x = snap(x + 0.2)
                items.append(("tap", x))
                x += 1.2
                continue
            info = dev.transistor(D, *device[1:5])
            x = column_after(x, offset)
            items.append((device, info, x))
            x += info["width"]
        return items, x

    nmos_items, nmos_right = arrange(CONTROL_NMOS, 0)
    pmos_items, pmos_right = arrange(CONTROL_PMOS, 0.5)
    resistor = dev.resistor(D, *RESISTOR)
    resistor_x = snap(max(nmos_right, pmos_right) + 1.5)
    right = resistor_x + 2.5

    nmos_base = ptap_y + 1.2
    nmos_top = nmos_base + height(CONTROL_NMOS)
    channel_bottom = nmos_top + 0.8

    # terminal points
    for item in nmos_items:
        if item[0] == "tap":
            taps.append((item[1], "n"))
            continue
        device, info, x = item
        for key, net in zip("gsd", device[5:8]):
            px, py = info["points"][key]
            stubs.append((net, x + px, nmos_base + py, "n"))
    pmos_points = []
    for item in pmos_items:
        if item[0] == "tap":
            continue
        device, info, x = item
        for key, net in zip("gsd", device[5:8]):
            px, py = info["points"][key]
            if net not in rising:
                pmos_points.append((net, x + px, py))
    resistor_points = [("vis", resistor_x, resistor["points"]["b"][1]),
                       ("vir", resistor_x + dev.COLUMN, resistor["points"]["a"][1])]

    # tracks packed from the left over each net's span
    spans = {}
    for net, x, *_ in stubs + [(n, x, 0) for n, x, _ in pmos_points] + [(n, x, 0) for n, x, _ in resistor_points]:
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))
    # supplies reach their tap rails at the block's left edge
    supply_x = {"vss": x0 - 0.2, "vdd": x0 + 0.5}
    for net, x in supply_x.items():
        lo, hi = spans[net]
        spans[net] = (min(lo, x), hi)
    for net, x in reach.items():
        lo, hi = spans[net]
        x = right + 0.6 if x is None else x      # None: just past the right edge
        spans[net] = (min(lo, x), max(hi, x))
    tracks, ends = {}, []
    for net, (lo, hi) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(ends):
            if end + 1.2 < lo:
                ends[index] = hi
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(hi)
    track_y = {net: channel_bottom + 0.4 + index * CHANNEL_PITCH for net, index in tracks.items()}
    channel_top = channel_bottom + 0.4 + len(ends) * CHANNEL_PITCH
    pmos_base = channel_top + 0.6 + height(CONTROL_PMOS)
    ntap_y = pmos_base + 1.2

    # devices
    for item in nmos_items:
        if item[0] != "tap":
            D.place(item[1], item[2], nmos_base)
    raised = {net: [] for net in rising}
    for item in pmos_items:
        if item[0] == "tap":
            taps.append((item[1], "p"))
            continue
        device, info, x = item
        trans = D.place(info, x, pmos_base, mirrored=True)
        for key, net in zip("gsd", device[5:8]):
            point = trans * db.DPoint(*info["points"][key])
            if net in rising:
                raised[net].append((point.x, point.y))
            else:
                stubs.append((net, point.x, point.y, "p"))

    # resistor standing right of the rows, heads brought up on stubs
    res_y = nmos_base
    D.place(resistor, resistor_x, res_y)
    for net, x, y in resistor_points:
        head_x, head_y = resistor_x, res_y + y
        if x != resistor_x:
            box(MET1, head_x - 0.16, head_y - 0.16, x + 0.16, head_y + 0.16)
        stubs.append((net, x, head_y, "r"))

    # stubs and tracks
    for net, (lo, hi) in spans.items():
        hwire(MET2, lo - 0.3, hi + 0.3, track_y[net], CHANNEL_TRACK)
    for net, x, y, side in stubs:
        ty = track_y[net]
        if side == "r":
            stack(x, y, 1, 3)
        else:
            stack(x, y, 2, 3)
        vwire(MET3, x, min(y, ty), max(y, ty), STUB)
        stack(x, ty, 2, 3)

    # taps: rails, and columns between the devices
    dev.tap_strip(D, TOP, "ptap", x0 - 0.5, right, ptap_y)
    dev.tap_strip(D, TOP, "ntap", x0 - 0.5, right, ntap_y)
    box(NWELL, x0 - 0.9, channel_top + 0.3, right + 0.4, ntap_y + 0.6)
    for net, rail in (("vss", ptap_y), ("vdd", ntap_y)):
        x, ty = supply_x[net], track_y[net]
        stack(x, rail, 1, 3)
        vwire(MET3, x, min(rail, ty), max(rail, ty), STUB)
        stack(x, ty, 2, 3)
    for x, side in taps:
        if side == "n":
            dev.tap_column(D, TOP, "ptap", x, nmos_base, nmos_top - 0.5, rail=ptap_y)
        else:
            dev.tap_column(D, TOP, "ntap", x, pmos_base - height(CONTROL_PMOS) + 0.5, pmos_base, rail=ntap_y)
    pads_top = max(y for *_, y, side in stubs if side == "p") + 0.36
    return dict(track_y=track_y, right=right, ntap_y=ntap_y, top=ntap_y + 0.6,
                channel=(channel_bottom, channel_top), stubs=stubs, raised=raised, pads_top=pads_top)


# ============================================================================
# Band decoder in kit logic cells
# ============================================================================
# One row of sky130_fd_sc_hd cells with well taps, its pins brought up on
# met2 to met3 tracks above. Pin points are spots inside each cell's li1 pin
# shape (the kit's LEF) where an mcon fits.
CELL_FILE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                         "libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
LOGIC = {
    "inv_1":         dict(width=1.38, pins={"A": (0.485, 1.195), "Y": (0.885, 1.90)}),
    "nand2_1":       dict(width=1.38, pins={"B": (0.26, 1.19), "Y": (0.70, 1.90), "A": (1.105, 1.20)}),
    "nor2_1":        dict(width=1.38, pins={"B": (0.26, 1.20), "Y": (0.69, 1.19), "A": (1.12, 1.20)}),
    "tapvpwrvgnd_1": dict(width=0.46, pins={}),
}
DECODER = [
    ("tap", "tapvpwrvgnd_1", {}),
    ("XIEN", "inv_1", {"A": "en", "Y": "enb"}),
    ("XIB2", "inv_1", {"A": "band2", "Y": "b2n"}),
    ("XIB1", "inv_1", {"A": "band1", "Y": "b1n"}),
    ("XN10", "nor2_1", {"A": "band1", "B": "band0", "Y": "nor10"}),
    ("XA10", "nand2_1", {"A": "band1", "B": "band0", "Y": "nand10"}),
    ("tap", "tapvpwrvgnd_1", {}),
    ("XT1", "nand2_1", {"A": "b2n", "B": "nor10", "Y": "t1"}),
    ("XT5", "nor2_1", {"A": "b2n", "B": "nor10", "Y": "t5"}),
    ("XT2", "nand2_1", {"A": "b2n", "B": "b1n", "Y": "t2"}),
    ("XT6", "nor2_1", {"A": "b2n", "B": "b1n", "Y": "t6"}),
    ("tap", "tapvpwrvgnd_1", {}),
    ("XT3", "nand2_1", {"A": "b2n", "B": "nand10", "Y": "t3"}),
    ("XT7", "nor2_1", {"A": "b2n", "B": "nand10", "Y": "t7"}),
    ("XT4", "inv_1", {"A": "b2n", "Y": "t4"}),
    ("tap", "tapvpwrvgnd_1", {}),
]
LOGIC_TRACK = 0.33
LOGIC_PITCH = 0.7


def logic_cell(name):
    key = ("logic", name)
    if key not in D.cells:
        source = db.Layout()
        source.read(CELL_FILE)
        kit_cell = source.cell("sky130_fd_sc_hd__" + name)
        if kit_cell is None:
            raise SystemExit(f"ring.py: no sky130_fd_sc_hd__{name} in {CELL_FILE}")
        cell = D.layout.create_cell("sky130_fd_sc_hd__" + name)
        cell.copy_tree(kit_cell)
        D.cells[key] = cell
    return D.cells[key]


def pin_stack(x, y):
    """li1 pin to met2: mcon, met1 pad, via1 with a narrow met2 pad."""
    box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(MET1, x - 0.13, y - 0.17, x + 0.13, y + 0.17)
    box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def track_stack(x, y):
    """met2 stub onto a met3 track: via2 with a narrow met2 pad."""
    box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    box(MET3, x - 0.4, y - LOGIC_TRACK / 2, x + 0.4, y + LOGIC_TRACK / 2)


def track_via3(x, y):
    """met3 track up to met4: via3 inside the track's width, met4 pad."""
    box(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    box(MET3, x - 0.2, y - LOGIC_TRACK / 2, x + 0.2, y + LOGIC_TRACK / 2)
    box(MET4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def draw_decoder(x0, y0, reach, under=None):
    """Logic row with its rails at y0 and y0 + 2.72; `reach` gives the x that
    the track of a net leaving the row must run to. A track that spans the
    x range `under` drops to met2 across it."""
    pins = []
    x = x0
    for name, kind, nets in DECODER:
        cell = logic_cell(kind)
        TOP.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y0)))))
        for pin, net in nets.items():
            px, py = LOGIC[kind]["pins"][pin]
            pins.append((net, x + px, y0 + py))
        x += LOGIC[kind]["width"]
    right = x

    spans = {}
    for net, px, _ in pins:
        lo, hi = spans.get(net, (px, px))
        spans[net] = (min(lo, px), max(hi, px))
    for net, rx in reach.items():
        lo, hi = spans[net]
        spans[net] = (min(lo, rx), max(hi, rx))
    tracks, ends = {}, []
    for net, (lo, hi) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(ends):
            if end + 1.0 < lo:
                ends[index] = hi
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(hi)
    channel = y0 + 2.96 + 0.6
    track_y = {net: channel + LOGIC_TRACK / 2 + index * LOGIC_PITCH for net, index in tracks.items()}
    for net, (lo, hi) in spans.items():
        y = track_y[net]
        if under and lo < under[0] and hi > under[1]:
            hwire(MET3, lo - 0.4, under[0], y, LOGIC_TRACK)
            hwire(MET2, under[0], under[1], y, LOGIC_TRACK)
            hwire(MET3, under[1], hi + 0.4, y, LOGIC_TRACK)
            for x in under:
                track_stack(x, y)
        else:
            hwire(MET3, lo - 0.4, hi + 0.4, y, LOGIC_TRACK)
    for net, px, py in pins:
        pin_stack(px, py)
        vwire(MET2, px, py, track_y[net], 0.14)
        track_stack(px, track_y[net])
    top = channel + len(ends) * LOGIC_PITCH
    return dict(track_y=track_y, right=right, top=top, spans=spans)


# ============================================================================
# Filter of the fixed part
# ============================================================================
# The cap's bottom plate is vdd and shields its top plate (ibf, met4) from
# the decoder's outputs, which pass under it on met2. The resistor runs from
# the corner above the decoder to past the cap's far edge, under nothing but
# the cap, and the bypass sits in that corner with its own substrate tap.
FILTER_CAP  = 35.4                                # XCF, w = l
FILTER_RES  = (0.35, 54.3)                        # XRF, res_xhigh_po
BYPASS      = ("nfet_01v8_lvt", 0.42, 0.15, 1)    # XSF
CAPM_SPACE  = 1.34                                # capm.11, to unrelated met3


def draw_filter(control, decoder, under, vss_x, vss_y):
    """Cap right of the decoder, bypass and resistor above it; returns the
    fstart pin's y."""
    # cap between the decoder's crossing vias, clear of the PMOS terminals
    plate_x = snap(under[0] + 0.4 + CAPM_SPACE - 0.2 + 0.1)
    plate_y = snap(control["pads_top"] + CAPM_SPACE - 0.2 + 0.1)
    dev.mim(D, TOP, plate_x, plate_y, FILTER_CAP, FILTER_CAP, pitch=2.0)
    plate_right = plate_x + FILTER_CAP + 0.4
    top_left, top_right = plate_x + 0.4, plate_x + FILTER_CAP

    # bottom plate down to the control's well tap, away from PMOS terminals
    pmos_xs = [x for _, x, _, side in control["stubs"] if side == "p"]
    x = plate_x + 1.0
    while x < plate_right - 1.0:
        if min(abs(x - p) for p in pmos_xs) > 1.0:
            stack(x, control["ntap_y"], 1, 3)
            vwire(MET3, x, control["ntap_y"], plate_y + 0.3, STUB)
            x += 8.0
        else:
            x += 0.5

    # ibf from XPFIX's gate up to the top plate's lower corner
    (gate_x, gate_y), = control["raised"]["ibf"]
    stack(gate_x, gate_y, 2, 4)
    jog_y = plate_y - 0.3
    join_x = top_left + 0.6
    vwire(MET4, gate_x, gate_y - 0.2, jog_y + 0.2, 0.4)
    hwire(MET4, gate_x - 0.2, join_x + 0.2, jog_y, 0.4)
    vwire(MET4, join_x, jog_y - 0.2, plate_y + 1.0, 0.4)

    # ib_ring climbs on met4 from XPPIN's gate
    lane_x, lane_y = min((x, y) for net, x, y, side in control["stubs"] if net == "ib_ring" and side == "p")
    stack(lane_x, lane_y, 3, 4)

    # bypass and its tap, the tap's vss down to the decoder's ground rail
    tap_x = vss_x - 0.205
    base_y = snap(decoder["top"] + 2.2)
    bypass = Placed(mos(*BYPASS, reach=(-1.0,)), tap_x - 1.3, base_y)
    dev.tap_column(D, TOP, "ptap", tap_x, base_y - 0.1, base_y + 1.1)
    stack(vss_x, base_y + 0.5, 1, 2)
    vwire(MET2, vss_x, vss_y, base_y + 0.5, 0.3)
    stack(vss_x, vss_y, 1, 2)

    # fstart to the left edge, drain to the ib_ring lane, source to the top plate
    fstart_x = bypass.x - 1.0
    gate_via(bypass, fstart_x, upper=2)
    hwire(MET2, -0.6, fstart_x + 0.2, bypass.gate_y, 0.4)
    drain_x = bypass.xs("drains")[0]
    hwire(MET2, lane_x - BAR / 2, drain_x + BAR / 2, bypass.drain_y, BAR)
    stack(lane_x, bypass.drain_y, 2, 4)
    source_x = bypass.xs("sources")[0]
    stack(source_x, bypass.source_y, 2, 4)
    hwire(MET4, source_x - 0.2, top_left + 1.0, bypass.source_y, 0.4)

    # resistor, ib_ring head at the lane, ibf head past the cap
    resistor = dev.resistor(D, *FILTER_RES, kind="xhigh")
    head_a, head_b = resistor["points"]["a"][1], resistor["points"]["b"][1]
    ibf_x = snap(plate_right + CAPM_SPACE - 0.2 + 0.27)
    res_x, res_y = ibf_x + head_a, snap(base_y + 4.0)
    D.place(resistor, res_x, res_y, rotated=True)
    ring_x = res_x - head_b
    stack(ibf_x, res_y, 1, 4)
    hwire(MET4, top_right - 1.0, ibf_x + 0.2, res_y, 0.4)
    stack(ring_x, res_y, 1, 4)
    hwire(MET4, lane_x - 0.2, ring_x + 0.2, res_y, 0.4)
    vwire(MET4, lane_x, lane_y, res_y + 0.2, 0.4)

    D.label(MET4, (top_left + top_right) / 2, plate_y + FILTER_CAP / 2, "ibf")
    return bypass.gate_y


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ring.gds"

    # control part at the left, stages right of it
    en_x, enb_x = -1.0, -1.8
    control = draw_control(0.0, 0.0, {"nbias": None, "en": en_x, "enb": enb_x, "vctrl": -0.5, "ib_ring": -0.5},
                           rising=("ibf",))
    ctrl_right = control["right"]
    core_x = snap(ctrl_right + 4.5)
    points = draw_core(core_x, 0.0)
    bank_y = points["top"] + 2.0
    lines, bank_top = draw_bank(core_x, bank_y, points)

    # substrate: the core's rail on to the control's, up at the left edge to
    # the bank's tap columns
    hwire(MET1, ctrl_right, core_x, 0.0, 0.32)
    stack(core_x - 0.6, 0.0, 1, 2)
    stack(core_x - 0.6, bank_y - 0.7, 1, 2)
    vwire(MET2, core_x - 0.6, 0.0, bank_y - 0.7, 0.4)

    # supply: the core's well tap up to the control's
    vdd_x = core_x - 1.6
    hwire(MET1, vdd_x - 0.3, core_x, points["ntap_y"], 0.32)
    hwire(MET1, ctrl_right - 0.5, vdd_x + 0.3, control["ntap_y"], 0.32)
    stack(vdd_x, points["ntap_y"], 1, 3)
    stack(vdd_x, control["ntap_y"], 1, 3)
    vwire(MET3, vdd_x, points["ntap_y"], control["ntap_y"], STUB)

    # nbias: the control's track down to the tails' gate line
    nbias_x = ctrl_right + 0.6
    ny = control["track_y"]["nbias"]
    stack(nbias_x, ny, 2, 3)
    gate_y = points["nbias"][0][1]
    vwire(MET3, nbias_x, gate_y, ny, STUB)
    hwire(MET3, nbias_x - STUB / 2, points["nbias"][0][0], gate_y, STUB)

    # decoder above the control part; its outputs climb on met4 lanes to the
    # band lines
    decoder_y = control["top"] + 1.5
    lane_x = {f"t{k + 1}": core_x - 2.4 - 0.8 * k for k in range(7)}
    reach = dict(lane_x)
    reach.update({"en": en_x, "enb": enb_x, "band0": -0.5, "band1": -0.5, "band2": -0.5})

    # the outputs' tracks cross under the filter cap between these vias
    taps, x = [], 1.0
    for _, kind, _ in DECODER:
        if kind.startswith("tap"):
            taps.append(x + LOGIC[kind]["width"] / 2)
        x += LOGIC[kind]["width"]
    under = (snap(x + 0.35), snap(min(lane_x.values()) - 1.05))
    decoder = draw_decoder(1.0, decoder_y, reach, under)
    fstart_y = draw_filter(control, decoder, under, taps[1], decoder_y)
    for k, y in enumerate(lines):
        net = f"t{k + 1}"
        x, ty = lane_x[net], decoder["track_y"][net]
        track_via3(x, ty)
        vwire(MET4, x, min(y, ty) - 0.2, max(y, ty) + 0.2, 0.4)
        stack(x, y, 2, 4)
        hwire(MET2, x - 0.2, core_x, y, BAR)

    # en and enb between the decoder's tracks (met3) and the control's (met2)
    for net, x in (("en", en_x), ("enb", enb_x)):
        top_y, low_y = decoder["track_y"][net], control["track_y"][net]
        track_via3(x, top_y)
        stack(x, low_y, 2, 4)
        vwire(MET4, x, low_y - 0.2, top_y + 0.2, 0.4)

    # decoder rails: ground along to the bank's first tap column, supply down
    # to the control's well tap
    hwire(MET1, decoder["right"] - 0.5, core_x + 0.465, decoder_y, 0.48)
    hwire(MET1, 0.3, 1.2, decoder_y + 2.72, 0.48)
    stack(0.5, decoder_y + 2.72, 1, 2)
    stack(0.5, control["ntap_y"], 1, 2)
    vwire(MET2, 0.5, control["ntap_y"], decoder_y + 2.72, 0.3)

    # ports and probe points
    for net in ("vctrl", "ib_ring"):
        D.label(MET2, -0.4, control["track_y"][net], net)
    D.label(MET2, -0.4, fstart_y, "fstart")
    for net in ("en", "band0", "band1", "band2"):
        D.label(MET3, -0.4, decoder["track_y"][net], net)
    for net, y in points["track_y"].items():
        D.label(MET2, core_x + 3 * SLICE - 0.3, y, net)
    D.label(MET3, points["nbias"][0][0], gate_y, "nbias")
    D.label(MET1, core_x + 1.0, 0.0, "vss")
    D.label(MET1, core_x + 1.0, points["ntap_y"], "vdd")

    width, height = D.write(out)
    print(f"ring: {width:.2f} x {height:.2f} um, area {width * height:.0f} um2")


if __name__ == "__main__":
    main()
