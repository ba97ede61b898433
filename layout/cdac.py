# ----------------------------------------------------------------------------
# cdac.py : drawn capacitor array of both halves
# ----------------------------------------------------------------------------
import os
import sys

import klayout.db as db

KIT = os.environ.get("KLAYOUT_PATH") or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                     "ihp-sg13g2/libs.tech/klayout")

# ---- Layers (GDS layer, datatype) ---------------------------------------------
LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "cont": (6, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
}
TEXT = {"m1": (8, 25), "m3": (30, 25), "tm2": (134, 25)}

# ---- Unit and grid (um) ---------------------------------------------------------
UNIT = 3.2                 # cap_cmim side
HALF = UNIT / 2
M5_EDGE = 0.6              # bottom plate beyond the MIM
PITCH = 5.0
COLUMNS = 16
SHIELD_Y = 63.2            # leaves room for the tp and tn taps above the last dummy row
STRAP = 1.64               # TopMetal1 strap width
SPINE = 2.0                # TopMetal2 width
LINE, LINE_PITCH = 0.3, 0.62
BUS, BUS_PITCH = 0.4, 0.8

# ---- Placement --------------------------------------------------------------------
# Main rows alternate P N N P P N N P, so both halves have their centroid at the
# array's centre. Within a half every unit at (row, column) has its partner at
# (7 - row, 15 - column) in the same branch, so every main branch of two or more
# units is common-centroid. The N half is the P half mirrored in x, with P rows
# 0 3 4 7 mapped to N rows 1 5 2 6, so a linear gradient moves tp and tn alike.
# b3 and c share the partner pair at the centre, b4 takes the other one.
#
# A row of dummies follows main rows 1, 3, 5 and 7, so the main rows stand in
# pairs of one P and one N row between dummy rows. Every main row then has one
# neighbour of the other half and one row of dummies, and tp and tn see the
# same parasitics. Without them the P rows, which hold both edges and the
# centre pair, load tp with about 9 fF more to ground than tn.
#
# The sub-arrays sit at the top edge, so yp and yn reach their top switch in a
# few um. Each is a 4 x 4 common-centroid block about its own centre, which sets
# the sub-bit ratios and the bridge error; a gradient moves the sub weights
# against the main LSB only by a fraction of one LSB. Guard units shorted to the
# half's b2 surround each block, also in the ring above it, so the fringe of yp
# ends on a driven plate of its own sub-array and not on ground. The bridge sits
# under a block corner inside a grounded Metal5 strip, so its tp bottom plate
# faces no sub bottom plate, and it reaches tp on Metal4 under the grounded
# shield row that separates the sub-arrays from tp.
#
# Codes: v dummy on vss, g guard on the half's b2, B bridge, 8..3 c main
# branches, 2 1 0 d sub-array branches. Columns -1 and 16 are the dummy ring.
P_ROWS = {0: "8786878587868788", 3: "7868785348786878"}
N_ROW_OF = {0: 1, 3: 5, 4: 2, 7: 6}
SPACED = (1, 3, 5, 7)
BLOCK = ["212d", "2021", "1202", "d212"]
BRANCH = {"8": "b8", "7": "b7", "6": "b6", "5": "b5", "4": "b4", "3": "b3", "c": "bc",
          "2": "b2", "1": "b1", "0": "b0", "d": "bd"}
MAIN_LINES = ["b8", "b3", "b6", "b5", "b4", "bc", "b7"]
SUB_LINES = ["bd", "b0", "b1", "b2"]


def mirrored(left):
    """A 16-column row from its P half (8 columns), the N half mirrored."""
    return left + left[::-1]


def grid():
    """[(y, half of a main row or None, 18 codes for columns -1 to 16)], bottom to top."""
    main = {}
    for row, text in P_ROWS.items():
        main[row] = text
        main[7 - row] = text[::-1].replace("3", "c")
    rows = [(-PITCH, None, "v" * 18)]
    halves = {row: ("p", text) for row, text in main.items()}
    halves.update({N_ROW_OF[row]: ("n", text[::-1]) for row, text in main.items()})
    y = 0.0
    for row in range(8):
        rows.append((y, halves[row][0], "v" + halves[row][1] + "v"))
        y += PITCH
        if row in SPACED:
            rows.append((y, None, "v" * 18))
            y += PITCH
    sub = ["v" * 8, "vgBggggv"] + ["vg" + text + "gv" for text in BLOCK] + ["vggggggv"]
    rows += [(SHIELD_Y + k * PITCH, None, "v" + mirrored(text) + "v") for k, text in enumerate(sub)]
    return rows


