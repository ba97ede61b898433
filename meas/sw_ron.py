# ----------------------------------------------------------------------------
# sw_ron.py : spread of the sampling gate resistance over the input
# ----------------------------------------------------------------------------
import sys

import numpy as np

from meas.runfile import BadRun, report, wrdata_columns

SWEEP_FILE = "sw_ron_sweep.txt"
RANGE = (0.0, 1.0)
LARGEST_STEP = 0.05
EDGE = 1e-6


def read_sweep(path):
    """Input voltage and resistance in ohms from the deck's wrdata file."""
    table = wrdata_columns(path)
    if sorted(table) != ["ron_ohm", "v-sweep"]:
        raise BadRun(f"{path}: the columns must be v-sweep and ron_ohm, not {list(table)}")
    return table["v-sweep"], table["ron_ohm"]


def figures(vin, ron):
    """Largest, smallest and spread of the resistance over 0 to 1.0 V, in kohm."""
    vin = np.asarray(vin, dtype=float)
    ron = np.asarray(ron, dtype=float)
    if vin.shape != ron.shape or vin.ndim != 1 or len(vin) < 2:
        raise BadRun("the sweep needs at least two points of vin and ron")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(ron))):
        raise BadRun("the sweep holds a value that is not finite")
    if np.any(ron <= 0):
        raise BadRun("a resistance is zero or negative")
    if np.any(np.diff(vin) <= 0):
        raise BadRun("vin does not rise monotonically")
    if vin[0] > RANGE[0] + EDGE or vin[-1] < RANGE[1] - EDGE:
        raise BadRun(f"the sweep covers {vin[0]:g} to {vin[-1]:g} V, not {RANGE[0]:g} to {RANGE[1]:g} V")
    if np.max(np.diff(vin)) > LARGEST_STEP + EDGE:
        raise BadRun(f"a step of {np.max(np.diff(vin)):g} V is coarser than {LARGEST_STEP:g} V")

    inside = (vin >= RANGE[0] - EDGE) & (vin <= RANGE[1] + EDGE)
    vin, ron = vin[inside], ron[inside] / 1e3
    peak = int(np.argmax(ron))
    return {
        "ron_spread_kohm": float(ron[peak] - ron.min()),
        "ron_max_kohm": float(ron[peak]),
        "ron_min_kohm": float(ron.min()),
        "ron_peak_vin_v": float(vin[peak]),
    }


def main():
    return report("sw_ron", lambda folder: figures(*read_sweep(folder / SWEEP_FILE)))


if __name__ == "__main__":
    sys.exit(main())
