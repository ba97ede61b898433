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
TEXT = {"m1": (8, 25), "m2": (10, 25), "tm2": (134, 25)}

# ---- Unit and grid (um) ---------------------------------------------------------
UNIT = 3.2                 # cap_cmim side
HALF = UNIT / 2
M5_EDGE = 0.6              # bottom plate beyond the MIM
PITCH = 5.2                # room for a grounded Metal5 strip between bottom plates
COLUMNS = 16
STRAP = 1.64               # TopMetal1 strap width
SPINE = 2.0                # TopMetal2 width
LINE, LINE_PITCH = 0.3, 0.62
BUS, BUS_PITCH = 0.4, 0.8
MESH = 0.3                 # grounded Metal5 strip in every gap
MESH_SPACE = 0.25          # from a bottom plate, over the 0.24 um of a wide line
COVER = 0.2                # grounded Metal4 under each plate edge beside a gap
TERMINATION = (1.55, 1.55) # w and l of each half of the termination

# ---- Placement --------------------------------------------------------------------
# Main rows alternate P N N P P N N P, so both halves have their centroid at the
# array's centre. Within a half every unit at (row, column) has its partner at
# (7 - row, 15 - column) in the same branch, so every main branch of two or more
# units is common-centroid. The N half is the P half mirrored in x, with P rows
# 0 3 4 7 mapped to N rows 1 5 2 6, so a linear gradient moves tp and tn alike.
# b3 and c share the partner pair at the centre, b4 takes the other one.
# The eight units at the row ends face the ring, not a unit of their own half,
# and couple less to the top plate, so b8 holds two of their partner pairs, b7
# and b6 one each, in proportion to the units of each branch.
#
# A row of dummies follows main rows 1, 3, 5 and 7, so the main rows stand in
# pairs of one P and one N row between dummy rows. Every main row then has one
# neighbour of the other half and one row of dummies, and tp and tn see the
# same parasitics. Without them the P rows, which hold both edges and the
# centre pair, load tp with about 9 fF more to ground than tn.
#
# Bottom-plate lines run on Metal3 from buses on Metal2. Where a line crosses
# a gap between bottom plates it lies under grounded Metal4, a grounded Metal5
# mesh fills the gaps, and grounded Metal5 and Metal4 cover the buses. A line
# open in a gap couples to the top plates beside it, and the lines of the small
# branches, long for their unit count, made b8 about 0.5 LSB short of the
# branches below it. Shielded, each branch couples to tp only through its own
# units, in proportion to their count, so the weights stay binary at every cap
# corner.
#
# The sub-arrays sit at the top edge, so yp and yn reach their top switch in a
# few um. Each is a 4 x 4 common-centroid block about its own centre, which sets
# the sub-bit ratios. Its two corner sites hold the halves of the termination,
# a smaller cap_cmim sized so that yp carries 15 times the bridge. Guard units
# on vss surround each block. The bridge sits under a block corner, and it
# reaches tp on Metal4 under the grounded shield row that separates the
# sub-arrays from tp.
#
# Codes: v dummy on vss, g guard on vss, B bridge, 8..3 c main branches, 2 1 0
# sub-array branches, t termination. Columns -1 and 16 are the dummy ring.
P_ROWS = {0: "8786878587868788", 3: "7868785348788876"}
N_ROW_OF = {0: 1, 3: 5, 4: 2, 7: 6}
SPACED = (1, 3, 5, 7)
BLOCK = ["212t", "2021", "1202", "t212"]
BRANCH = {"8": "b8", "7": "b7", "6": "b6", "5": "b5", "4": "b4", "3": "b3", "c": "bc",
          "2": "b2", "1": "b1", "0": "b0", "t": "bd"}
