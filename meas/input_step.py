# ----------------------------------------------------------------------------
# input_step.py : top and sub node excursions while tracking
# ----------------------------------------------------------------------------
import sys

import numpy as np

from meas.runfile import BadRun, report, wrdata_columns

RESULT_FILE = "input_step.txt"
NODES = ["tp", "tn", "yp", "yn"]
SMP = "v(xadc.xcore.smp_i)"
VDD = "v(vdd)"
STEPS = 2


def node_column(table, node):
    return table[f"v(xadc.xcore.{node})"]


def read_table(path):
    table = wrdata_columns(path)
    needed = [VDD, SMP] + [f"v(xadc.xcore.{node})" for node in NODES]
    if missing := [name for name in needed if name not in table]:
        raise BadRun(f"{path}: no column {', '.join(missing)}")
    return table


def tracking_windows(table):
    """(first, last) sample of each tracking interval, smp above vdd/2."""
    high = table[SMP] > table[VDD] / 2
    edges = np.flatnonzero(np.diff(high.astype(int)))
    starts = [0] if high[0] else []
    starts += [edge + 1 for edge in edges if high[edge + 1]]
    ends = [edge for edge in edges if not high[edge + 1]]
    if high[-1]:
        ends.append(len(high) - 1)
    return list(zip(starts, ends))


def figures(table):
    """Highest level above vdd and lowest below vss of the four nodes while
    tracking, over the intervals that follow the input steps. The tracking at
    power-up is not judged; a node that stays inside the rails gives 0."""
    windows = tracking_windows(table)
    if len(windows) < STEPS + 1:
        raise BadRun(f"{len(windows)} tracking intervals, {STEPS + 1} are needed")
    judged = np.zeros(len(table[VDD]), dtype=bool)
    for first, last in windows[1:STEPS + 1]:
        judged[first:last + 1] = True
    vdd = table[VDD][judged]
    levels = np.array([node_column(table, node)[judged] for node in NODES])
    above = levels - vdd
    return {
        "over_vdd_v": max(0.0, float(above.max())),
        "under_vss_v": max(0.0, float(-levels.min())),
        "node_max_v": float(levels.max()),
        "node_min_v": float(levels.min()),
        "steps": len(windows[1:STEPS + 1]),
    }


def main():
    return report("input_step", lambda folder: figures(read_table(folder / RESULT_FILE)))


if __name__ == "__main__":
    sys.exit(main())