def net_of(code, half, column):
    """(top net, bottom net) of a unit, as port names."""
    side = half or ("p" if column < 8 else "n")
    if code == "v":
        return "vss", "vss"
    if code == "g":
        return "b" + side + "2", "b" + side + "2"
    bottom = "b" + side + BRANCH.get(code, "b")[1:]
    if code == "B":
        return "y" + side, "t" + side
    if code in "876543c":
        return "t" + side, bottom
    return "y" + side, bottom


# ---- Drawing helpers ----------------------------------------------------------------
layout = top = index = None
rows = grid()
MAIN = [row for row in rows if row[1]]
BRIDGE = len(rows) - 6


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, side):
    rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def label(layer, name, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def centre(column, y):
    return column * PITCH + HALF, y + HALF


# guards beside the bridges moved out, and the bridges down, to make room for
# a grounded Metal5 strip around each bridge
SHIFT = {(BRIDGE, 1): (-0.2, 0.0), (BRIDGE, 3): (0.2, 0.0), (BRIDGE, 12): (-0.2, 0.0),
         (BRIDGE, 14): (0.2, 0.0), (BRIDGE, 2): (0.0, -0.2), (BRIDGE, 13): (0.0, -0.2)}


def place(r, column):
    x, y = centre(column, rows[r][0])
    dx, dy = SHIFT.get((r, column), (0.0, 0.0))
    return x + dx, y + dy


def via4(x, y):
    for dx in (-0.3, 0.3):
        square("v4", x + dx, y, 0.19)


def stack(x, y, low, high):
    """Via stack with 0.6 um pads from metal low up to metal high (1 to 5)."""
    for level in range(low, high + 1):
        square(f"m{level}", x, y, 0.6)
        if level < high:
            square(f"v{level}", x, y, 0.19)


def line_y(y, slot):
    return y - 0.25 + LINE_PITCH * slot


def bus_x(half, track):
    left = -PITCH - M5_EDGE - 1.2 - BUS_PITCH * track
    return left if half == "p" else (COLUMNS - 1) * PITCH + UNIT - left


def tie(a, b):
    """Join two neighbouring dummies on Metal5 and TopMetal1, with a TopVia1 between."""
    (xa, ya), (xb, yb) = a, b
    if ya == yb:
        rect("m5", xa + HALF, ya - 1.0, xb - HALF, ya + 1.0)
        rect("tm1", xa, ya - STRAP / 2, xb, ya + STRAP / 2)
    else:
        rect("m5", xa - 1.0, ya + HALF, xa + 1.0, yb - HALF)
        rect("tm1", xa - STRAP / 2, ya, xa + STRAP / 2, yb)
    square("tv1", (xa + xb) / 2, (ya + yb) / 2, 0.42)


def strap(centres):
    """TopMetal1 strap through the top plates of a run of units in one row."""
    (x1, y), (x2, _) = centres[0], centres[-1]
    rect("tm1", x1, y - STRAP / 2, x2, y + STRAP / 2)


def bottom_line(half, slot, y, columns, track):
    """Metal4 line from the half's bus track to the farthest of columns, with its
    Via3 on the bus; none without columns."""
    if not columns:
        return
    x_inner = max(columns) * PITCH + UNIT + M5_EDGE if half == "p" else min(columns) * PITCH - M5_EDGE
    x_bus = bus_x(half, track)
    rect("m4", x_bus - BUS / 2 if half == "p" else x_bus + BUS / 2, line_y(y, slot) - LINE / 2,
         x_inner, line_y(y, slot) + LINE / 2)
    square("v3", x_bus, line_y(y, slot), 0.19)


def draw(out):
    """Draw both halves into the GDS file out, top cell cdac."""
    global layout, top, index
    sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python/pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cdac")
    index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
    unit_cell = layout.create_cell("cmim", "SG13_dev", {"w": "3.2u", "l": "3.2u"})

    # ---- Units ----------------------------------------------------------------------------
    nets = {}
    for r, (y, half, codes) in enumerate(rows):
        for k, code in enumerate(codes):
            column = k - 1
            dx, dy = SHIFT.get((r, column), (0.0, 0.0))
            top.insert(db.DCellInstArray(unit_cell.cell_index(), db.DTrans(db.DVector(column * PITCH + dx, y + dy))))
            nets[r, column] = (code, net_of(code, half, column))

    # dummies and guards tie to their same-net neighbours; across the tap gap
    # only the ring does, as the tp and tn taps lie in it
    for (r, column), (code, net) in nets.items():
        if code not in "vg":
            continue
        gap = r + 1 < len(rows) and rows[r + 1][0] - rows[r][0] > PITCH
        above = [] if gap and 0 <= column < COLUMNS else [(r + 1, column)]
        for other in [(r, column + 1)] + above:
            if other in nets and nets[other][0] in "vg" and nets[other][1] == net:
                tie(place(r, column), place(*other))

    # ---- Main array -----------------------------------------------------------------------
    for y, half, codes in MAIN:
        # TopMetal2 straps keep the top plate's own wiring off the bottom plates'
        # edges, the same for every unit, and run out to the spine over the ring
        centres = [centre(column, y) for column in range(COLUMNS)]
        x_spine = centre(-1 if half == "p" else COLUMNS, 0)[0]
        rect("tm2", min(x_spine, centres[0][0]), y + HALF - SPINE / 2,
             max(x_spine, centres[-1][0]), y + HALF + SPINE / 2)
        for x, y_centre in centres:
            square("tv2", x, y_centre, 0.9)
        for slot, net in enumerate(MAIN_LINES):
            columns = [column for column in range(COLUMNS) if BRANCH.get(codes[column + 1]) == net]
            bottom_line(half, slot, y, columns, slot)
            for column in columns:
                via4(centres[column][0], line_y(y, slot))

    # ---- Sub-array blocks ---------------------------------------------------------------------
    y_low = -PITCH - M5_EDGE - 1.0
    y_high = rows[-1][0] + UNIT + M5_EDGE
    for half, block, guard, bridge, spine, exit_column, link_column in (
            ("p", range(2, 6), 1, 2, 0, 3, 4), ("n", range(10, 14), 14, 13, 15, 12, 11)):
        for y, _, codes in rows[BRIDGE + 1:BRIDGE + 5]:
            strap([centre(column, y) for column in block])
            for slot, net in enumerate(SUB_LINES):
                columns = [column for column in block if BRANCH.get(codes[column + 1]) == net]
                columns += [guard] if net == "b2" else []
                bottom_line(half, slot + 1, y, columns, slot)
                for column in columns:
                    via4(centre(column, y)[0], line_y(y, slot + 1))

        # grounded Metal5 strip around the bridge, between its tp plate and the b2 plates
        x, y = place(BRIDGE, bridge)
        x_strip, y_strip = HALF + M5_EDGE + 0.4, HALF + M5_EDGE + 0.4
        for side in (-1, 1):
            rect("m5", x + side * x_strip - 0.16, SHIELD_Y + 2.2, x + side * x_strip + 0.16, y + y_strip + 0.16)
            rect("m5", x + side * (x_strip - 0.16), SHIELD_Y + 2.2, x + side * (HALF + PITCH - UNIT - M5_EDGE),
                 SHIELD_Y + UNIT + M5_EDGE)
        rect("m5", x - x_strip - 0.16, y + y_strip - 0.16, x + x_strip + 0.16, y + y_strip + 0.16)

        # Metal3 plane on b2 under the block, so yp's fringe through the Metal5 gaps
        # ends on a driven plate and not on the substrate; it keeps clear of the bridge
        x0, x1 = sorted(centre(column, 0)[0] for column in (guard, (7 if half == "p" else 23) - guard))
        rect("m3", x0 - 2.2, rows[BRIDGE + 2][0] - M5_EDGE, x1 + 2.2, rows[-1][0] + UNIT + M5_EDGE)
        if half == "p":
            rect("m3", x + 3.0, rows[BRIDGE + 1][0] - M5_EDGE, x1 + 2.2, rows[BRIDGE + 2][0])
        else:
            rect("m3", x0 - 2.2, rows[BRIDGE + 1][0] - M5_EDGE, x - 3.0, rows[BRIDGE + 2][0])
        square("v3", centre(guard, 0)[0] + 0.6, line_y(rows[BRIDGE + 2][0], 4), 0.19)

        # top plates: bridge to the block row above it, block rows joined in their middle
        rect("tm1", x - STRAP / 2, y, x + STRAP / 2, y + PITCH + 0.2)
        x_link = centre(link_column, 0)[0]
        rect("tm1", x_link - STRAP / 2, y + PITCH + 0.2, x_link + STRAP / 2, y + 4 * PITCH + 0.2)

        # tp or tn: spine over the ring, a tap down to Metal4, and Metal4 to the bridge
        x_spine = centre(-1 if half == "p" else COLUMNS, 0)[0]
        x_tap = centre(spine, 0)[0]
        tap_y = SHIELD_Y - 2.3
        square("tv2", x_tap, tap_y, 0.9)
        square("tm1", x_tap, tap_y, 1.9)
        square("tv1", x_tap, tap_y, 0.42)
        square("m5", x_tap, tap_y, 1.0)
        via4(x_tap, tap_y)
        rect("m4", min(x, x_tap) - 0.5, tap_y - 0.25, max(x, x_tap) + 0.5, tap_y + 0.25)
        rect("m4", x - 0.5, tap_y - 0.25, x + 0.5, y + 0.25)
        via4(x, y)
        rect("tm2", x_spine - SPINE / 2, y_low, x_spine + SPINE / 2, tap_y + SPINE / 2)
        rect("tm2", x_spine, tap_y - SPINE / 2, x_tap, tap_y + SPINE / 2)
        label("tm2", "t" + half, x_spine, y_low + 0.5)

        # yp or yn: straight up over guards to the top edge
        x_exit, y_exit = centre(exit_column, rows[BRIDGE + 4][0])
        square("tv2", x_exit, y_exit, 0.9)
        rect("tm2", x_exit - SPINE / 2, y_exit - SPINE / 2, x_exit + SPINE / 2, y_high)
        label("tm2", "y" + half, x_exit, y_high - 0.5)

    # ---- Bottom-plate buses -------------------------------------------------------------------
    for half, prefix in (("p", "bp"), ("n", "bn")):
        for slot, net in enumerate(MAIN_LINES):
            x = bus_x(half, slot)
            rect("m3", x - BUS / 2, y_low, x + BUS / 2, line_y(MAIN[-1][0], slot) + 0.2)
            label("m3", prefix + net[1:], x, y_low + 0.3)
        for slot, net in enumerate(SUB_LINES):
            x = bus_x(half, slot)
            rect("m3", x - BUS / 2, line_y(rows[BRIDGE + 1][0], slot + 1) - 0.2, x + BUS / 2, y_high)
            label("m3", prefix + net[1:], x, y_high - 0.3)

    # ---- Substrate ties ----------------------------------------------------------------------
    # A ptap ring around the array and stripes under it, all on vss.
    x_lo, x_hi = bus_x("p", 7) - 1.0, bus_x("n", 7) + 1.0
    y_lo, y_hi = y_low - 1.5, y_high + 1.5


    def ptap(x1, y1, x2, y2):
        rect("activ", x1, y1, x2, y2)
        rect("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        rect("m1", x1, y1, x2, y2)
        along_x = (x2 - x1) > (y2 - y1)
        length = (x2 - x1) if along_x else (y2 - y1)
        for k in range(int((length - 0.3) / 0.5)):
            offset = 0.23 + 0.5 * k
            if along_x:
                square("cont", x1 + offset, (y1 + y2) / 2, 0.16)
            else:
                square("cont", (x1 + x2) / 2, y1 + offset, 0.16)


    for y in (y_lo, y_hi):
        ptap(x_lo - 0.3, y - 0.3, x_hi + 0.3, y + 0.3)
    for x in (x_lo, x_hi):
        ptap(x - 0.3, y_lo + 0.3, x + 0.3, y_hi - 0.3)
    for y in [MAIN[row][0] for row in SPACED] + [rows[BRIDGE + 2][0], rows[-1][0]]:
        y -= 0.9
        ptap(x_lo + 0.3, y - 0.15, x_hi - 0.3, y + 0.15)

    # ties to the ring at the middle of the bottom and top rows
    x_mid = 7.5 * PITCH + HALF
    for y_ring, y_tie in ((rows[0][0] + HALF, y_lo), (rows[-1][0] + HALF, y_hi)):
        square("v4", x_mid, y_ring, 0.19)
        rect("m4", x_mid - 0.3, y_tie, x_mid + 0.3, y_ring + (0.3 if y_ring > y_tie else -0.3))
        stack(x_mid, y_tie, 1, 4)
    label("m1", "vss", x_mid, y_lo)

    layout.write(out)


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/layout/cdac.gds")
