# ------------------------------------------------------------------------------
# charge_pump.py -- layout of the current-steering charge pump, klayout.db
# ------------------------------------------------------------------------------
# As in bias.py: NMOS stand in one row over the substrate tap, PMOS mirrored
# above under the well tap, and every signal net runs on a metal-2 track in
# the channel between them, reached by metal-3 stubs. The rows are cut into
# sections placed side by side, left to right:
#
#   reference | code select | source and sink arrays | steering logic and
#   switches | park switches | park buffer | replica | tap select
#
# The arrays stand beside the steering switches so that their drains,
# up_drain and dn_drain, are short: run 250 um to the switches they carried
# 104 and 85 fF, and the charge they took as cp_out jumped by Icp x R1 in a
# pulse never reached the filter. The drains take the outermost tracks, next
# to the rows they come from. The code select and the reference stand left
# of the arrays, so the gate buses stay out of the steering zone, and the
# nets that must cross it to the replica and the park buffer (gate_dn,
# rep_up, rep_dn, rtail_n, ib_amp, ib_cp) pass under it on lanes: on tracks
# they widened its channel from 18 to 26 tracks, and cp_out and the switch
# gates grew with their stubs.
#
# The park buffer stands beside the park switches so that its input,
# buffer_in, joins cp_out through XMinrunn/p on a short wire: drawn at the
# far end of the cell it carried about 80 fF, much of it to the code lines
# and the sinks' gates, and cp_out saw it through the switch.
#
# up, upb, dn and dnb enter at the top edge on metal 4, beside the NAND and
# NOR gates they drive; cp_out and c1_top leave the same way straight over
# the switches. The four switch gates are the pump's most sensitive
# wiring (their drivers are minimum gates, and 10 fF more on them moved the
# nulling offset by tens of ps), so the steering zone up to the park
# switches has rows that close in on a channel of only the tracks reaching
# it, with its own tap rails, and each driver stands beside its switch.
#
# Under the substrate tap lies a band of passives: the reference string and
# the supply ladder as parallel strips with a dummy strip at each end of each
# group, XRbuf and the four MIM capacitors. Their terminals climb on
# metal 2 to metal-3 lanes under the substrate rail, and the lanes reach their
# channel tracks on metal-4 risers through slots, gaps of two columns left
# in both rows.
#
# The up sources (pfet w=4 l=1) and down sinks (nfet w=2 l=1) are arrays of
# single units at one pitch, common-centroid about the array's middle, with
# a dummy unit at each end (gate, source and drain on the rail). The replica
# amplifier's native pair is an ABBA quad of w=2.5 fingers between dummies.
# The park driver's mirror devices (XMbboost, XMbout, XMb3pk, XMb4pk, XMbsink,
# XMbboostsk, XMbtailpk) are m fingers of the schematic's unit width: drawn
# with tall fingers (w=10 and the like), the models' width bins moved their
# ratios to the w=4 and w=2 units they mirror, and the park bench's settling
# error at tt rose from 0.45 to 1.31 mV (limit 2 mV).
#
# Device sizes come from spice/charge_pump.spice; the script checks that every
# device is drawn once with the schematic's total width.

import os
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev   # noqa: E402

from devices import (BAR, COLUMN, MET1, MET2, MET3, MET4, NWELL, STUB, snap)   # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
SPICE = os.path.join(HERE, "..", "spice", "charge_pump.spice")

TRACK       = 0.20     # met2 channel track, narrow for less coupling
TRACK_PITCH = 0.80
SHIELD_STEP = 3        # tracks from a shielded net to its shields
RAIL_GAP    = 1.20     # tap rail centre from the row's base line
LANE        = 0.40     # met3 lane under the substrate rail
LANE_PITCH  = 1.10
STRIP_PITCH = 2.80     # resistor strips, rpm boxes 0.88 apart
CAP_GAP     = 3.00     # between MIM bottom plates
CAPM_SPACE  = 1.34     # capm to unrelated met3
VIA3_PITCH  = 2.0      # sparse via3 array in the MIM top plates


