# ------------------------------------------------------------------------------
# bias.py -- layout of the beta-multiplier bias block
# ------------------------------------------------------------------------------
# NMOS stand in a row over the substrate tap, PMOS mirrored above under the
# well tap, and the signal nets run on metal-2 tracks in the channel between
# them. Sources on a supply drop straight to their tap rail. The degeneration
# resistor lies under the substrate tap.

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
# (name, kind, finger width, length, fingers, gate, source, drain); a device
# with m = k is k fingers of the schematic's width.
NMOS = [
    ("XMinvn", "nfet_01v8", 0.42, 0.15, 1, "en", "vss", "disable"),
    ("XMpdn", "nfet_01v8", 0.42, 0.15, 1, "disable", "vss", "gate_n"),
    ("XMpdk", "nfet_01v8", 0.42, 0.15, 1, "disable", "vss", "kick"),
    ("XMsu2", "nfet_01v8", 1.0, 0.5, 1, "gate_n", "vss", "kick"),
    ("XMsu3", "nfet_01v8", 1.0, 0.5, 1, "kick", "vss", "gate_p"),
    ("XMcp", "nfet_01v8", 4.0, 2.0, 1, "gate_n", "vss", "ib_cp"),
    ("XMamp", "nfet_01v8", 4.0, 2.0, 1, "gate_n", "vss", "ib_amp"),
    ("XMn1", "nfet_01v8", 4.0, 2.0, 1, "gate_n", "vss", "gate_n"),
    ("XMn2", "nfet_01v8", 4.0, 2.0, 4, "gate_n", "degen", "gate_p"),
    ("XMring", "nfet_01v8", 4.0, 2.0, 2, "gate_n", "vss", "ib_ring"),
    ("XMbuf", "nfet_01v8", 4.0, 2.0, 2, "gate_n", "vss", "ib_buf"),
]
PMOS = [
    ("XMinvp", "pfet_01v8", 0.42, 0.15, 1, "en", "vdd", "disable"),
    ("XMpdp", "pfet_01v8", 0.42, 0.15, 1, "en", "vdd", "gate_p"),
    ("XMsu1", "pfet_01v8", 0.42, 15.0, 1, "disable", "vdd", "kick"),
    ("XMp1", "pfet_01v8_lvt", 4.0, 2.0, 1, "gate_p", "vdd", "gate_n"),
    ("XMp2", "pfet_01v8_lvt", 4.0, 2.0, 1, "gate_p", "vdd", "gate_p"),
]
RESISTOR = (1.0, 26.0)              # XRdegen, degen to vss
ABOVE = {"XMp1": "XMn1"}            # the PMOS mirror stands over the NMOS pair

# ports reach the cell's edge on their tracks
PORTS = {"en": "left", "ib_cp": "right", "ib_amp": "right", "ib_ring": "right", "ib_buf": "right"}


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
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bias.gds"
    d = dev.Drawing("bias")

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
                if key == "s" and net in (rail, "degen"):
                    drops.append((net,) + point)
                else:
                    stubs.append((net,) + point)

    # channel tracks, left-edge packing of each net's span
    spans = {}
    for net, x, _, _ in stubs:
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))
    for net, edge in PORTS.items():
        lo, hi = spans[net]
        spans[net] = (left, hi) if edge == "left" else (lo, right - 0.3)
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

    # degeneration resistor under the substrate tap, its degen head under
    # XMn2's source and its body running left, poly 1 um clear of the tap
    resistor = dev.resistor(d, *RESISTOR)
    degen_x = next(x for net, x, _, _ in drops if net == "degen")
    resistor_y = -RAIL_GAP - 0.205 - 1.0 - RESISTOR[0] / 2
    head_a, head_b = resistor["points"]["a"], resistor["points"]["b"]
    resistor_x = degen_x + head_a[1]
    d.place(resistor, resistor_x, resistor_y, rotated=True)
    end_x = resistor_x - head_b[1]

    # supply sources down to their rails, XMn2's source to the resistor
    for net, x, y, side in drops:
        y = base[side] + sign[side] * y
        target = resistor_y if net == "degen" else rail_y[side]
        d.box(d.top, MET2, x - BAR / 2, min(y, target) - BAR / 2, x + BAR / 2, max(y, target) + BAR / 2)
        dev.via1(d, d.top, x, target)
    d.box(d.top, MET1, end_x - 0.15, resistor_y, end_x + 0.15, rail_y["n"])
    left = min(left, resistor_x - resistor["height"] - 1.0)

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
    print(f"bias: {width:.2f} x {height:.2f} um, {len(stubs)} stubs, {len(ends)} tracks")


if __name__ == "__main__":
    main()
