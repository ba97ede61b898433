# ----------------------------------------------------------------------------
# cmp_offset.py : comparator trip points from the cmp_offset deck
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

RESULT_FILE = "cmp_offset.txt"
TAGS = ("100", "055")
RESOLUTION_V = 0.05e-3
EDGE = 1e-12


class BadRun(Exception):
    pass


def read_trips(path):
    """{common-mode tag: (trip_v, low_v, high_v)} from the deck's file."""
    path = Path(path)
    if not path.is_file():
        raise BadRun(f"{path} is missing")
    trips = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if len(fields) != 4:
            raise BadRun(f"{path}: a row must hold tag, trip_v, low_v and high_v: {line!r}")
        try:
            values = tuple(float(field) for field in fields[1:])
        except ValueError as error:
            raise BadRun(f"{path}: {error}") from None
        if fields[0] not in TAGS:
            raise BadRun(f"{path}: unknown common mode {fields[0]}")
        if fields[0] in trips:
            raise BadRun(f"{path}: common mode {fields[0]} appears twice")
        trips[fields[0]] = values
    if missing := [tag for tag in TAGS if tag not in trips]:
        raise BadRun(f"{path}: no row for {missing}")
    return trips


def figures(trips):
    for tag, (trip, low, high) in trips.items():
        if not all(map(math.isfinite, (trip, low, high))):
            raise BadRun(f"common mode {tag}: a value is not finite")
        if not low - EDGE <= trip <= high + EDGE:
            raise BadRun(f"common mode {tag}: the trip {trip:g} V lies outside its bracket")
        if high - low > RESOLUTION_V + EDGE:
            raise BadRun(f"common mode {tag}: the bracket {high - low:g} V is coarser than {RESOLUTION_V:g} V")
    vos = trips["100"][0] * 1e3
    vos_055 = trips["055"][0] * 1e3
    return {"vos_mv": vos, "vos_cm055_mv": vos_055, "dvos_mv": vos - vos_055}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cmp_offset: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        result = figures(read_trips(Path(folder) / RESULT_FILE))
    except BadRun as error:
        print(f"cmp_offset: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
