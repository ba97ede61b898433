# ----------------------------------------------------------------------------
# agree.py : nominal model code against a transistor conversion
# ----------------------------------------------------------------------------
import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

from meas import dc
from meas.runfile import BadRun, text_of
from model.blocks import ROOT, Runs, children_cpu_s, corner_from_environment, deck_text, parameters, simulate

DECK = ROOT / "bench" / "dc.sp"
COSIM = ROOT / "build" / "logic" / "sar_cosim.so"
INCLUDE = re.compile(r"^\.include\s+(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
VDIFF = re.compile(r"^\.param\s+vdiff\s*=.*$", re.IGNORECASE | re.MULTILINE)


def vdiff_from_environment(environment=os.environ):
    text = environment.get("SIGNOFF_VDIFF")
    if not text:
        raise BadRun("SIGNOFF_VDIFF is not set; the agree bench needs a row with at = {vdiff = [...]}")
    try:
        value = float(text)
    except ValueError:
        raise BadRun(f"SIGNOFF_VDIFF is {text!r}, not a number") from None
    if not math.isfinite(value) or abs(value) > 1.0:
        raise BadRun(f"SIGNOFF_VDIFF is {value:g} V, outside the full scale of +-1 V")
    return value


def flatten(text):
    """Project files included by the deck are written in place, with $ROOT
    set, because ngspice leaves $ROOT in d_cosim's path as it stands."""
    def inline(match):
        target = ROOT / match.group(1).strip("\"'")
        return flatten(text_of(target)) if target.is_file() else match.group(0)
    return INCLUDE.sub(inline, text).replace("$ROOT", str(ROOT))


def conversion_text(corner, vdiff):
    """bench/dc.sp at the given input, with the corner's header and netlist."""
    text, count = VDIFF.subn(f".param vdiff={vdiff!r}", text_of(DECK))
    if count != 1:
        raise BadRun(f"{DECK}: one .param vdiff line is expected, not {count}")
    return deck_text("dc", corner.header, corner.netlist, text=flatten(text))


def transistor_code(corner, vdiff):
    if not COSIM.is_file():
        raise BadRun(f"{COSIM} is missing; run make logic")
    folder = simulate(corner.folder / "dc", "dc", conversion_text(corner, vdiff))
    try:
        return dc.figures(dc.read_table(folder / "dc.txt"), corner.vdd)["code"]
    except (StopIteration, KeyError) as error:
        raise BadRun(f"{folder / 'dc.txt'} lacks a column: {error!r}") from None


def model_code(path, vdiff):
    from model import converter, params
    try:
        return converter.nominal_code(params.load(path), vdiff)
    except params.ParamError as error:
        raise BadRun(str(error)) from None


def figures(code_model, code_transistor):
    return {"diff_lsb": abs(code_model - code_transistor), "code_model": code_model,
            "code_transistor": code_transistor}


def agree(corner, vdiff, jobs=1):
    start = children_cpu_s()
    runs = Runs(corner, jobs)
    with ThreadPoolExecutor(max_workers=2 if jobs > 1 else 1) as pool:
        conversion = pool.submit(transistor_code, corner, vdiff)
        blocks = pool.submit(runs.all, True)
        code_transistor, results = conversion.result(), blocks.result()
    values = parameters(corner, results, True, 0, children_cpu_s() - start)
    path = corner.folder / "params.json"
    path.write_text(json.dumps(values, indent=1) + "\n")
    return figures(model_code(path, vdiff), code_transistor)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.agree",
                                     description="nominal model code against a transistor conversion")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once (default 1)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        corner = corner_from_environment()
        result = agree(corner, vdiff_from_environment(), arguments.jobs)
    except BadRun as error:
        print(f"model.agree: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {children_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
