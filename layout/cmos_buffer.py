# ------------------------------------------------------------------------------
# cmos_buffer.py -- layout of the ring-to-CMOS clock buffer
# ------------------------------------------------------------------------------
# NMOS stand in a row over the substrate tap, PMOS mirrored above under the
# well tap, and the signal nets run on metal-2 tracks in the channel between
# them. Sources on a supply drop straight to their tap rail. The input pair
# stands at the left edge, where inp and inn leave the cell.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev   # noqa: E402

from devices import BAR, COLUMN, MET1, MET2, MET3, STUB   # noqa: E402

TRACK       = 0.40     # met2 channel track
TRACK_PITCH = 0.80
RAIL_GAP    = 1.20     # tap rail centre from the row's base line

# ============================================================================
# Devices as drawn, in row order
# ============================================================================
# (name, kind, finger width, length, fingers, gate, source, drain); the two
# widest devices are folded in two fingers to halve the rows' height.
NMOS = [
    ("XIP", "nfet_01v8", 4.0, 0.15, 1, "inp", "tail", "dp"),
    ("XIN", "nfet_01v8", 4.0, 0.15, 1, "inn", "tail", "dn"),
    ("XNT", "nfet_01v8", 7.0, 0.5, 2, "nref", "vss", "tail"),
    ("XNREF", "nfet_01v8", 1.0, 0.5, 1, "nref", "vss", "nref"),
    ("XNMD", "nfet_01v8", 3.0, 0.2, 1, "dm", "vss", "dm"),
    ("XNDN", "nfet_01v8", 6.0, 0.2, 1, "dm", "vss", "mid"),
    ("XN1", "nfet_01v8", 1.0, 0.15, 1, "mid", "vss", "midb"),
    ("XN2", "nfet_01v8", 2.0, 0.15, 1, "midb", "vss", "out"),
]
PMOS = [
    ("XPDP", "pfet_01v8", 6.0, 0.2, 1, "dp", "vdd", "dp"),
    ("XPDN", "pfet_01v8", 6.0, 0.2, 1, "dn", "vdd", "dn"),
    ("XPMN", "pfet_01v8", 6.0, 0.2, 1, "dn", "vdd", "dm"),
    ("XPPIN", "pfet_01v8_lvt", 2.0, 1.0, 1, "ib_buf", "vdd", "ib_buf"),
    ("XPREF", "pfet_01v8_lvt", 2.0, 1.0, 1, "ib_buf", "vdd", "nref"),
    ("XPUP", "pfet_01v8", 7.25, 0.2, 2, "dp", "vdd", "mid"),
    ("XP1", "pfet_01v8", 3.0, 0.15, 1, "mid", "vdd", "midb"),
    ("XP2", "pfet_01v8", 6.0, 0.15, 1, "midb", "vdd", "out"),
]
ABOVE = {"XP1": "XN1", "XP2": "XN2"}     # each inverter's pair in one column

# ports reach the cell's edge on their tracks
PORTS = {"inp": "left", "inn": "left", "ib_buf": "right", "out": "right"}
ALIKE = ("inp", "inn")


def column_after(x, offset):
    count = int((x - offset * COLUMN) / COLUMN + 0.999999)
    return dev.snap(offset * COLUMN + count * COLUMN)


def arrange(d, row, offset, anchors):
    placed, x = [], 0.0
    for device in row:
        info = dev.transistor(d, *device[1:5])
        x = column_after(max(x, anchors.get(device[0], 0.0)), offset)
        placed.append((device, info, x))
        x += info["width"]
    return placed


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cmos_buffer.gds"
    d = dev.Drawing("cmos_buffer")

    # placement in x
    nmos = arrange(d, NMOS, 0, {})
    where = {device[0]: x for device, _, x in nmos}
    pmos = arrange(d, PMOS, 0.5, {name: where[below] + 0.5 * COLUMN for name, below in ABOVE.items()})
    left = -1.0
    right = max(x + info["width"] for _, info, x in nmos + pmos) + 1.0
    nmos_height = max(info["height"] for _, info, _ in nmos)
    pmos_height = max(info["height"] for _, info, _ in pmos)

    # terminals: supply sources drop to their rail, the rest go to the channel
    stubs, drops = [], []
    for placed, rail, side in ((nmos, "vss", "n"), (pmos, "vdd", "p")):
        for device, info, x in placed:
            for key, net in zip("gsd", device[5:8]):
                point = (x + info["points"][key][0], info["points"][key][1], side)
                if key == "s" and net == rail:
                    drops.append((net,) + point)
                else:
                    stubs.append((net,) + point)

    # channel tracks, left-edge packing of each net's span; both inputs get
    # the same span so that they load the ring alike
    spans = {}
    for net, x, _, _ in stubs:
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))
    for net, edge in PORTS.items():
        lo, hi = spans[net]
        spans[net] = (left, hi) if edge == "left" else (lo, right - 0.3)
    shared = (min(spans[net][0] for net in ALIKE), max(spans[net][1] for net in ALIKE))
    for net in ALIKE:
        spans[net] = shared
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
    channel_bottom = nmos_height + 0.8
    track_y = {net: channel_bottom + 0.4 + index * TRACK_PITCH for net, index in tracks.items()}
    channel_top = channel_bottom + 0.4 + len(ends) * TRACK_PITCH
    pmos_base = channel_top + 0.6 + pmos_height
    base = {"n": 0.0, "p": pmos_base}
    sign = {"n": 1.0, "p": -1.0}
    rail_y = {"n": -RAIL_GAP, "p": pmos_base + RAIL_GAP}

    # rows
    for device, info, x in nmos:
        d.place(info, x, 0.0)
    for device, info, x in pmos:
        d.place(info, x, pmos_base, mirrored=True)

    # tracks and stubs
    for net, (lo, hi) in spans.items():
        y = track_y[net]
        d.box(d.top, MET2, lo - 0.3, y - TRACK / 2, hi + 0.3, y + TRACK / 2)
    for net, x, y, side in stubs:
        y = base[side] + sign[side] * y
        ty = track_y[net]
        dev.via2(d, d.top, x, y)
        d.box(d.top, MET3, x - STUB / 2, min(y, ty) - STUB / 2, x + STUB / 2, max(y, ty) + STUB / 2)
        dev.via2(d, d.top, x, ty)

    # supply sources down to their rails
    for net, x, y, side in drops:
        y = base[side] + sign[side] * y
        target = rail_y[side]
        d.box(d.top, MET2, x - BAR / 2, min(y, target) - BAR / 2, x + BAR / 2, max(y, target) + BAR / 2)
        dev.via1(d, d.top, x, target)

    # taps and well
    dev.tap_strip(d, d.top, "ptap", left, right, rail_y["n"])
    dev.tap_strip(d, d.top, "ntap", left, right, rail_y["p"])
    d.box(d.top, dev.NWELL, left - 0.4, channel_top + 0.3, right + 0.4, pmos_base + 1.8)

    # ports
    d.label(MET1, left + 0.2, rail_y["n"], "vss")
    d.label(MET1, left + 0.2, rail_y["p"], "vdd")
    for net, edge in PORTS.items():
        lo, hi = spans[net]
        d.label(MET2, lo if edge == "left" else hi, track_y[net], net)

    width, height = d.write(out)
    print(f"cmos_buffer: {width:.2f} x {height:.2f} um, {len(stubs)} stubs, {len(ends)} tracks")


if __name__ == "__main__":
    main()
