# ----------------------------------------------------------------------------
# cmp_speed.py : comparator decision time from the cmp_speed deck
# ----------------------------------------------------------------------------
import sys

from meas.runfile import BadRun, data_rows, report

RESULT_FILE = "cmp_speed.txt"
CASES = {("045", 1): "t_pos_cm045_ns", ("045", -1): "t_neg_cm045_ns",
         ("100", 1): "t_pos_cm100_ns", ("100", -1): "t_neg_cm100_ns"}
NO_DECISION_NS = 1000.0
WINDOW_NS = 150.0


def read_cases(path):
    """{(common-mode tag, sign): (t_ns, cmp_v, vhalf_v, inside)} from the deck's file."""
    cases = {}
    for fields in data_rows(path, ("tag", "sign", "t_ns", "cmp_v", "vhalf_v", "inside")):
        try:
            key = (fields[0], int(fields[1]))
            values = tuple(float(field) for field in fields[2:])
        except ValueError as error:
            raise BadRun(f"{path}: {error}") from None
        if key not in CASES:
            raise BadRun(f"{path}: unknown case {key}")
        if key in cases:
            raise BadRun(f"{path}: case {key} appears twice")
        cases[key] = values
    if missing := sorted(set(CASES) - set(cases)):
        raise BadRun(f"{path}: no row for {missing}")
    return cases


def decision_ns(sign, t_ns, cmp_v, vhalf_v, inside):
    """The decision time, or NO_DECISION_NS when cmp holds the wrong sign, nothing decided or the trip was not found."""
    right = cmp_v > vhalf_v if sign > 0 else cmp_v < vhalf_v
    if inside == 1 and right and 0 < t_ns < WINDOW_NS:
        return t_ns
    return NO_DECISION_NS


def figures(cases):
    result = {CASES[key]: decision_ns(key[1], *values) for key, values in cases.items()}
    return {"t_resolve_ns": max(result.values()), **{name: result[name] for name in CASES.values()}}


def main():
    return report("cmp_speed", lambda folder: figures(read_cases(folder / RESULT_FILE)))


if __name__ == "__main__":
    sys.exit(main())
