# ----------------------------------------------------------------------------
# test_crossings_record.py : tests of the corner-crossing record
# ----------------------------------------------------------------------------
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from crossings import record
from tests.runmeas import ROOT

CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "crossings_config.toml"
RUN_DATE = 1736942400  # 2025-01-15 12:00 UTC


def copy_run(folder):
    """The known run folder, copied, with its report dated RUN_DATE."""
    run = Path(folder) / "run"
    shutil.copytree(CASES / "crossings_run", run)
    os.utime(run / record.REPORT_FILE, (RUN_DATE, RUN_DATE))
    return run


def run_record(config, run, output):
    """python3 -m crossings.record from the project root, as the make target runs it."""
    return subprocess.run([sys.executable, "-m", "crossings.record", str(config), str(run), str(output)],
                          cwd=ROOT, env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)


def expected_text():
    return (CASES / "crossings_record.md").read_text().replace("tests/cases/crossings_config.toml", str(CONFIG))


# ---- Known answer ------------------------------------------------------------
def test_known_record(tmp_path):
    text = record.write_record(CONFIG, copy_run(tmp_path), tmp_path / "record.md")
    assert text == expected_text()
    assert "on 2025-01-15." in text
    assert "| switch_ron | sw_ron | ron_kohm | 12.5 | kohm | at most 20 | - | met |" in text
    assert "| hold_droop_cm | hold_droop | droop_cm_lsb | 0.31 | LSB | at most 0.1 | vdiff=0 | missed |" in text
    assert "| bridge_step | cdac_step | dnl_main_lsb | none | LSB | 0.1 to 0.45 | - | could not run |" in text


def test_script_writes_record(tmp_path):
    done = run_record(CONFIG, copy_run(tmp_path), tmp_path / "record.md")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "record.md").read_text() == expected_text()


@pytest.mark.parametrize("reverse_config", [False, True])
def test_rows_in_either_order(tmp_path, reverse_config):
    run = copy_run(tmp_path)
    report_path = run / record.REPORT_FILE
    report = json.loads(report_path.read_text())
    report["checks"]["spec"]["items"].reverse()
    report_path.write_text(json.dumps(report))
    os.utime(report_path, (RUN_DATE, RUN_DATE))
    values_path = run / record.VALUES_FILE
    header, *lines = values_path.read_text().splitlines()
    values_path.write_text("\n".join([header, *reversed(lines)]) + "\n")

    config = CONFIG
    if reverse_config:
        head, *rows = CONFIG.read_text().split("[[spec]]")
        config = tmp_path / "config.toml"
        config.write_text(head + "".join("[[spec]]" + row.rstrip() + "\n\n" for row in reversed(rows)))
    text = record.write_record(config, run, tmp_path / "record.md")
    assert text == expected_text().replace(str(CONFIG), str(config))


def test_spec_check_that_could_not_run(tmp_path):
    run = copy_run(tmp_path)
    report_path = run / record.REPORT_FILE
    report = json.loads(report_path.read_text())
    report["figures"] = {}
    report["checks"]["spec"]["items"] = [{"name": "run", "status": "error", "text": "no bench could start"}]
    report_path.write_text(json.dumps(report))
    (run / record.VALUES_FILE).unlink()
    text = record.write_record(CONFIG, run, tmp_path / "record.md")
    assert text.count("| not judged |") == 3
    assert "| spec | run | error | no bench could start |" in text


# ---- Bad input ---------------------------------------------------------------
def test_missing_report_fails(tmp_path):
    run = copy_run(tmp_path)
    (run / record.REPORT_FILE).unlink()
    done = run_record(CONFIG, run, tmp_path / "record.md")
    assert done.returncode == 1
    assert "report.json is missing" in done.stderr
    assert not (tmp_path / "record.md").exists()


def test_garbled_report_fails(tmp_path):
    run = copy_run(tmp_path)
    shutil.copy(CASES / "crossings_garbled.json", run / record.REPORT_FILE)
    done = run_record(CONFIG, run, tmp_path / "record.md")
    assert done.returncode == 1
    assert "is not JSON" in done.stderr
    assert not (tmp_path / "record.md").exists()


def test_missing_folder_argument_fails():
    done = subprocess.run([sys.executable, "-m", "crossings.record", str(CONFIG)], cwd=ROOT,
                          env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode == 2
    assert "usage" in done.stderr


def test_report_without_spec_check_fails(tmp_path):
    run = copy_run(tmp_path)
    report_path = run / record.REPORT_FILE
    report = json.loads(report_path.read_text())
    del report["checks"]["spec"]
    report_path.write_text(json.dumps(report))
    with pytest.raises(record.BadRecord, match="no spec check"):
        record.write_record(CONFIG, run, tmp_path / "record.md")


def test_row_left_out_of_report_fails(tmp_path):
    run = copy_run(tmp_path)
    report_path = run / record.REPORT_FILE
    report = json.loads(report_path.read_text())
    report["checks"]["spec"]["items"].pop()
    report_path.write_text(json.dumps(report))
    with pytest.raises(record.BadRecord, match="bridge_step.ff_wcs_hot"):
        record.write_record(CONFIG, run, tmp_path / "record.md")


@pytest.mark.parametrize("old, new, message", [("12.5", "twelve", "not a number"),
                                               ("0.31", "0.29", "do not agree")])
def test_garbled_or_disagreeing_values_fail(tmp_path, old, new, message):
    run = copy_run(tmp_path)
    values_path = run / record.VALUES_FILE
    values_path.write_text(values_path.read_text().replace(old, new))
    with pytest.raises(record.BadRecord, match=message):
        record.write_record(CONFIG, run, tmp_path / "record.md")
