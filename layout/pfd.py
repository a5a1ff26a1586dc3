# ------------------------------------------------------------------------------
# pfd.py -- layout of the phase-frequency detector, klayout.db
# ------------------------------------------------------------------------------
# NMOS stand in a row over the substrate tap, PMOS mirrored above under the
# well tap, and the signal nets run on metal-2 tracks in the channel between
# them. The up half stands left of the centre line and the dn half is its
# mirror image, device for device and track for track, so both paths see the
# same wiring. The reset path stands on the centre line, its resistor under
# the substrate tap. ref and fb enter at the side edges; up, upb, dn and dnb
# leave at the top edge, towards the charge pump.

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev   # noqa: E402

from devices import BAR, COLUMN, MET1, MET2, MET3, STUB, snap   # noqa: E402

D = dev.Drawing("pfd")
TOP = D.top

SCHEMATIC   = "spice/pfd.spice"
TRACK       = 0.40     # met2 channel track
TRACK_PITCH = 0.80
RAIL_GAP    = 0.80     # tap rail centre from the row's outer diffusion edge
M3_PITCH    = 0.64     # met3 verticals, 0.34 wide and 0.3 apart

# ============================================================================
# Devices as drawn
# ============================================================================
# Nets and sizes are the schematic's. Up half from the centre line outward,
# (device, fingers); the dn half takes the mirrored places.
UP_NMOS = [("XMNupbb", 2), ("XMNupba", 2), ("XMNupa", 2), ("XMNupb", 2),
           ("XMNupseta", 1), ("XMNupsetb", 1), ("XMNuparmba", 1), ("XMNuparmbb", 1),
           ("XMNuparma", 1), ("XMNuparmb", 1), ("XMNref2", 1), ("XMNref1", 1)]
UP_PMOS = [("XMPupbb", 2), ("XMPupba", 1), ("XMPupa", 1), ("XMPupb", 2),
           ("XMPupseta", 1), ("XMPupsetb", 1), ("XMPuparmba", 1), ("XMPuparmbb", 1),
           ("XMPuparma", 1), ("XMPuparmb", 1), ("XMPref2", 1), ("XMPref1", 1)]

# reset NAND: the up-gated device and its dn-gated mirror, fingers
PAIRS = {"n": ("XMNresetb", "XMNreseta", 1), "p": ("XMPresetb", "XMPreseta", 1)}

# (device, fingers, cell origin). delay2's drain point sits on the centre
# line in the NMOS row and its drain bar crosses it in the PMOS row, so that
# resetb leaves on the line.
CENTRE = {"n": [("XMNdelay2", 1, -2 * COLUMN), ("XMNdelay1", 1, -6 * COLUMN)],
          "p": [("XMPdelay2", 2, -2.5 * COLUMN), ("XMPdelay1", 1, -6.5 * COLUMN)]}

# Drawn with source and drain exchanged, so that the NAND's stack node
# leaves the dn-gated device at the mirror point of the up-gated one's.
SWAPPED = {"XMNreseta"}

RESISTOR       = (0.35, 6.3)                                              # XRdelay
RESISTOR_HEADS = {"reset_early": 3.5 * COLUMN, "reset_ramp": -3.5 * COLUMN}
OUTPUTS        = ["up", "upb"]
ENTRY          = "ref"
PROBES         = ["up_arm"]


def twin(name):
    """Up-half device or net to its dn-half twin; others map to themselves."""
    for up, dn in (("XMNup", "XMNdn"), ("XMPup", "XMPdn"), ("XMNref", "XMNfb"), ("XMPref", "XMPfb"),
                   ("up", "dn"), ("ref", "fb")):
        if name.startswith(up):
            return dn + name[len(up):]
    return name


def read_schematic(path):
    """name -> (kind, drain, gate, source, w, l) of each transistor."""
    devices = {}
    for line in open(path):
        tokens = line.split("$")[0].split()
        if not tokens or not tokens[0].startswith("XM"):
            continue
        name, drain, gate, source, _, model = tokens[:6]
        params = dict(token.split("=") for token in tokens[6:] if "=" in token)
        devices[name] = (model.replace("sky130_fd_pr__", ""), drain, gate, source,
                         float(params["w"]), float(params["l"]))
    return devices


SIZES = read_schematic(SCHEMATIC)


