# ------------------------------------------------------------------------------
# loop_filter.py -- layout of the third-order passive loop filter
# ------------------------------------------------------------------------------
# C1 is a square array of equal MIM units on one vss bottom plate with a
# shared met4 top plate. C2 and C3 stand in a column west of it on the same
# plate, and the resistors in a column west of them, R3 at the north edge.
# cp_out and c1_top leave at the west edge (the pump), vctrl at the north
# edge (the ring). cp_out and vctrl reach their ports on met2 between vss
# wires, and no other signal passes over them.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev   # noqa: E402

from devices import MET1, MET2, MET3, MET4   # noqa: E402

D = dev.Drawing("loop_filter")
TOP = D.top


SHEET = dev.Sheet(D, TOP)
box, stack, hwire, vwire = SHEET.box, SHEET.stack, SHEET.hwire, SHEET.vwire


# ============================================================================
# Sizes as drawn
# ============================================================================
UNIT        = 33.31     # XC1_1 to XC1_25, w = l
UNITS       = 5         # per side
UNIT_GAP    = 1.0       # capm to capm
C2          = 12.0      # XC2, w = l
C3          = 7.77      # XC3, w = l
R1          = (1.0, 29.05)
R3          = (1.0, 11.16)
VIA_PITCH   = 2.0       # via3 on the plates

# ============================================================================
# Column positions west of C1 (C1's bottom plate starts at x = 0)
# ============================================================================
PLATE_GAP   = 0.6       # small caps' plates to C1's, capm 1.0 apart
RES_X       = -16.8     # resistor centre line
TAP_X       = -15.3     # ptap column, 1 um clear of the resistor poly
PLATE_WEST  = -15.6     # small caps' plate reaches over the tap column
WEST        = -19.0     # west edge, pump side
RES_GAP     = 1.3       # poly end to end: rpm 0.84 and npc 0.27 apart
SIGNAL      = 0.3       # cp_out and vctrl on met2
SHIELD      = 0.75      # vss met2 beside them, centre to centre


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/loop_filter.gds"

    # C1 array on one plate, top plates joined in one met4 sheet
    pitch = UNIT + UNIT_GAP
    for i in range(UNITS):
        for j in range(UNITS):
            dev.mim(D, TOP, i * pitch, j * pitch, UNIT, UNIT, pitch=VIA_PITCH)
    side = (UNITS - 1) * pitch + UNIT + 0.4
    box(MET3, 0.0, 0.0, side, side)
    box(MET4, 0.4, 0.4, side - 0.4, side - 0.4)

    # C3 in the north-west corner, C2 below it
    c3_x, c3_y = -PLATE_GAP - C3 - 0.4, side - C3 - 0.4
    dev.mim(D, TOP, c3_x, c3_y, C3, C3, pitch=VIA_PITCH)
    c2_x, c2_y = -PLATE_GAP - C2 - 0.4, c3_y - PLATE_GAP - C2 - 0.4
    dev.mim(D, TOP, c2_x, c2_y, C2, C2, pitch=VIA_PITCH)
    # the plate runs on below C2 so that the capm corners facing C1 have
    # met3 between them (capm.2b)
    box(MET3, PLATE_WEST, c2_y - 1.5, 0.0, side)

    # R3 under the north edge, R1 below it with the cp_out heads facing
    r3 = dev.resistor(D, *R3)
    r1 = dev.resistor(D, *R1)
    r3_y = side - 1.5 - r3["height"]
    r1_y = r3_y - RES_GAP - r1["height"]
    D.place(r3, RES_X, r3_y)
    D.place(r1, RES_X, r1_y)
    vctrl_y = r3_y + r3["points"]["b"][1]
    cp_low = r1_y + r1["points"]["b"][1]
    cp_high = r3_y + r3["points"]["a"][1]
    cp_y = dev.snap((r1_y + r1["height"] + r3_y) / 2)
    c1_y = r1_y + r1["points"]["a"][1]

    # substrate tap beside the resistors, up to the plate
    tap_top = side - 0.4
    dev.tap_column(D, TOP, "ptap", TAP_X, r1_y - 0.5, tap_top)
    tap_x = TAP_X + 0.205
    for y in (c2_y + 1.0, c2_y + C2 / 2, c3_y + 1.0, tap_top - 1.0):
        stack(tap_x, y, 1, 3)

    # cp_out: both heads joined on met1, up to C2's top plate on met4
    vwire(MET1, RES_X, cp_low - 1.0, cp_high + 1.0, 0.68)
    stack(RES_X, cp_y, 1, 4)
    hwire(MET4, RES_X - 0.2, c2_x + 1.0, cp_y, 0.6)

    # cp_out to the west edge between vss wires
    hwire(MET2, WEST, RES_X, cp_y, SIGNAL)
    for y in (cp_y - SHIELD, cp_y + SHIELD):
        hwire(MET2, WEST, tap_x + 0.15, y, SIGNAL)
        stack(tap_x, y, 1, 2)

    # vctrl: R3's far head up to C3's top plate, north to the edge
    stack(RES_X, vctrl_y, 1, 4)
    hwire(MET4, RES_X - 0.2, c3_x + 1.0, vctrl_y, 0.6)
    vwire(MET2, RES_X, vctrl_y, side, SIGNAL)

    # vctrl's vss wires: the west one joins cp_out's upper one, the east
    # one drops to the tap
    west_x, east_x = RES_X - SHIELD, RES_X + SHIELD
    vwire(MET2, west_x, cp_y + SHIELD - SIGNAL / 2, side, SIGNAL)
    jog_y = vctrl_y - 2.0
    vwire(MET2, east_x, jog_y - SIGNAL / 2, side, SIGNAL)
    hwire(MET2, east_x - SIGNAL / 2, tap_x + 0.15, jog_y, SIGNAL)
    stack(tap_x, jog_y, 1, 2)

    # c1_top: R1's far head east to C1's sheet, west to the edge
    stack(RES_X, c1_y, 1, 4)
    hwire(MET4, RES_X - 0.2, 1.0, c1_y, 1.0)
    hwire(MET2, WEST, RES_X, c1_y, SIGNAL)

    # ports
    D.label(MET2, WEST + 0.15, cp_y, "cp_out")
    D.label(MET2, WEST + 0.15, c1_y, "c1_top")
    D.label(MET2, RES_X, side - 0.15, "vctrl")
    D.label(MET2, WEST + 0.15, cp_y - SHIELD, "vss")

    width, height = D.write(out)
    print(f"loop_filter: {width:.2f} x {height:.2f} um, area {width * height:.0f} um2")


if __name__ == "__main__":
    main()
