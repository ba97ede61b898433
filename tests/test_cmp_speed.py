# ----------------------------------------------------------------------------
# test_cmp_speed.py : tests of the comparator decision time figures
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from meas import cmp_speed
from tests.runmeas import ROOT, printed, run_meas

CASES = ROOT / "tests" / "cases"
HEADER = "* cm_tag sign t_ns cmp_v vhalf_v inside\n"
ORDER = [("045", 1), ("045", -1), ("100", 1), ("100", -1)]


def write_cases(folder, rows):
    path = Path(folder) / cmp_speed.RESULT_FILE
    path.write_text(HEADER + "".join(f"{tag} {sign} {t} {level} 0.54 {inside}\n" for tag, sign, t, level, inside in rows))
    return path


def level(sign):
    return 1.08 if sign > 0 else 1.2e-9


# ---- Known answer ------------------------------------------------------------
def test_known_times():
    result = cmp_speed.figures(cmp_speed.read_cases(CASES / "cmp_speed_known.txt"))
    assert result == {"t_resolve_ns": 8.5, "t_pos_cm045_ns": 8.25, "t_neg_cm045_ns": 8.5,
                      "t_pos_cm100_ns": 6.0, "t_neg_cm100_ns": 5.75}


@pytest.mark.parametrize("slowest", range(4))
def test_worst_case_found_in_any_position(tmp_path, slowest):
    times = [7.0, 6.0, 5.0, 4.0]
    times[slowest] = 21.0
    rows = [(tag, sign, t, level(sign), 1) for (tag, sign), t in zip(ORDER, times)]
    result = cmp_speed.figures(cmp_speed.read_cases(write_cases(tmp_path, rows)))
    assert result["t_resolve_ns"] == 21.0
    assert result[cmp_speed.CASES[ORDER[slowest]]] == 21.0


@pytest.mark.parametrize("case", ORDER)
def test_wrong_sign_fails(tmp_path, case):
    rows = [(tag, sign, 5.0, level(-sign if (tag, sign) == case else sign), 1) for tag, sign in ORDER]
    result = cmp_speed.figures(cmp_speed.read_cases(write_cases(tmp_path, rows)))
    assert result[cmp_speed.CASES[case]] == cmp_speed.NO_DECISION_NS
    assert result["t_resolve_ns"] == cmp_speed.NO_DECISION_NS
    assert sorted(result.values()).count(5.0) == 3


def test_no_decision_fails(tmp_path):
    rows = [(tag, sign, 155.0 if sign < 0 else 5.0, level(sign), 1) for tag, sign in ORDER]
    result = cmp_speed.figures(cmp_speed.read_cases(write_cases(tmp_path, rows)))
    assert result["t_neg_cm045_ns"] == result["t_neg_cm100_ns"] == cmp_speed.NO_DECISION_NS
    assert result["t_pos_cm045_ns"] == 5.0


def test_trip_outside_search_fails(tmp_path):
    rows = [(tag, sign, 5.0, level(sign), 0 if tag == "100" else 1) for tag, sign in ORDER]
    result = cmp_speed.figures(cmp_speed.read_cases(write_cases(tmp_path, rows)))
    assert result["t_pos_cm100_ns"] == cmp_speed.NO_DECISION_NS
    assert result["t_pos_cm045_ns"] == 5.0


def test_script_prints_figures(tmp_path):
    (tmp_path / cmp_speed.RESULT_FILE).write_text((CASES / "cmp_speed_known.txt").read_text())
    done = run_meas("cmp_speed", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(printed(done.stdout))
    assert figures["t_resolve_ns"] == 8.5
    assert list(figures).count("t_resolve_ns") == 1 and len(figures) == 5


# ---- Bad input ---------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    assert run_meas("cmp_speed", tmp_path).returncode != 0


def test_missing_folder_fails():
    done = run_meas("cmp_speed", None)
    assert done.returncode != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / cmp_speed.RESULT_FILE).write_text((CASES / "cmp_speed_garbled.txt").read_text())
    done = run_meas("cmp_speed", tmp_path)
    assert done.returncode != 0
    assert "t_resolve_ns" not in done.stdout


def test_missing_case_fails(tmp_path):
    rows = [(tag, sign, 5.0, level(sign), 1) for tag, sign in ORDER[:3]]
    with pytest.raises(cmp_speed.BadRun):
        cmp_speed.read_cases(write_cases(tmp_path, rows))


def test_repeated_case_fails(tmp_path):
    rows = [(tag, sign, 5.0, level(sign), 1) for tag, sign in ORDER + ORDER[:1]]
    with pytest.raises(cmp_speed.BadRun):
        cmp_speed.read_cases(write_cases(tmp_path, rows))