# ============================================================================
# Transistor with its gate on the drain side
# ============================================================================
# devices.transistor with the gate bar past the drain bar instead of under
# the diffusion: gate and drain face the channel and the source faces the
# tap rail. Points as there; "height" is the gate pad's far edge.
def facing_transistor(kind, finger, length, fingers):
    key = ("facing", kind, finger, length, fingers)
    if key in D.cells:
        return D.cells[key]
    spec = dev.KINDS[kind]
    cell = D.layout.create_cell(f"f{kind}_w{finger:g}_l{length:g}_f{fingers}".replace(".", "p"))
    sd, pitch = dev.SD, length + dev.SD
    left = 2 * COLUMN + 0.6
    right = left + sd + fingers * pitch
    D.box(cell, dev.DIFF, left, 0, right, finger)
    D.box(cell, spec["implant"], left - 0.125, -0.125, right + 0.125, finger + 0.125)

    # gate bar, its met1 0.14 past the drain strips
    source_y = 0.04 + BAR / 2
    drain_y = finger + 0.25 + BAR / 2
    poly_bottom = snap(drain_y + 0.16 + 0.14 + 0.13 - 0.165)
    poly_top = poly_bottom + 0.33
    gate_y = (poly_bottom + poly_top) / 2
    for i in range(fingers):
        x = left + sd + i * pitch
        D.box(cell, dev.POLY, x, -0.13, x + length, poly_top)
    centre = snap((left + right) / 2)
    bar_left, bar_right = min(left + sd, centre - 0.17), max(right - sd, centre + 0.17)
    D.box(cell, dev.POLY, bar_left, poly_bottom, bar_right, poly_top)
    dev.cut_row(D, cell, dev.LICON, bar_left, bar_right, gate_y, dev.CUT, dev.CUT_PITCH, 0.08)
    D.box(cell, dev.NPC, bar_left - 0.1, poly_bottom - 0.02, bar_right + 0.1, poly_top + 0.02)
    D.box(cell, dev.LI, bar_left, gate_y - 0.085, bar_right, gate_y + 0.085)
    dev.cut_row(D, cell, dev.MCON, bar_left + 0.05, bar_right - 0.05, gate_y, dev.CUT, dev.MCON_PITCH, 0.0)
    D.box(cell, MET1, 0.0, gate_y - 0.13, bar_right + 0.05, gate_y + 0.13)
    dev.via1(D, cell, 0.0, gate_y)

    # sources and drains
    sources, drains = [], []
    for i in range(fingers + 1):
        x = left + i * pitch + sd / 2
        dev.diff_contact(D, cell, x, 0.0, finger)
        if i % 2 == 0:
            sources.append(x)
            D.box(cell, MET1, x - dev.STRIP / 2, 0.0, x + dev.STRIP / 2, max(finger, source_y + 0.16))
            D.box(cell, dev.VIA1, x - 0.075, source_y - 0.075, x + 0.075, source_y + 0.075)
        else:
            drains.append(x)
            D.box(cell, MET1, x - dev.STRIP / 2, 0.0, x + dev.STRIP / 2, drain_y + 0.16)
            D.box(cell, dev.VIA1, x - 0.075, drain_y - 0.075, x + 0.075, drain_y + 0.075)
    D.box(cell, MET2, COLUMN - BAR / 2, source_y - BAR / 2, max(sources) + BAR / 2, source_y + BAR / 2)
    D.box(cell, MET2, 2 * COLUMN - BAR / 2, drain_y - BAR / 2, max(drains) + BAR / 2, drain_y + BAR / 2)

    if spec["lvt"]:
        D.box(cell, dev.LVTN, left + sd - 0.18, -0.18, right - sd + 0.18, finger + 0.18)

    info = dict(cell=cell, width=right + 0.6, height=gate_y + BAR / 2,
                points={"g": (0.0, gate_y), "s": (COLUMN, source_y), "d": (2 * COLUMN, drain_y)})
    D.cells[key] = info
    return info


# ============================================================================
# Placement helpers
# ============================================================================
def mos(name, fingers):
    kind, _, _, _, width, length = SIZES[name]
    return facing_transistor(kind, snap(width / fingers), length, fingers)


def column_below(x, offset):
    """Last column point at or below x, the columns offset by `offset` of one."""
    return snap((math.floor(x / COLUMN - offset + 1e-6) + offset) * COLUMN)


def orientation(x, y, row, mirrored):
    """The PMOS row is flipped in y, the dn half in x."""
    code = {(False, False): db.DTrans.R0, (False, True): db.DTrans.M0,
            (True, False): db.DTrans.M90, (True, True): db.DTrans.R180}[(mirrored, row == "p")]
    return db.DTrans(code, db.DVector(snap(x), snap(y)))


