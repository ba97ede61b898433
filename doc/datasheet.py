# ----------------------------------------------------------------------------
# datasheet.py : generated blocks of the datasheet from sign-off runs
# ----------------------------------------------------------------------------
import argparse
import csv
import datetime
import json
import math
import re
import struct
import sys
import tomllib
import zlib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DEFAULT_REPORTS = ("build/signoff/sar10/report.json", "build/signoff/cdac/report.json",
                   "build/signoff/sw_top/report.json", "build/signoff/comparator/report.json")
DATASHEET = "doc/datasheet.md"
PENDING = "signoff/pending"
GDS = "build/layout/cdac.gds"
DC_RUN = "build/signoff/sar10.sim.dc/spec/dc/tt_vdiff_0.0302734375"
MODEL_PLOTS = (("doc/model_inl_dnl.png", "DNL and INL of the nominal instance, endpoint fit"),
               ("doc/model_spectrum.png", "Output spectrum of the median-SNDR instance, near-Nyquist sine at -0.5 dBFS"))
DC_PLOT = ("doc/dc_tt.png", "Waveforms of the dc bench")
FLOW_PLACE = Path("logs/ihp-sg13g2/sar_logic/base/2_1_floorplan.log")
SAMPLE_RATE_HZ = 200e3
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", re.M)
EXTRACTED = re.compile(r"^\*\s*\S+, extracted", re.M)


class DatasheetError(Exception):
    """A report, figure or file that the datasheet cannot be made from."""


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_absolute() and path.is_relative_to(ROOT) else str(path)


def cell(text):
    return str(text).replace("|", r"\|").replace("\n", " ")


def number(value):
    return f"{value:.4g}"


def day_of(path):
    return datetime.date.fromtimestamp(Path(path).stat().st_mtime).isoformat()


def read_text(path, what):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{what} {shown(path)} cannot be read ({error.__class__.__name__})") from None


# ---- Sign-off run ---------------------------------------------------------------
@dataclass
class Run:
    report_path: Path
    report: dict
    config_path: Path
    config: dict
    values: list

    @property
    def folder(self):
        return self.report_path.parent

    @property
    def name(self):
        return self.report["name"]

    @property
    def label(self):
        return f"signoff run {shown(self.config_path)}, {day_of(self.report_path)}"

    def corners(self):
        return [corner["name"] for corner in self.config.get("corner", [])]

    def spec_item(self, name):
        found = [item for item in self.report["checks"]["spec"]["items"] if item.get("name") == name]
        return found[0] if len(found) == 1 else None


