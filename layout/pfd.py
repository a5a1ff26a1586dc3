# ------------------------------------------------------------------------------
# pfd.py -- layout of the tri-state phase-frequency detector, klayout.db
# ------------------------------------------------------------------------------
# NMOS stand in a row over the substrate tap, PMOS mirrored above under the
# well tap, and the signal nets run on metal-2 tracks in the channel between
# them, as in bias.py. The devices turn their gate and drain to the channel
# and their source to the tap rail, and stand flush with the channel.
#
# The up half (ref receiver, capture and arming latch, output latch) is drawn
# left of the centre line and the dn half is its mirror image right of it:
# each dn device stands at the mirrored place of its up device and its net
# takes the up net's track, so every wire of one path has a twin of the same
# shape on the other. The reset path stands on the centre line: the reset
# NAND's up and dn gates as a mirrored pair, delay1 and delay2 between them,
# the delay resistor under the substrate tap. resetb leaves delay2 on the
# centre line, and its track reaches both output latches symmetrically.
#
# ref enters at the left edge and fb at the right edge on their tracks; up,
# upb, dn and dnb climb on metal 3 to the top edge, past the well tap, which
# faces the charge pump.
#
# Device nets and sizes come from spice/pfd.spice; this file chooses the
# order and the finger count. Run with $PYTHON_EXE from the project root.

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev   # noqa: E402

from devices import BAR, COLUMN, MET1, MET2, MET3, STUB, snap   # noqa: E402

SCHEMATIC   = "spice/pfd.spice"
TRACK       = 0.40     # met2 channel track
TRACK_PITCH = 0.80
RAIL_GAP    = 0.80     # tap rail centre from the row's outer diffusion edge
M3_PITCH    = 0.64     # least centre distance of two met3 verticals (0.34 wide, 0.3 apart)

# ============================================================================
# Order as drawn
# ============================================================================
# Up half from the centre line outward, (device, fingers). The dn half is
# the same list with up -> dn and ref -> fb.
UP_NMOS = [("XMNupbb", 2), ("XMNupba", 2), ("XMNupa", 2), ("XMNupb", 2),
           ("XMNupseta", 1), ("XMNupsetb", 1), ("XMNuparmba", 1), ("XMNuparmbb", 1),
           ("XMNuparma", 1), ("XMNuparmb", 1), ("XMNref2", 1), ("XMNref1", 1)]
UP_PMOS = [("XMPupbb", 2), ("XMPupba", 1), ("XMPupa", 1), ("XMPupb", 2),
           ("XMPupseta", 1), ("XMPupsetb", 1), ("XMPuparmba", 1), ("XMPuparmbb", 1),
           ("XMPuparma", 1), ("XMPuparmb", 1), ("XMPref2", 1), ("XMPref1", 1)]
# reset NAND: (up-gated device, its dn-gated mirror), next to the centre block
PAIRS = {"n": ("XMNresetb", "XMNreseta", 1), "p": ("XMPresetb", "XMPreseta", 1)}
# centre block: (device, fingers, cell origin); delay2's drain point (local
# x = 2 COLUMN) is on the centre line in the NMOS row, and its drain bar
# crosses it in the PMOS row
CENTRE = {"n": [("XMNdelay2", 1, -2 * COLUMN), ("XMNdelay1", 1, -6 * COLUMN)],
          "p": [("XMPdelay2", 2, -2.5 * COLUMN), ("XMPdelay1", 1, -6.5 * COLUMN)]}
RESETB_STUB_X = 0.0
# drawn with source and drain exchanged: the stack node then leaves the dn
# gate's device at the mirror point of where it leaves the up gate's
SWAPPED = {"XMNreseta"}
# resistor under the substrate tap, centred; its heads rise on these x
RESISTOR_HEADS = {"reset_early": 3.5 * COLUMN, "reset_ramp": -3.5 * COLUMN}
OUTPUTS = ["up", "upb"]          # and their dn twins, to the top edge
ENTRY = "ref"                    # left edge; fb at the right edge
PROBES = ["up_arm"]              # internal nets labelled for the benches


