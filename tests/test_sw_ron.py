# ----------------------------------------------------------------------------
# test_sw_ron.py : tests of the sampling gate resistance spread
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from meas import sw_ron
from tests.runmeas import ROOT, printed, run_meas

CASES = ROOT / "tests" / "cases"

# sw_ron_peak.txt: 400 + 100 vin + 1500 exp(-((vin - 0.55) / 0.08)^2) ohm, 0 to 1.0 V in 10 mV
PEAK_KOHM = 1.955
FLOOR_KOHM = 0.400


def write_sweep(folder, vin, ron):
    path = Path(folder) / sw_ron.SWEEP_FILE
    rows = "\n".join(f" {v:.10e}  {r:.10e} " for v, r in zip(vin, ron))
    path.write_text(" v-sweep           ron_ohm          \n" + rows + "\n")
    return path


# ---- Known answer ------------------------------------------------------------
def test_known_peak():
    result = sw_ron.figures(*sw_ron.read_sweep(CASES / "sw_ron_peak.txt"))
    assert result["ron_max_kohm"] == pytest.approx(PEAK_KOHM, rel=1e-3)
    assert result["ron_min_kohm"] == pytest.approx(FLOOR_KOHM, rel=1e-3)
    assert result["ron_spread_kohm"] == pytest.approx(PEAK_KOHM - FLOOR_KOHM, rel=1e-3)
    assert result["ron_peak_vin_v"] == pytest.approx(0.55)


@pytest.mark.parametrize("flipped", [False, True])
def test_worst_found_in_either_order(tmp_path, flipped):
    vin, ron = sw_ron.read_sweep(CASES / "sw_ron_peak.txt")
    if flipped:
        ron = ron[::-1]
    result = sw_ron.figures(*sw_ron.read_sweep(write_sweep(tmp_path, vin, ron)))
    assert result["ron_max_kohm"] == pytest.approx(PEAK_KOHM, rel=1e-3)
    assert result["ron_min_kohm"] == pytest.approx(FLOOR_KOHM, rel=1e-3)
    assert result["ron_peak_vin_v"] == pytest.approx(0.45 if flipped else 0.55)


def test_points_beyond_range_are_ignored(tmp_path):
    vin = np.round(np.arange(0.0, 1.2001, 0.01), 10)
    ron = np.where(vin > 1.0 + 1e-9, 9000.0, 1000.0 + 500.0 * vin)
    result = sw_ron.figures(*sw_ron.read_sweep(write_sweep(tmp_path, vin, ron)))
    assert result["ron_max_kohm"] == pytest.approx(1.5)
    assert result["ron_spread_kohm"] == pytest.approx(0.5)


def test_script_prints_figures(tmp_path):
    (tmp_path / sw_ron.SWEEP_FILE).write_text((CASES / "sw_ron_peak.txt").read_text())
    done = run_meas("sw_ron", tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(printed(done.stdout))
    assert figures["ron_spread_kohm"] == pytest.approx(PEAK_KOHM - FLOOR_KOHM, rel=1e-3)
    assert "ron_kohm" not in figures


# ---- Bad input ---------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    assert run_meas("sw_ron", tmp_path).returncode != 0


def test_missing_folder_fails():
    done = run_meas("sw_ron", None)
    assert done.returncode != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / sw_ron.SWEEP_FILE).write_text((CASES / "sw_ron_garbled.txt").read_text())
    assert run_meas("sw_ron", tmp_path).returncode != 0


@pytest.mark.parametrize("text", ["", " v-sweep           ron_ohm          \n", "0.0 1e3\n0.5 1e3 7\n1.0 1e3\n"])
def test_empty_or_ragged_file_fails(tmp_path, text):
    (tmp_path / sw_ron.SWEEP_FILE).write_text(text)
    assert run_meas("sw_ron", tmp_path).returncode != 0


@pytest.mark.parametrize("vin, ron", [
    ([0.0, 0.05, 0.1], [1e3, 1e3, 1e3]),                       # stops short of 1.0 V
    ([0.0, 0.5, 1.0], [1e3, 1e3, 1e3]),                         # steps coarser than 50 mV
    (np.linspace(1.0, 0.0, 21), np.full(21, 1e3)),              # falling vin
    (np.linspace(0.0, 1.0, 21), np.r_[np.full(20, 1e3), -1e3]),  # negative resistance
    (np.linspace(0.0, 1.0, 21), np.r_[np.full(20, 1e3), np.nan]),
])
def test_implausible_sweep_fails(tmp_path, vin, ron):
    with pytest.raises(sw_ron.BadRun):
        sw_ron.figures(*sw_ron.read_sweep(write_sweep(tmp_path, vin, ron)))
