# ----------------------------------------------------------------------------
# test_kit_rules.py : tests of the latch-up, wide-space and via landing counts
# ----------------------------------------------------------------------------
import subprocess
import sys

import pytest

db = pytest.importorskip("klayout.db")

from tests.runmeas import ROOT, printed  # noqa: E402

sys.path.insert(0, str(ROOT / "layout"))
import kit_rules  # noqa: E402

SCRIPT = ROOT / "layout" / "kit_rules.py"
LAYERS = {**kit_rules.METALS, **{name: spec for name, (spec, _, _) in kit_rules.VIAS.items()}}


def write_gds(folder, shapes, name="t.gds"):
    """A one-cell GDS from [(layer key or (layer, datatype), x1, y1, x2, y2)] in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for spec, x1, y1, x2, y2 in shapes:
        spec = LAYERS.get(spec, spec)
        cell.shapes(layout.layer(*spec)).insert(db.DBox(x1, y1, x2, y2))
    path = folder / name
    layout.write(str(path))
    return path


def ptap(x, y):
    return [(kit_rules.ACTIV, x, y, x + 1, y + 1), (kit_rules.PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (kit_rules.CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def nplus(x, y, size=1.0):
    return [(kit_rules.ACTIV, x, y, x + size, y + size)]


def run_script(path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    return done.returncode, dict(printed(done.stdout))


# ---- LU.b ------------------------------------------------------------------------
def test_nplus_near_a_tie_passes(tmp_path):
    code, result = run_script(write_gds(tmp_path, ptap(0, 0) + nplus(15, 0)))
    assert code == 0
    assert result["lu_b_violations"] == 0


def test_nplus_far_from_a_tie_fails(tmp_path):
    code, result = run_script(write_gds(tmp_path, ptap(0, 0) + nplus(25, 0)))
    assert code == 0
    assert result["lu_b_violations"] == 1


@pytest.mark.parametrize("far_first", [False, True])
def test_near_and_far_nplus_in_either_order(tmp_path, far_first):
    near, far = nplus(-12, 0), nplus(40, 0)
    shapes = ptap(0, 0) + (far + near if far_first else near + far)
    layout, top = kit_rules.load(write_gds(tmp_path, shapes))
    assert kit_rules.lu_b_violations(layout, top) == 1


def test_diagonal_beyond_reach_fails(tmp_path):
    # 16 um in x and y from the tie's corner is 22.6 um away, though inside a 20 um square
    layout, top = kit_rules.load(write_gds(tmp_path, ptap(0, 0) + nplus(17, 17)))
    assert kit_rules.lu_b_violations(layout, top) == 1


def test_nplus_in_nwell_and_ties_that_do_not_count(tmp_path):
    well = [(kit_rules.NWELL, 30, -5, 50, 5)]
    no_contact = [(kit_rules.ACTIV, 46, 22, 47, 23), (kit_rules.PSD, 45.9, 21.9, 47.1, 23.1)]
    shapes = ptap(0, 0) + well + nplus(40, 0) + no_contact + nplus(45, 20)
    layout, top = kit_rules.load(write_gds(tmp_path, shapes))
    assert kit_rules.lu_b_violations(layout, top) == 1


# ---- Wide-line space ----------------------------------------------------------------
@pytest.mark.parametrize("shapes, violations", [
    ([("m2", 0, 0, 0.5, 5), ("m2", 0.72, 0, 0.92, 5)], 1),          # wide beside narrow at 0.22
    ([("m2", 0, 0, 0.5, 5), ("m2", 0.75, 0, 0.95, 5)], 0),          # at 0.25
    ([("m2", 0, 0, 0.3, 5), ("m2", 0.52, 0, 0.82, 5)], 0),          # neither line wide
    ([("m2", 0, 0, 0.5, 0.9), ("m2", 0.72, 0, 0.92, 0.9)], 0),      # run of 0.9 um
    ([("m1", 0, 0, 0.4, 5), ("m1", 0.6, 0, 0.8, 5)], 1),            # Metal1 at 0.2
    ([("m1", 0, 0, 0.4, 5), ("m1", 0.63, 0, 0.83, 5)], 0),          # Metal1 at 0.23
    ([("m3", 0, 0, 12, 12), ("m3", 12.5, 0, 12.7, 12)], 1),         # 10 um rule at 0.5
    ([("m3", 0, 0, 12, 12), ("m3", 12.65, 0, 12.85, 12)], 0),       # at 0.65
    ([("tm2", 0, 0, 6, 60), ("tm2", 10, 0, 12, 60)], 1),            # TopMetal2 at 4
    ([("tm2", 0, 0, 6, 60), ("tm2", 11.5, 0, 13.5, 60)], 0),        # at 5.5
    ([("tm2", 0, 0, 6, 40), ("tm2", 10, 0, 12, 40)], 0),            # run of 40 um
])
def test_wide_space(tmp_path, shapes, violations):
    code, result = run_script(write_gds(tmp_path, shapes))
    assert code == 0
    assert result["wide_space_violations"] == violations


@pytest.mark.parametrize("wide_left", [False, True])
def test_wide_line_on_either_side(tmp_path, wide_left):
    shapes = [("m4", 0, 0, 0.5, 5), ("m4", 0.72, 0, 0.92, 5)] if wide_left else \
             [("m4", 0, 0, 0.2, 5), ("m4", 0.42, 0, 0.92, 5)]
    layout, top = kit_rules.load(write_gds(tmp_path, shapes))
    assert kit_rules.wide_space_violations(layout, top, "m4", 0.39, 1.0, 0.24) == 1


def test_counts_add_over_rules(tmp_path):
    shapes = [("m2", 0, 0, 0.5, 5), ("m2", 0.72, 0, 0.92, 5), ("m5", 0, 0, 0.5, 5), ("m5", 0.72, 0, 0.92, 5)]
    code, result = run_script(write_gds(tmp_path, shapes))
    assert result["wide_space_m2_m5_violations"] == 2
    assert result["wide_space_violations"] == 2


# ---- Via landing ---------------------------------------------------------------------
# A 0.9 um TopVia2 on 2 um TopMetal1 and TopMetal2 lines; the via at x = 5 lies
# at the lines' end, as at the array's tp and tn taps as first drawn.
def tv2_lines(end_tm1=10.0, end_tm2=10.0):
    return [("tm1", 0, -1, end_tm1, 1), ("tm2", 0, -1, end_tm2, 1)]


def tv2(x):
    return [("tv2", x - 0.45, -0.45, x + 0.45, 0.45)]


@pytest.mark.parametrize("shapes, violations", [
    (tv2_lines() + tv2(5), 0),                        # inside both
    (tv2_lines(end_tm2=5) + tv2(5), 1),               # half past the TopMetal2's end
    (tv2_lines(end_tm1=5) + tv2(5), 1),               # half past the TopMetal1's end
    (tv2_lines(end_tm2=5.4) + tv2(5), 1),             # 0.05 um past it
    (tv2_lines() + tv2(20), 1),                       # outside both metals: one place
    (tv2_lines() + tv2(5) + tv2(5), 0),               # drawn twice, inside
    (tv2_lines(end_tm2=5) + tv2(5) + tv2(5), 1),      # drawn twice, one place
    ([("tm1", 0, -1, 10, 1), ("tm2", 0, -1, 5, 1), ("tm2", 5, -1, 10, 1)] + tv2(5), 0),  # two abutting shapes
    ([("m2", 0, 0, 1, 1), ("m3", 0, 0, 1, 1), ("v2", 0.8, 0.4, 1.0, 0.6)], 0),          # Metal2 via at the edge
    ([("m2", 0, 0, 1, 1), ("m3", 0, 0, 0.9, 1), ("v2", 0.8, 0.4, 1.0, 0.6)], 1),        # Metal3 short of it
])
def test_via_outside(tmp_path, shapes, violations):
    code, result = run_script(write_gds(tmp_path, shapes))
    assert code == 0
    assert result["via_outside_violations"] == violations


@pytest.mark.parametrize("bad_first", [False, True])
def test_landed_and_unlanded_vias_in_either_order(tmp_path, bad_first):
    good, bad = tv2(3), tv2(9.8)
    shapes = tv2_lines() + (bad + good if bad_first else good + bad)
    layout, top = kit_rules.load(write_gds(tmp_path, shapes))
    assert kit_rules.via_outside_violations(layout, top, "tv2") == 1


def test_via_counts_add_over_layers(tmp_path):
    shapes = tv2_lines(end_tm2=5) + tv2(5) + [("m4", 0, 0, 1, 1), ("m5", 0, 0, 1, 1), ("v4", 0.9, 0.4, 1.1, 0.6)]
    code, result = run_script(write_gds(tmp_path, shapes))
    assert result["via_outside_tv2_violations"] == 1
    assert result["via_outside_v4_violations"] == 1
    assert result["via_outside_violations"] == 2


# ---- Bad input ----------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    code, _ = run_script(tmp_path / "none.gds")
    assert code != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02not a stream")
    code, _ = run_script(path)
    assert code != 0


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("a", "b"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 100, 100))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    code, _ = run_script(path)
    assert code != 0
