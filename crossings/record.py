# ----------------------------------------------------------------------------
# record.py : record of a corner-crossing run
# ----------------------------------------------------------------------------
import csv
import dataclasses
import datetime
import json
import math
import sys
import tomllib
from pathlib import Path

REPORT_FILE = "report.json"
VALUES_FILE = Path("spec") / "values.csv"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS_WORDS = {"pass": "met", "fail": "missed", "error": "could not run"}
USAGE = "usage: python3 -m crossings.record CONFIG RUN_FOLDER RECORD"


class BadRecord(Exception):
    """A configuration or run folder that is missing, empty or garbled."""


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    corner: str
    unit: str = ""
    min: float = None
    max: float = None
    at: dict = dataclasses.field(default_factory=dict)
    samples: int = 0
    statistic: str = "worst"

    @property
    def limit_name(self):
        return self.name.removesuffix(f".{self.corner}")

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2]

    @property
    def limit(self):
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g}"
        return f"at most {self.max:g}" if self.max is not None else f"at least {self.min:g}"


@dataclasses.dataclass
class Run:
    version: str
    verdict: str
    date: datetime.date
    checks: dict
    figures: dict
    values: dict


@dataclasses.dataclass
class Entry:
    row: Row
    status: str
    value: float = None
    where: str = ""
    netlists: tuple = ()


def text_of(path):
    path = Path(path)
    if not path.is_file():
        raise BadRecord(f"{path} is missing")
    return path.read_text()


# ============================================================================
# Inputs
# ============================================================================
def read_config(path):
    """(corners by name, rows) of a configuration whose rows each hold one corner."""
    try:
        config = tomllib.loads(text_of(path))
        corners = {corner["name"]: corner for corner in config.get("corner", [])}
        rows = []
        for entry in config.get("spec", []):
            held = entry.get("corners", [])
            if len(held) != 1 or held[0] not in corners:
                raise BadRecord(f"{path}: row {entry['name']!r} must name exactly one of the corners, not {held}")
            fields = {key: entry[key] for key in ("unit", "min", "max", "at", "samples", "statistic") if key in entry}
            row = Row(entry["name"], entry["figure"], held[0], **fields)
            if row.min is None and row.max is None or not row.bench:
                raise BadRecord(f"{path}: row {row.name!r} needs a limit and a figure BENCH.NAME")
            rows.append(row)
    except tomllib.TOMLDecodeError as error:
        raise BadRecord(f"{path}: {error}") from None
    except (KeyError, TypeError, AttributeError) as error:
        raise BadRecord(f"{path}: a corner or row lacks {error}") from None
    if not corners or not rows:
        raise BadRecord(f"{path} holds no [[corner]] or no [[spec]] row")
    return corners, rows


