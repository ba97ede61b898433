# ----------------------------------------------------------------------------
# cdac_cap.py : parasitic couplings of the drawn array's top nodes
# ----------------------------------------------------------------------------
import sys

import numpy as np

from meas.runfile import BadRun, report, wrdata_columns

TABLE_FILE = "cdac_cap.txt"
HALVES = ("p", "n")
READINGS = ("tp_yp", "tp_b2", "tp_b1", "tp_b0", "yp_all", "yp_tp", "yp_b2", "yp_b1", "yp_b0", "yp_bd")
SUB_UNITS = 17           # b2 8, b1 4, b0 2, bd 2 and the bridge
DUMMY_UNITS = 2
UNIT_RANGE = (5.0, 50.0)
NOISE = 1e-3             # fF of round-off, below which a coupling counts as zero


def read_table(path):
    """{name: fF} of the deck's wrdata file: the unit and each half's readings."""
    table = wrdata_columns(path)
    names = ["unit"] + [f"{half}_{reading}" for half in HALVES for reading in READINGS]
    missing = [name for name in names if name not in table]
    if missing:
        raise BadRun(f"{path}: no column {', '.join(missing)}")
    return {name: float(table[name][0]) for name in names}


def half_figures(values, half, unit):
    """Parasitics of one half in fF, with the kit units of the schematic taken off."""
    get = {reading: values[f"{half}_{reading}"] for reading in READINGS}
    own = get["yp_tp"] + get["yp_b2"] + get["yp_b1"] + get["yp_b0"] + get["yp_bd"]
    if get["yp_all"] < SUB_UNITS * unit:
        raise BadRun(f"{half} half: yp holds {get['yp_all']:g} fF, less than its {SUB_UNITS} units")
    if min(get.values()) < -NOISE:
        raise BadRun(f"{half} half: a negative capacitance")
    return {
        "tp_yp_ff": get["tp_yp"] - unit,
        "tp_b2_ff": get["tp_b2"],
        "tp_b1_ff": get["tp_b1"],
        "tp_b0_ff": get["tp_b0"],
        "yp_ff": get["yp_all"] - own,
        "yp_ground_ff": get["yp_all"] - own + get["yp_bd"] - DUMMY_UNITS * unit,
        "yp_extra_ff": get["yp_all"] - SUB_UNITS * unit,
    }


def figures(values):
    """Worst of the two halves for each figure, then each half's own."""
    unit = values["unit"]
    if not np.isfinite(unit) or not UNIT_RANGE[0] <= unit <= UNIT_RANGE[1]:
        raise BadRun(f"a kit unit of {unit:g} fF is not plausible")
    halves = {half: half_figures(values, half, unit) for half in HALVES}
    result = {"unit_ff": unit}
    for name in halves["p"]:
        result[name] = max(halves[half][name] for half in HALVES)
    for half in HALVES:
        for name, value in halves[half].items():
            result[name.replace("_ff", f"_{half}_ff")] = value
    # -0.0 and round-off below NOISE print as zero
    return {name: round(value, 4) + 0.0 if abs(value) >= NOISE else 0.0 for name, value in result.items()}


def main():
    return report("cdac_cap", lambda folder: figures(read_table(folder / TABLE_FILE)))


if __name__ == "__main__":
    sys.exit(main())
