# ----------------------------------------------------------------------------
# runmeas.py : runs a measurement script as signoff does
# ----------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_meas(module, folder, **environment):
    """python3 -m meas.MODULE from the project root, with SIGNOFF_DIR set to folder unless it is None."""
    env = {"PATH": "/usr/bin:/bin", **environment}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", f"meas.{module}"], cwd=ROOT, env=env, capture_output=True, text=True)


def printed(stdout):
    """The (name, value) pairs of 'name = number' lines, in order."""
    return [(name.strip(), float(value)) for name, value in (line.split("=") for line in stdout.splitlines())]