def to_dn(name):
    """Up-half device or net name to its dn-half twin."""
    for a, b in (("XMNup", "XMNdn"), ("XMPup", "XMPdn"), ("XMNref", "XMNfb"), ("XMPref", "XMPfb"),
                 ("up", "dn"), ("ref", "fb")):
        if name.startswith(a):
            return b + name[len(a):]
    return name


def read_schematic(path):
    """Devices of the schematic: name -> (model, d, g, s, w, l)."""
    devices = {}
    for line in open(path):
        tokens = line.split("$")[0].split()
        if not tokens or not tokens[0].startswith("XM"):
            continue
        name, drain, gate, source, _, model = tokens[:6]
        params = dict(t.split("=") for t in tokens[6:] if "=" in t)
        devices[name] = (model.replace("sky130_fd_pr__", ""), drain, gate, source,
                         float(params["w"]), float(params["l"]))
    return devices


# ============================================================================
# Transistor with its gate on the drain side
# ============================================================================
# devices.transistor with the gate bar moved from under the diffusion to past
# the drain bar, so that gate and drain both face the channel and only the
# source, mostly a supply, faces the tap rail. Points as there: gate, source
# and drain on met2 one COLUMN apart from local x = 0; "height" is the
# channel-side edge of the gate pad.
def facing_transistor(d, kind, finger, length, fingers):
    key = ("facing", kind, finger, length, fingers)
    if key in d.cells:
        return d.cells[key]
    spec = dev.KINDS[kind]
    cell = d.layout.create_cell(f"f{kind}_w{finger:g}_l{length:g}_f{fingers}".replace(".", "p"))
    sd, pitch = dev.SD, length + dev.SD
    left = 2 * COLUMN + 0.6
    right = left + sd + fingers * pitch
    d.box(cell, dev.DIFF, left, 0, right, finger)
    d.box(cell, spec["implant"], left - 0.125, -0.125, right + 0.125, finger + 0.125)

    source_y = 0.04 + BAR / 2
    drain_y = finger + 0.25 + BAR / 2
    # gate bar 0.14 of met1 past the drain strips, which end at drain_y + 0.16
    poly_bottom = snap(drain_y + 0.16 + 0.14 + 0.13 - 0.165)
    poly_top = poly_bottom + 0.33
    gate_y = (poly_bottom + poly_top) / 2
    for i in range(fingers):
        x = left + sd + i * pitch
        d.box(cell, dev.POLY, x, -0.13, x + length, poly_top)
    centre = snap((left + right) / 2)
    bar_left, bar_right = min(left + sd, centre - 0.17), max(right - sd, centre + 0.17)
    d.box(cell, dev.POLY, bar_left, poly_bottom, bar_right, poly_top)
    dev.cut_row(d, cell, dev.LICON, bar_left, bar_right, gate_y, dev.CUT, dev.CUT_PITCH, 0.08)
    d.box(cell, dev.NPC, bar_left - 0.1, poly_bottom - 0.02, bar_right + 0.1, poly_top + 0.02)
    d.box(cell, dev.LI, bar_left, gate_y - 0.085, bar_right, gate_y + 0.085)
    dev.cut_row(d, cell, dev.MCON, bar_left + 0.05, bar_right - 0.05, gate_y, dev.CUT, dev.MCON_PITCH, 0.0)
    d.box(cell, MET1, 0.0, gate_y - 0.13, bar_right + 0.05, gate_y + 0.13)
    dev.via1(d, cell, 0.0, gate_y)

    sources, drains = [], []
    for i in range(fingers + 1):
        x = left + i * pitch + sd / 2
        dev.diff_contact(d, cell, x, 0.0, finger)
        if i % 2 == 0:
            sources.append(x)
            d.box(cell, MET1, x - dev.STRIP / 2, 0.0, x + dev.STRIP / 2, max(finger, source_y + 0.16))
            d.box(cell, dev.VIA1, x - 0.075, source_y - 0.075, x + 0.075, source_y + 0.075)
        else:
            drains.append(x)
            d.box(cell, MET1, x - dev.STRIP / 2, 0.0, x + dev.STRIP / 2, drain_y + 0.16)
            d.box(cell, dev.VIA1, x - 0.075, drain_y - 0.075, x + 0.075, drain_y + 0.075)
    d.box(cell, MET2, COLUMN - BAR / 2, source_y - BAR / 2, max(sources) + BAR / 2, source_y + BAR / 2)
    d.box(cell, MET2, 2 * COLUMN - BAR / 2, drain_y - BAR / 2, max(drains) + BAR / 2, drain_y + BAR / 2)

    if spec["lvt"]:
        d.box(cell, dev.LVTN, left + sd - 0.18, -0.18, right - sd + 0.18, finger + 0.18)

    info = dict(cell=cell, width=right + 0.6, height=gate_y + BAR / 2,
                points={"g": (0.0, gate_y), "s": (COLUMN, source_y), "d": (2 * COLUMN, drain_y)})
    d.cells[key] = info
    return info