def origin_y(row, info, edge):
    """Cell origin that puts the cell's channel side on `edge`."""
    return edge - info["height"] if row == "n" else edge + info["height"]


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pfd.gds"

    # placement in x, from the centre outward
    columns = {"n": [], "p": []}
    for row, offset, half in (("n", 0.0, UP_NMOS), ("p", 0.5, UP_PMOS)):
        lo, hi = 0.0, 0.0
        for name, fingers, x in CENTRE[row]:
            columns[row].append((name, fingers, x, False))
            lo, hi = min(lo, x), max(hi, x + mos(name, fingers)["width"])
        up_gated, dn_gated, pair_fingers = PAIRS[row]
        edge = min(lo, -hi)
        for name, fingers in [(up_gated, pair_fingers)] + half:
            mirror = dn_gated if name == up_gated else twin(name)
            width = mos(name, fingers)["width"]
            assert abs(width - mos(mirror, fingers)["width"]) < 1e-9
            x = column_below(edge - width, offset)
            columns[row].append((name, fingers, x, False))
            columns[row].append((mirror, fingers, -x, True))
            edge = x
    left = min(x for placed in columns.values() for _, _, x, _ in placed) - 1.0
    right = -left
    nmos_height = max(mos(name, fingers)["height"] for name, fingers, _, _ in columns["n"])
    pmos_height = max(mos(name, fingers)["height"] for name, fingers, _, _ in columns["p"])

    # terminals: supply sources drop to their rail, the rest go to the channel
    def terminals(row, edge):
        stubs, drops = [], []
        for name, fingers, x, mirrored in columns[row]:
            info = mos(name, fingers)
            _, drain, gate, source, _, _ = SIZES[name]
            if name in SWAPPED:
                drain, source = source, drain
            trans = orientation(x, origin_y(row, info, edge), row, mirrored)
            for key, net in (("g", gate), ("s", source), ("d", drain)):
                point = trans * db.DPoint(*info["points"][key])
                x_at = 0.0 if net == "resetb" and key == "d" else point.x
                if key == "s" and net in ("vdd", "vss"):
                    drops.append((net, x_at, point.y))
                else:
                    stubs.append((net, x_at, point.y, row))
        return stubs, drops

    # the PMOS row's channel edge waits for the track count: 0 for now
    stubs, drops = terminals("n", nmos_height)
    pmos_stubs, pmos_drops = terminals("p", 0.0)

    # resistor under the substrate tap, centred on the line
    resistor = dev.resistor(D, *RESISTOR)
    resistor_y = snap(-RAIL_GAP - 0.205 - 1.0 - RESISTOR[0] / 2)
    head_a, head_b = resistor["points"]["a"][1], resistor["points"]["b"][1]
    resistor_x = snap((head_a + head_b) / 2)
    heads = {"reset_early": resistor_x - head_a, "reset_ramp": resistor_x - head_b}
    for net, x in RESISTOR_HEADS.items():
        assert abs(x - heads[net]) < 0.9, net
        stubs.append((net, x, resistor_y, "r"))

    # channel tracks; an up net and its dn twin share one
    spans = {}
    for net, x, *_ in stubs + pmos_stubs:
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))
    spans[ENTRY] = (left, spans[ENTRY][1])
    spans[twin(ENTRY)] = (spans[twin(ENTRY)][0], right)
    groups, seen = [], set()
    for net in sorted(spans, key=lambda net: spans[net][0]):
        if net not in seen:
            groups.append(sorted({net, twin(net)}))
            seen.update(groups[-1])
            lo, hi = spans[net]
            if twin(net) != net:
                assert abs(spans[twin(net)][0] + hi) < 1e-6 and abs(spans[twin(net)][1] + lo) < 1e-6, net
    tracks, index = [], {}
    for group in groups:
        wanted = [spans[net] for net in group]
        for i, used in enumerate(tracks):
            if all(hi + 1.0 < a or b + 1.0 < lo for lo, hi in wanted for a, b in used):
                break
        else:
            i = len(tracks)
            tracks.append([])
        tracks[i].extend(wanted)
        index.update((net, i) for net in group)
    channel_bottom = nmos_height + 0.8
    track_y = {net: channel_bottom + 0.4 + i * TRACK_PITCH for net, i in index.items()}
    channel_top = channel_bottom + 0.4 + len(tracks) * TRACK_PITCH
    pmos_edge = snap(channel_top + 0.6)
    rail_y = {"vss": -RAIL_GAP, "vdd": pmos_edge + pmos_height + RAIL_GAP}
    stubs += [(net, x, pmos_edge + y, row) for net, x, y, row in pmos_stubs]
    drops += [(net, x, pmos_edge + y) for net, x, y in pmos_drops]

    # rows, flush with the channel
    for row, edge in (("n", nmos_height), ("p", pmos_edge)):
        for name, fingers, x, mirrored in columns[row]:
            info = mos(name, fingers)
            trans = orientation(x, origin_y(row, info, edge), row, mirrored)
            TOP.insert(db.DCellInstArray(info["cell"].cell_index(), trans))
    D.place(resistor, resistor_x, resistor_y, rotated=True)

    # tracks, stubs and drops
    verticals = []
    for net, (lo, hi) in spans.items():
        y = track_y[net]
        D.box(TOP, MET2, lo - 0.3, y - TRACK / 2, hi + 0.3, y + TRACK / 2)
    for net, x, y, row in stubs:
        ty = track_y[net]
        dev.stack(D, TOP, x, y, 1 if row == "r" else 2, 3)
        D.box(TOP, MET3, x - STUB / 2, min(y, ty) - STUB / 2, x + STUB / 2, max(y, ty) + STUB / 2)
        dev.via2(D, TOP, x, ty)
        verticals.append((x, min(y, ty) - 0.36, max(y, ty) + 0.36, net))
    for net, x, y in drops:
        target = rail_y[net]
        D.box(TOP, MET2, x - BAR / 2, min(y, target) - BAR / 2, x + BAR / 2, max(y, target) + BAR / 2)
        dev.via1(D, TOP, x, target)

    def clash(x, y1, y2, net):
        return any(abs(x - vx) < M3_PITCH - 1e-6 and y1 < vy2 + 0.3 and vy1 < y2 + 0.3 and vnet != net
                   for vx, vy1, vy2, vnet in verticals)

    # outputs up to the top edge on met3, on NMOS columns, which no PMOS
    # stub uses; up and dn on mirrored columns
    top_y = rail_y["vdd"] + 1.2
    risers = {}
    for net in OUTPUTS:
        lo, hi = spans[net]
        ty = track_y[net]
        first, last = math.ceil(lo / COLUMN - 1e-6), math.floor(hi / COLUMN + 1e-6)
        candidates = [k * COLUMN for k in range(first, last + 1)]
        x = next((x for x in sorted(candidates, reverse=True)
                  if not clash(x, ty - 0.36, top_y, net) and not clash(-x, ty - 0.36, top_y, twin(net))), None)
        if x is None:
            raise SystemExit(f"pfd.py: no free column for {net}")
        for name, x_at in ((net, x), (twin(net), -x)):
            dev.via2(D, TOP, x_at, ty)
            D.box(TOP, MET3, x_at - STUB / 2, ty - STUB / 2, x_at + STUB / 2, top_y)
            verticals.append((x_at, ty - 0.36, top_y, name))
            risers[name] = x_at

    # met3 spacing
    for i, (x, y1, y2, net) in enumerate(verticals):
        others = verticals[i + 1:]
        if any(abs(x - vx) < M3_PITCH - 1e-6 and y1 < vy2 + 0.3 and vy1 < y2 + 0.3 and vnet != net
               for vx, vy1, vy2, vnet in others):
            raise SystemExit(f"pfd.py: met3 of {net} at x = {x:.2f} too close to another net")

    # taps and well
    dev.tap_strip(D, TOP, "ptap", left, right, rail_y["vss"])
    dev.tap_strip(D, TOP, "ntap", left, right, rail_y["vdd"])
    D.box(TOP, dev.NWELL, left - 0.4, channel_top + 0.3, right + 0.4, rail_y["vdd"] + 0.6)

    # ports and probe points
    D.label(MET1, left + 0.2, rail_y["vss"], "vss")
    D.label(MET1, left + 0.2, rail_y["vdd"], "vdd")
    D.label(MET2, left, track_y[ENTRY], ENTRY)
    D.label(MET2, right, track_y[twin(ENTRY)], twin(ENTRY))
    for net, x in risers.items():
        D.label(MET3, x, top_y - 0.2, net)
    for net in PROBES + [twin(net) for net in PROBES]:
        lo, hi = spans[net]
        D.label(MET2, (lo + hi) / 2, track_y[net], net)

    width, height = D.write(out)
    count = len(columns["n"]) + len(columns["p"])
    print(f"pfd: {width:.2f} x {height:.2f} um, {count} transistors, {len(tracks)} tracks")


if __name__ == "__main__":
    main()