def read_values(path):
    """{row: [(where, value, netlist)]} from signoff's values.csv."""
    lines = list(csv.reader(text_of(path).splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise BadRecord(f"{path}: the header must be {','.join(VALUES_HEADER)}")
    values = {}
    for fields in lines[1:]:
        if len(fields) != len(VALUES_HEADER):
            raise BadRecord(f"{path}: a line must hold {', '.join(VALUES_HEADER)}: {','.join(fields)!r}")
        row, where, value, _, netlist = fields
        try:
            number = float(value)
        except ValueError:
            raise BadRecord(f"{path}: {value!r} of row {row} is not a number") from None
        if not math.isfinite(number):
            raise BadRecord(f"{path}: the value of row {row} is not finite")
        values.setdefault(row, []).append((where, number, netlist))
    return values


def read_run(folder):
    """The verdict, checks, figures and values of one signoff run folder."""
    path = Path(folder) / REPORT_FILE
    try:
        report = json.loads(text_of(path))
        run = Run(report["version"], report["verdict"], None, report["checks"], report["figures"], {})
        for check in run.checks.values():
            for item in check["items"]:
                if not {"name", "status", "text"} <= item.keys() or item["status"] not in STATUS_WORDS:
                    raise BadRecord(f"{path}: an item of a check is garbled: {item!r}")
    except json.JSONDecodeError as error:
        raise BadRecord(f"{path} is not JSON: {error}") from None
    except (KeyError, TypeError, AttributeError) as error:
        raise BadRecord(f"{path} is not a signoff report: it lacks {error}") from None
    if "spec" not in run.checks:
        raise BadRecord(f"{path} holds no spec check")
    run.date = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).date()
    if (Path(folder) / VALUES_FILE).exists() or any(item["name"] != "run" for item in run.checks["spec"]["items"]):
        run.values = read_values(Path(folder) / VALUES_FILE)
    return run


# ============================================================================
# Entries
# ============================================================================
def entries(rows, run, folder):
    """One Entry a row, in the words of signoff's own verdict on that row."""
    items = {item["name"]: item for item in run.checks["spec"]["items"]}
    found = []
    for row in rows:
        item = items.get(row.name)
        if item is None and "run" not in items:
            raise BadRecord(f"{Path(folder) / REPORT_FILE}: the spec check has no item for row {row.name}")
        value = run.figures.get(f"spec.{row.name}")
        points = run.values.get(row.name, [])
        if value is None and points or value is not None and not any(number == value for _, number, _ in points):
            raise BadRecord(f"{Path(folder) / VALUES_FILE}: the values of row {row.name} do not agree with report.json")

        if item is None:
            status = "not judged"
        elif item["status"] == "fail" and value is None:
            status = "not measured"
        else:
            status = STATUS_WORDS[item["status"]]
        if item is not None and "pending" in item:
            status += " (open)"
        where = min((where for where, number, _ in points if number == value), default="")
        where = where.removeprefix(row.corner).lstrip(" ,")
        found.append(Entry(row, status, value, where, tuple(sorted({netlist for *_, netlist in points}))))
    return found


# ============================================================================
# Record
# ============================================================================
def cell(text):
    return str(text).replace("|", r"\|")


def table(header, lines):
    rows = [header, ["---"] * len(header), *lines]
    return ["| " + " | ".join(map(cell, row)) + " |" for row in rows]


def describe(corner):
    passives = {corner.get(part, "typ") for part in ("res", "cap", "hbt")}
    words = passives.pop() if len(passives) == 1 else ", ".join(corner.get(part, "typ") for part in ("res", "cap", "hbt"))
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, res, cap and hbt {words}"


def conditions(row):
    words = [f"{name} = {', '.join(f'{value:.10g}' for value in (values if isinstance(values, list) else [values]))}"
             for name, values in sorted(row.at.items())]
    if row.samples:
        words.append(f"{row.samples} samples" + f" ({row.statistic})" * (row.statistic != "worst"))
    return " and ".join(words) or "corner only"


def render(config_path, corners, rows, run, found):
    lines = [
        "# Corner crossings of sar10",
        "",
        f"Generated by crossings/record.py from the run of `make crossings` on {run.date.isoformat()}.",
        "",
        "## 1. Run",
        "",
        f"The block benches were run once, outside CI, by `signoff run {config_path}` (signoff {run.version}), "
        f"and the run ended {run.verdict}. The crossing corners are listed below.",
        "",
        *table(["Corner", "Process, supply, temperature, passives"],
               [[name, describe(corner)] for name, corner in corners.items()]),
        "",
        "Each check of the run ended as follows.",
        "",
        *table(["Check", "Status", "Time (s)"],
               [[name, check["status"], f"{check.get('seconds', 0):g}"] for name, check in run.checks.items()]),
        "",
        "## 2. Benches",
        "",
        "Each bench was run at the corners and under the conditions below. The netlist column gives signoff's "
        "word for what was simulated. Schematic means that a cell of the bench was simulated from its SPICE "
        "schematic with no layout extracted. Configured means that every cell was simulated from the netlist that "
        "the configuration names, which for cdac with its layout key is the extracted array.",
        "",
    ]
    benches = {}
    for entry in found:
        seen = benches.setdefault(entry.row.bench, {"corners": {}, "conditions": {}, "netlists": set()})
        seen["corners"][entry.row.corner] = None
        seen["conditions"][conditions(entry.row)] = None
        seen["netlists"].update(entry.netlists)
    lines += table(["Bench", "Corners", "Conditions", "Netlist"], [
        [name, ", ".join(name for name in corners if name in seen["corners"]), " or ".join(seen["conditions"]),
         ", ".join(sorted(seen["netlists"])) or "no value read"] for name, seen in sorted(benches.items())])

    for number, (name, corner) in enumerate(corners.items(), start=3):
        here = sorted((entry for entry in found if entry.row.corner == name), key=lambda entry: entry.row.name)
        lines += ["", f"## {number}. Corner {name}", "",
                  f"The rows at {name} ({describe(corner)}) are listed below with signoff's verdict on each.", ""]
        lines += table(["Row", "Bench", "Figure", "Value", "Unit", "Limit", "Where", "Status"], [
            [entry.row.limit_name, entry.row.bench, entry.row.quantity,
             "none" if entry.value is None else f"{entry.value:.4g}", entry.row.unit, entry.row.limit,
             entry.where or "-", entry.status] for entry in here])

    missed = sorted(([name, item["name"], item["status"], item["text"]] for name, check in run.checks.items()
                     for item in check["items"] if item["status"] != "pass"), key=lambda line: line[:2])
    lines += ["", f"## {len(corners) + 3}. Failures", ""]
    if missed:
        lines += ["Every item of the run that was not met is listed below in signoff's words.", ""]
        lines += table(["Check", "Item", "Status", "Text"], missed)
    else:
        lines += ["Every item of the run was met."]
    return "\n".join(lines) + "\n"


def write_record(config_path, folder, record_path):
    corners, rows = read_config(config_path)
    run = read_run(folder)
    text = render(config_path, corners, rows, run, entries(rows, run, folder))
    Path(record_path).write_text(text)
    return text


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        write_record(*argv)
    except BadRecord as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
