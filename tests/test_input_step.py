# ----------------------------------------------------------------------------
# test_input_step.py : tests of the tracking excursion figures
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from meas import input_step
from tests.runmeas import printed, run_meas

COLUMNS = ["time", "v(vdd)", "v(xadc.xcore.smp_i)", "v(xadc.xcore.tp)", "v(xadc.xcore.tn)",
           "v(xadc.xcore.yp)", "v(xadc.xcore.yn)"]
VDD = 1.08


def waveform(points=400):
    """Three tracking intervals (power-up, after each step) at 1.0 V, the rest
    of the time the nodes sit at 0.5 V with smp low."""
    time = np.arange(points) * 1e-9
    smp = np.where((time < 50e-9) | ((time >= 150e-9) & (time < 200e-9)) | (time >= 300e-9)
                   & (time < 350e-9), VDD, 0.0)
    nodes = {node: np.full(points, 0.5) for node in input_step.NODES}
    for node in nodes.values():
        node[smp > 0] = 1.0
    return time, smp, nodes


def write_table(folder, time, smp, nodes, vdd=VDD):
    path = Path(folder) / input_step.RESULT_FILE
    columns = [time, np.full(len(time), vdd), smp] + [nodes[node] for node in input_step.NODES]
    rows = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in zip(*columns))
    path.write_text(" ".join(COLUMNS) + "\n" + rows + "\n")
    return path


def figures_of(path):
    return input_step.figures(input_step.read_table(path))


# ---- Known answer ------------------------------------------------------------
def test_known_excursion(tmp_path):
    time, smp, nodes = waveform()
    nodes["tp"][160] = VDD + 0.15
    nodes["yn"][320] = -0.07
    result = figures_of(write_table(tmp_path, time, smp, nodes))
    assert result["over_vdd_v"] == pytest.approx(0.15)
    assert result["under_vss_v"] == pytest.approx(0.07)
    assert result["node_max_v"] == pytest.approx(VDD + 0.15)
    assert result["steps"] == 2


def test_inside_rails_reads_zero(tmp_path):
    time, smp, nodes = waveform()
    result = figures_of(write_table(tmp_path, time, smp, nodes))
    assert result["over_vdd_v"] == 0.0
    assert result["under_vss_v"] == 0.0
    assert result["node_max_v"] == pytest.approx(1.0)


def test_power_up_and_hold_not_judged(tmp_path):
    time, smp, nodes = waveform()
    nodes["tp"][20] = 1.9      # power-up tracking
    nodes["tn"][100] = 1.9     # hold, smp low
    nodes["yp"][250] = -0.5
    result = figures_of(write_table(tmp_path, time, smp, nodes))
    assert result["over_vdd_v"] == 0.0
    assert result["under_vss_v"] == 0.0


# ---- Worst of unequal nodes, either order ---------------------------------------
@pytest.mark.parametrize("high, low", [("tp", "tn"), ("tn", "tp"), ("yp", "yn"), ("yn", "yp")])
def test_worst_node_either_order(tmp_path, high, low):
    time, smp, nodes = waveform()
    nodes[high][170] = VDD + 0.3
    nodes[low][330] = VDD + 0.1
    result = figures_of(write_table(tmp_path, time, smp, nodes))
    assert result["over_vdd_v"] == pytest.approx(0.3)


@pytest.mark.parametrize("first, second", [(160, 320), (320, 160)])
def test_worst_step_either_order(tmp_path, first, second):
    time, smp, nodes = waveform()
    nodes["tp"][first] = VDD + 0.25
    nodes["tp"][second] = VDD + 0.05
    result = figures_of(write_table(tmp_path, time, smp, nodes))
    assert result["over_vdd_v"] == pytest.approx(0.25)


def test_excursion_follows_vdd(tmp_path):
    time, smp, nodes = waveform()
    nodes["tp"][160] = 1.4
    result = figures_of(write_table(tmp_path, time, smp, nodes, vdd=1.32))
    assert result["over_vdd_v"] == pytest.approx(0.08)


# ---- Missing and garbled input -------------------------------------------------
def test_too_few_steps(tmp_path):
    time, smp, nodes = waveform()
    smp[300:] = 0.0
    with pytest.raises(input_step.BadRun, match="tracking intervals"):
        figures_of(write_table(tmp_path, time, smp, nodes))


def test_missing_column(tmp_path):
    path = tmp_path / input_step.RESULT_FILE
    path.write_text("time v(vdd) v(xadc.xcore.smp_i) v(xadc.xcore.tp)\n0 1.08 1.08 1.0\n1e-9 1.08 1.08 1.0\n")
    with pytest.raises(input_step.BadRun, match="no column"):
        input_step.read_table(path)


def test_missing_file(tmp_path):
    result = run_meas("input_step", tmp_path)
    assert result.returncode == 1
    assert "missing" in result.stderr


def test_garbled_file(tmp_path):
    (tmp_path / input_step.RESULT_FILE).write_text(" ".join(COLUMNS) + "\n0 1.08 1.08 1.0 nan\n")
    result = run_meas("input_step", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


def test_prints_figures(tmp_path):
    time, smp, nodes = waveform()
    nodes["tn"][330] = VDD + 0.12
    write_table(tmp_path, time, smp, nodes)
    result = run_meas("input_step", tmp_path)
    assert result.returncode == 0, result.stderr
    assert dict(printed(result.stdout))["over_vdd_v"] == pytest.approx(0.12)