def floor_grid(x, offset):
    """Largest column point (offset in columns) at or below x."""
    return snap((math.floor(x / COLUMN - offset + 1e-6) + offset) * COLUMN)


class Layout:
    def __init__(self):
        self.d = dev.Drawing("pfd")
        self.top = self.d.top
        self.schematic = read_schematic(SCHEMATIC)

    def box(self, pair, x1, y1, x2, y2):
        self.d.box(self.top, pair, x1, y1, x2, y2)

    def info(self, name, fingers):
        kind, _, _, _, w, l = self.schematic[name]
        return facing_transistor(self.d, kind, snap(w / fingers), l, fingers)

    @staticmethod
    def trans(x, y, row, mirror_x):
        """Cell origin at (x, y); the PMOS row is flipped in y, the dn half in x."""
        code = {(False, False): db.DTrans.R0, (False, True): db.DTrans.M0,
                (True, False): db.DTrans.M90, (True, True): db.DTrans.R180}[(mirror_x, row == "p")]
        return db.DTrans(code, db.DVector(snap(x), snap(y)))

    def place(self, name, fingers, x, y, row, mirror_x):
        info = self.info(name, fingers)
        self.top.insert(db.DCellInstArray(info["cell"].cell_index(), self.trans(x, y, row, mirror_x)))


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/pfd.gds"
    L = Layout()
    d, sch = L.d, L.schematic

    # ------------------------------------------------------------------
    # placement in x: centre block, reset pair, then each half outward
    # ------------------------------------------------------------------
    columns = {"n": [], "p": []}       # (name, fingers, x, mirror_x)
    for row, offset, half in (("n", 0.0, UP_NMOS), ("p", 0.5, UP_PMOS)):
        lo, hi = 0.0, 0.0
        for name, fingers, x in CENTRE[row]:
            width = L.info(name, fingers)["width"]
            columns[row].append((name, fingers, x, False))
            lo, hi = min(lo, x), max(hi, x + width)
        up_name, dn_name, fingers = PAIRS[row]
        edge = min(lo, -hi)
        for name, fingers in [(up_name, fingers)] + half:
            width = L.info(name, fingers)["width"]
            assert abs(width - L.info(to_dn(name) if name != up_name else dn_name, fingers)["width"]) < 1e-9
            x = floor_grid(edge - width, offset)
            columns[row].append((name, fingers, x, False))
            columns[row].append((dn_name if name == up_name else to_dn(name), fingers, -x, True))
            edge = x
    left = min(x for row in columns.values() for _, _, x, _ in row) - 1.0
    right = -left

    nmos_height = max(L.info(n, f)["height"] for n, f, _, _ in columns["n"])
    pmos_height = max(L.info(n, f)["height"] for n, f, _, _ in columns["p"])

    # ------------------------------------------------------------------
    # terminals: supply sources drop to their rail, the rest go to tracks
    # ------------------------------------------------------------------
    def base_of(row, info, edge):
        """Cell origin y that puts the cell's channel-side edge on `edge`."""
        return edge - info["height"] if row == "n" else edge + info["height"]

    def terminals(row, edge):
        stubs, drops = [], []
        for name, fingers, x, mirror_x in columns[row]:
            info = L.info(name, fingers)
            base = base_of(row, info, edge)
            _, drain, gate, source, _, _ = sch[name]
            if name in SWAPPED:
                drain, source = source, drain
            trans = L.trans(x, base, row, mirror_x)
            for key, net in (("g", gate), ("s", source), ("d", drain)):
                p = trans * db.DPoint(*info["points"][key])
                px = RESETB_STUB_X if net == "resetb" and key == "d" else p.x
                if key == "s" and net in ("vdd", "vss"):
                    drops.append((net, px, p.y))
                else:
                    stubs.append((net, px, p.y, row))
        return stubs, drops

    # rows flush with the channel: the NMOS row's channel edge is nmos_height,
    # with the tallest device's origin on y = 0
    stubs, drops = terminals("n", nmos_height)
    # the PMOS terminals' y follow the channel, known only after the tracks:
    # take them from a channel edge at 0 and shift them later
    pstubs, pdrops = terminals("p", 0.0)

    resistor = dev.resistor(d, 0.35, 6.3)
    res_y = snap(-RAIL_GAP - 0.205 - 1.0 - 0.35 / 2)
    head_a, head_b = resistor["points"]["a"][1], resistor["points"]["b"][1]
    res_x = snap((head_a + head_b) / 2)            # body centred on the centre line
    heads = {"reset_early": res_x - head_a, "reset_ramp": res_x - head_b}
    for net, x in RESISTOR_HEADS.items():
        assert abs(x - heads[net]) < 1.0, (net, x, heads[net])
        stubs.append((net, x, res_y, "r"))

    # ------------------------------------------------------------------
    # tracks: each up net and its dn twin share one track
    # ------------------------------------------------------------------
    spans = {}
    for net, x, *_ in stubs + pstubs:
        lo, hi = spans.get(net, (x, x))
        spans[net] = (min(lo, x), max(hi, x))
    spans[ENTRY] = (left, spans[ENTRY][1])
    spans[to_dn(ENTRY)] = (spans[to_dn(ENTRY)][0], right)
    units, seen = [], set()
    for net in sorted(spans, key=lambda n: spans[n][0]):
        if net in seen:
            continue
        twin = to_dn(net)
        if twin != net:
            lo, hi = spans[net]
            assert abs(spans[twin][0] + hi) < 1e-6 and abs(spans[twin][1] + lo) < 1e-6, net
            units.append([net, twin])
        else:
            units.append([net])
        seen.update(units[-1])
    tracks = []          # each: list of (lo, hi)
    index = {}
    for unit in units:
        wanted = [spans[n] for n in unit]
        for i, used in enumerate(tracks):
            if all(hi + 1.0 < a or b + 1.0 < lo for lo, hi in wanted for a, b in used):
                break
        else:
            i = len(tracks)
            tracks.append([])
        tracks[i].extend(wanted)
        for n in unit:
            index[n] = i
    channel_bottom = nmos_height + 0.8
    track_y = {net: channel_bottom + 0.4 + i * TRACK_PITCH for net, i in index.items()}
    channel_top = channel_bottom + 0.4 + len(tracks) * TRACK_PITCH
    pmos_edge = snap(channel_top + 0.6)
    pmos_base = pmos_edge + pmos_height
    rail_y = {"vss": -RAIL_GAP, "vdd": pmos_base + RAIL_GAP}
    stubs += [(net, x, pmos_edge + y, row) for net, x, y, row in pstubs]
    drops += [(net, x, pmos_edge + y) for net, x, y in pdrops]

    # ------------------------------------------------------------------
    # devices
    # ------------------------------------------------------------------
    for row, edge in (("n", nmos_height), ("p", pmos_edge)):
        for name, fingers, x, mirror_x in columns[row]:
            L.place(name, fingers, x, base_of(row, L.info(name, fingers), edge), row, mirror_x)
    d.place(resistor, res_x, res_y, rotated=True)

    # ------------------------------------------------------------------
    # tracks, stubs, drops
    # ------------------------------------------------------------------
    verticals = []      # met3: (x, y1, y2, net), pads included
    for net, (lo, hi) in spans.items():
        y = track_y[net]
        L.box(MET2, lo - 0.3, y - TRACK / 2, hi + 0.3, y + TRACK / 2)
    for net, x, y, row in stubs:
        ty = track_y[net]
        if row == "r":
            dev.stack(d, L.top, x, y, 1, 3)
        else:
            dev.via2(d, L.top, x, y)
        L.box(MET3, x - STUB / 2, min(y, ty) - STUB / 2, x + STUB / 2, max(y, ty) + STUB / 2)
        dev.via2(d, L.top, x, ty)
        verticals.append((x, min(y, ty) - 0.36, max(y, ty) + 0.36, net))
    for net, x, y in drops:
        target = rail_y[net]
        L.box(MET2, x - BAR / 2, min(y, target) - BAR / 2, x + BAR / 2, max(y, target) + BAR / 2)
        dev.via1(d, L.top, x, target)

    def clash(x, y1, y2, net):
        return any(abs(x - vx) < M3_PITCH - 1e-6 and y1 < vy2 + 0.3 and vy1 < y2 + 0.3 and vnet != net
                   for vx, vy1, vy2, vnet in verticals)

    # ------------------------------------------------------------------
    # outputs climb to the top edge on met3, up and dn on mirrored columns
    # ------------------------------------------------------------------
    top_y = rail_y["vdd"] + 1.2
    risers = {}
    for net in OUTPUTS:
        lo, hi = spans[net]
        ty = track_y[net]
        # NMOS columns: no PMOS stub lies on them
        candidates = [k * COLUMN for k in range(int(lo / COLUMN) - 1, int(hi / COLUMN) + 2)]
        candidates = [x for x in candidates if lo - 0.01 <= x <= hi + 0.01]
        candidates.sort(key=lambda x: -x)          # nearest the centre first
        for x in candidates:
            if not clash(x, ty - 0.36, top_y, net) and not clash(-x, ty - 0.36, top_y, to_dn(net)):
                break
        else:
            raise SystemExit(f"pfd.py: no free column for {net}")
        for n, rx in ((net, x), (to_dn(net), -x)):
            dev.via2(d, L.top, rx, ty)
            L.box(MET3, rx - STUB / 2, ty - STUB / 2, rx + STUB / 2, top_y)
            verticals.append((rx, ty - 0.36, top_y, n))
            risers[n] = rx

    # every met3 vertical clear of the others
    for i, (x, y1, y2, net) in enumerate(verticals):
        for vx, vy1, vy2, vnet in verticals[i + 1:]:
            if abs(x - vx) < M3_PITCH - 1e-6 and y1 < vy2 + 0.3 and vy1 < y2 + 0.3 and vnet != net:
                raise SystemExit(f"pfd.py: met3 of {net} at {x:.2f} meets {vnet} at {vx:.2f}")

    # ------------------------------------------------------------------
    # taps and well
    # ------------------------------------------------------------------
    dev.tap_strip(d, L.top, "ptap", left, right, rail_y["vss"])
    dev.tap_strip(d, L.top, "ntap", left, right, rail_y["vdd"])
    d.box(L.top, dev.NWELL, left - 0.4, channel_top + 0.3, right + 0.4, pmos_base + 1.8)

    # ------------------------------------------------------------------
    # ports and probes
    # ------------------------------------------------------------------
    d.label(MET1, left + 0.2, rail_y["vss"], "vss")
    d.label(MET1, left + 0.2, rail_y["vdd"], "vdd")
    d.label(MET2, left, track_y[ENTRY], ENTRY)
    d.label(MET2, right, track_y[to_dn(ENTRY)], to_dn(ENTRY))
    for net in OUTPUTS:
        for n in (net, to_dn(net)):
            d.label(MET3, risers[n], top_y - 0.2, n)
    for net in PROBES:
        for n in (net, to_dn(net)):
            lo, hi = spans[n]
            d.label(MET2, (lo + hi) / 2, track_y[n], n)

    width, height = d.write(out)
    count = len(columns["n"]) + len(columns["p"])
    print(f"pfd: {width:.2f} x {height:.2f} um, {count} transistors, {len(stubs)} stubs, {len(tracks)} tracks")


if __name__ == "__main__":
    main()