def load_report(path):
    text = read_text(path, "report")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{shown(path)} is no JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{shown(path)} is not a report: no object at the top")
    for key, kind in (("name", str), ("verdict", str), ("figures", dict), ("checks", dict)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{shown(path)} is not a report: '{key}' is missing or not a {kind.__name__}")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list) or not isinstance(spec.get("notes"), list):
        raise DatasheetError(f"{shown(path)} has no spec check with items and notes")
    return report


def load_config(path):
    """Configuration with its included files merged, as signoff adds them up."""
    try:
        config = tomllib.loads(read_text(path, "configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{shown(path)} is no TOML ({error})") from None
    includes = config.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load_config(ROOT / include).items():
            if isinstance(value, list) and isinstance(config.get(key), list):
                config[key] = value + config[key]
            else:
                config.setdefault(key, value)
    return config


def load_values(path):
    text = read_text(path, "values table")
    rows = list(csv.DictReader(text.splitlines()))
    if not rows and text.strip() != "row,where,value,unit,netlist":
        raise DatasheetError(f"{shown(path)} has no header row,where,value,unit,netlist")
    for row in rows:
        if set(row) != {"row", "where", "value", "unit", "netlist"} or None in row.values():
            raise DatasheetError(f"{shown(path)}: a line does not have the five columns")
        try:
            row["value"] = float(row["value"])
        except ValueError:
            raise DatasheetError(f"{shown(path)}: '{row['value']}' of row {row['row']} is not a number") from None
        if not math.isfinite(row["value"]):
            raise DatasheetError(f"{shown(path)}: row {row['row']} has a value that is not finite")
    return rows


def load_run(report_path, config_path=None):
    report_path = Path(report_path)
    report = load_report(report_path)
    config_path = Path(config_path) if config_path else ROOT / "signoff" / f"{report['name']}.toml"
    values = load_values(report_path.parent / "spec" / "values.csv")
    return Run(report_path, report, config_path, load_config(config_path), values)


# ---- Rows of the specification --------------------------------------------------
def margin(row, value):
    """Signed distance of value inside the row's bounds, as signoff measures it."""
    sides = [sign * (value - row[key]) for sign, key in ((1, "min"), (-1, "max")) if key in row]
    return min(sides, default=0.0)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return "none"


def no_corners(run, row):
    """The reason that the row's bench gives for running at no analog
    corner, or None for a bench that runs at the corners."""
    bench = row["figure"].split(".")[0]
    found = [entry for entry in run.config.get("bench", []) if entry.get("name") == bench]
    return found[0].get("no_corners") if len(found) == 1 else None


def conditions(run, row):
    words = [row.get("about") or row["name"]]
    reason = no_corners(run, row)
    if reason:
        words.append(f"no analog corner: {reason}")
    else:
        words.append("at " + ", ".join(row.get("corners") or run.corners()))
    if row.get("samples"):
        words.append(f"{row.get('statistic', 'worst')} of {row['samples']} mismatch samples")
    for name, value in row.get("at", {}).items():
        if isinstance(value, list):
            words.append(f"{name} at {len(value)} points from {min(value):g} to {max(value):g}")
        else:
            words.append(f"{name} = {value:g}")
    return "; ".join(words)


def worst_value(run, row):
    """(value, where) with the least margin over the row's values, checked
    against the figure that the report gives for it."""
    found = [(line["value"], line["where"]) for line in run.values if line["row"] == row["name"]]
    figure = run.report["figures"].get(f"spec.{row['name']}")
    if figure is None:
        figure = run.report["figures"].get(f"spec.{row['name']}.schematic")
    if not found:
        if figure is not None:
            raise DatasheetError(f"{shown(run.report_path)}: row {row['name']} has a figure, and its values table none")
        return None
    value, where = min(found, key=lambda pair: margin(row, pair[0]))
    if not isinstance(figure, (int, float)) or not math.isclose(figure, value, rel_tol=1e-6, abs_tol=1e-12):
        raise DatasheetError(f"{shown(run.report_path)}: row {row['name']} has the figure {figure}, "
                             f"and its values table gives {value} as the worst")
    return value, where


def status_of(run, row, measured=True):
    """Status words of a row, as the report gives them."""
    if row.get("stretch"):
        prefix = f"stretch row {row['name']}, "
        notes = [note for note in run.report["checks"]["spec"]["notes"] if note.startswith(prefix)]
        if len(notes) != 1:
            raise DatasheetError(f"{shown(run.report_path)} has {len(notes)} notes on stretch row {row['name']}")
        # The note names a view of its own ("missed on the schematic") even where
        # the run simulated the extracted array; the source column gives the view.
        return "stretch, " + notes[0][len(prefix):].split(":", 1)[0].split()[0]
    item = run.spec_item(row["name"])
    if item is None or item.get("status") not in ("pass", "fail"):
        raise DatasheetError(f"{shown(run.report_path)} has no pass or fail item for row {row['name']}")
    if item["status"] == "pass":
        return "met"
    word = "missed" if measured else "not measured"
    return f"{word}, pending" if item.get("pending") else word


def source_of(run, row):
    """What the row's figure comes from: the views of its bench's runs, or the
    kind of command that the row's about names."""
    bench_name = row["figure"].rpartition(".")[0]
    benches = {bench["name"]: bench for bench in run.config.get("bench", [])}
    if bench_name not in benches:
        raise DatasheetError(f"{shown(run.config_path)}: row {row['name']} reads bench {bench_name}, which is not configured")
    bench = benches[bench_name]
    netlists = sorted((run.folder / "spec" / bench_name).glob("*/cells.spice"))
    extracted = any(EXTRACTED.search(read_text(path, "netlist")) for path in netlists)
    if bench.get("deck"):
        if not netlists:
            return "not run"
        return "extracted layout" if extracted else "schematic"
    about = row.get("about", "")
    if ":" not in about:
        raise DatasheetError(f"{shown(run.config_path)}: the about of command row {row['name']} names no source before a colon")
    kind = about.split(":", 1)[0]
    return f"{kind}, extracted layout" if bench.get("cell") and extracted else kind


def spec_rows(run):
    rows = []
    for row in run.config.get("spec", []):
        if "figure" not in row or "name" not in row:
            raise DatasheetError(f"{shown(run.config_path)}: a [[spec]] row has no name or figure")
        worst = worst_value(run, row)
        value = "not measured" if worst is None else \
            f"{number(worst[0])} {row.get('unit', '')}".strip() + ("" if no_corners(run, row) else f" at {worst[1]}")
        rows.append({"name": row["name"], "conditions": conditions(run, row), "limit": limit_text(row),
                     "value": value, "status": status_of(run, row, worst is not None),
                     "source": f"{source_of(run, row)} ({run.label})"})
    return rows


def characteristics(runs):
    lines = ["| row | conditions | limit | worst value | status | source |",
             "|-----|------------|-------|-------------|--------|--------|"]
    for run in runs:
        for row in spec_rows(run):
            lines.append("| " + " | ".join(cell(row[key]) for key in
                                            ("name", "conditions", "limit", "value", "status", "source")) + " |")
    return lines


# ---- Plots ----------------------------------------------------------------------
def png_text(path):
    """tEXt and zTXt entries of a PNG file."""
    data = Path(path).read_bytes() if Path(path).is_file() else None
    if data is None:
        raise DatasheetError(f"figure {shown(path)} is missing: run make plots")
    if not data.startswith(b"\x89PNG\r\n\x1a\n"):
        raise DatasheetError(f"{shown(path)} is not a PNG file")
    entries, offset = {}, 8
    while offset + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        if kind == b"tEXt":
            key, _, text = body.partition(b"\0")
            entries[key.decode("latin-1")] = text.decode("latin-1")
        elif kind == b"zTXt":
            key, _, rest = body.partition(b"\0")
            entries[key.decode("latin-1")] = zlib.decompress(rest[1:]).decode("latin-1")
        offset += 12 + length
    return entries


def plots():
    lines = []
    for path, title in MODEL_PLOTS:
        description = png_text(ROOT / path).get("Description")
        if not description:
            raise DatasheetError(f"{path} names no run in its Description: remake it with make plots")
        lines += [f"![{title}]({Path(path).relative_to('doc')})", "", f"{title}. From the {description}.", ""]

    path, title = DC_PLOT
    run = ROOT / DC_RUN
    netlists = sorted(run.glob("cells.spice"))
    if not netlists or not (run / "dc.txt").is_file():
        raise DatasheetError(f"the dc run {DC_RUN} of {path} is missing: run make plots")
    if not (ROOT / path).is_file():
        raise DatasheetError(f"figure {path} is missing: run make plots")
    if (ROOT / path).stat().st_mtime < (run / "dc.txt").stat().st_mtime:
        raise DatasheetError(f"{path} is older than its run {DC_RUN}: run make plots")
    view = "extracted array" if EXTRACTED.search(read_text(netlists[0], "netlist")) else "schematic array"
    lines += [f"![{title}]({Path(path).relative_to('doc')})", "",
              f"{title}. From signoff sim signoff/sar10.toml dc --corner tt --at vdiff=0.0302734375, "
              f"{view}, {day_of(run / 'dc.txt')}."]
    return lines


# ---- Power ----------------------------------------------------------------------
def printed(run, bench, log):
    """{name: value} that the one run folder of a bench printed in its log."""
    logs = sorted((run.folder / "spec" / bench).glob(f"*/{log}"))
    if len(logs) != 1:
        raise DatasheetError(f"{shown(run.folder)} holds {len(logs)} runs of bench {bench} where one is expected")
    values = {name.lower(): float(value) for name, value in PRINTED.findall(read_text(logs[0], "log"))}
    return values, logs[0]


def figure(values, log, name):
    if name not in values:
        raise DatasheetError(f"{shown(log)} prints no {name}")
    return values[name]


def power(run):
    analog, analog_log = printed(run, "power", "run.log")
    logic, logic_log = printed(run, "flow", "command.log")
    netlist = read_text(analog_log.parent / "cells.spice", "netlist")
    bench = f"power bench at {analog_log.parent.name}, " + ("extracted array" if EXTRACTED.search(netlist) else "schematic array")
    rows = [
        ("analog supply, vdd", figure(analog, analog_log, "p_vdd_uw"), bench),
        ("reference charge, vref", figure(analog, analog_log, "p_ref_uw"), bench),
        ("analog, total", figure(analog, analog_log, "p_analog_uw"), bench),
        ("logic, typical Liberty", figure(logic, logic_log, "power_typ_uw"), "OpenROAD, routed, testbench activity"),
        ("logic, worst of slow and fast Liberty", figure(logic, logic_log, "power_uw"), "OpenROAD, routed, testbench activity"),
    ]
    lines = [f"The power at 200 kS/s and 3.2 MHz is given below, from {run.label} "
             f"({shown(analog_log)} and {shown(logic_log)}).", "",
             "| part | power (uW) | source |", "|------|------------|--------|"]
    lines += [f"| {part} | {number(value)} | {source} |" for part, value, source in rows]

    analog_uw, logic_uw = rows[2][1], rows[3][1]
    lines += [f"| analog and logic at typical | {number(analog_uw + logic_uw)} | the two rows above |"]
    sndr = next((row for row in run.config.get("spec", []) if row.get("figure") == "model.sndr_db"), None)
    worst = worst_value(run, sndr) if sndr else None
    if worst is None:
        raise DatasheetError(f"{shown(run.report_path)} gives no value of the model's sndr row for the figure of merit")
    sndr_db, where = worst
    lines += ["", f"The figure of merit P / (2^ENOB fs), with ENOB from the median SNDR at the worst corner "
              f"({number(sndr_db)} dB at {where}, model with the extracted array, same run), is "
              f"{number(walden_fj(analog_uw, sndr_db))} fJ a conversion step for the analog power alone and "
              f"{number(walden_fj(analog_uw + logic_uw, sndr_db))} fJ with the logic at typical."]
    return lines


def walden_fj(power_uw, sndr_db, rate_hz=SAMPLE_RATE_HZ):
    """Walden figure of merit in fJ a conversion step."""
    if not (math.isfinite(power_uw) and power_uw > 0 and math.isfinite(sndr_db) and rate_hz > 0):
        raise DatasheetError(f"no figure of merit from {power_uw} uW and {sndr_db} dB")
    enob = (sndr_db - 1.76) / 6.02
    return power_uw * 1e-6 / (2**enob * rate_hz) * 1e15


# ---- Area -----------------------------------------------------------------------
def array_size(gds):
    if not Path(gds).is_file():
        raise DatasheetError(f"layout {shown(gds)} is missing: run make layout")
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DatasheetError(f"{shown(gds)} cannot be read ({error})") from None
    top = layout.cell("cdac")
    if top is None:
        raise DatasheetError(f"{shown(gds)} has no top cell cdac")
    box = top.dbbox()
    return box.width(), box.height()


def logic_area(run):
    logs = sorted((run.folder / "spec" / "flow").glob(f"*/{FLOW_PLACE}"))
    if len(logs) != 1:
        raise DatasheetError(f"{shown(run.folder)} holds {len(logs)} floorplan logs of the flow where one is expected")
    text = read_text(logs[0], "floorplan log")
    core = re.search(rf"Core area:\s+({NUMBER}) um\^2", text)
    die = re.search(rf"Die BBox:\s+\(\s*({NUMBER})\s+({NUMBER})\s*\)\s+\(\s*({NUMBER})\s+({NUMBER})\s*\) um", text)
    if not core or not die:
        raise DatasheetError(f"{shown(logs[0])} gives no core area or die box")
    x0, y0, x1, y1 = (float(value) for value in die.groups())
    return float(core.group(1)), x1 - x0, y1 - y0, logs[0]


def block_areas(blocks):
    """Rows of the blocks drawn with a configuration of their own, each from
    the one NAME.area_um2 figure of its report, as (name, row)."""
    rows = []
    for run in blocks:
        figures = run.report.get("figures") or {}
        found = [(key[:-len(".area_um2")], value) for key, value in figures.items() if key.endswith(".area_um2")]
        if len(found) != 1 or isinstance(found[0][1], bool) or not isinstance(found[0][1], (int, float)):
            raise DatasheetError(f"{shown(run.report_path)} gives no single NAME.area_um2 figure")
        name, value = found[0]
        rows.append((name, f"| {name}, area in the LVS check | {value:.0f} um² | {run.label} |"))
    return rows


def area(sar10, cdac, gds, blocks=()):
    width, height = array_size(gds)
    core, die_width, die_height, log = logic_area(sar10)
    drawn = cdac.report["figures"].get("cdac.area_um2")
    if not isinstance(drawn, (int, float)):
        raise DatasheetError(f"{shown(cdac.report_path)} gives no cdac.area_um2")
    lines = ["The sizes below are taken from the drawn array and from the logic's floorplan.", "",
             "| block | size | source |", "|-------|------|--------|",
             f"| capacitor array, both halves | {width:.2f} x {height:.2f} um ({width * height:.0f} um²) "
             f"| bounding box of {shown(gds)} |",
             f"| capacitor array, area in the LVS check | {drawn:.0f} um² | {cdac.label} |",
             f"| SAR logic, core | {core:.0f} um² | OpenROAD floorplan, {shown(log)} |",
             f"| SAR logic, die | {die_width:.2f} x {die_height:.2f} um | OpenROAD floorplan, {shown(log)} |"]
    own = block_areas(blocks)
    lines += [row for _, row in own]
    drawn_cells = {entry["name"] for entry in sar10.config.get("cell", []) if entry.get("layout")}
    schematic = [entry["name"] for entry in sar10.config.get("cell", []) if entry["name"] not in drawn_cells]
    drawn_alone = [name for name in schematic if name in {block for block, _ in own}]
    plain = [name for name in schematic if name not in drawn_alone]
    if drawn_alone:
        many = len(drawn_alone) > 1
        lines += ["", f"{listed(drawn_alone)} {'are each' if many else 'is'} drawn with a configuration of "
                  f"{'their' if many else 'its'} own, but the converter's benches still simulate "
                  f"{'their schematics' if many else 'its schematic'}."]
    if plain:
        many = len(plain) > 1
        lines += ["", f"{listed(plain)} {'have' if many else 'has'} no layout, so no area is given for "
                  f"{'them' if many else 'it'}."]
    return lines


def listed(names):
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]


# ---- Status ---------------------------------------------------------------------
def pending_rows(path):
    rows = []
    for index, line in enumerate(read_text(path, "pending list").splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{shown(path)}, line {index}: row {key} has no reason")
        rows.append((key, reason.strip()))
    return rows


def status(runs, pending):
    lines = []
    for run in runs:
        left_out = run.report.get("not_run") or []
        lines.append(f"{run.label} ended SIGNOFF {run.report['verdict']}"
                     + (f", with {', '.join(map(str, left_out))} not run." if left_out else "."))
    lines += ["", f"The open items of {shown(pending)} are listed below with their reasons.", "",
              "| item | reason |", "|------|--------|"]
    lines += [f"| {cell(key)} | {cell(reason)} |" for key, reason in pending_rows(pending)]
    return lines


# ---- Datasheet ------------------------------------------------------------------
def fill(text, blocks):
    for name, (sources, lines) in blocks.items():
        begin, end = f"<!-- begin generated: {name} -->", f"<!-- end generated: {name} -->"
        if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
            raise DatasheetError(f"the datasheet needs one '{begin}' before one '{end}'")
        head = f"<!-- generated by doc/datasheet.py from {', '.join(sources)}; do not edit by hand -->"
        body = "\n".join([begin, head, *lines, end]) if lines else "\n".join([begin, head, end])
        text = text[:text.index(begin)] + body + text[text.index(end) + len(end):]
    return text


def build(reports, configs, pending, gds, datasheet):
    runs = [load_run(report, configs.get(Path(report).parent.name)) for report in reports]
    sar10, cdac, *blocks = runs
    report_files = [shown(run.report_path) for run in runs]
    values_files = [shown(run.folder / "spec" / "values.csv") for run in runs]
    blocks = {
        "characteristics": (report_files + values_files + [shown(run.config_path) for run in runs], characteristics(runs)),
        "plots": ([name for name, _ in MODEL_PLOTS] + [DC_PLOT[0], DC_RUN], plots()),
        "power": ([f"{shown(sar10.folder)}/spec/power", f"{shown(sar10.folder)}/spec/flow"], power(sar10)),
        "area": ([shown(gds)] + report_files[1:] + [f"{shown(sar10.folder)}/spec/flow"],
                 area(sar10, cdac, gds, blocks)),
        "status": (report_files + [shown(pending)], status(runs, pending)),
    }
    return fill(read_text(datasheet, "datasheet"), blocks)


def main(argv=None):
    parser = argparse.ArgumentParser(description="fill the generated blocks of the datasheet")
    parser.add_argument("reports", nargs="*", default=list(DEFAULT_REPORTS),
                        help="report.json of sar10, then of cdac, then of any other drawn block "
                             "(default: build/signoff/NAME)")
    parser.add_argument("--config", action="append", default=[], metavar="FOLDER=TOML",
                        help="configuration of the run in build/signoff/FOLDER (default signoff/NAME.toml)")
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--gds", default=GDS)
    parser.add_argument("--datasheet", default=DATASHEET)
    parser.add_argument("--output", help="file to write (default: the datasheet, in place)")
    arguments = parser.parse_args(argv)
    if len(arguments.reports) < 2:
        parser.error("give sar10's report, then cdac's, then any other drawn block's")

    try:
        configs = dict(entry.split("=", 1) for entry in arguments.config)
        text = build([ROOT / path for path in arguments.reports], configs, ROOT / arguments.pending,
                     ROOT / arguments.gds, ROOT / arguments.datasheet)
    except (DatasheetError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    output = ROOT / (arguments.output or arguments.datasheet)
    output.write_text(text, encoding="utf-8")
    print(f"datasheet: wrote {shown(output)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
