# ----------------------------------------------------------------------------
# kit_rules.py : latch-up tie reach, wide-line spacing and via landing counts
# ----------------------------------------------------------------------------
# Runs with python3 or $PYTHON_EXE, either of which must import klayout.db.
# The kit deck's TV2.d measures enclosure only on via edges inside the metal
# and passes a via half past its metal's end, so such vias are counted here.
import sys

import klayout.db as db

# ---- Kit layers (GDS layer, datatype), from sg13g2.lyp ------------------------
ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0),
          "tm1": (126, 0), "tm2": (134, 0)}
# via, the metal under it and the metal over it
VIAS = {"v1": ((19, 0), "m1", "m2"), "v2": ((29, 0), "m2", "m3"), "v3": ((49, 0), "m3", "m4"),
        "v4": ((66, 0), "m4", "m5"), "tv1": ((125, 0), "m5", "tm1"), "tv2": ((133, 0), "tm1", "tm2")}

# ---- Rules (um) ---------------------------------------------------------------------
TIE_REACH = 20.0
CIRCLE_POINTS = 64
# name, layers, line wider than, parallel run above, least space
WIDE_RULES = [
    ("m1", ["m1"], 0.3, 1.0, 0.22),
    ("m2_m5", ["m2", "m3", "m4", "m5"], 0.39, 1.0, 0.24),
    ("m1_m5_10um", ["m1", "m2", "m3", "m4", "m5"], 10.0, 10.0, 0.6),
    ("tm2", ["tm2"], 5.0, 50.0, 5.0),
]


class BadLayout(Exception):
    """A layout file that is missing, unreadable or without one top cell."""


def load(path):
    """(layout, its single top cell) of a GDS or OASIS file."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BadLayout(f"{path}: {error}") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise BadLayout(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    merged = db.Region(top.begin_shapes_rec(index))
    merged.merge()
    return merged


def lu_b_violations(layout, top):
    """N+ areas outside NWell with any part farther than the reach from a ptap."""
    activ, psd, nwell = (region(layout, top, spec) for spec in (ACTIV, PSD, NWELL))
    nplus = (activ - psd) - nwell
    ptap = ((activ & psd) - nwell).interacting(region(layout, top, CONT))
    # the reach is a polygon inscribed in the circle, so it never claims too much
    reach_dbu = round(TIE_REACH / layout.dbu)
    circle = db.Polygon.ellipse(db.Box(-reach_dbu, -reach_dbu, reach_dbu, reach_dbu), CIRCLE_POINTS)
    covered = ptap.minkowski_sum(circle) if not ptap.is_empty() else db.Region()
    return (nplus - covered).count()


def wide_space_violations(layout, top, layer, width, run, space):
    """Spaces under space beside a part wider than width, over a parallel run above run."""
    metal = region(layout, top, METALS[layer])
    dbu = layout.dbu
    half = round(width / dbu) // 2 + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0
    wide_edges = wide.edges()
    pairs = metal.space_check(round(space / dbu), False, db.Region.Projection, None, round(run / dbu) + 1, None)
    count = 0
    for pair in pairs.each():
        beside = max((db.Edges(edge) & wide_edges).length() for edge in (pair.first, pair.second))
        if beside * dbu > run:
            count += 1
    return count


def via_outside_violations(layout, top, via):
    """Places where a via of one layer is not wholly inside the metal under it or the one over it."""
    spec, under, over = VIAS[via]
    index = layout.find_layer(*spec)
    if index is None:
        return 0
    vias = db.Region(top.begin_shapes_rec(index))
    vias.merged_semantics = False  # each via on its own, not the merged area
    outside = vias.not_inside(region(layout, top, METALS[under])) + \
        vias.not_inside(region(layout, top, METALS[over]))
    outside.merge()  # a via outside both metals, or drawn twice, is one place
    return outside.count()


def figures(path):
    layout, top = load(path)
    result = {"lu_b_violations": lu_b_violations(layout, top)}
    total = 0
    for name, layers, width, run, space in WIDE_RULES:
        count = sum(wide_space_violations(layout, top, layer, width, run, space) for layer in layers)
        result[f"wide_space_{name}_violations"] = count
        total += count
    result["wide_space_violations"] = total
    total = 0
    for via in VIAS:
        count = via_outside_violations(layout, top, via)
        result[f"via_outside_{via}_violations"] = count
        total += count
    result["via_outside_violations"] = total
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: kit_rules.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except BadLayout as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
