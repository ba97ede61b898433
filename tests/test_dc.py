# ----------------------------------------------------------------------------
# test_dc.py : tests of the dc code measurement
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from meas import dc
from tests.runmeas import ROOT, run_meas

CASES = ROOT / "tests" / "cases"
VDD = 1.2

# vdiff of the specification's eight DC inputs and the codes whose bins they centre
EIGHT = [(-0.9521484375, 24), (-0.5009765625, 255), (-0.2177734375, 400), (-0.0009765625, 511),
         (0.0009765625, 512), (0.0302734375, 527), (0.5009765625, 768), (0.9541015625, 1000)]


def write_run(folder, codes, vdiff, tp=None, valid_pulses=None):
    """A dc.txt as the deck writes it: one valid pulse per code, bits held around it."""
    steps = 400
    time = np.linspace(0, 10e-6, steps)
    valid = np.zeros(steps)
    bits = np.zeros((10, steps))
    spans = valid_pulses or [(50 + 150 * n, 100 + 150 * n) for n in range(len(codes))]
    for code, (start, end) in zip(codes, spans):
        valid[start:end] = VDD
        for bit in range(10):
            bits[9 - bit, start - 20:] = VDD * ((code >> bit) & 1)
    nodes = {name: np.full(steps, 0.5) for name in dc.NODE_NAMES}
    if tp is not None:
        nodes["tp"] = tp
    header = ["time", *dc.CODE_NAMES, "v(valid)", *(f"v(xadc.xcore.{name})" for name in dc.NODE_NAMES), "v(vdiff_mon)"]
    table = np.column_stack([time, *bits, valid, *nodes.values(), np.full(steps, vdiff)])
    path = Path(folder) / "dc.txt"
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in table) + "\n")
    return path


@pytest.mark.parametrize("vdiff, code", EIGHT)
def test_ideal_code_of_each_input(vdiff, code):
    assert dc.ideal_code(vdiff) == code


def test_ideal_code_clips_at_full_scale():
    assert dc.ideal_code(-1.5) == 0
    assert dc.ideal_code(1.5) == 1023


def test_last_conversion_is_judged(tmp_path):
    write_run(tmp_path, [3, 527], 0.0302734375)
    result = dc.figures(dc.read_table(tmp_path / "dc.txt"), VDD)
    assert (result["code"], result["ideal_code"], result["err_lsb"]) == (527, 527, 0)


@pytest.mark.parametrize("code, error", [(529, 2), (525, 2), (1015, 488)])
def test_error_is_distance_either_side(tmp_path, code, error):
    write_run(tmp_path, [527, code], 0.0302734375)
    assert dc.figures(dc.read_table(tmp_path / "dc.txt"), VDD)["err_lsb"] == error


def test_bit_order_msb_first(tmp_path):
    write_run(tmp_path, [0, 0b1000000001], 0.0)
    assert dc.figures(dc.read_table(tmp_path / "dc.txt"), VDD)["code"] == 513


@pytest.mark.parametrize("rising", [True, False])
def test_node_peaks_in_judged_conversion_either_order(tmp_path, rising):
    # the judged conversion runs from sample 100 (end of the first valid pulse) to 250
    inside = np.linspace(0.2, 1.1, 150)
    tp = np.full(400, 0.6)
    tp[100:250] = inside if rising else inside[::-1]
    write_run(tmp_path, [1, 2], 0.0, tp=tp)
    result = dc.figures(dc.read_table(tmp_path / "dc.txt"), VDD)
    assert result["tp_max_v"] == pytest.approx(1.1)
    assert result["tp_min_v"] == pytest.approx(0.2)
    assert result["tn_max_v"] == pytest.approx(0.5)


def test_start_up_peak_is_not_judged(tmp_path):
    tp = np.full(400, 0.9)
    tp[10] = 1.8
    tp[300] = 1.7
    write_run(tmp_path, [1, 2], 0.0, tp=tp)
    assert dc.figures(dc.read_table(tmp_path / "dc.txt"), VDD)["tp_max_v"] == pytest.approx(0.9)


def test_script_prints_figures(tmp_path):
    write_run(tmp_path, [100, 1000], 0.9541015625)
    done = run_meas("dc", tmp_path, SIGNOFF_VDD=str(VDD))
    assert done.returncode == 0, done.stderr
    assert "err_lsb = 0" in done.stdout.splitlines()


def test_one_conversion_fails(tmp_path):
    write_run(tmp_path, [527], 0.0302734375)
    with pytest.raises(dc.BadRun):
        dc.figures(dc.read_table(tmp_path / "dc.txt"), VDD)


def test_missing_file_fails(tmp_path):
    assert run_meas("dc", tmp_path, SIGNOFF_VDD=str(VDD)).returncode != 0


def test_garbled_file_fails(tmp_path):
    (tmp_path / "dc.txt").write_text((CASES / "dc_garbled.txt").read_text())
    assert run_meas("dc", tmp_path, SIGNOFF_VDD=str(VDD)).returncode != 0


def test_bit_between_rails_fails(tmp_path):
    path = write_run(tmp_path, [1, 2], 0.0)
    lines = path.read_text().splitlines()
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[5] = "6.0e-01"
    path.write_text(lines[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(dc.BadRun):
        dc.figures(dc.read_table(path), VDD)
