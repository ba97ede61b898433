# ----------------------------------------------------------------------------
# dc.py : code error of the last conversion in a dc run
# ----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np

from meas.runfile import BadRun, report, wrdata_columns

FULL_SCALE = 2.0
BITS = 10
CODE_NAMES = [f"v(code{bit})" for bit in range(BITS - 1, -1, -1)]
NODE_NAMES = ["tp", "tn", "yp", "yn"]


def read_table(path):
    """Columns of the deck's waveform table; two conversions need many rows."""
    table = wrdata_columns(path)
    if len(next(iter(table.values()))) < 2:
        raise BadRun(f"{path} holds no waveform")
    return table


def ideal_code(vdiff):
    """The code whose bin holds vdiff, for a full scale of +-1 V."""
    lsb = FULL_SCALE / 2**BITS
    return min(max(math.floor((vdiff + FULL_SCALE / 2) / lsb), 0), 2**BITS - 1)


def last_conversion(table, vdd):
    """Sample indices of the judged conversion: from the end of the previous
    valid pulse to the end of the last one. At least two pulses must be seen."""
    high = table["v(valid)"] > vdd / 2
    rises = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    falls = np.flatnonzero(~high[1:] & high[:-1]) + 1
    if len(rises) < 2:
        raise BadRun(f"{len(rises)} valid pulses, two conversions are needed")
    start = rises[-1]
    ends = falls[falls > start]
    before = falls[falls < start]
    if not len(ends) or not len(before):
        raise BadRun("the last valid pulse does not end inside the run")
    return before[-1], start, ends[0]


def code_at(table, vdd, index):
    code = 0
    for name in CODE_NAMES:
        level = table[name][index]
        if vdd * 0.1 < level < vdd * 0.9:
            raise BadRun(f"{name} is {level:.3f} V, between the rails, at the judged time")
        code = 2 * code + int(level > vdd / 2)
    return code


def figures(table, vdd):
    vdiff = float(np.median(table["v(vdiff_mon)"]))
    begin, start, end = last_conversion(table, vdd)
    code = code_at(table, vdd, (start + end) // 2)
    ideal = ideal_code(vdiff)
    result = {"code": code, "ideal_code": ideal, "err_lsb": abs(code - ideal)}
    for node in NODE_NAMES:
        wave = next(values for name, values in table.items() if name.endswith(f".{node})"))[begin:end]
        result[f"{node}_max_v"] = float(wave.max())
        result[f"{node}_min_v"] = float(wave.min())
    return result


def measure(folder):
    vdd = os.environ.get("SIGNOFF_VDD")
    if not vdd:
        raise BadRun("SIGNOFF_VDD is not set")
    try:
        return figures(read_table(folder / "dc.txt"), float(vdd))
    except (StopIteration, KeyError) as error:
        raise BadRun(f"dc.txt lacks a column: {error!r}") from None


def main():
    return report("dc", measure)


if __name__ == "__main__":
    sys.exit(main())