# ============================================================================
# Schematic
# ============================================================================
def read_schematic(path):
    """{name: dict(kind, nets, w, l, m)} of the subcircuit's elements."""
    devices = {}
    with open(path) as f:
        for line in f:
            words = line.split()
            if not words or not words[0].upper().startswith("X"):
                continue
            model = next(i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__"))
            values = dict(w.split("=") for w in words[model + 1:] if "=" in w)
            devices[words[0]] = dict(kind=words[model][len("sky130_fd_pr__"):], nets=words[1:model],
                                     w=float(values["w"]), l=float(values["l"]), m=int(values.get("m", 1)))
    return devices


SCHEMATIC = read_schematic(SPICE)


def mos(name, fingers=None, finger=None):
    """A schematic device as drawn: by default m fingers of its width."""
    s = SCHEMATIC[name]
    drain, gate, source = s["nets"][:3]
    if fingers is None:
        fingers, finger = s["m"], s["w"]
    return dict(name=name, kind=s["kind"], w=finger, l=s["l"], f=fingers, g=gate, s=source, d=drain)


def unit(name):
    """One unit of a matched array: one finger of the schematic's width."""
    return mos(name, 1, SCHEMATIC[name]["w"])


def dummy(kind, w, l, rail):
    return dict(name="dummy", kind=kind, w=w, l=l, f=1, g=rail, s=rail, d=rail)


def slot(kind, net):
    """A gap of two columns in both rows for a metal-4 riser: 'lane' from a
    lane to the net's track, 'rail' from the net's tap rail to its track,
    'through' from a lane past the channel to the well tap rail, 'shield'
    from the substrate tap rail to a shielded net's shield tracks."""
    return dict(slot=kind, net=net)


def bridge(end, *nets):
    """Slots taking each net from its track down to a lane: at the west end
    of the lane the net's stubs to the left stay on one track, at the east
    end those to the right on another."""
    return [dict(slot="bridge", net=net, end=end) for net in nets]


# ============================================================================
# Sections, left to right: (NMOS row, PMOS row)
# ============================================================================
UP_ARRAY = ["XMup3", "XMup2", "XMup3", "XMrepup", "XMup1", "XMup3", "XMrtailsrc", "XMup2", "XMup3", "XMup0",
            "XMrefdiode", "XMup3", "XMup2", "XMrtailsrc", "XMup3", "XMup1", "XMrepup", "XMup3", "XMup2", "XMup3"]
DN_ARRAY = ["XMdn3", "XMdn2", "XMdn3", "XMrepdn", "XMdn1", "XMdn3", "XMdn2", "XMdn3", "XMdn0",
            "XMr6", "XMdn3", "XMdn2", "XMdn3", "XMdn1", "XMrepdn", "XMdn3", "XMdn2", "XMdn3"]


def code_bit(k):
    return ([mos(f"XMicpinv{k}n"), mos(f"XMtgup{k}n"), mos(f"XMtgdn{k}n"), mos(f"XMoffdn{k}")],
            [mos(f"XMicpinv{k}p"), mos(f"XMtgup{k}p"), mos(f"XMoffup{k}"), mos(f"XMtgdn{k}p")])


SECTIONS = [
    # unit reference
    slot("lane", "fraction"), slot("lane", "rref_top"), slot("lane", "ref_gate"),
    ([mos("XMra3"), mos("XMra4"), mos("XMfollow")],
     [mos("XMdamp"), mos("XMdcp"), mos("XMreftail"), mos("XMra1"), mos("XMra2")]),
    *bridge("west", "ib_amp", "ib_cp"),
    # code select, a bit at a time
    code_bit(0), code_bit(1), code_bit(2), code_bit(3),
    # matched arrays, common centroid, a dummy unit at each end
    ([dummy("nfet_01v8", 2.0, 1.0, "vss")] + [unit(n) for n in DN_ARRAY] + [dummy("nfet_01v8", 2.0, 1.0, "vss")],
     [dummy("pfet_01v8", 4.0, 1.0, "vdd")] + [unit(n) for n in UP_ARRAY] + [dummy("pfet_01v8", 4.0, 1.0, "vdd")]),
    *bridge("west", "gate_dn", "rep_up", "rep_dn", "rtail_n"),
    # detector inputs from the top edge on four equal risers
    slot("port", "up"), slot("port", "dnb"), slot("port", "upb"), slot("port", "dn"),
    # steering logic, one NAND or NOR per switch gate, each beside its
    # switch: the output switches' drivers left of the switches, the dummy
    # switches' drivers right of them
    ([mos(n) for n in ("XMparkinvn", "XMuo3", "XMuo4", "XMdo3", "XMdo4")],
     [mos(n) for n in ("XMparkinvp", "XMuo1", "XMuo2", "XMdo1", "XMdo2")]),
    # steering switches: the up pair over the down pair, output then dummy
    ([mos("XMswdo"), mos("XMswdd")], [mos("XMswuo", 3, 4.0), mos("XMswud", 3, 4.0)]),
    ([mos(n) for n in ("XMdd3", "XMdd4", "XMud3", "XMud4")],
     [mos(n) for n in ("XMdd1", "XMdd2", "XMud1", "XMud2")]),
    slot("port", "cp_out"), slot("shield", "cp_out"), slot("lane", "dummy"),
    # park switches and the buffer's running input; C1 leaves by the top edge
    ([mos("XMpkon"), mos("XMpk1n", 2, 3.0), mos("XMinrunn")],
     [mos("XMpkop", 2, 4.0), mos("XMpk1p", 4, 4.0), mos("XMinrunp")]),
    slot("port", "c1_top"),
    "zone",
    # park buffer beside its running input: buffer_in stays a short wire off
    # cp_out's load, and the dummy node stays in the left part of the cell
    slot("lane", "buf_zero"), slot("lane", "cc_run"), slot("lane", "buf_stage"), *bridge("east", "ib_amp", "ib_cp"),
    ([mos("XMinparkn"), mos("XMb2"), mos("XMb1"), mos("XMbtail"), mos("XMbtailsw"), mos("XMbtailpk"),
      mos("XMbufdiode"), mos("XModiode"), mos("XMbgaten"), mos("XMccrunn"),
      mos("XMbsinken"), mos("XMbsink"), mos("XMbboostsk")],
     [mos("XMinparkp"), mos("XMbufbias"), mos("XMoutbias"), mos("XMb3"), mos("XMb4"),
      mos("XMb3pk"), mos("XMb3sw"), mos("XMb4pk"), mos("XMb4sw"), mos("XMbgatep"),
      mos("XMbgateoff"), mos("XMccrunp"), mos("XMbout"), mos("XMbboost")]),
    slot("lane", "replica"), *bridge("east", "gate_dn", "rep_up", "rep_dn", "rtail_n"),
    # replica next to the park buffer, so that cp_out's run to the XMr2 gates
    # stays short; tail, native quad ABBA between dummies, loads side by side
    ([mos("XMrepdnsw"), dummy("nfet_03v3_nvt", 2.5, 0.9, "vss"),
      mos("XMr1", 1, 2.5), mos("XMr2", 1, 2.5), mos("XMr2", 1, 2.5), mos("XMr1", 1, 2.5),
      dummy("nfet_03v3_nvt", 2.5, 0.9, "vss"), mos("XMrtail"), mos("XMrtaild")],
     [mos("XMrepupsw"), mos("XMr3"), mos("XMr4"), mos("XMr5")]),
    # tap select, its ladder taps up from the passives band
    slot("lane", "tap_bottom"), slot("lane", "tap_low"), slot("lane", "tap_mid"),
    slot("lane", "tap_high"), slot("lane", "tap_top"), slot("through", "vdd"),
    ([mos(n) for n in ("XMtapinv0n", "XMtapinv1n", "XMtapinv2n", "XMselhighn", "XMsellown", "XMseloutern",
                       "XMselmidn", "XMseltopn", "XMselbotn", "XMselendn", "XMselinnern")],
     [mos(n) for n in ("XMtapinv0p", "XMtapinv1p", "XMtapinv2p", "XMselhighp", "XMsellowp", "XMselouterp",
                       "XMselmidp", "XMseltopp", "XMselbotp", "XMselendp", "XMselinnerp")]),
    slot("rail", "vss"), slot("rail", "vdd"),
]

# ports reaching the cell's edges on their tracks, or on metal 4 at the top
LEFT_PORTS = ["icp0", "icp1", "icp2", "icp3", "ib_cp", "ib_amp"]
RIGHT_PORTS = ["park", "tap0", "tap1", "tap2"]
# the sources' and sinks' common drains and the buffer's input run with an
# empty track on each side
ISOLATED = ("up_drain", "dn_drain", "buffer_in")
# The drains take the tracks next to their own rows: on middle tracks their
# twenty stubs crossed the gate buses and carried most of the 74 fF.
ROW_SIDE = {"dn_drain": "n", "park": "n", "up_drain": "p"}
# The dummy track stays above park's: the park switches' far drain stubs are
# off the column grid, and XMpkop's crossed XMpk1n's park stub at 0.52 um.
ABOVE = {"dummy": "park"}
# cp_out runs between vss shield tracks two empty tracks away. Beside the
# dummy and up_drain tracks it coupled 4 to 5 fF into each, and the park
# buffer cannot hold the dummy node above about 30 MHz.
SHIELDED = ("cp_out",)
# The park switches take their dummy stub from the far end of the drain bar:
# at the usual drain point it ran 1.28 um from the cp_out stub across the
# channel and added 0.7 fF between the two.
FAR_DRAIN = ("XMpkon", "XMpkop")
PROBES = ["tap_bottom", "tap_low", "tap_mid", "tap_high", "tap_top"]

# ============================================================================
# Passives band
# ============================================================================
# Ladder: strip k (1..36) is XRlad k between nodes k-1 and k; node k joins
# strips k and k+1 at their upper heads when k is odd, at their lower heads
# when even. Reference: strip k is XRref k, node k joined above when even.
LADDER_TAPS = {7: "fraction", 8: "tap_bottom", 11: "tap_low", 16: "tap_mid", 21: "tap_high", 24: "tap_top",
               36: "vdd", 0: "vss"}
# which strip's head carries a tap up (its other head holds no tap)
LADDER_PIN_STRIP = {7: 7, 8: 9, 11: 11, 16: 17, 21: 21, 24: 25, 36: 36, 0: 1}
REF_NODES = {0: "rref_top", 5: "vss"}
CAPS = [("XCref", 20.0, "ref_gate", "vss"), ("XCrep", 22.0, "replica", "vss"),
        ("XCdummy", 22.0, "dummy", "vss"), ("XCbufrun", 22.1, "buf_stage", "cc_run")]


def last_drain(item):
    """Local x of a device's rightmost drain strip, as transistor() draws it."""
    sd = 0.31 if item["kind"] == "nfet_03v3_nvt" else dev.SD
    last = item["f"] if item["f"] % 2 else item["f"] - 1
    return 2 * COLUMN + 0.6 + last * (item["l"] + sd) + sd / 2


def column_after(x, offset):
    count = int((x - offset * COLUMN) / COLUMN + 0.999999)
    return snap(offset * COLUMN + count * COLUMN)


def check_sizes():
    """Each schematic MOS drawn with its total width; returns the count drawn."""
    drawn = defaultdict(float)
    count = 0
    for section in SECTIONS:
        if not isinstance(section, tuple):
            continue
        for row in section:
            for item in row:
                if item["name"] != "dummy":
                    drawn[item["name"]] += item["w"] * item["f"]
                count += item["f"]
    for name, s in SCHEMATIC.items():
        if s["kind"].startswith(("res", "cap")):
            continue
        want = s["w"] * s["m"]
        if abs(drawn.get(name, 0.0) - want) > 1e-6:
            raise SystemExit(f"charge_pump.py: {name} drawn {drawn.get(name, 0.0):g} um wide, schematic {want:g}")
    extra = set(drawn) - set(SCHEMATIC)
    if extra:
        raise SystemExit(f"charge_pump.py: not in the schematic: {sorted(extra)}")
    return count


class Router:
    """Packing of spans into tracks, lowest free track first, in order of
    their left ends. An isolated net keeps both neighbouring tracks empty
    along its span; a shielded net keeps SHIELD_STEP - 1 empty tracks on
    each side and gets the next track out on each side as a vss shield.
    NMOS-side nets are packed first; a PMOS-side net goes above every track
    along its span, and a net given in 'above' goes over another's track."""

    def __init__(self, isolated=(), shielded=(), row_side=None, above=None):
        self.spans = {}
        self.isolated = set(isolated)
        self.shielded = set(shielded)
        self.row_side = row_side or {}
        self.above = above or {}

    def add(self, net, x):
        lo, hi = self.spans.get(net, (x, x))
        self.spans[net] = (min(lo, x), max(hi, x))

    def pack(self, gap):
        index, used = {}, []

        def free(i, lo, hi):
            return i < 0 or i >= len(used) or all(b + gap < lo or hi + gap < a for a, b in used[i])

        def order(item):
            side = {"n": 0, "p": 2}.get(self.row_side.get(item[0]), 1)
            return (side, item[1][0], item[0])

        shields = {}
        for net, (lo, hi) in sorted(self.spans.items(), key=order):
            reach = SHIELD_STEP if net in self.shielded else 1 if net in self.isolated else 0
            i = reach if net in self.shielded else 0
            if self.row_side.get(net) == "p":
                i = 1 + max([k for k in range(len(used)) if not free(k, lo, hi)], default=-1) + reach
            if net in self.above:
                i = max(i, index[self.above[net]] + 1 + reach)
            while not all(free(j, lo, hi) for j in range(i - reach, i + reach + 1)):
                i += 1
            while len(used) <= i + reach:
                used.append([])
            index[net] = i
            for j in range(i - reach, i + reach + 1):
                if j >= 0:
                    used[j].append((lo, hi))
            if net in self.shielded:
                shields[f"{net} shield below"] = (i - reach, (lo, hi))
                shields[f"{net} shield above"] = (i + reach, (lo, hi))
        for key, (i, span) in shields.items():
            index[key] = i
            self.spans[key] = span
        count = 1 + max(i for i in index.values())
        return index, count


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/charge_pump.gds"
    drawn_fingers = check_sizes()
    d = dev.Drawing("charge_pump")
    top = d.top

    def box(pair, x1, y1, x2, y2):
        d.box(top, pair, x1, y1, x2, y2)

    def hwire(pair, x1, x2, y, width):
        box(pair, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)

    def vwire(pair, x, y1, y2, width):
        box(pair, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def stack(x, y, lower, upper):
        dev.stack(d, top, x, y, lower, upper)

    # ------------------------------------------------------------------
    # placement in x
    # ------------------------------------------------------------------
    nmos, pmos, slots = [], [], []
    zone, boundary = 1, None
    x = 0.0
    for section in SECTIONS:
        x0 = column_after(x, 0)
        if section == "zone":
            zone, boundary = 2, x0
            continue
        if isinstance(section, dict):
            slots.append(dict(section, x=x0 + COLUMN, zone=zone))
            x = x0 + 2 * COLUMN
            continue
        ends = []
        for row, placed, offset in ((section[0], nmos, 0.0), (section[1], pmos, 0.5)):
            cx = x0
            for item in row:
                info = dev.transistor(d, item["kind"], item["w"], item["l"], item["f"])
                cx = column_after(cx, offset)
                placed.append((item, info, cx, zone))
                cx += info["width"]
            ends.append(cx)
        x = max(ends)
    left = -1.0
    right = x + 1.0
    height = {(side, z): max(info["height"] for _, info, _, zz in placed if zz == z)
              for side, placed in (("n", nmos), ("p", pmos)) for z in (1, 2)}

    # ------------------------------------------------------------------
    # terminals: supply terminals drop to their rail, the rest get stubs
    # ------------------------------------------------------------------
    stubs, drops = [], []
    for placed, rail, side in ((nmos, "vss", "n"), (pmos, "vdd", "p")):
        for item, info, x, z in placed:
            for key in "gsd":
                net = item[key]
                px, py = info["points"][key]
                if key == "d" and item["name"] in FAR_DRAIN:
                    px = last_drain(item)
                point = (x + px, py, (side, z))
                if net == rail:
                    drops.append((net,) + point)
                else:
                    stubs.append((net,) + point)

    # bridged nets: a track each side of the lane's west end
    west = {s["net"]: s["x"] for s in slots if s["slot"] == "bridge" and s["end"] == "west"}

    def track_of(net, x):
        if net not in west:
            return net
        return f"{net} west" if x < west[net] else f"{net} east"

    for s in slots:
        if s["slot"] == "bridge":
            s["track"] = f"{s['net']} {s['end']}"
    stubs = [(track_of(net, x), x, y, key) for net, x, y, key in stubs]

    channel = Router(ISOLATED, SHIELDED, ROW_SIDE, ABOVE)
    for net, x, _, _ in stubs:
        channel.add(net, x)
    for s in slots:
        if s["slot"] != "through":
            channel.add(s.get("track", s["net"]), s["x"])
    for net in LEFT_PORTS:
        channel.add(track_of(net, left + 0.3), left + 0.3)
    for net in RIGHT_PORTS:
        channel.add(track_of(net, right - 0.3), right - 0.3)
    tracks, count = channel.pack(1.0)
    # The zone up to the park switches holds only the tracks that reach it,
    # so its rows close in on a narrower channel: the switch gates' wires are
    # the pump's most sensitive load.
    local = 1 + max(i for net, i in tracks.items() if channel.spans[net][0] < boundary)
    channel_bottom = height[("n", 2)] + 0.8
    track_y = {net: channel_bottom + 0.4 + i * TRACK_PITCH for net, i in tracks.items()}
    channel_top = {1: channel_bottom + 0.4 + local * TRACK_PITCH, 2: channel_bottom + 0.4 + count * TRACK_PITCH}
    base = {("n", 1): snap(channel_bottom - 0.8 - height[("n", 1)]), ("n", 2): 0.0,
            ("p", 1): snap(channel_top[1] + 0.6 + height[("p", 1)]),
            ("p", 2): snap(channel_top[2] + 0.6 + height[("p", 2)])}
    sign = {"n": 1.0, "p": -1.0}
    rail_y = {key: y + (-RAIL_GAP if key[0] == "n" else RAIL_GAP) for key, y in base.items()}

    # rows
    for item, info, x, z in nmos:
        d.place(info, x, base[("n", z)])
    for item, info, x, z in pmos:
        d.place(info, x, base[("p", z)], mirrored=True)

    # tracks and stubs
    for net, (lo, hi) in channel.spans.items():
        hwire(MET2, lo - 0.3, hi + 0.3, track_y[net], TRACK)
    for net, x, y, key in stubs:
        side = key[0]
        y = base[key] + sign[side] * y
        ty = track_y[net]
        dev.via2(d, top, x, y)
        vwire(MET3, x, y - STUB / 2 * sign[side], ty + STUB / 2 * sign[side], STUB)
        dev.via2(d, top, x, ty)
    for net, x, y, key in drops:
        y = base[key] + sign[key[0]] * y
        target = rail_y[key]
        vwire(MET2, x, min(y, target) - BAR / 2, max(y, target) + BAR / 2, BAR)
        dev.via1(d, top, x, target)

    # ------------------------------------------------------------------
    # passives band under the substrate rail
    # ------------------------------------------------------------------
    # Items left to right, each from no further left than its anchor: the
    # reference strips and cap, the dummy cap, the buffer's cap and resistor
    # under the park buffer, the replica cap, the ladder under the tap select.
    slot_x = {s["net"]: s["x"] for s in slots}
    lad = dev.resistor(d, 1.0, 29.0)
    ref = dev.resistor(d, 1.0, 28.8)
    xrbuf = dev.resistor(d, 1.0, 1.0)
    caps = {name: (size, top_net, bottom_net) for name, size, top_net, bottom_net in CAPS}
    order = [("strips", "ref", 0.0), ("cap", "XCref", 0.0),
             ("cap", "XCdummy", slot_x["dummy"] - 20.0), ("cap", "XCbufrun", slot_x["buf_stage"] - 10.0),
             ("xrbuf", "XRbuf", 0.0), ("cap", "XCrep", slot_x["replica"] - 30.0),
             ("strips", "ladder", slot_x["tap_bottom"] - 60.0)]
    placed_band = []
    bx = left + 1.0
    for kind, name, anchor in order:
        bx = snap(max(bx, anchor))
        if kind == "cap":
            size = caps[name][0]
            placed_band.append((kind, name, bx))
            bx += size + 0.4 + CAP_GAP
        elif kind == "strips":
            count_ = 36 if name == "ladder" else 5
            strips = [bx + 1.0 + i * STRIP_PITCH for i in range(count_ + 2)]
            placed_band.append((kind, name, strips))
            bx = strips[-1] + 2 * STRIP_PITCH
        else:
            placed_band.append((kind, name, bx + 1.0))
            bx += xrbuf["height"] + 2.0
    band_right = bx

    # pins: (lane key, x, which end)
    lanes = Router()
    strip_pins, cap_pins, buf_pins = [], [], []
    for kind, name, where in placed_band:
        if kind == "strips":
            taps = LADDER_TAPS if name == "ladder" else REF_NODES
            for node, net in taps.items():
                if name == "ladder":
                    k, upper = LADDER_PIN_STRIP[node], node % 2 == 1
                else:
                    k, upper = (1 if node == 0 else node), node % 2 == 0
                if net != "vss":
                    strip_pins.append((name, net, where[k], upper))
                    lanes.add(net, where[k])
        elif kind == "cap":
            size, top_net, bottom_net = caps[name]
            top_pin, bottom_pin = where + 0.4 + size * 0.6, where + 0.6
            cap_pins.append((name, where, size, top_net, top_pin, bottom_net, bottom_pin))
            lanes.add(top_net, top_pin)
            if bottom_net != "vss":
                lanes.add(bottom_net, bottom_pin)
        else:
            head_a, head_b = xrbuf["points"]["a"][1], xrbuf["points"]["b"][1]
            # along x, rotated: head b at where, head a head_b - head_a right of it
            place_x = where + head_b
            buf_pins = [("dummy", place_x - head_b), ("buf_zero", place_x - head_a)]
            for key, px in buf_pins:
                lanes.add(key, px)
            xrbuf_place = place_x
    for s in slots:
        if s["slot"] in ("lane", "bridge", "through"):
            lanes.add("vdd" if s["slot"] == "through" else s["net"], s["x"])
    lane_index, lane_count = lanes.pack(1.0)
    lane_y = {key: -RAIL_GAP - 1.4 - i * LANE_PITCH for key, i in lane_index.items()}
    band_top = -RAIL_GAP - 1.4 - lane_count * LANE_PITCH - 0.4

    pins = []          # (lane key, x, y, layer): climb on met2 to the lane
    ground = []        # (x, y, layer): climb on met2 to the substrate rail
    for kind, name, where in placed_band:
        if kind != "strips":
            continue
        cell = lad if name == "ladder" else ref
        ry = band_top - 0.8 - cell["height"]
        lo_y, hi_y = ry + cell["points"]["a"][1], ry + cell["points"]["b"][1]
        for x in where:
            d.place(cell, x, ry)
        n = len(where) - 2
        # chain jumpers on met1 between neighbouring heads
        for k in range(1, n):
            upper = (k % 2 == 1) if name == "ladder" else (k % 2 == 0)
            hwire(MET1, where[k], where[k + 1], hi_y if upper else lo_y, 0.4)
        # dummies: both heads on one met1 strip, up to the substrate rail
        for x in (where[0], where[-1]):
            vwire(MET1, x, lo_y, hi_y, 0.4)
            ground.append((x, hi_y, 1))
        # the vss end of the chain joins the nearer dummy at its lower head
        if name == "ladder":
            hwire(MET1, where[0], where[1], lo_y, 0.4)
        else:
            hwire(MET1, where[n], where[n + 1], lo_y, 0.4)
        for group, net, x, upper in strip_pins:
            if group == name:
                pins.append((net, x, hi_y if upper else lo_y, 1))

    # caps with their pins above them
    cap_bottom = band_top - 2.4
    for name, cx, size, top_key, top_pin, bottom_net, bottom_pin in cap_pins:
        cy = cap_bottom - size - 0.4
        dev.mim(d, top, cx, cy, size, size, pitch=VIA3_PITCH)
        capm_top = cy + size + 0.2
        pin_y = snap(capm_top + CAPM_SPACE + 0.5)
        # top plate on met4 out past the capm
        vwire(MET4, top_pin, cy + size - 1.0, pin_y + 0.2, 0.6)
        pins.append((top_key, top_pin, pin_y, 4))
        # bottom plate, a met3 tab
        vwire(MET3, bottom_pin, cy + size, pin_y + 0.36, STUB)
        if bottom_net == "vss":
            ground.append((bottom_pin, pin_y, 3))
        else:
            pins.append((bottom_net, bottom_pin, pin_y, 3))

    # XRbuf along x under the band's top
    if buf_pins:
        buf_y = band_top - 1.5
        d.place(xrbuf, xrbuf_place, buf_y, rotated=True)
        for key, px in buf_pins:
            pins.append((key, px, buf_y, 1))

    # pins up to their lanes, ground pins up to the rail
    for key, x, y, layer in pins:
        ly = lane_y[key]
        if layer == 1:
            stack(x, y, 1, 2)
        elif layer == 3:
            stack(x, y, 2, 3)
        else:
            stack(x, y, 2, 4)
        vwire(MET2, x, y, ly, 0.3)
        stack(x, ly, 2, 3)
    for x, y, layer in ground:
        if layer == 1:
            stack(x, y, 1, 2)
        else:
            stack(x, y, 2, 3)
        vwire(MET2, x, y, rail_y[("n", 2)], 0.3)
        # a drop's via on the rail nearby takes this pin too
        near = [dx for net, dx, _, key in drops if key == ("n", 2) and abs(dx - x) < 1.0]
        if near:
            hwire(MET2, x - 0.15, near[0], rail_y[("n", 2)], BAR)
        else:
            stack(x, rail_y[("n", 2)], 1, 2)
    for key, (lo, hi) in lanes.spans.items():
        hwire(MET3, lo - 0.3, hi + 0.3, lane_y[key], LANE)

    # risers through the slots
    top_edge = rail_y[("p", 2)] + 1.4
    for s in slots:
        x, key = s["x"], s["net"]
        net = key
        if s["slot"] in ("lane", "bridge"):
            y1, y2 = lane_y[key], track_y[s.get("track", net)]
            stack(x, y1, 3, 4)
            stack(x, y2, 2, 4)
        elif s["slot"] == "through":
            y1, y2 = lane_y["vdd"], rail_y[("p", 2)]
            stack(x, y1, 3, 4)
            stack(x, y2, 1, 4)
        elif s["slot"] == "shield":
            y1, y2 = rail_y[("n", s["zone"])], track_y[f"{net} shield above"]
            stack(x, y1, 1, 4)
            stack(x, track_y[f"{net} shield below"], 2, 4)
            stack(x, y2, 2, 4)
        elif s["slot"] == "port":
            y1, y2 = track_y[net], top_edge
            stack(x, y1, 2, 4)
            d.label(MET4, x, y2 - 0.2, net)
        else:
            y1, y2 = rail_y[("n" if net == "vss" else "p", s["zone"])], track_y[net]
            stack(x, y1, 1, 4)
            stack(x, y2, 2, 4)
        vwire(MET4, x, y1 - 0.2, y2 + 0.2, 0.4)

    # ------------------------------------------------------------------
    # taps, well, labels
    # ------------------------------------------------------------------
    right = max(right, band_right)
    # full-length rails, and the steering zone's own, joined at the left edge
    dev.tap_strip(d, top, "ptap", left, right, rail_y[("n", 2)])
    dev.tap_strip(d, top, "ntap", left, right, rail_y[("p", 2)])
    dev.tap_strip(d, top, "ptap", left, boundary, rail_y[("n", 1)])
    dev.tap_strip(d, top, "ntap", left, boundary, rail_y[("p", 1)])
    vwire(MET1, left + 0.3, rail_y[("n", 2)], rail_y[("n", 1)], 0.4)
    vwire(MET1, left + 0.3, rail_y[("p", 1)], rail_y[("p", 2)], 0.4)
    box(NWELL, left - 0.4, channel_top[1] + 0.3, boundary + 0.4, rail_y[("p", 2)] + 0.6)
    box(NWELL, boundary + 0.4, channel_top[2] + 0.3, right + 0.4, rail_y[("p", 2)] + 0.6)

    d.label(MET1, left + 0.5, rail_y[("n", 2)], "vss")
    d.label(MET1, left + 0.5, rail_y[("p", 2)], "vdd")
    for net in LEFT_PORTS:
        key = track_of(net, left + 0.3)
        d.label(MET2, channel.spans[key][0], track_y[key], net)
    for net in RIGHT_PORTS:
        key = track_of(net, right - 0.3)
        d.label(MET2, channel.spans[key][1], track_y[key], net)
    for net in PROBES:
        s = next(s for s in slots if s["net"] == net)
        d.label(MET2, s["x"], track_y[net], net)

    width, height = d.write(out)
    print(f"charge_pump: {width:.2f} x {height:.2f} um, {len(stubs)} stubs, {count} tracks, "
          f"{lane_count} lanes, {drawn_fingers} fingers drawn")


if __name__ == "__main__":
    main()