MAIN_LINES = ["b8", "b3", "b6", "b5", "b4", "bc", "b7"]
SUB_LINES = ["b0", "b1", "bd", "b2"]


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

    # a free pitch above the last dummy row for the tp and tn taps
    sub = ["v" * 8, "vgBggggv"] + ["vg" + text + "gv" for text in BLOCK] + ["vggggggv"]
    rows += [(y + PITCH + k * PITCH, None, "v" + mirrored(text) + "v") for k, text in enumerate(sub)]
    return rows


def net_of(code, half, column):
    """(top net, bottom net) of a unit, as port names."""
    side = half or ("p" if column < 8 else "n")
    if code in "vg":
        return "vss", "vss"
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
SHIELD_Y = rows[BRIDGE - 1][0]
GAP = PITCH - UNIT - 2 * M5_EDGE


def adjacent(lower, upper):
    """True when grid rows lower and upper are one pitch apart."""
    if lower < 0 or upper >= len(rows):
        return False
    return abs(rows[upper][0] - rows[lower][0] - PITCH) < 1e-6


def rect(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, side):
    rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def label(layer, name, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def centre(column, y):
    return column * PITCH + HALF, y + HALF


def origin(code, column, y):
    """Origin of the cap_cmim instance at a site; the termination sits at its site's centre."""
    if code == "t":
        return column * PITCH + (UNIT - TERMINATION[0]) / 2, y + (UNIT - TERMINATION[1]) / 2
    return column * PITCH, y


def via4(x, y):
    for dx in (-0.3, 0.3):
        square("v4", x + dx, y, 0.19)


def drop(x, y):
    """Metal3 line up to a bottom plate: Via3, a Metal4 pad and Via4."""
    for dx in (-0.3, 0.3):
        square("v3", x + dx, y, 0.19)
    rect("m4", x - 0.6, y - 0.25, x + 0.6, y + 0.25)
    via4(x, y)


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
    """Metal3 line from the half's bus track to the farthest of columns, with its
    Via2 on the bus and a drop to each of columns; none without columns."""
    if not columns:
        return
    x_inner = max(columns) * PITCH + UNIT + M5_EDGE if half == "p" else min(columns) * PITCH - M5_EDGE
    x_bus = bus_x(half, track)
    rect("m3", x_bus - BUS / 2 if half == "p" else x_bus + BUS / 2, line_y(y, slot) - LINE / 2,
         x_inner, line_y(y, slot) + LINE / 2)
    square("v2", x_bus, line_y(y, slot), 0.19)
    for column in columns:
        drop(centre(column, y)[0], line_y(y, slot))


def cover(y):
    """Grounded Metal4 over the bottom-plate lines in every gap of the row at y,
    each piece held by Via4 to the mesh strip above it."""
    for column in range(0, COLUMNS + 1):
        x = column * PITCH - M5_EDGE - GAP / 2
        rect("m4", x - GAP / 2 - COVER, y - M5_EDGE, x + GAP / 2 + COVER, y + UNIT + M5_EDGE)
        for dy in (-1.0, 1.0):
            square("v4", x, y + HALF + dy, 0.19)


def shield_x(half):
    """(inner, outer) x of the grounded plate over a half's buses."""
    inner = -PITCH - M5_EDGE - MESH_SPACE
    outer = bus_x("p", len(MAIN_LINES) - 1) - BUS / 2 - 0.6
    if half == "n":
        return (COLUMNS - 1) * PITCH + UNIT - inner, (COLUMNS - 1) * PITCH + UNIT - outer
    return inner, outer


def spine_x(half):
    """x of a half's TopMetal2 spine, over the grounded plate beside the ring."""
    x = -PITCH - M5_EDGE - MESH_SPACE - SPINE / 2 - 0.55
    return x if half == "p" else (COLUMNS - 1) * PITCH + UNIT - x


def frame(column, y):
    """Grounded Metal5 between the termination's bottom plate and the mesh around its site."""
    x0, y0 = column * PITCH - M5_EDGE - MESH_SPACE, y - M5_EDGE - MESH_SPACE
    x1, y1 = x0 + UNIT + 2 * (M5_EDGE + MESH_SPACE), y0 + UNIT + 2 * (M5_EDGE + MESH_SPACE)
    xa, ya = origin("t", column, y)
    xa, ya = xa - M5_EDGE - MESH_SPACE, ya - M5_EDGE - MESH_SPACE
    xb, yb = xa + TERMINATION[0] + 2 * (M5_EDGE + MESH_SPACE), ya + TERMINATION[1] + 2 * (M5_EDGE + MESH_SPACE)
    rect("m5", x0, y0, x1, ya)
    rect("m5", x0, yb, x1, y1)
    rect("m5", x0, ya, xa, yb)
    rect("m5", xb, ya, x1, yb)


def draw(out):
    """Draw both halves into the GDS file out, top cell cdac."""
    global layout, top, index
    sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python/pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cdac")
    index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
    unit_cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{UNIT}u", "l": f"{UNIT}u"})
    term_cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{TERMINATION[0]:.3f}u",
                                                        "l": f"{TERMINATION[1]:.3f}u"})

    # ---- Units ----------------------------------------------------------------------------
    nets = {}
    for r, (y, half, codes) in enumerate(rows):
        for k, code in enumerate(codes):
            column = k - 1
            cell = term_cell if code == "t" else unit_cell
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(*origin(code, column, y)))))
            nets[r, column] = (code, net_of(code, half, column))

    # dummies and guards tie to their same-net neighbours; across the tap gap
    # only the ring does, as the tp and tn taps lie in it
    for (r, column), (code, net) in nets.items():
        if code not in "vg":
            continue
        above = [(r + 1, column)] if adjacent(r, r + 1) or not 0 <= column < COLUMNS else []
        for other in [(r, column + 1)] + above:
            if other in nets and nets[other][0] in "vg" and nets[other][1] == net:
                tie(centre(column, rows[r][0]), centre(other[1], rows[other[0]][0]))

    # ---- Grounded mesh ------------------------------------------------------------------------
    # Strips run in every gap between bottom plates; where two dummies meet they
    # cross the dummies' ties, which ground them.
    x_left, x_right = shield_x("p")[1], shield_x("n")[1]
    for r, (y, _, _) in enumerate(rows):
        below, above = adjacent(r - 1, r), adjacent(r, r + 1)
        y_low_edge = y - M5_EDGE - (GAP / 2 if below else 0.0)
        y_high_edge = y + UNIT + M5_EDGE + (GAP / 2 if above else 0.0)
        for column in range(0, COLUMNS + 1):
            x = column * PITCH - M5_EDGE - GAP / 2
            rect("m5", x - MESH / 2, y_low_edge, x + MESH / 2, y_high_edge)
        if above:
            y_strip = y + UNIT + M5_EDGE + GAP / 2
            rect("m5", x_left, y_strip - MESH / 2, x_right, y_strip + MESH / 2)

    # ---- Main array -----------------------------------------------------------------------
    for y, half, codes in MAIN:
        # TopMetal2 straps keep the top plate's own wiring off the bottom plates'
        # edges, the same for every unit. Each reaches the middle of both ring
        # columns, so the units at either end of a row see the same strap, and
        # runs out to its spine beyond the ring.
        centres = [centre(column, y) for column in range(COLUMNS)]
        x_spine = spine_x(half)
        x_ends = centre(-1, y)[0], centre(COLUMNS, y)[0]
        rect("tm2", min(x_spine, x_ends[0]), y + HALF - SPINE / 2,
             max(x_spine, x_ends[1]), y + HALF + SPINE / 2)
        for x, y_centre in centres:
            square("tv2", x, y_centre, 0.9)
        for slot, net in enumerate(MAIN_LINES):
            columns = [column for column in range(COLUMNS) if BRANCH.get(codes[column + 1]) == net]
            bottom_line(half, slot, y, columns, slot)
        cover(y)

    # ---- Sub-array blocks ---------------------------------------------------------------------
    y_low = -PITCH - M5_EDGE - 1.0
    y_high = rows[-1][0] + UNIT + M5_EDGE
    for half, block, bridge, spine, exit_column, link_column in (
            ("p", range(2, 6), 2, 0, 3, 4), ("n", range(10, 14), 13, 15, 12, 11)):
        for y, _, codes in rows[BRIDGE + 1:BRIDGE + 5]:
            strap([centre(column, y) for column in block])
            for slot, net in enumerate(SUB_LINES):
                columns = [column for column in block if BRANCH.get(codes[column + 1]) == net]
                bottom_line(half, slot + 1, y, columns, slot)
            # the termination's own TopMetal1 is narrower than the strap, which
            # must cover it whole to keep TopMetal1 at its least width
            for column in block:
                if codes[column + 1] == "t":
                    frame(column, y)
                    square("tm1", *centre(column, y), STRAP)

        # top plates: bridge to the block row above it, block rows joined in their middle
        x, y = centre(bridge, rows[BRIDGE][0])
        rect("tm1", x - STRAP / 2, y, x + STRAP / 2, y + PITCH + 0.2)
        x_link = centre(link_column, 0)[0]
        rect("tm1", x_link - STRAP / 2, y + PITCH + 0.2, x_link + STRAP / 2, y + 4 * PITCH + 0.2)

        # tp or tn: spine beyond the ring, a tap down to Metal4, and Metal4 to the bridge
        x_spine = spine_x(half)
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
        # the stub runs past the tap's centre by half its width, so it encloses
        # the TopVia2 whole with 0.55 um beside it (TV2.d: 0.5 um)
        x_stub = x_tap + (SPINE / 2 if x_tap > x_spine else -SPINE / 2)
        rect("tm2", x_spine - SPINE / 2, y_low, x_spine + SPINE / 2, tap_y + SPINE / 2)
        rect("tm2", x_spine, tap_y - SPINE / 2, x_stub, tap_y + SPINE / 2)
        label("tm2", "t" + half, x_spine, y_low + 0.5)

        # yp or yn: straight up over guards to the top edge
        x_exit, y_exit = centre(exit_column, rows[BRIDGE + 4][0])
        square("tv2", x_exit, y_exit, 0.9)
        rect("tm2", x_exit - SPINE / 2, y_exit - SPINE / 2, x_exit + SPINE / 2, y_high)
        label("tm2", "y" + half, x_exit, y_high - 0.5)

    for y, _, _ in rows[BRIDGE + 1:BRIDGE + 5]:
        cover(y)

    # ---- Bottom-plate buses -------------------------------------------------------------------
    for half, prefix in (("p", "bp"), ("n", "bn")):
        for slot, net in enumerate(MAIN_LINES):
            x = bus_x(half, slot)
            rect("m2", x - BUS / 2, y_low, x + BUS / 2, line_y(MAIN[-1][0], slot) + 0.2)
            label("m2", prefix + net[1:], x, y_low + 0.3)
        for slot, net in enumerate(SUB_LINES):
            x = bus_x(half, slot)
            rect("m2", x - BUS / 2, line_y(rows[BRIDGE + 1][0], slot + 1) - 0.2, x + BUS / 2, y_high)
            label("m2", prefix + net[1:], x, y_high - 0.3)

        # grounded Metal5 over the buses, clear of the ring's bottom plates, and
        # Metal4 under it that also covers the gap beside the ring; the mesh
        # strips between the rows run into the Metal5
        inner, outer = shield_x(half)
        rect("m5", inner, y_low, outer, y_high)
        beyond = M5_EDGE + MESH_SPACE - COVER if half == "p" else -(M5_EDGE + MESH_SPACE - COVER)
        rect("m4", inner + beyond, y_low, outer, y_high)
        x_via = (inner + outer) / 2
        for y_via in (y_low + 1.0, y_high - 1.0):
            via4(x_via, y_via)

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
